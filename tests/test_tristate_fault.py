"""Planted fault of issue 4: enable and data swapped on a tri-state cell.

The damage: the A and TE_B pin labels of the layout exchanged, in a copy of the
built GDS under build/damage/. That is the mistake a generator really makes: both
pins are identical Metal1 bars of pin width, placed by two adjacent label calls in
the pin step (tinv.py labels TE_B on g1 and A on g3), so exchanging two arguments
produces a layout that is DRC clean, extracts the same transistors and looks right.
Swapping the gate wiring instead would take a redesign of the routing, not a slip.

The copy is Magic-extracted and run through the same extracted-sim-vs-Verilog
check as `make check` (flintmux.verify.funcsim.functional_check, typ corner). With the
labels swapped, the bench drives the enable through "A" and the data through
"TE_B", so the cell is enabled when A = 0 and drives Y from TE_B:

    A TE_B   Verilog (inv / buf)   damaged cell (inv / buf)
    0  0        1 / 0                 1 / 0            same
    0  1        z / z                 0 / 1            caught: drives where Z is due
    1  1        z / z                 z / z            same
    1  0        0 / 1                 z / z            caught: Z where a level is due

The test asserts exactly those two rows mismatch, with the values above, and that
the undamaged copy of the same cell matches every row in the same harness call
(control). (tests/test_damage.py swaps the first two inputs of every cell and only
asks for a failure; this test pins down what the failure is for the tri-state family.)
"""
from __future__ import annotations

import pytest

from flintmux.layout.build import BUILD
from flintmux.verify.damage import swap_labels
from flintmux.verify.funcsim import functional_check
from flintmux.layout.library import get
from flintmux.verify.kit import extract

FAMILY = ["flintmux_tinv_1", "flintmux_tinv_4", "flintmux_tinv_16",
          "flintmux_tbuf_1", "flintmux_tbuf_4", "flintmux_tbuf_16"]
DMG = BUILD / "damage" / "tristate_swap"
CORNER = "typ"


def _check(name: str, gds, tag: str):
    spec = get(name)
    net = extract(name, gds, DMG / tag / name / "ext")
    return functional_check(cell=name, spice_path=net, verilog_path=spec.verilog,
                            inputs=list(spec.inputs), outputs=list(spec.outputs),
                            corner=CORNER, workdir=DMG / tag / name / CORNER)


@pytest.mark.parametrize("name", FAMILY)
def test_enable_data_swap_caught_by_extracted_sim(name, gds):
    bad = DMG / f"{name}.gds"
    swap_labels(gds[name], name, bad, "A", "TE_B")

    good = _check(name, gds[name], "good")
    assert good.ok, f"control failed: undamaged {name} does not match its model\n{good.table()}"

    res = _check(name, bad, "swapped")
    assert not res.ok, f"extracted sim passed {name} with A and TE_B swapped\n{res.table()}"
    mism = {(v["A"], v["TE_B"]): so["Y"] for v, vo, so in res.rows if vo != so}
    assert set(mism) == {(0, 1), (1, 0)}, f"{name}: unexpected mismatch rows\n{res.table()}"
    inverting = get(name).function["Y"].startswith("!")
    # enabled through the "A" pin, data from "TE_B": a driven level where Z is due ...
    assert mism[(0, 1)] == ("0" if inverting else "1"), res.table()
    # ... and no driven level where the model drives
    assert mism[(1, 0)] in ("z", "x"), res.table()
