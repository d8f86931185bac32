"""Planted faults on the serialising mux (statement of work, issue 5):

* D0 and D1 swapped (the pin labels traded: the mistake a layout edit makes)
  is caught by the extracted simulation against the Verilog model;
* the node between latch 0 and the mux cut (the Via1 that joins l0b to the
  mux leg's input removed) is caught the same way.
Both run at typ on every drive of the serialiser.
"""
from __future__ import annotations

import pytest

from flintmux.layout.build import BUILD
from flintmux.verify.damage import remove_via, swap_labels
from flintmux.errors import FlowError
from flintmux.verify.funcsim import functional_check
from flintmux.layout.library import CELLS
from flintmux.verify.kit import extract

SERMUX = sorted(n for n in CELLS if n.startswith("flintmux_sermux_"))
DMG = BUILD / "damage" / "sermux"


def _sim_fails(spec, gds, tag) -> bool:
    net = extract(spec.name, gds, DMG / tag / "ext")
    vectors, warmup = spec.sim_vectors()
    try:
        res = functional_check(cell=spec.name, spice_path=net, verilog_path=spec.verilog,
                               inputs=list(spec.inputs), outputs=list(spec.outputs), corner="typ",
                               workdir=DMG / tag / "sim", vectors=vectors, warmup=warmup)
    except FlowError:
        return True            # a netlist that does not even simulate fails `make check` too
    return not res.ok


@pytest.mark.parametrize("name", SERMUX)
def test_d0_d1_swapped_is_caught(name, gds):
    bad = DMG / f"{name}_swap.gds"
    swap_labels(gds[name], name, bad, "D0", "D1")
    assert _sim_fails(CELLS[name], bad, f"{name}_swap"), "D0/D1 swap passed the Verilog comparison"


@pytest.mark.parametrize("name", SERMUX)
def test_latch_to_mux_node_cut_is_caught(name, gds):
    spec = CELLS[name]
    cell = spec.draw()
    x, y = max(cell.vias["l0b"])        # rightmost l0b via: the mux transmission gate's input
    bad = DMG / f"{name}_cut.gds"
    remove_via(gds[name], name, bad, x, y)
    assert _sim_fails(spec, bad, f"{name}_cut"), "cut latch-to-mux node passed the Verilog comparison"
