"""CI proves its own checks (statement of work; issue 8): damaged copies of
EVERY cell, made in build/damage/, each caught by the check meant for it.

  spacing  a Metal1 gap closed one grid step below M1.b, and in another copy a GatPoly gap
           one grid step below Gat.b -> kit DRC (one batched run), flagged on that layer's
           rules only; in each copy the other layer's gap sits at exactly its rule and passes
  contact  the only Cont of a gate removed          -> kit LVS (one batched run, below)
  W/L      the hand CDL's W or L of one device of each kind one grid step up or down
                                                    -> kit LVS (the same batched run), while
           the committed CDL matches in it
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
from flintmux.layout.build import BUILD, build_cell
from flintmux.verify.damage import cdl_step, first_devices, remove_via, swap_labels
from flintmux.errors import FlowError
from flintmux.verify import biasdc
from flintmux.verify.funcsim import CORNERS, functional_check, subckt_ports
from test_cells import held
from flintmux.layout.library import CELLS, SLICES, get
from flintmux.verify.kit import extract, fmt_um, run_lvs, run_lvs_batch

NAMES = sorted(CELLS)
DMG = BUILD / "damage" / "matrix"
# every cell with devices, row cells and slices: the W/L damage needs a device to move
WITH_DEVICES = sorted(n for n, s in {**CELLS, **SLICES}.items() if first_devices(s.cdl.read_text()))
STEPS = [(p, k) for p in ("w", "l") for k in (1, -1)]      # one grid step up and down, W and L


def _tag(device: str, param: str, steps: int) -> str:
    return f"{device}_{param}{'p' if steps > 0 else 'm'}{abs(steps)}"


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


@pytest.fixture(scope="module")
def lvs_damage(gds):
    """One batched kit LVS (flintmux.verify.kit.run_lvs_batch: one extraction of each layout,
    one comparison) of, for every cell with devices: its committed CDL (must match), and copies
    with one device of each kind (each model the CDL holds: lv NMOS/PMOS, rppd, ...) one
    manufacturing grid step wider, narrower, longer and shorter; for every row cell, its layout
    with the only Cont of a gate removed against the committed CDL."""
    out = DMG / "lvs"
    lay = dict(gds)
    lay.update({n: build_cell(SLICES[n], out / "gds") for n in WITH_DEVICES if n in SLICES})
    pairs, plan = {}, {}
    for n in WITH_DEVICES:
        text = get(n).cdl.read_text()
        pairs[f"{n}__committed"] = (n, lay[n], text)
        for model, dev in first_devices(text).items():
            for param, k in STEPS:
                bad, old, new = cdl_step(text, dev, param, k)
                pairs[f"{n}__{_tag(dev, param, k)}"] = (n, lay[n], bad)
                plan[(n, _tag(dev, param, k))] = (model, dev, param, old, new)
    for n in NAMES:
        x, y = sorted(CELLS[n].draw().gate_contacts)[0]
        cut = out / "contact" / f"{n}.gds"
        remove_via(gds[n], n, cut, x, y, layer="Cont")
        pairs[f"{n}__contact"] = (n, cut, CELLS[n].cdl.read_text())
        plan[(n, "contact")] = (x, y)
    return run_lvs_batch(pairs, out / "batch"), plan


@pytest.mark.parametrize("name", NAMES)
def test_gate_contact_removed_caught_by_lvs(name, lvs_damage):
    res, plan = lvs_damage
    r = res[f"{name}__contact"]
    record_damage(name, "contact", "LVS" if not r.ok else "MISSED")
    assert not r.ok, f"LVS passed {name} with the gate contact at {plan[(name, 'contact')]} removed"
    assert re.search(r": (device|net|pin) ", r.message), f"LVS message names nothing: {r.message}"


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_cdl_grid_step_caught_by_lvs(name, lvs_damage):
    """The kit deck compares W and L with no tolerance: one grid step (GRID, the kit's
    manufacturing grid) up or down on one device of each kind is a mismatch naming the device
    and both values, while the committed CDL matches in the same run."""
    res, plan = lvs_damage
    ok = res[f"{name}__committed"]
    assert ok.ok, f"the committed CDL of {name} does not match in the batch: {ok.message}"
    missed, unnamed = [], []
    for (n, tag), info in plan.items():
        if n != name or tag == "contact":
            continue
        model, dev, param, old, new = info
        r = res[f"{name}__{tag}"]
        what = f"{dev} ({model}) {param} {fmt_um(old)} -> {fmt_um(new)} um"
        if r.ok:
            missed.append(what)
        elif not re.search(rf"device schematic {dev} .*: {param} {fmt_um(old)} vs {fmt_um(new)} "
                           r"\(layout vs schematic\)", r.message, re.I):
            unnamed.append(f"{what}: {r.message}")
    record_damage(name, "cdl-W/L", "MISSED" if missed else "LVS")
    assert not missed, f"LVS matched {name} with one grid step: " + "; ".join(missed)
    assert not unnamed, "LVS did not name the device and values: " + " | ".join(unnamed)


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


# ------------------------------------------------- shared case c-lvs-damage ----
CASE = Path(__file__).parent / "fixtures" / "c-lvs-damage"
CASE_FILES = sorted(CASE.glob("*.cdl"))


@pytest.mark.parametrize("cdl", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_case_cdl_is_rejected(cdl, gds):
    """Each of the case's hand CDLs (the cf1f0ac CDL with one change: two ports swapped on the
    .SUBCKT line, or MN0's W or L one grid step off) against the cell's layout, by the project's
    LVS step: no match, naming what is wrong. The W/L files keep cf1f0ac's port order, which is
    no longer the committed one; the deck's W/L mismatch must be named all the same. (The
    committed CDLs match: test_cells::test_lvs_match.)"""
    cell, change = cdl.stem.split("__")
    res = run_lvs(cell, gds[cell], cdl, DMG / "case" / cdl.stem)
    record_damage(cell, f"case-{change.split('_')[0]}", "LVS" if not res.ok else "MISSED")
    assert not res.ok, f"LVS matched {cdl.name} against {cell}'s layout: {res.message}"
    assert "\n" not in res.message, res.message
    if change.startswith("ports"):
        got = subckt_ports(cdl.read_text(), cell)
        assert f"{cell}: .SUBCKT port order '{' '.join(got)}' is not the cell's interface " \
               f"'{' '.join(CELLS[cell].ports)}'" in res.message, res.message
    else:
        dev, pv = change.split("_")
        param, new = pv[0], float(pv[1:].rstrip("u"))
        old = float(re.search(rf"^{dev} .*\b{param}=([0-9.]+)u", CELLS[cell].cdl.read_text(), re.M).group(1))
        assert re.search(rf"device schematic {dev} .*: {param} {fmt_um(old)} vs {fmt_um(new)} "
                         r"\(layout vs schematic\)", res.message, re.I), res.message
