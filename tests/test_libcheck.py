"""Every committed Liberty file against flintmux.verify.libcheck's own simulation of the
extracted cell (issue 24): delays and transitions of both edges at every corner, setup and
hold of both data edges, pin capacitances and their ranges, energies and leakage. The faults
of shared case c-lib-entries are rejected by name, and the gate (10 %, or the bracket of a
setup/hold entry) is shown to fail just past its limit and to pass just inside it, above and
below, for every kind of entry (issue 26; shared case c-gate-edges).

The committed files are checked once per session in the background (conftest.start_libcheck,
report build/libcheck/committed.json); the other tests re-use its simulations through the
check's cache, so a copy that differs in one table re-simulates only that table's arcs.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import background_report, LIBCHECK, LIBCHECK_LOG, LIBCHECK_REPORT, record, start_libcheck
from edges import scaled_cell_rise
from flintmux.char import compare
from flintmux.conditions import CORNERS
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.tools import timeout_for
from flintmux.verify import libcheck
from flintmux.views import liberty

FIX = Path(__file__).parent / "fixtures"
FILES = [p.relative_to(ROOT) for p in libcheck.committed_files()]
TINV = ROOT / "cells/flintmux_tinv_1/flintmux_tinv_1_typ_1p20V_25C.lib"
SERMUX = ROOT / "cells/flintmux_sermux_1/flintmux_sermux_1_typ_1p20V_25C.lib"

# shared case c-lib-entries: each file's fault, and the places that must fail (all of them)
ENTRY_CASES = {
    "edge_swapped_constraints__flintmux_sermux_1_typ_1p20V_25C.lib": r"/(rise|fall)_constraint\[",
    "edge_swapped_delay__flintmux_tinv_1_slow_1p08V_125C.lib": r"timing\[A,combinational\]/cell_(rise|fall)\[",
    "factor2_fall_transition__flintmux_mux2ti_1_typ_1p20V_25C.lib": r"/fall_transition\[",
    "min_for_max_pin_cap__flintmux_tinv_16_typ_1p20V_25C.lib": r"^pin\(A\)/(rise_|fall_)?capacitance$",
}
# shared case c-gate-edges: A -> Y cell_rise scaled; the 10 % gate's verdict (its README)
GATE_CASES = {1.12: False, 1.08: True, 0.92: True, 0.88: False, 1.012: True, 1.008: True, 0.988: True,
              0.992: True}


# ----------------------------------------------------------------- fixtures --
@pytest.fixture(scope="session")
def committed() -> dict:
    """{absolute file: record} of the background check of every committed file."""
    return background_report(start_libcheck(), "libcheck", timeout_for("characterization"), LIBCHECK_REPORT, LIBCHECK_LOG)


def check(path: Path) -> libcheck.Report:
    return libcheck.check_file(path, LIBCHECK)


# ------------------------------------------------------------- the library ---
@pytest.mark.parametrize("rel", FILES, ids=[str(f) for f in FILES])
def test_committed_liberty_matches_simulation(rel, committed):
    rec = committed.get(str((ROOT / rel).resolve()))
    assert rec is not None, f"{rel} was not checked (see {LIBCHECK_LOG})"
    assert not rec["error"], f"{rel}: {rec['error']}"
    bad = [e["text"] for e in rec["entries"] if not e["ok"]]
    cell = rel.parent.name
    if rel.name == f"{cell}_typ_1p20V_25C.lib":
        record(cell, "lib-check", f"{len(rec['entries']) - len(bad)}/{len(rec['entries'])}")
    assert not bad, f"{rel}: {len(bad)} entries depart from the simulation: " + "; ".join(bad[:8])


def test_every_liberty_file_is_checked():
    """The per-cell files the library ships (every cell, corner and control point) are the ones
    checked; the library files are made of them (next test)."""
    from flintmux.char.core import points
    want = sorted(liberty.cell_lib_path(Path(), n, c, p) for n, s in CELLS.items() if s.kind == "row"
                  for c in CORNERS for p in points(s))
    assert sorted(FILES) == want


@pytest.mark.parametrize("corner", list(CORNERS))
def test_library_file_is_the_checked_cells(corner):
    """lib/flintmux_<corner>.lib: every cell group is its checked per-cell file's, byte for byte."""
    lib = liberty.library_path(ROOT, corner).read_text()
    for name, spec in CELLS.items():
        if spec.kind != "row":
            continue
        cell = liberty.cell_lib_path(ROOT, name, corner).read_text()
        group = re.search(rf"^  cell \({name}\) \{{\n.*?^  \}}\n", cell, re.M | re.S)
        assert group, f"{name}: no cell group in its {corner} file"
        assert group.group(0) in lib, f"{liberty.library_path(Path(), corner)}: cell {name} differs from its per-cell file"


