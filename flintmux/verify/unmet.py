"""The unmet list: every goal figure the project claims and does not yet meet.

    python -m flintmux.verify.unmet            # print the list (.ci/run does, after the test counts)
    python -m flintmux.verify.unmet --gate     # exit 1 with one line while the list holds a row
    python -m flintmux.verify.unmet --measure  # every registered goal: met or not, measured now

``reports/unmet.toml`` holds one ``[[unmet]]`` table per figure not met, with exactly
the keys ``figure``, ``goal``, ``measured``, ``command``, ``issue`` (strings).

The list is kept honest against a small registry of goal checks (``GOALS`` below). Each
goal check reads a machine-checkable source (a committed report table, the Liberty, a
committed measurement file) and returns (met, measured). ``honesty()`` then requires:
a goal that is not met has a row with that figure and the measured value of today;
a row whose figure is met, or whose figure no goal check measures, is an error. A new
goal is one function added to ``GOALS``; a new row without one fails the test that
calls ``honesty()`` (tests/test_unmet.py) until its check is registered.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable

from flintmux.errors import FlowError
from flintmux.layout.template import ROOT

UNMET = ROOT / "reports" / "unmet.toml"
KEYS = ("figure", "goal", "measured", "command", "issue")


# ----------------------------------------------------------------- the list
def load(path: Path = UNMET) -> list[dict[str, str]]:
    """The rows, schema-checked (one line error naming the row and what is wrong)."""
    if not path.is_file():
        raise FlowError(f"{path} missing: the unmet list must exist (an empty list is a file with no rows)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise FlowError(f"{path}: not valid TOML ({exc})") from None
    extra = sorted(set(data) - {"unmet"})
    if extra:
        raise FlowError(f"{path}: only [[unmet]] tables belong here, found {extra}")
    rows = data.get("unmet", [])
    seen = set()
    for k, r in enumerate(rows, 1):
        keys = set(r)
        if keys != set(KEYS):
            raise FlowError(f"{path}: row {k} ({r.get('figure', '?')}): keys {sorted(keys)}, want exactly {list(KEYS)}")
        bad = [key for key in KEYS if not isinstance(r[key], str) or not r[key].strip()]
        if bad:
            raise FlowError(f"{path}: row {k} ({r['figure']}): {bad} must be non-empty strings")
        if r["figure"] in seen:
            raise FlowError(f"{path}: figure {r['figure']!r} listed twice")
        seen.add(r["figure"])
    return rows


def render(rows: list[dict[str, str]]) -> str:
    if not rows:
        return "unmet figures: none\n"
    out = [f"unmet figures: {len(rows)} (reports/unmet.toml)"]
    for r in rows:
        out.append(f"  - {r['figure']}: goal {r['goal']}; measured {r['measured']} "
                   f"[{r['issue']}; {r['command']}]")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------- goal checks
@dataclass(frozen=True)
class Goal:
    figure: str
    goal: str
    command: str
    issue: str
    measure: Callable[[], tuple[bool, str]]      # (met, measured text)


def _eye_max_rates(path: Path = ROOT / "reports" / "eye.md") -> dict[tuple[str, str], float]:
    """The max-rate table of reports/eye.md: (serialiser, corner) -> Gb/s."""
    text = path.read_text()
    rates = {}
    for m in re.finditer(r"^\|\s*(\S+)\s*\|\s*(typ|slow)\s*\|\s*([\d.]+)\s*Gb/s\s*\|\s*$", text, re.M):
        rates[(m.group(1), m.group(2))] = float(m.group(3))
    if not rates:
        raise FlowError(f"{path}: no max-rate table (| serialiser | corner | N Gb/s |)")
    return rates


EYE_CMD = "python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 (reports/eye.md)"
EYE_KITREF = "kitref_sermux_ebufn"
EYE_GOAL = {"typ": 8.0, "slow": 5.0}


def _eye_vs_goal(cell: str, corner: str) -> Callable[[], tuple[bool, str]]:
    def measure():
        r = _eye_max_rates()
        if (cell, corner) not in r:
            raise FlowError(f"reports/eye.md has no max rate for {cell} at {corner}")
        v = r[(cell, corner)]
        return v >= EYE_GOAL[corner], f"{v:g} Gb/s"
    return measure


def _eye_vs_kitref(cell: str, corner: str) -> Callable[[], tuple[bool, str]]:
    def measure():
        r = _eye_max_rates()
        for k in ((cell, corner), (EYE_KITREF, corner)):
            if k not in r:
                raise FlowError(f"reports/eye.md has no max rate for {k[0]} at {k[1]}")
        v, ref = r[(cell, corner)], r[(EYE_KITREF, corner)]
        return v > ref, f"{v:g} Gb/s vs {ref:g} Gb/s"
    return measure


# issue 13: area x delay at the natural load (10 fF per unit of drive), 100 ps input slew,
# mean of cell_rise and cell_fall on the data arc, from the Liberty (ours post-layout, the
# kit's own), against the best kit cell of the family at the same load
PEER_SLEW_NS, UNIT_LOAD_PF = 0.100, 0.010
PEER_CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
PEER_FAMILIES = {   # our prefix: (kit peers, our out, kit out, data pin)
    "flintmux_mux2tg": (("sg13g2_mux2_1", "sg13g2_mux2_2"), "X", "X", "A0"),
    "flintmux_mux2ti": (("sg13g2_mux2_1", "sg13g2_mux2_2"), "X", "X", "A0"),
    "flintmux_tinv": (("sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8"), "Y", "Z", "A"),
    "flintmux_tbuf": (("sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8"), "Y", "Z", "A"),
}
PEER_CMD = "python -m flintmux.verify.unmet --measure (Liberty: cells/<cell>/*.lib vs the kit's sg13g2_stdcell .lib)"


@lru_cache(maxsize=None)
def _libs(corner: str):
    from flintmux.layout.tech import kit_file
    from flintmux.views import libread as L
    kit = L.load(kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"))
    return L, kit


def _area_delay(L, lib, cell: str, out: str, pin: str, load: float) -> float:
    d = [L.delay(lib, cell, out, pin, k, PEER_SLEW_NS, load, "combinational") for k in ("cell_rise", "cell_fall")]
    if None in d:
        raise FlowError(f"{cell}: no combinational {pin}->{out} cell_rise/cell_fall in {lib.name}")
    return float(L.cell(lib, cell).attrs["area"]) * (d[0] + d[1]) / 2 * 1000      # um2 x ps


def peer_ratio(cell: str, corner: str) -> tuple[float, str, float]:
    """(our area x delay / best kit peer's, that peer, load pF) at `corner` ('typ'/'slow')."""
    prefix, drive = cell.rsplit("_", 1)
    kit_cells, out, kout, pin = PEER_FAMILIES[prefix]
    L, kit = _libs(PEER_CORNERS[corner])
    ours = L.load(ROOT / "cells" / cell / f"{cell}_{PEER_CORNERS[corner]}.lib")
    load = UNIT_LOAD_PF * int(drive)
    mine = _area_delay(L, ours, cell, out, pin, load)
    best = min((_area_delay(L, kit, k, kout, pin, load), k) for k in kit_cells)
    return mine / best[0], best[1], load


def _peer(cell: str) -> Callable[[], tuple[bool, str]]:
    def measure():
        parts, met = [], True
        for corner in PEER_CORNERS:
            r, peer, load = peer_ratio(cell, corner)
            met = met and r <= 1.0
            parts.append(f"{corner} {r:.2f}x ({peer})")
        return met, f"{', '.join(parts)} at {load * 1000:g} fF"
    return measure


CI_TIME = ROOT / "reports" / "ci_time.toml"
CI_GOAL_S = 20 * 60


def _ci_time() -> tuple[bool, str]:
    if not CI_TIME.is_file():
        raise FlowError(f"{CI_TIME} missing: record the last 2-core CI time there")
    t = tomllib.loads(CI_TIME.read_text())
    s, cores = int(t["seconds"]), int(t["cores"])
    if cores != 2:
        raise FlowError(f"{CI_TIME}: measured on {cores} cores; the goal is on 2 (taskset -c 0,1 .ci/run)")
    return s <= CI_GOAL_S, f"{s} s ({t['commit']}, {t['date']})"


def _slice_keys_read() -> tuple[bool, str]:
    """Every [slice] key of the template read by a slice generator (SOW item 1)."""
    from flintmux.layout.template import load as load_template
    # a slice key counts where a module takes the slice canvas (slice_canvas) and reads it
    unread = [k for k in load_template()["slice"] if not key_read(k, within="slice_canvas")]
    return not unread, (f"{len(unread)} [slice] keys read by no generator: {', '.join(unread)}"
                        if unread else "all read")


def key_read(key: str, folders: tuple[str, ...] = ("flintmux",), within: str | None = None,
             exclude: tuple[str, ...] = ("flintmux/layout/template.py",)) -> list[str]:
    """Modules (outside the template loader) that read a template key by name (``.key`` or
    ``"key"``); with ``within``, only modules that also mention that name (e.g. the canvas)."""
    pat = re.compile(rf"\.{re.escape(key)}\b|[\"']{re.escape(key)}[\"']")
    found = []
    for folder in folders:
        for p in sorted((ROOT / folder).rglob("*.py")):
            rel, text = str(p.relative_to(ROOT)), p.read_text()
            if rel not in exclude and pat.search(text) and (within is None or within in text):
                found.append(rel)
    return found


def _goals() -> list[Goal]:
    g = []
    for cell in ("flintmux_sermux_1", "flintmux_sermux_2"):
        for corner in ("typ", "slow"):
            g.append(Goal(f"{cell} max serial rate at {corner}", f">= {EYE_GOAL[corner]:g} Gb/s (eye width >= 0.7 UI)",
                          EYE_CMD, "issue 12", _eye_vs_goal(cell, corner)))
            g.append(Goal(f"{cell} max serial rate at {corner} vs {EYE_KITREF}",
                          f"above the kit-built serialiser {EYE_KITREF}", EYE_CMD, "issue 12",
                          _eye_vs_kitref(cell, corner)))
    from flintmux.layout.library import CELLS
    for cell in sorted(CELLS):
        if cell.rsplit("_", 1)[0] in PEER_FAMILIES:
            g.append(Goal(f"{cell} area x delay vs best kit peer", "<= 1.00x at typ and slow "
                          "(natural load 10 fF x drive, 100 ps slew, mean rise/fall)", PEER_CMD, "issue 13", _peer(cell)))
    g.append(Goal("CI time on 2 cores", f"<= {CI_GOAL_S} s (20 min)", "taskset -c 0,1 .ci/run (reports/ci_time.toml)",
                  "issue 15", _ci_time))
    g.append(Goal("template [slice] keys read by a slice generator", "every [slice] key read by a generator",
                  "python -m pytest tests/test_template.py -k read", "issue 17", _slice_keys_read))
    return g


GOALS: Callable[[], list[Goal]] = _goals


def measure_all(goals: list[Goal] | None = None) -> dict[str, tuple[bool, str, Goal]]:
    return {g.figure: (*g.measure(), g) for g in (goals if goals is not None else GOALS())}


def honesty(rows: list[dict[str, str]], results: dict[str, tuple[bool, str, Goal]]) -> list[str]:
    """Disagreements between the list and the goal checks (empty: the list is honest)."""
    bad = []
    listed = {r["figure"]: r for r in rows}
    for fig, r in listed.items():
        if fig not in results:
            bad.append(f"row {fig!r} has no goal check: register one in flintmux/verify/unmet.py GOALS")
            continue
        met, measured, _ = results[fig]
        if met:
            bad.append(f"row {fig!r} is met now ({measured}): remove the row")
        elif r["measured"] != measured:
            bad.append(f"row {fig!r} says measured {r['measured']!r}, the check measures {measured!r}: update it")
    for fig, (met, measured, g) in results.items():
        if not met and fig not in listed:
            bad.append(f"goal {fig!r} is not met ({measured}, goal {g.goal}) and has no row in reports/unmet.toml")
    return bad


def rows_for(results) -> str:
    """TOML text of the rows the goal checks call for (to seed or refresh the list)."""
    out = []
    for fig, (met, measured, g) in results.items():
        if met:
            continue
        out.append("[[unmet]]")
        for k, v in (("figure", fig), ("goal", g.goal), ("measured", measured), ("command", g.command),
                     ("issue", g.issue)):
            out.append(f"{k} = {_q(v)}")
        out.append("")
    return "\n".join(out)


def _q(s: str) -> str:
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.unmet", description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--gate", action="store_true", help="exit 1 with one line while the list holds a row")
    g.add_argument("--measure", action="store_true", help="run every goal check and print met / measured")
    g.add_argument("--rows", action="store_true", help="print the TOML rows the goal checks call for")
    g.add_argument("--write", action="store_true",
                   help="rewrite reports/unmet.toml with the rows the goal checks call for (keeps its header "
                        "comment; refuses while a row has no goal check)")
    a = ap.parse_args(argv)
    try:
        rows = load()
        if a.gate:
            if rows:
                print(f"release refused: {len(rows)} unmet figure(s) in reports/unmet.toml "
                      f"(first: {rows[0]['figure']}: goal {rows[0]['goal']}, measured {rows[0]['measured']})",
                      file=sys.stderr)
                return 1
            return 0
        if a.measure or a.rows or a.write:
            res = measure_all()
            if a.rows:
                print(rows_for(res), end="")
                return 0
            if a.write:
                orphans = [r["figure"] for r in rows if r["figure"] not in res]
                if orphans:
                    raise FlowError(f"rows without a goal check would be lost: {orphans}; register checks first")
                head = []
                for ln in UNMET.read_text().splitlines():
                    if ln.startswith("#") or not ln.strip():
                        head.append(ln)
                    else:
                        break
                UNMET.write_text("\n".join(head).rstrip("\n") + "\n\n" + rows_for(res))
                print(f"[unmet] {UNMET}: {len(load())} rows")
                return 0
            for fig, (met, measured, goal) in res.items():
                print(f"{'met    ' if met else 'NOT MET'}  {fig}: {measured} (goal {goal.goal})")
            bad = honesty(rows, res)
            for b in bad:
                print(f"list: {b}")
            return 1 if bad else 0
        print(render(rows), end="")
    except (FlowError, ValueError, KeyError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
