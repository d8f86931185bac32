"""Issue 20: the 4:1 transmitter top (flintmux.block.transmitter) on the tx4 block routed once per
session (the `tx4` fixture of tests/conftest.py, shared with tests/test_block.py): assembly, kit DRC
of the merged GDS (pad + core) counted from the .lyrdb, kit LVS of the core against the schematic
assembled from the block's netlist and the slices' hand CDLs, and a damaged copy with the ser -> DIN
wire cut (LVS must fail). The extracted PRBS7 eye (bench/tx_eye.py) is not in make check yet:
reports/tx4_transmitter.md says why."""
from __future__ import annotations

import time

import klayout.db as db
import pytest

from flintmux.block import transmitter as T
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD

OUT = BUILD / "transmitter_test"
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


def test_runtime(tx):
    print("\n[transmitter] runtime: " + ", ".join(f"{k} {v:.0f} s" for k, v in TIMES.items()))
    assert sum(TIMES.values()) < 20 * 60
