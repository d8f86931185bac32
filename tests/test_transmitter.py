"""Issue 20: the 4:1 transmitter top (flintmux.block.transmitter) on the tx4 block routed once per
session (the `tx4` fixture of tests/conftest.py, shared with tests/test_block.py): assembly, kit DRC
of the merged GDS (pad + core) counted from the .lyrdb, kit LVS of the core against the schematic
assembled from the block's netlist and the slices' hand CDLs, and a damaged copy with the ser -> DIN
wire cut (LVS must fail), and one PRBS7 eye point per corner at the termination (block and slices
Magic-extracted, the top's wires as capacitors: bench/tx_eye.py) against reports/tx4_transmitter.toml."""
from __future__ import annotations

import math
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from flintmux.block import transmitter as T
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD

OUT = BUILD / "transmitter_test"
REPORT = Path(__file__).resolve().parent.parent / "reports" / "tx4_transmitter.toml"
TIMES: dict[str, float] = {}


def _need(tx4):
    if tx4.error or tx4.lvs is None:
        pytest.fail(f"block tx4 did not get as far as its LVS netlist: {tx4.error}")


@pytest.fixture(scope="module")
def tx(tx4):
    _need(tx4)
    t = time.monotonic()
    try:
        r = T.check(OUT)
    except FlowError as e:
        pytest.fail(f"transmitter assembly/check failed: {e}")
    TIMES.update(r.seconds)
    TIMES["check"] = time.monotonic() - t
    return r


def test_assembly(tx):
    ly = db.Layout()
    ly.read(str(tx.gds))
    core = ly.cell(T.CORE)
    kids = sorted({ly.cell(i.cell_index).name for i in core.each_inst()})
    assert kids == sorted({T.BLOCK, T.DRV, T.TERM, *T.COLUMN_BELOW}), kids
    top_kids = {ly.cell(i.cell_index).name for i in ly.cell(T.TOP).each_inst()}
    assert T.CORE in top_kids and len(top_kids) == 2, top_kids      # the core and the kit pad
    for net in ("ser", "PAD", "VBIAS", "VDD", "VSS"):
        assert tx.plan.wires.get(net), f"no top-level wire drawn for {net}"
    want = set(T.DRV_EN) | set(T.term_controls()) | {"PAD", "VDD", "VSS", "clk", "rst_n", "vctrl"}
    assert want <= set(tx.plan.ports), sorted(want - set(tx.plan.ports))


def test_merged_drc_zero(tx):
    assert tx.drc.total == 0, f"kit DRC of {T.TOP}: {tx.drc.by_rule} (report in {tx.drc.run_dir})"


def test_core_lvs_match(tx):
    assert tx.lvs.ok, f"LVS {T.CORE}: {tx.lvs.message} ({tx.lvs.run_dir})"


def test_schematic_is_not_from_the_layout(tx):
    """The core's CDL instantiates the block's write_cdl netlist and the slices' hand CDLs, and its
    own subckt is written from the net list (DIN = ser), not from the GDS."""
    text = tx.cdl.read_text()
    for name in (T.DRV, T.TERM, *T.COLUMN_BELOW):
        assert f".SUBCKT {name} " in text
    core = text[text.index(f".SUBCKT {T.CORE} "):]
    drv = next(ln for ln in core.splitlines() if ln.endswith(f" {T.DRV}"))
    assert drv.split()[2] == "ser", drv          # PAD DIN ...: DIN on the block's ser


def test_cut_ser_fails_lvs(tx):
    """A damaged copy: the ser -> DIN wire left out. LVS against the same schematic must fail."""
    gds = OUT / "damage" / f"{T.TOP}_cut_ser.gds"
    bg, _ = T.block_paths()
    T.assemble(bg, gds, omit=("ser",))
    res = T.run_lvs(gds, tx.cdl, OUT / "damage" / "lvs")
    assert not res.ok, f"LVS passed with the ser -> DIN wire cut ({res.run_dir})"


def test_misordered_slice_line_fails_lvs(tx):
    """Issue 30: the driver slice's .SUBCKT line with PAD and DIN swapped, in a copy of the core's
    CDL. Had the slice's hand CDL been so, core_cdl would have wired the slice by that line's own
    names and the deck would match; the core's LVS refuses the line by its order."""
    text = tx.cdl.read_text()
    old = f".SUBCKT {T.DRV} PAD DIN "
    assert old in text, f"no '{old}' in {tx.cdl}"
    bad = OUT / "damage" / f"{T.CORE}_drv_ports.cdl"
    bad.write_text(text.replace(old, f".SUBCKT {T.DRV} DIN PAD ", 1))
    res = T.run_lvs(tx.gds, bad, OUT / "damage" / "lvs_ports")
    assert not res.ok and res.message.startswith(f"{T.DRV}: .SUBCKT port order 'DIN PAD "), res.message


# ------------------------------------------------------------- extracted eye ----
def _committed() -> dict:
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} missing: python -m bench.tx_eye --corners '' --report writes it from the runs")
    return tomllib.loads(REPORT.read_text())


@pytest.fixture(scope="module")
def eyes(tx):
    """One eye point per corner (the report's [ci.*] rows), the two corners in parallel."""
    from bench import tx_eye
    ci = _committed()["ci"]
    t = time.monotonic()
    bg, _ = T.block_paths()
    try:
        parts = tx_eye.extract_parts(bg, OUT / "ext")
        lat = {c: tx_eye.sta_latencies(c) for c in ci}
    except FlowError as e:
        pytest.fail(f"transmitter extraction / STA failed: {e}")
    wires = tx_eye.wire_caps(tx.plan)
    TIMES["extract"] = time.monotonic() - t
    t = time.monotonic()

    def one(corner):
        row = ci[corner]
        return corner, tx_eye.run(parts, wires, corner, row["rate_gbps"], row["vctrl"], periods=row["periods"],
                                  lat=lat[corner], tag="_ci")
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(ex.map(one, sorted(ci)))
    TIMES["eyes"] = time.monotonic() - t
    # the flow's stage times are reported, not judged: a wall-clock limit on a test fails on a
    # loaded machine (it did on 2 cores beside the background checks: 1416 s) and tests no figure
    print("\n[transmitter] runtime: " + ", ".join(f"{k} {v:.0f} s" for k, v in TIMES.items()))
    return res


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_eye_point(eyes, corner):
    """At the CI point of each corner: no bit error, eye width at least 0.7 UI, and width, height
    and energy per bit as committed (reports/tx4_transmitter.toml, the same deck)."""
    r = eyes[corner]
    row = _committed()["ci"][corner]
    assert r.bit_errors == 0, r.line()
    assert r.eye_width_ui >= 0.7, r.line()
    assert math.isclose(r.eye_width_ui, row["eye_width_ui"], abs_tol=0.05), (r.line(), row)
    assert math.isclose(r.eye_height_v, row["eye_height_v"], rel_tol=0.1), (r.line(), row)
    assert math.isclose(r.energy_fj_per_bit, row["energy_fj_per_bit"], rel_tol=0.1), (r.line(), row)


