"""LEF views: committed = regenerated, OpenROAD reads them cleanly, they agree with
the layout, and the LEF-against-layout check catches a pin moved off its shape."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from flintmux.layout.build import BUILD
from flintmux.views.lef import (MACRO_STYLE, antenna, build_lef_path, check_against_layout, committed_difference,
                                lef_path, lef_text, macro_text, move_pin_rect, parse_lef, read_layout)
from flintmux.layout.library import CELLS
from flintmux.layout.tech import kit_file
from flintmux.layout.template import load as load_template
from flintmux.tools import run
from flintmux.verify.kit import need_tool

NAMES = sorted(CELLS)
OUT = BUILD / "lef"
DMG = BUILD / "damage" / "lef"


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_equals_regenerated(name, gds):
    diff = committed_difference(CELLS[name], gds[name])
    assert diff is None, (f"{lef_path(CELLS[name])} differs from the LEF regenerated from the layout "
                          f"({build_lef_path(CELLS[name])}) at {diff}; if intended, `make views` and commit")


@pytest.mark.parametrize("name", NAMES)
def test_lef_is_deterministic(name, gds):
    spec = CELLS[name]
    assert lef_text(spec, gds[name]) == lef_text(spec, gds[name])


@pytest.mark.parametrize("name", NAMES)
def test_lef_header_and_pins(name):
    spec = CELLS[name]
    text = lef_path(spec).read_text()
    assert re.search(r'^VERSION 5\.7 ;\nBUSBITCHARS "\[\]" ;\nDIVIDERCHAR "/" ;$', text, re.M)
    assert text.rstrip().endswith("END LIBRARY")
    body = re.search(rf"^MACRO {name}$(.*?)^END {name}$", text, re.S | re.M).group(1)
    style = MACRO_STYLE[spec.kind]
    assert f"CLASS {style['cls']} ;" in body
    assert "ORIGIN 0 0 ;" in body and f"FOREIGN {name} 0 0 ;" in body
    assert f"SYMMETRY {style['symmetry']} ;" in body
    if style["site"]:
        assert f"SITE {style['site']} ;" in body
    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M))
    assert set(pins) == set(spec.inputs) | set(spec.outputs) | set(spec.analog) | {"VDD", "VSS"}
    gates, diffs = cdl_terminals(spec.cdl)
    # a row cell's analog pins (issue 16: bias inputs and the bias cell's outputs) are routed
    # nets with a direction and antenna figures, USE ANALOG
    ain = [p for p in spec.analog if p not in spec.analog_out]
    for p in list(spec.inputs) + ain:
        use = "ANALOG" if p in spec.analog else "SIGNAL"
        assert "DIRECTION INPUT ;" in pins[p] and f"USE {use} ;" in pins[p], pins[p]
        # what the pin touches, as the hand-written CDL says: a gate (inverter input)
        # and/or a diffusion (transmission-gate input); each needs its antenna figure
        assert p in gates or p in diffs, f"input {p} reaches no transistor in {spec.cdl.name}"
        assert ("ANTENNAGATEAREA" in pins[p]) == (p in gates), \
            f"input {p}: ANTENNAGATEAREA {'missing' if p in gates else 'on a pin that reaches no gate'}"
        assert ("ANTENNADIFFAREA" in pins[p]) == (p in diffs), \
            f"input {p}: ANTENNADIFFAREA {'missing' if p in diffs else 'on a pin that reaches no diffusion'}"
    for p in list(spec.outputs) + list(spec.analog_out):
        assert "DIRECTION OUTPUT ;" in pins[p] and "ANTENNADIFFAREA" in pins[p]
        assert ("USE ANALOG ;" in pins[p]) == (p in spec.analog), pins[p]
    for p, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert "DIRECTION INOUT ;" in pins[p] and f"USE {use} ;" in pins[p]
        assert "SHAPE ABUTMENT ;" in pins[p]


def cdl_terminals(cdl: Path) -> tuple[set[str], set[str]]:
    """(nets on a MOSFET gate, nets on a MOSFET drain or source) in a CDL file."""
    gates, diffs = set(), set()
    for line in cdl.read_text().splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][:1].upper() == "M":
            d, g, s_ = f[1:4]
            gates.add(g)
            diffs.update((d, s_))
    return gates, diffs


def _openroad(lefs: list, tag: str) -> str:
    need_tool("openroad")
    OUT.mkdir(parents=True, exist_ok=True)
    tcl = OUT / f"read_{tag}.tcl"
    tcl.write_text("".join(f"read_lef {p}\n" for p in lefs) + (
        "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
        "  set s [$m getSite]; set sn [expr {$s eq \"NULL\" ? \"-\" : [$s getName]}]\n"
        "  puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]] $sn\" } }\n"))
    r = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cell=tag, step="openroad",
            log=OUT / f"read_{tag}.log")
    out = r.stdout
    assert r.returncode == 0, f"openroad exit {r.returncode}:\n{out}"
    return out


@pytest.mark.parametrize("with_kit_cells", [False, True], ids=["tech+ours", "tech+stdcell+ours"])
def test_openroad_reads_lefs(with_kit_cells):
    t = load_template()["kit"]
    lefs = [kit_file(t["tech_lef"])]
    if with_kit_cells:
        lefs.append(kit_file(t["stdcell_lef"]))
    lefs += [lef_path(CELLS[n]) for n in NAMES]
    out = _openroad(lefs, "kit" if with_kit_cells else "own")
    bad = [ln for ln in out.splitlines() if re.search(r"WARNING|ERROR|Error", ln)]
    assert not bad, "openroad complained:\n" + "\n".join(bad)
    masters = {f[1]: f[2:] for f in (ln.split() for ln in out.splitlines()) if f and f[0] == "MASTER"}
    for n in NAMES:
        spec = CELLS[n]
        assert n in masters, f"openroad did not load {n}:\n{out}"
        v = parse_lef(lef_path(spec).read_text())[n]
        w, h, npins, site = masters[n]
        assert (int(w), int(h)) == (round(v.size[0] * 1000), round(v.size[1] * 1000))
        assert int(npins) == len(spec.inputs) + len(spec.outputs) + len(spec.analog) + 2
        if MACRO_STYLE[spec.kind]["site"]:
            assert site == MACRO_STYLE[spec.kind]["site"]


@pytest.mark.parametrize("name", NAMES)
def test_lef_agrees_with_layout(name, gds):
    bad = check_against_layout(lef_path(CELLS[name]), gds[name], name)
    assert not bad, f"{name}: " + "; ".join(bad)


def _pins(name):
    spec = CELLS[name]
    return list(spec.inputs) + list(spec.outputs) + list(spec.analog) + ["VDD", "VSS"]


@pytest.mark.parametrize("name,pin", [(n, p) for n in NAMES for p in _pins(n)])
def test_pin_moved_off_shape_is_caught(name, pin, gds):
    """Damage: one PORT rectangle of <pin> moved 1 um in x, in a copy under build/."""
    good = lef_path(CELLS[name]).read_text()
    bad = DMG / f"{name}_{pin}_moved.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(move_pin_rect(good, pin, 1.0, 0.0))
    assert bad.read_text() != good
    problems = check_against_layout(bad, gds[name], name)
    assert any(p.startswith(f"pin {pin}:") for p in problems), (
        f"LEF-against-layout check missed {pin} moved by 1 um: {problems}")


@pytest.mark.parametrize("name", NAMES)
def test_pin_missing_from_lef_is_caught(name, gds):
    text = lef_path(CELLS[name]).read_text()
    pin = (CELLS[name].inputs + CELLS[name].analog)[0]
    cut = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", text, flags=re.S | re.M)
    bad = DMG / f"{name}_{pin}_dropped.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(cut)
    assert f"layout pin {pin} is missing from the LEF" in check_against_layout(bad, gds[name], name)


def test_slice_hook_writes_block(gds):
    """kind == "slice" gives CLASS BLOCK and no SITE (no slice exists yet: a row cell stands in)."""
    name = NAMES[0]
    spec = dataclasses.replace(CELLS[name], kind="slice")
    text = macro_text(spec, read_layout(gds[name], name))
    assert "CLASS BLOCK ;" in text and "SITE" not in text


def test_antenna_trace_matches_kit_lef():
    """The antenna trace, run on the kit's own cells, gives the kit LEF's figures."""
    t = load_template()["kit"]
    kit_lef = kit_file(t["stdcell_lef"]).read_text()
    kit_gds = kit_file(t["stdcell_gds"])
    n, wrong = 0, []
    for m in re.finditer(r"^MACRO (\S+)$(.*?)^END \1$", kit_lef, re.S | re.M):
        cell, body = m.groups()
        v = read_layout(kit_gds, cell)
        for p in re.finditer(r"^  PIN (\S+)$(.*?)^  END \1$", body, re.S | re.M):
            pin, pb = p.groups()
            if pin in ("VDD", "VSS"):
                continue
            g = re.search(r"ANTENNAGATEAREA ([\d.]+)", pb)
            d = re.search(r"ANTENNADIFFAREA ([\d.]+)", pb)
            kit = (float(g.group(1)) if g else 0.0, float(d.group(1)) if d else 0.0)
            ours = antenna(v, v.pins[pin])
            n += 1
            if abs(ours[0] - kit[0]) > 5e-4 or abs(ours[1] - kit[1]) > 5e-4:
                wrong.append(f"{cell}.{pin}: kit {kit} trace {ours}")
    assert n > 250, f"only {n} kit pins compared"
    assert not wrong, "\n".join(wrong)
