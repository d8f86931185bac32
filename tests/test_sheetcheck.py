"""Every row cell's committed datasheet against flintmux.verify.sheetcheck's simulation of the
Magic-extracted cell at the condition the page states (issue 31): every row of the timing
table at typ and slow, rise and fall (setup/hold by libcheck's bracket), the input pin
capacitances, the leakage and our row of the kit comparison, with libcheck's tolerance. The
three pages of shared case c-datasheet-figures (rise and fall swapped, delays halved, the
faster side state of a select arc) are rejected naming the damaged row; the gate is shown to
bite just past its limit and not just inside it, on both sides, for each kind of figure.

The committed pages are checked once per session in the background (conftest.start_sheetcheck,
report build/sheetcheck/committed.json); the copies here re-use its simulations through the
check's cache, so a copy costs its cell's extraction and no transient it does not change.
"""
from __future__ import annotations

import re
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import background_report, SHEETCHECK, SHEETCHECK_LOG, SHEETCHECK_REPORT, record, start_sheetcheck
from edges import edge_values
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS, SLICES
from flintmux.tools import timeout_for
from flintmux.verify import libcheck, sheetcheck

CASE = Path(__file__).parent / "fixtures" / "c-datasheet-figures"
# shared case c-datasheet-figures: the row that must be rejected, at the corners the case damaged
CASES = {
    "flintmux_tinv_1__rise_fall_swapped.datasheet.md": ("A -> Y | combinational", ("typ", "slow")),
    "flintmux_tbuf_4__delays_halved.datasheet.md": ("A -> Y | combinational", ("typ", "slow")),
    "flintmux_mux2tg_1__best_side_state.datasheet.md": ("S -> X | combinational", ("typ",)),
}
TINV = CELLS["flintmux_tinv_1"].folder / "datasheet.md"


@pytest.fixture(scope="session")
def committed() -> dict:
    """{absolute page: record} of the background check of every committed datasheet."""
    return background_report(start_sheetcheck(), "sheetcheck", timeout_for("sheetcheck"), SHEETCHECK_REPORT, SHEETCHECK_LOG)


def check(path: Path):
    return sheetcheck.check_sheet(path, SHEETCHECK)


def figure_places(sh: sheetcheck.Sheet) -> list[str]:
    """The place of every figure of the page's timing tables (as the check names them)."""
    out = []
    for r in sh.arcs + sh.constraints:
        for (c, what, edge), v in r.figures.items():
            if v is not None:
                out.append(f'{c} row "{r.label}" {edge}' + ("" if r in sh.constraints else
                                                            " delay" if what == "delay" else " transition"))
    return out


# --------------------------------------------------------------- the library --
@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_datasheet_matches_simulation(name, committed):
    path = CELLS[name].folder / "datasheet.md"
    rec = committed.get(str(path.resolve()))
    assert rec is not None, f"{path} was not checked (see {SHEETCHECK_LOG})"
    assert not rec["error"], f"{path}: {rec['error']}"
    bad = [e["text"] for e in rec["entries"] if not e["ok"]]
    record(name, "sheet-sim", f"{len(rec['entries']) - len(bad)}/{len(rec['entries'])}")
    assert not bad, f"{path}: {len(bad)} figures depart from the simulation: " + "; ".join(bad[:8])
    # every figure of its timing tables was judged, at every corner the page shows
    sh = sheetcheck.read(path)
    judged = {e["place"] for e in rec["entries"]}
    missed = [p for p in figure_places(sh) if p not in judged]
    assert not missed, f"{path}: figures not judged: {missed[:6]}"
    if sh.arcs:
        assert {p.split()[0] for p in figure_places(sh)} == {"typ", "slow"}, f"{path}: typ and slow not both shown"


