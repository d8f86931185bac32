"""The driver slice (issue 18): its impedance table on the Magic-extracted netlist at three
corners (each direction falls strictly with the number of legs; one code per corner within
the tolerance of 50 ohm), the committed table equal to a fresh one, and the planted fault:
a damaged copy with one leg's only EN gate contact removed (on the GDS, by
flintmux.verify.damage) must fail the impedance check and LVS.

Its DRC (column between tap slices), LVS, LEF, datasheet and XOR run with every slice in
tests/test_slices.py; the stack beside the kit pad in tests/test_padstack.py."""
from __future__ import annotations

import pytest

from flintmux.conditions import CORNERS
from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.generators.drvslice import en_gate_contacts
from flintmux.layout.library import SLICES
from flintmux.verify import driverbench as DB
from flintmux.verify.damage import remove_via
from flintmux.verify.slices import slice_lvs

from conftest import record_damage
from edges import edge_values, sig_step

CELL = DB.CELL
OUT = BUILD / "driver_test"
FAULT_LEG = 3          # the leg whose only EN gate contact the planted fault removes


@pytest.fixture(scope="module")
def fresh():
    return DB.measure(SLICES[CELL], OUT / "bench")


def test_impedance_table(fresh):
    bad = DB.problems(fresh)
    assert not bad, f"{CELL} impedance: " + "; ".join(bad)


def test_impedance_table_committed(fresh):
    """reports/driver_impedance.toml (the datasheet's table) equals a fresh measurement
    (within DB.COMMITTED_TOL: the file's 4-digit rounding; the bench is deterministic)."""
    bad = DB.stale(fresh, DB.committed())
    assert not bad, f"{DB.MEASURED} vs a fresh measurement: {'; '.join(bad[:5])}; run {DB.COMMAND}"


# ----------------------------------------------------------------- the gates at their limits (issue 26)
SIDES = {"above": 1, "below": -1}
SIG = 4                # the committed table's significant digits (DB.toml_text)


def _just(value: float, ref: float, edge: float, must_fail: bool) -> str | None:
    """None if `value` is just past (within 20 % of the allowed deviation beyond it) or just
    inside `edge` (the limit of ref), as asked; else what it is."""
    dev = abs(value - ref) / abs(edge - ref)
    return None if (1 < dev <= 1.2 if must_fail else 0.8 <= dev < 1) else f"{value} is {dev:.3f} x the limit"


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("way", DB.OPERATING)
def test_window_bites_just_past_its_tolerance(fresh, way, side):
    """'One code per corner within R_TOL of R_TARGET': at each corner the code the fresh table
    picks, taken alone (so no other code can stand in), its `way` resistance set one printed step
    (4 significant digits) past R_TARGET (1 +- R_TOL): the corner is named; one step inside: passes."""
    edge = DB.R_TARGET * (1 + SIDES[side] * DB.R_TOL)
    wrong = []
    for c, t in fresh.items():
        k = DB.best_code(t)
        assert k, f"{c}: the fresh table has no code within {DB.R_TOL:.0%} (test_impedance_table says more)"
        for value, must_fail in zip(edge_values(DB.R_TARGET, edge, sig_step(edge, SIG)), (True, False)):
            one = {w: [t[w][k - 1]] for w in DB.OPERATING}
            one[way] = [float(value)]
            bad = DB.problems({c: one})
            named = [b for b in bad if b.startswith(f"{c}: no code puts both directions within")]
            if (named != bad or len(named) != int(must_fail)) or _just(float(value), DB.R_TARGET, edge, must_fail):
                wrong.append(f"{c} {k} legs, {way} {t[way][k - 1]:.4g} -> {value} ohm: {bad or 'passed'}; must "
                             f"{'fail' if must_fail else 'pass'} {_just(float(value), DB.R_TARGET, edge, must_fail) or ''}")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("side", SIDES)
def test_committed_check_bites_just_past_its_tolerance(fresh, side):
    """'Committed table = fresh within COMMITTED_TOL' (of the larger value): every value of every
    table (each corner, direction, code; the operating-point tables and levels too), the others
    the fresh ones printed as the file prints them, set one printed step past the limit: named
    alone; one step inside: passes."""
    tol = DB.COMMITTED_TOL
    base = {c: {w: [float(f"{x:.{SIG}g}") for x in v] for w, v in t.items()} for c, t in fresh.items()}
    wrong = []
    for c, t in fresh.items():
        for w, vals in t.items():
            for k, a in enumerate(vals):
                edge = a / (1 - tol) if SIDES[side] > 0 else a * (1 - tol)
                for value, must_fail in zip(edge_values(a, edge, sig_step(edge, SIG)), (True, False)):
                    old = {c_: {w_: list(v) for w_, v in t_.items()} for c_, t_ in base.items()}
                    old[c][w][k] = float(f"{value:.{SIG}g}")
                    bad = DB.stale(fresh, old)
                    want = [f"{c} {w} {k + 1} legs"] if must_fail else []
                    if [b.split(":")[0] for b in bad] != want or _just(old[c][w][k], a, edge, must_fail):
                        wrong.append(f"{c} {w} {k + 1} legs {a:.6g} -> {old[c][w][k]}: {bad or 'passed'}; must "
                                     f"{'be named alone' if must_fail else 'pass'} "
                                     f"{_just(old[c][w][k], a, edge, must_fail) or ''}")
    assert not wrong, "\n".join(wrong[:20])


@pytest.fixture(scope="module")
def damaged():
    """The slice with leg FAULT_LEG's EN gate contact removed from its GDS."""
    gds = build_cell(SLICES[CELL], OUT / "gds")
    x, y = en_gate_contacts()[FAULT_LEG]
    bad = OUT / "damage" / f"{CELL}.gds"
    remove_via(gds, CELL, bad, x, y, layer="Cont")
    return bad


def test_gate_contact_fault_caught_by_impedance(damaged):
    net = DB.extract_gds(damaged, OUT / "damage")
    tables = {c: DB.table(SLICES[CELL], c, OUT / "damage", netlist=net, tag="_damaged") for c in CORNERS}
    bad = DB.problems(tables)
    # the step at the damaged leg is missing pulling down (its MNE gate floats, off)
    want = f"pulling down: {FAULT_LEG + 1} legs"
    assert any(want in b for b in bad), f"no missing step at leg {FAULT_LEG}: {bad or tables}"
    record_damage(CELL, "EN-contact removed", "impedance")


def test_gate_contact_fault_caught_by_lvs(damaged):
    res = slice_lvs(SLICES[CELL], damaged, OUT / "damage" / "lvs")
    assert not res.ok, res.message
    record_damage(CELL, "EN-cont-LVS removed", "LVS")


def test_cdl_width_damage_caught_by_lvs(tmp_path):
    """The hand CDL with one leg's MND 0.2 um narrower: the kit LVS names the device and W."""
    cdl = tmp_path / f"{CELL}.cdl"
    text = SLICES[CELL].cdl.read_text()
    old = f"MND{FAULT_LEG} PAD DN x{FAULT_LEG} VSS sg13_lv_nmos w=14.20u"
    assert old in text
    cdl.write_text(text.replace(old, old.replace("w=14.20u", "w=14.00u"), 1))
    from flintmux.verify.kit import run_lvs
    gds = build_cell(SLICES[CELL], OUT / "gds")
    res = run_lvs(CELL, gds, cdl.resolve(), OUT / "damage" / "lvs_cdl")
    assert not res.ok and "W" in res.message, res.message
    record_damage(CELL, "cdl-W", "LVS")
