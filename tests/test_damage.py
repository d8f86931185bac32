"""CI proves its own checks (statement of work; issue 8): damaged copies of
EVERY cell, made in build/damage/, each caught by the check meant for it.

  spacing  a Metal1 gap closed one grid step below M1.b, and in another copy a GatPoly gap
           one grid step below Gat.b -> kit DRC (one batched run), flagged on that layer's
           rules only; in each copy the other layer's gap sits at exactly its rule and passes
  contact  the only Cont of a gate removed          -> kit LVS
  swap     two inputs' labels traded                -> extracted sim vs Verilog
(LEF pin moved: tests/test_lef.py; Liberty delay halved: tests/test_liberty.py;
serialiser latch-to-mux cut: tests/test_serialiser_faults.py.)
A summary table of damage x check is printed at the end of the run.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import SPACING, record_damage, spacing_copy
from flintmux.layout.build import BUILD
from flintmux.verify.damage import remove_via, swap_labels
from flintmux.errors import FlowError
from flintmux.verify import biasdc
from flintmux.verify.funcsim import CORNERS, functional_check
from test_cells import held
from flintmux.layout.library import CELLS
from flintmux.verify.kit import extract, run_lvs

NAMES = sorted(CELLS)
DMG = BUILD / "damage" / "matrix"
CASES = Path(__file__).parent / "cases"


def _flagged(spacing_drc, block: str) -> dict[str, int]:
    """{rule: violations} the damaged-copy DRC run found in copy `block`."""
    return {key.split(":", 1)[1]: k for key, k in spacing_drc.by_block.items() if key.split(":", 1)[0] == block}


@pytest.mark.parametrize("layer", SPACING)
@pytest.mark.parametrize("name", NAMES)
def test_spacing_cut_caught_by_drc(name, layer, spacing_drc):
    """A `layer` gap closed one manufacturing grid step below its space rule (conftest's
    spacing_drc): flagged, and on that layer's rules only (the other layer's gap in the same
    copy sits at exactly its rule: one layer fails while the others pass)."""
    rule = SPACING[layer][0]
    got = _flagged(spacing_drc, spacing_copy(name, layer))
    own = rule.split(".")[0] + "."
    record_damage(name, f"space-{rule.split('.')[0]}", f"DRC {rule}" if got.get(rule) else "MISSED")
    assert got.get(rule), f"DRC missed the {layer} gap one grid step below {rule} in {name}: {got}"
    assert all(r.startswith(own) for r in got), \
        f"{name}: the copy with only a {layer} gap below {rule} broke other layers' rules too: {got}"


@pytest.mark.parametrize("layer", SPACING)
@pytest.mark.parametrize("name", NAMES)
def test_spacing_at_the_rule_passes_drc(name, layer, spacing_drc):
    """The same `layer` gap closed to exactly its rule (one grid step less), in every other
    copy: not flagged."""
    rule = SPACING[layer][0]
    for other in SPACING:
        if other != layer:
            got = _flagged(spacing_drc, spacing_copy(name, other))
            assert rule not in got, f"DRC flagged {rule} in {name} with a {layer} gap at exactly {rule}: {got}"


@pytest.mark.parametrize("name", NAMES)
def test_gate_contact_removed_caught_by_lvs(name, gds):
    cell = CELLS[name].draw()
    x, y = sorted(cell.gate_contacts)[0]
    out = DMG / "contact" / f"{name}.gds"
    remove_via(gds[name], name, out, x, y, layer="Cont")
    res = run_lvs(name, out, CELLS[name].cdl, DMG / "contact" / f"lvs_{name}")
    record_damage(name, "contact", "LVS" if not res.ok else "MISSED")
    assert not res.ok, f"LVS passed {name} with the gate contact at ({x}, {y}) removed"
    assert re.search(r": (device|net|pin) ", res.message), f"LVS message names nothing: {res.message}"


@pytest.mark.parametrize("name", NAMES)
def test_inputs_swapped_caught_by_sim(name, gds):
    """Two inputs swapped; a one-input cell (delay chain) gets an inner node cut instead:
    the Via1 that lands its first inner net on the next stage's input removed."""
    spec = CELLS[name]
    out = DMG / "swap" / f"{name}.gds"
    if not spec.outputs:
        # a bias cell (no logic): its two outputs' labels traded, caught by its DC test
        a, b = spec.analog_out[:2]
        swap_labels(gds[name], name, out, a, b)
        net = DMG / "swap" / f"dc_{name}"
        fresh = biasdc.bias_dc(spec, "typ", workdir=net, gds=out)
        bad = biasdc.compare_dc(fresh, biasdc.load()[name][biasdc.corner_name("typ")])
        record_damage(name, f"swap {a}/{b}", "DC" if bad else "MISSED")
        assert bad, f"the DC test passed {name} with {a}/{b} swapped"
        return
    if len(spec.inputs) >= 2:
        a, b = spec.inputs[:2]
        swap_labels(gds[name], name, out, a, b)
        what = f"swap {a}/{b}"
    else:
        vias = spec.draw().vias
        net = sorted(vias)[0]
        x, y = max(vias[net])                 # the landing furthest right: the next stage's input
        remove_via(gds[name], name, out, x, y)
        what = f"cut {net}"
    net = extract(name, out, DMG / "swap" / f"ext_{name}")
    vectors, warmup = spec.sim_vectors()
    try:
        res = functional_check(cell=name, spice_path=net, verilog_path=spec.verilog,
                               inputs=list(spec.inputs), outputs=list(spec.outputs), corner="typ",
                               workdir=DMG / "swap" / f"sim_{name}", vectors=vectors, warmup=warmup,
                               hold=held(spec, "typ"))
        caught = not res.ok
    except FlowError:
        caught = True
    record_damage(name, what, "SIM" if caught else "MISSED")
    assert caught, f"extracted sim passed {name} with {what}"