# ------------------------------------------------------------ the case (31) ---
@pytest.mark.parametrize("name", sorted(CASES))
def test_faulty_datasheet_rejected(name, committed):
    """Shared case c-datasheet-figures: each page is rejected by simulation at the damaged row,
    at each corner the case damaged; nothing fails outside the rows the page holds other
    figures in than today's committed page of its cell."""
    row, corners = CASES[name]
    rep = check(CASE / name)
    bad = rep.failures
    assert bad, f"{name}: the check passed it"
    for c in corners:
        hit = [e for e in bad if e.place.startswith(f'{c} row "{row}"')]
        assert hit, f"{name}: row {row} passed at {c}; failing instead: {[str(e) for e in bad[:4]]}"
    case, today = sheetcheck.read(CASE / name), sheetcheck.read(CELLS[rep.cell].folder / "datasheet.md")
    assert committed[str((CELLS[rep.cell].folder / "datasheet.md").resolve())]["ok"]
    now = {(r.label, k): v for r in today.arcs + today.constraints for k, v in r.figures.items()}
    moved = {f'{k[0]} row "{r.label}"' for r in case.arcs + case.constraints for k, v in r.figures.items()
             if now.get((r.label, k)) != v}
    stray = [str(e) for e in bad if not any(e.place.startswith(m) for m in moved)]
    assert not stray, f"{name}: figures failed that the fault does not touch: {stray[:4]}"


# ------------------------------------------------------ the gate at its edges --
# one figure of each kind, column and corner, and the side of its limit it is moved to
EDGE_PLACES = {
    'typ row "A -> Y | combinational" rise delay': +1,
    'typ row "A -> Y | combinational" fall delay': -1,
    'slow row "TE_B -> Y | three_state_enable" rise delay': +1,
    'typ row "TE_B -> Y | three_state_disable" rise transition': -1,
    "typ pin TE_B capacitance": +1,
    "slow leakage": -1,
}
STEP = {"timing": Decimal("0.1"), "capacitance": Decimal("0.01"), "leakage": Decimal("0.1")}   # as printed


def set_figure(text: str, place: str, value: str) -> str:
    """The page with the figure at `place` (the check's name) printed as `value` (ps, fF, pW)."""
    lines = text.splitlines()
    m = re.fullmatch(r'(\w+) row "(.+) \| (\w+)" (rise|fall)(?: (delay|transition))?', place)
    if m:
        corner, arc, tt, edge, what = m.groups()
        col = f"{corner} {'trans r / f' if what == 'transition' else 'rise / fall'} ps"
        k = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {arc} | {tt} |"))
        head = next(lines[i] for i in range(k, -1, -1) if lines[i].startswith(("| arc |", "| constraint |")))
        j = sheetcheck._cells(head).index(col)
        cells = sheetcheck._cells(lines[k])
        pair = [x.strip() for x in cells[j].split("/")]
        pair[0 if edge == "rise" else 1] = value
        cells[j] = " / ".join(pair)
        lines[k] = "| " + " | ".join(cells) + " |"
    elif m := re.fullmatch(r"(\w+) pin (\w+) capacitance", place):
        corner, pin = m.groups()
        k = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {pin} | input |"))
        cells = sheetcheck._cells(lines[k])
        vals = [x.strip() for x in cells[2].split("/")]
        vals[["typ", "slow"].index(corner)] = value
        cells[2] = " / ".join(vals)
        lines[k] = "| " + " | ".join(cells) + " |"
    elif m := re.fullmatch(r"(\w+) leakage", place):
        k = next(i for i, ln in enumerate(lines) if ln.startswith("- Leakage (mean over input states):"))
        lines[k] = re.sub(rf"[\d.]+ pW {m.group(1)}\b", f"{value} pW {m.group(1)}", lines[k])
    else:
        raise ValueError(f"no writer for {place}")
    return "\n".join(lines) + "\n"


