"""Issue 13: every mux and tri-state cell beats the best kit cell of its family (area x delay
at its natural load, from the Liberty, typ and slow; bench/peer_table.py), is faster than its
lower drive at the family's largest natural load, and drives within 15 % of its name, or the
miss stands in reports/unmet.toml (figure names the cell and the kind of figure)."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from bench.peer_table import DRIVE_TOL, GOAL, figures

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "reports" / "unmet.toml"
KINDS = ("area x delay", "order", "drive")


def misses(rows) -> list[tuple[str, str, str]]:
    """(cell, kind, measured) of every figure short of the issue-13 goal."""
    out = []
    for cell in dict.fromkeys(r.cell for r in rows):
        rs = [r for r in rows if r.cell == cell]
        worst = max(rs, key=lambda r: r.ratio)
        if worst.ratio > GOAL + 1e-9:
            out.append((cell, "area x delay", f"{worst.ratio:.2f} ({worst.corner})"))
        slow_order = [r for r in rs if r.order_ok is False]
        if slow_order:
            out.append((cell, "order", ", ".join(f"{r.delay_top_ps:.1f} ps ({r.corner})" for r in slow_order)))
        r0 = rs[0]
        if r0.drive_rel is not None and abs(r0.drive_rel / r0.drive - 1) > DRIVE_TOL:
            out.append((cell, "drive", f"{r0.drive_rel:.2f} of {r0.drive}"))
    return out


def uncovered(miss, unmet: list[dict]) -> list[tuple[str, str, str]]:
    figs = [u.get("figure", "") for u in unmet]
    return [m for m in miss if not any(f.startswith(m[0] + " ") and m[1] in f for f in figs)]


def load_unmet(path: Path = UNMET) -> list[dict]:
    if not path.is_file():
        return []
    rows = tomllib.loads(path.read_text()).get("unmet", [])
    for u in rows:
        missing = {"figure", "goal", "measured", "command", "issue"} - set(u)
        assert not missing, f"{path.name}: row {u.get('figure', u)} lacks {sorted(missing)}"
    return rows


@pytest.fixture(scope="module")
def rows():
    return figures(("typ", "slow"))


def test_every_miss_is_in_the_unmet_list(rows):
    left = uncovered(misses(rows), load_unmet())
    assert not left, ("issue-13 figures short of the goal with no row in reports/unmet.toml: "
                      + "; ".join(f"{c} {k} {m}" for c, k, m in left))


def test_a_dropped_row_is_caught(rows):
    """The check can fail: the unmet list without one of its issue-13 rows leaves a miss uncovered."""
    miss = misses(rows)
    unmet = load_unmet()
    mine = [u for u in unmet if any(u["figure"].startswith(c + " ") and k in u["figure"] for c, k, _ in miss)]
    if not mine:   # every cell meets: a doubled ratio must then be caught against an empty list
        rows[0].ratio *= 2
        assert uncovered(misses(rows), [])
        rows[0].ratio /= 2
        return
    assert uncovered(miss, [u for u in unmet if u is not mine[0]])


def test_liberty_area_delay_of_the_winners(rows):
    """The cells that meet stay met (no unmet row may hide a regression of these)."""
    met = {"flintmux_mux2tg_1", "flintmux_mux2tg_2", "flintmux_mux2tg_4", "flintmux_mux2ti_1",
           "flintmux_mux2ti_2"}
    for r in rows:
        if r.cell in met:
            assert r.ratio <= GOAL, f"{r.cell} {r.corner}: area x delay {r.ratio:.2f} x the best kit cell"
            assert r.order_ok is not False, f"{r.cell} {r.corner}: not faster than the lower drive at 40 fF"
