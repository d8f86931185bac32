"""Our Liberty follows the kit's conventions (sg13g2_stdcell_*.lib, issue 15): one
cell_footprint per family (the kit's rule: name without prefix and drive), the mux styles
apart; rise/fall capacitance on inputs (none on outputs: see flintmux.views.liberty);
max_capacitance the top of the load axis at 0.3 pF x drive, as the kit's peers."""
from __future__ import annotations

import re

import pytest

from flintmux.char.core import drive_factor
from flintmux.conditions import CORNERS
from flintmux.layout.library import CELLS
from flintmux.layout.tech import kit_file
from flintmux.layout.template import ROOT
from flintmux.views import libread as L

NAMES = sorted(CELLS)


def problems(lib: L.Group, spec) -> list[str]:
    """Every convention the cell group of `spec` in `lib` breaks."""
    bad = []
    c = L.cell(lib, spec.name)
    want = re.sub(r"_\d+$", "", spec.name.removeprefix("flintmux_"))
    if c.attrs.get("cell_footprint") != want:
        bad.append(f"cell_footprint {c.attrs.get('cell_footprint')!r}, want {want!r}")
    pins = {p.name: p for p in c.sub("pin")}
    for p in spec.inputs:
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if a not in pins[p].attrs:
                bad.append(f"input {p} has no {a}")
    tpl = L.templates(lib)
    for o in spec.outputs:
        pg = pins[o]
        top = 0.3 * drive_factor(spec)
        mc = float(pg.attrs.get("max_capacitance", "nan"))
        if abs(mc - top) > 1e-9:
            bad.append(f"{o} max_capacitance {mc}, want 0.3 pF x drive = {top}")
        for t in pg.sub("timing"):
            for g in t.groups:
                if g.kind.startswith(("cell_", "rise_tr", "fall_tr")):
                    _, loads, _ = L.table(g, tpl)
                    if abs(loads[-1] - mc) > 1e-9:
                        bad.append(f"{o} {g.kind} load axis ends at {loads[-1]}, max_capacitance {mc}")
        if "capacitance" in pg.attrs:
            # STA adds an output pin's capacitance to the net load; our load axis is the
            # external load, so a written output capacitance would be counted twice
            bad.append(f"output {o} has a capacitance on an unshifted load axis")
    return bad


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_library_follows_kit_conventions(corner):
    lib = L.load(ROOT / "lib" / f"flintmux_{corner}.lib")
    bad = {n: problems(lib, CELLS[n]) for n in NAMES}
    bad = {n: b for n, b in bad.items() if b}
    assert not bad, bad


def test_mux_styles_have_their_own_footprints_as_kit_families_do():
    lib = L.load(ROOT / "lib" / "flintmux_typ_1p20V_25C.lib")
    fp = {n: L.cell(lib, n).attrs["cell_footprint"] for n in NAMES}
    assert fp["flintmux_mux2ti_1"] == fp["flintmux_mux2ti_4"] != fp["flintmux_mux2tg_1"] == fp["flintmux_mux2tg_4"]
    kit = L.load(kit_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    # the kit's rule, seen on its own cells: drives share, other names do not
    assert L.cell(kit, "sg13g2_mux2_1").attrs["cell_footprint"] == L.cell(kit, "sg13g2_mux2_2").attrs["cell_footprint"]
    assert L.cell(kit, "sg13g2_dfrbp_1").attrs["cell_footprint"] != L.cell(kit, "sg13g2_dfrbpq_1").attrs["cell_footprint"]


def test_kit_peers_share_the_max_capacitance_rule():
    """The rule we copy, read from the kit: max_capacitance = 0.3 pF x drive on our peers."""
    kit = L.load(kit_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    for spec in CELLS.values():
        for peer in spec.kit_peer:
            d = int(re.search(r"_(\d+)$", peer).group(1))
            outs = [p for p in L.cell(kit, peer).sub("pin") if p.attrs.get("direction") == "output"]
            assert abs(float(outs[0].attrs["max_capacitance"]) - 0.3 * d) < 1e-9, peer


def test_broken_conventions_are_caught():
    text = (ROOT / "lib" / "flintmux_typ_1p20V_25C.lib").read_text()
    spec = CELLS["flintmux_tinv_1"]
    broken = text.replace('cell_footprint : "tinv";', 'cell_footprint : "tbuf";', 1)
    broken = re.sub(r"(cell \(flintmux_tinv_1\).*?max_capacitance : )0\.3;", r"\g<1>0.15;", broken, count=1,
                    flags=re.S)
    bad = problems(L.parse(broken), spec)
    assert any("cell_footprint" in b for b in bad) and any("max_capacitance" in b for b in bad), bad
    assert not problems(L.parse(text), spec)