# A resistive bridge from the output to VSS (a classic defect: a conducting residue between two
# wires) that only the slow corner sees: the output's pull-up holds a 1 above HI_FRAC of VDD
# against it at typ but not at slow (ss models, 1.08 V, 125 C: a weaker PMOS). flintmux_dly2_1
# at 13 kohm, the middle of the bridges this test's run passes at typ and fails at slow (11 ..
# 16 kohm tried; 10 kohm fails typ too, 20 kohm passes both): its 1 samples at 0.837 VDD at
# typ and 0.754 VDD at slow.
BRIDGED, BRIDGE_OHM = "flintmux_dly2_1", 13e3


def test_slow_only_damage_caught_at_slow(gds):
    """Issue 32: each planted damage above is judged at typ; this one breaks the slow corner
    alone, so a functional check that ignored slow (or simulated it at typ) would pass it.
    Every corner of funcsim.CORNERS is run: typ must pass, slow must fail, and its message
    name the corner."""
    spec = CELLS[BRIDGED]
    work = DMG / "bridge"
    net = extract(BRIDGED, gds[BRIDGED], work / "ext")
    text = net.read_text()
    end = text.lower().rindex(".ends")
    out = spec.outputs[0]
    bad = work / f"{BRIDGED}_bridged.spice"
    bad.write_text(text[:end] + f"Rbridge {out} VSS {BRIDGE_OHM:g}\n" + text[end:])
    failed = {}
    for corner in CORNERS:
        res = functional_check(cell=BRIDGED, spice_path=bad, verilog_path=spec.verilog, inputs=list(spec.inputs),
                               outputs=list(spec.outputs), corner=corner, workdir=work / corner)
        if not res.ok:
            failed[corner] = res
    record_damage(BRIDGED, "bridge", "SIM slow" if list(failed) == ["slow"] else "MISSED")
    assert list(failed) == ["slow"], (f"{BRIDGED} with {out} bridged to VSS by {BRIDGE_OHM:g} ohm failed at "
                                      f"{sorted(failed) or 'no corner'}; must fail at slow alone:\n"
                                      + "\n".join(r.table() for r in failed.values()))
    res = failed["slow"]
    assert res.message.startswith(f"{BRIDGED} @ slow:") and "mismatch" in res.message, res.message
    mism = {(vo[out], so[out]) for _, vo, so in res.rows if vo != so}
    assert mism == {("1", "x")}, f"the bridge must leave only the 1s short of HI_FRAC:\n{res.table()}"


def test_cdl_width_change_named_by_lvs(gds):
    """The LVS failure names the device and the parameter, read from the lvsdb: a copy of
    mux2tg_1's CDL with MN0 at W 0.66 (tests/cases/cdl_mux2tg_1_w066.txt) against the layout's 0.64."""
    name = "flintmux_mux2tg_1"
    old, new = (CASES / "cdl_mux2tg_1_w066.txt").read_text().splitlines()[:2]
    src = CELLS[name].cdl.read_text()
    assert old in src, f"{CELLS[name].cdl} has no line {old!r}; update the case file"
    bad = DMG / "cdl_w" / f"{name}.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(src.replace(old, new, 1))
    res = run_lvs(name, gds[name], bad, DMG / "cdl_w" / "lvs")
    record_damage(name, "cdl-W", "LVS" if not res.ok else "MISSED")
    assert not res.ok, "LVS passed a CDL whose MN0 is 0.66 um wide against a 0.64 um layout"
    assert "device schematic MN0" in res.message and "W 0.64 vs 0.66" in res.message, res.message
    assert "\n" not in res.message and ".lvsdb" in res.message, res.message
