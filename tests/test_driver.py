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
    (1 %: the file's 4-digit rounding; the bench is deterministic)."""
    old = DB.committed()
    assert set(old) == set(CORNERS), f"{DB.MEASURED}: corners {sorted(old)}; run {DB.COMMAND}"
    for c in CORNERS:
        for w in fresh[c]:
            for k, (a, b) in enumerate(zip(fresh[c][w], old[c][w])):
                assert abs(a - b) <= 0.01 * max(a, b), \
                    f"{c} {w} {k + 1} legs: measured {a:.4g}, committed {b:.4g}; run {DB.COMMAND}"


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