# ------------------------------------------------------- faults by their kind -
@pytest.mark.parametrize("name", sorted(ENTRY_CASES))
def test_faulty_entry_rejected(name, committed):
    """Shared case c-lib-entries: the check rejects each file by simulation, naming only the
    damaged kind of entry, and accepts the committed file it was made from."""
    rep = check(FIX / "c-lib-entries" / name)
    bad = rep.failures
    assert bad, f"{name}: the check passed a Liberty with {name.split('__')[0]}"
    hit = [e for e in bad if re.search(ENTRY_CASES[name], e.place)]
    assert hit, f"{name}: the damaged entries passed; failing instead: {[str(e) for e in bad[:4]]}"
    src = name.split("__")[1]
    cell = re.sub(r"_(typ|slow|fast)_.*", "", src)
    rec = committed[str((ROOT / "cells" / cell / src).resolve())]
    assert rec["ok"], f"the committed {src} fails the same check: {rec['error'] or rec['entries'][:2]}"
    # nothing else fails but entries the case file holds other values of than today's file
    # (it was made from the library of 419ffc3, whose energies were re-measured since: issue 24)
    today = {e.place: getattr(e, "lib", None) for e in check(ROOT / "cells" / cell / src).entries}
    stray = [str(e) for e in bad if e not in hit and getattr(e, "lib", None) == today.get(e.place)]
    assert not stray, f"{name}: entries failed that the fault does not touch: {stray[:4]}"


def test_damaged_liberty_delay_is_caught(committed):
    """The statement of work's damage: one delay halved (the middle cell_rise of the first arc)."""
    place = "pin(Y)/timing[A,combinational]/cell_rise[2][2]"
    ref = entry(check(TINV), place)
    bad = write_copy(TINV, place, ref.lib / 2, "halved")
    got = entry(check(bad), place)
    assert not got.ok, f"the check passed a halved delay: {got}"


def test_swapped_sense_is_caught(committed):
    """A timing_sense swapped (the A -> Y arc of an inverting cell written positive_unate)."""
    text = TINV.read_text()
    k = text.index('related_pin : "A";')
    j = text.index("timing_sense : negative_unate;", k)
    bad = LIBCHECK / "copies" / "sense" / TINV.name
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:j] + "timing_sense : positive_unate;" + text[j + len("timing_sense : negative_unate;"):])
    got = entry(check(bad), "pin(Y)/timing[A,combinational]/timing_sense")
    assert not got.ok, f"the check passed a swapped sense: {got}"


# ---------------------------------------------- the gate at its edges (26) ----
RISE = "pin(Y)/timing[A,combinational]/cell_rise["


@pytest.mark.parametrize("factor", sorted(GATE_CASES), ids=[f"x{f}" for f in sorted(GATE_CASES)])
def test_gate_edges_case(factor, committed):
    """Shared case c-gate-edges: tinv_1 typ with its A -> Y cell_rise table scaled; the 10 %
    gate fails 1.12 and 0.88 (every checked point of that table) and passes the others.

    The case files were scaled from the library of 419ffc3; since then its internal energies
    were re-measured (issue 24) and its slow-slew delays too (issue 29: the input driver's net),
    so the case's verdict applies to the checked points whose unscaled value is still today's
    within the characterization's own 1 % (flintmux.char.compare TOL: the fastest slew); the
    same factor on today's committed file must give that verdict at every point, and for the
    whole file."""
    want = GATE_CASES[factor]
    rep = check(FIX / "c-gate-edges" / f"x{factor}__flintmux_tinv_1_typ_1p20V_25C.lib")
    rise = [e for e in rep.entries if e.place.startswith(RISE)]
    assert len(rise) == len(libcheck.POINTS)
    now = {e.place: e.lib for e in check(TINV).entries if e.place.startswith(RISE)}
    rel, ab = compare.TOL["timing"]
    same = [e for e in rise if abs(e.lib / factor - now[e.place]) <= max(rel * abs(now[e.place]), ab)]
    assert same, f"x{factor}: no checked point of the case file has today's value unscaled"
    assert all(e.ok == want for e in same), f"x{factor}: {[str(e) for e in same if e.ok != want]}"
    today = TINV.read_text()
    scaled = _scaled_copy(today, factor)
    rep = check(scaled)
    if want:
        assert rep.ok, f"x{factor} of today's file: the gate failed within its tolerance: {rep.failures[:3]}"
    else:
        assert rep.failures and all(e.place.startswith(RISE) for e in rep.failures), rep.failures[:3]
        assert len(rep.failures) == len(libcheck.POINTS), [str(e) for e in rep.failures]