def write_copy(text: str, tag: str) -> Path:
    out = SHEETCHECK / "copies" / tag / TINV.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def test_gate_bites_just_past_its_limit(committed):
    """Each figure of EDGE_PLACES printed one step (as the page prints it) past the simulation
    +- its allowed deviation fails, one step inside passes; nothing else moves."""
    ref = {e.place: e for e in check(TINV).entries}
    assert all(e.ok for e in ref.values())
    for place in EDGE_PLACES:          # libcheck's tolerance: REL of the simulation, or its floor
        e = ref[place]
        assert e.allowed == max(libcheck.TOL[e.kind][0] * abs(e.sim), libcheck.TOL[e.kind][1]), str(e)
    copies = {"past": TINV.read_text(), "inside": TINV.read_text()}
    for place, side in EDGE_PLACES.items():
        e = ref[place]
        k = sheetcheck.UNIT[e.kind][0]
        past, inside = edge_values(e.sim * k, (e.sim + side * e.allowed) * k, STEP[e.kind])
        copies["past"] = set_figure(copies["past"], place, str(past))
        copies["inside"] = set_figure(copies["inside"], place, str(inside))
    for tag, text in copies.items():
        rep = check(write_copy(text, tag))
        got = {e.place: e for e in rep.entries}
        assert set(got) == set(ref)
        for place in EDGE_PLACES:
            assert got[place].ok == (tag == "inside"), f"{tag}: {got[place]}"
        stray = [str(e) for p, e in got.items() if p not in EDGE_PLACES and not e.ok]
        assert not stray, f"{tag}: {stray}"


def test_stated_load_is_simulated(committed):
    """The check simulates the condition the heading states, not a constant: tinv_1's page with
    its heading's load doubled fails its delays (the simulation slower than the figures),
    while its capacitances and leakage still pass."""
    text = TINV.read_text()
    m = re.search(r"(## Timing \([\d.]+ ps input slew 20-80 %, )([\d.]+)( fF load)", text)
    assert m, "tinv_1's timing heading changed; update this test"
    load = float(m.group(2))
    rep = check(write_copy(text.replace(m.group(0), f"{m.group(1)}{2 * load:g}{m.group(3)}"), "load_x2"))
    for c in ("typ", "slow"):
        for arc in ("A -> Y | combinational", "TE_B -> Y | three_state_enable"):
            e = next(e for e in rep.entries if e.place == f'{c} row "{arc}" rise delay')
            assert not e.ok and e.sim > e.lib, str(e)
    assert all(e.ok for e in rep.entries if " row " not in e.place and "kit comparison" not in e.place), \
        [str(e) for e in rep.failures if " row " not in e.place]


def test_missing_and_extra_rows_are_caught(committed):
    """A page without a row of an arc the cell has, and with a row of an arc it has not."""
    text = TINV.read_text()
    k = text.index("| TE_B -> Y | three_state_disable |")
    end = text.index("\n", k) + 1
    extra = text[k:end].replace("TE_B -> Y | three_state_disable", "A -> Y | three_state_enable")
    rep = check(write_copy(text[:k] + extra + text[end:], "rows"))
    bad = {e.place for e in rep.failures}
    assert 'row "TE_B -> Y | three_state_disable"' in bad, bad
    assert {'typ row "A -> Y | three_state_enable"', 'slow row "A -> Y | three_state_enable"'} <= bad, bad


# ---------------------------------------------------------------- bad input ---
def test_bad_input_gives_one_line(tmp_path, capsys):
    for args, want in ((["flintmux_nand2_1"], "flintmux_nand2_1: not a flintmux row cell"),
                       ([str(tmp_path / "none.md")], "no such datasheet")):
        rc = sheetcheck.main(args)
        err = capsys.readouterr().err
        assert rc == 2 and want in err and len(err.strip().splitlines()) == 1, (rc, err)
    slice_ = next(iter(SLICES.values()))
    with pytest.raises(FlowError, match="is a pad slice"):
        sheetcheck.read(slice_.folder / "datasheet.md")
    bad = tmp_path / "heading.md"
    bad.write_text(TINV.read_text().replace("50 ps input slew", "fifty ps input slew"))
    with pytest.raises(FlowError, match=r"heading.md:\d+: timing heading .* states no readable"):
        sheetcheck.read(bad)