def _scaled_copy(text: str, factor: float) -> Path:
    """Today's tinv_1 typ file scaled as the case's files were made (edges.scaled_cell_rise)."""
    out = LIBCHECK / "copies" / f"today_x{factor}" / TINV.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(scaled_cell_rise(text, factor))
    return out


# one entry of every kind the gate judges (TOL), in tinv_1 typ
EDGE_PLACES = [
    "pin(Y)/timing[A,combinational]/cell_rise[2][2]",
    "pin(Y)/timing[TE_B,three_state_disable]/fall_transition[3][1]",
    "pin(Y)/internal_power[TE_B]/rise_power[0][0]",
    "pin(TE_B)/rise_capacitance",
    "pin(A)/fall_capacitance_range[1]",
    "leakage_power[A&TE_B]",
]


@pytest.mark.parametrize("place", EDGE_PLACES)
def test_gate_bites_just_past_its_limit(place, committed):
    """The entry set to the simulation +- 1.03 x its allowed deviation fails, +- 0.97 x passes."""
    ref = entry(check(TINV), place)
    assert ref.ok, str(ref)
    for side in (1, -1):
        for f, want in ((1.03, False), (0.97, True)):
            value = ref.sim + side * f * ref.allowed
            got = entry(check(write_copy(TINV, place, value, f"{side}_{f}")), place)
            assert got.ok == want, (f"{place} at simulation {'+' if side > 0 else '-'} {f} x allowed "
                                    f"({value:.6g}): {got}")


def test_setup_hold_bracket_bites_at_its_limit(committed):
    """A setup entry against the true limit L (bisected to 0.5 ps): the bracket (entry +- its
    tolerance) must hold L; 2.5 ps past either end fails, 2.5 ps inside passes."""
    place = "pin(D0)/timing[CK,setup_rising]/rise_constraint[0][0]"
    lim = libcheck.constraint_limit(SERMUX, place, root=LIBCHECK)
    rel, ab = libcheck.TOL["constraint"]

    def value_for(edge_at: float, upper: bool) -> float:
        """v with v + tol(v) = edge_at (upper) or v - tol(v) = edge_at."""
        v = edge_at
        for _ in range(50):
            tol = max(rel * abs(v), ab)
            v = edge_at - tol if upper else edge_at + tol
        return v
    m = 0.0025
    for edge_at, upper, want in ((lim - m, True, False), (lim + m, True, True),
                                 (lim + m, False, False), (lim - m, False, True)):
        v = value_for(edge_at, upper)
        got = entry(check(write_copy(SERMUX, place, v, f"c{edge_at:.5f}{upper}")), place)
        assert got.ok == want, f"{place} = {v:.5f} ns (limit {lim:.5f} ns): {got}"


# -------------------------------------------- setup at the slowest clock (29) -
def slow_clock_entries() -> dict[Path, dict[str, float]]:
    """Shared case c-setup-slow-clock (tests/fixtures/c-setup-slow-clock/README.md): the setup
    entries of main cf1f0ac that a kit inverter and its net on CK showed 55-150 ps optimistic,
    {committed file: {libcheck place: the case's value}} (clock slew index 2, data index 0)."""
    text = (FIX / "c-setup-slow-clock" / "README.md").read_text()
    at = re.search(r"index \[(\d)\]\[(\d)\]", text).groups()
    out: dict[Path, dict[str, float]] = {}
    for m in re.finditer(r"^\| (sermux_\d) (\w+), (D\d) ((?:setup|hold)_(?:rising|falling)) (rise|fall)_constraint "
                         r"\| (-?[0-9.]+) ns \|", text, re.M):
        cell, corner, pin, tt, dd, val = m.groups()
        path = liberty.cell_lib_path(ROOT, f"flintmux_{cell}", next(c for c in CORNERS if c.startswith(corner)))
        out.setdefault(path, {})[f"pin({pin})/timing[CK,{tt}]/{dd}_constraint[{at[0]}][{at[1]}]"] = float(val)
    assert sum(len(v) for v in out.values()) == 5, out
    return out


def test_setup_at_slow_clock_case(committed):
    """Shared case c-setup-slow-clock: today's serialiser files with the case's five entries put
    back are rejected at exactly those entries (the clock behind a kit-sized driver and its net,
    libcheck.M_MIN), and today's entries there pass (they are checked: libcheck.CPOINTS)."""
    for path, places in slow_clock_entries().items():
        bad = path
        for place, val in places.items():
            bad = write_copy(bad, place, val, f"slowclk_{path.stem}")
        rep = check(bad)
        today = {e["place"]: e for e in committed[str(path.resolve())]["entries"]}
        for place in places:
            assert not entry(rep, place).ok, f"{path.name}: the case's {place} passed: {entry(rep, place)}"
            assert place in today and today[place]["ok"], f"{path.name}: today's {place}: {today.get(place)}"
        stray = [str(e) for e in rep.failures if e.place not in places]
        assert not stray, f"{path.name}: other entries failed: {stray[:3]}"


# ----------------------------------------------------------------- helpers ---
def entry(rep: libcheck.Report, place: str):
    hit = [e for e in rep.entries if e.place == place]
    assert len(hit) == 1, f"{rep.file}: {len(hit)} entries at {place}"
    return hit[0]


def _span(text: str, start: int) -> int:
    """Index just past the group whose '{' is at or after `start`."""
    i = text.index("{", start) + 1
    depth = 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return i


def write_copy(src: Path, place: str, value: float, tag: str) -> Path:
    """A copy of Liberty file `src` with the entry at `place` (libcheck's names) set to `value`."""
    text = src.read_text()
    cell = re.search(r"cell \((\w+)\)", text).group(1)
    c0 = text.index(f"cell ({cell})")
    c1 = _span(text, c0)
    num = liberty.fmt(value)
    m = re.fullmatch(r"pin\((\w+)\)/(timing|internal_power)\[(\w+)(?:,(\w+))?(?:,([^\]]+))?\]/(\w+)\[(\d)\]\[(\d)\]",
                     place)
    if m:
        pin, grp, rel, tt, when, table, i, j = m.groups()
        if grp == "internal_power":
            when, tt = tt if tt and not tt.endswith(("_edge", "combinational")) else when, None
        p0 = text.index(f"pin ({pin})", c0, c1)
        p1 = _span(text, p0)
        must = [f'related_pin : "{rel}";'] + ([f"timing_type : {tt};"] if tt else []) + \
               ([f'when : "{when}";'] if when else [])
        k = p0
        while True:
            g0 = text.index(f"{grp} () {{", k, p1)
            g1 = _span(text, g0)
            body = text[g0:g1]
            if all(x in body for x in must) and (when or 'when : "' not in body):
                break
            k = g1
        t0 = text.index(f"{table} (", g0, g1)
        v0 = text.index("values (", t0)
        v1 = text.index(");", v0)
        rows = re.findall(r'"([^"]*)"', text[v0:v1])
        vals = [x.strip() for x in rows[int(i)].split(",")]
        vals[int(j)] = num
        new_row = ", ".join(vals)
        r0 = text.index(f'"{rows[int(i)]}"', v0)
        text = text[:r0] + f'"{new_row}"' + text[r0 + len(rows[int(i)]) + 2:]
    elif re.fullmatch(r"pin\((\w+)\)/(\w*capacitance)", place):
        pin, attr = re.fullmatch(r"pin\((\w+)\)/(\w*capacitance)", place).groups()
        p0 = text.index(f"pin ({pin})", c0, c1)
        text = text[:p0] + re.sub(rf"(\n\s*{attr} : )[^;]+;", rf"\g<1>{num};", text[p0:], count=1)
    elif re.fullmatch(r"pin\((\w+)\)/(\w+_range)\[(\d)\]", place):
        pin, attr, k = re.fullmatch(r"pin\((\w+)\)/(\w+_range)\[(\d)\]", place).groups()
        p0 = text.index(f"pin ({pin})", c0, c1)
        a = re.search(rf"{attr} \(([^,]+), ([^)]+)\)", text[p0:])
        pair = [a.group(1), a.group(2)]
        pair[int(k)] = num
        text = text[:p0 + a.start()] + f"{attr} ({pair[0]}, {pair[1]})" + text[p0 + a.end():]
    elif re.fullmatch(r"leakage_power\[(.+)\]", place):
        when = re.fullmatch(r"leakage_power\[(.+)\]", place).group(1)
        w = text.index(f'when : "{when}";', c0, c1)
        g0 = text.rindex("leakage_power () {", c0, w)
        text = text[:g0] + re.sub(r"value : [^;]+;", f"value : {num};", text[g0:], count=1)
    else:
        raise ValueError(f"no writer for {place}")
    out = LIBCHECK / "copies" / tag / src.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
