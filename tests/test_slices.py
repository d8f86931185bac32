"""Pad-pitch slices (issue 17): kit DRC in a column between tap slices, kit LVS against
the hand CDL, LEF committed = regenerated and read by OpenROAD with the kit tech LEF,
datasheet committed = regenerated, not a kit cell (XOR against sg13g2_stdcell and sg13g2_io),
every [slice] template key read by the slice frame; each check shown to fail on a damage."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.library import SLICES
from flintmux.layout.tech import LAYERS, kit_file
from flintmux.layout.template import load as load_template
from flintmux.tools import run
from flintmux.verify import xor
from flintmux.verify.kit import need_tool, run_drc
from flintmux.verify.slices import column_layout, empty_lvs, slice_lvs
from flintmux.verify.unmet import key_read
from flintmux.views import slicesheet
from flintmux.views.lef import check_against_layout, committed_difference, lef_path, parse_lef

from edges import edge_values, sig_step

NAMES = sorted(SLICES)
OUT = BUILD / "slices"


@pytest.fixture(scope="module")
def sgds():
    return {n: build_cell(SLICES[n], OUT / "gds") for n in NAMES}


DAMAGED = "flintmux_tieslice_1_m1cut"     # a Metal1 gap of the tie slice closed below M1.b
DAMAGED_TERM = "flintmux_termslice_1_m1cut"   # issue 19: the same damage in the termination slice
DAMAGED_DRV = "flintmux_drvslice_1_m1cut"  # and one of the driver slice (issue 18)


@pytest.fixture(scope="module")
def sdrc(sgds):
    """One kit DRC run: every slice's column, and damaged tie and driver slices' columns (same run)."""
    from flintmux.verify.damage import spacing_cut
    bad = {}
    for dmg, name in ((DAMAGED, "flintmux_tieslice_1"), (DAMAGED_TERM, "flintmux_termslice_1"),
                      (DAMAGED_DRV, "flintmux_drvslice_1")):
        bad[dmg] = OUT / "gds" / f"{dmg}.gds"
        spacing_cut(sgds[name], name, bad[dmg])
    return run_drc({**sgds, **bad}, OUT / "drc", arrange=column_layout)


@pytest.mark.parametrize("damaged", [DAMAGED, DAMAGED_TERM, DAMAGED_DRV])
def test_slice_drc_catches_a_spacing_cut(sdrc, damaged):
    mine = {k: n for k, n in sdrc.by_block.items() if k.startswith(damaged + ":")}
    assert any(k.endswith(":M1.b") for k in mine), f"the M1.b cut in {damaged} was not reported: {sdrc.by_block}"


@pytest.mark.parametrize("name", NAMES)
def test_slice_drc_clean(name, sdrc):
    mine = {k: n for k, n in sdrc.by_block.items() if k.startswith(name + ":")
            or (k.startswith("?:"))}
    assert not mine, f"DRC violations in the {name} column: {mine} (report in {sdrc.run_dir})"


@pytest.mark.parametrize("name", NAMES)
def test_slice_lvs_match(name, sgds):
    res = slice_lvs(SLICES[name], sgds[name], OUT / "lvs" / name)
    assert res.ok, f"LVS {name}: {res.message} (run dir {res.run_dir})"


def _short_vdd_to_vss(gds: Path, name: str, out: Path) -> Path:
    """Damage: a via stack where the VSS spine crosses the VDD strap."""
    from flintmux.layout.slicecell import SliceCell
    ly = db.Layout()
    ly.read(str(gds))
    s = SliceCell("probe")
    x0, x1 = s.f.vss_spine
    h, sw = s.f.height, s.canvas.supply_width
    c = ly.cell(name)
    via = "Via2" if s.canvas.supply_layer == "Metal3" else "Via3"
    a = 0.19
    xc, yc = (x0 + x1) / 2, h - sw / 4
    c.shapes(ly.layer(*LAYERS[via])).insert(db.DBox(xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2))
    ly.write(str(out))
    return out


def test_empty_lvs_catches_a_short(sgds, tmp_path):
    name = "flintmux_fillslice_1"
    bad = _short_vdd_to_vss(sgds[name], name, tmp_path / f"{name}.gds")
    res = slice_lvs(SLICES[name], bad, OUT / "lvs_damage" / name)
    assert not res.ok and "VDD and VSS are one net" in res.message.replace("pins ", ""), res.message


def test_empty_lvs_catches_a_missing_pin(sgds, tmp_path):
    name = "flintmux_tapslice_1"
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(SLICES[name].cdl.read_text().replace("VBIAS VDD VSS", "VBIAS VDD VSS VREF", 1))
    ok, msg = empty_lvs(name, sgds[name], cdl, OUT / "lvs" / name)
    assert not ok and "pin VREF has no label" in msg, msg


def test_slice_lvs_sees_swapped_ports_without_devices(sgds, tmp_path):
    """A slice without devices is matched by empty_lvs, not by the deck's comparison; the port
    order of its .SUBCKT line (issue 30) is required all the same."""
    name = "flintmux_tapslice_1"
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(SLICES[name].cdl.read_text().replace("VBIAS VDD VSS", "VDD VBIAS VSS", 1))
    res = slice_lvs(SLICES[name], sgds[name], OUT / "lvs_damage" / "ports", cdl)
    assert not res.ok and f"{name}: .SUBCKT port order 'VDD VBIAS VSS' is not the cell's interface " \
        "'VBIAS VDD VSS'" in res.message, res.message


@pytest.mark.parametrize("name", NAMES)
def test_slice_lef_committed_and_agrees(name, sgds):
    spec = SLICES[name]
    diff = committed_difference(spec, sgds[name])
    assert diff is None, f"{lef_path(spec)} is stale at {diff}; python -m flintmux.views.lef {name} --commit"
    bad = check_against_layout(lef_path(spec), sgds[name], name)
    assert not bad, bad


def test_openroad_reads_slice_lefs():
    need_tool("openroad")
    t = load_template()["kit"]
    lefs = [kit_file(t["tech_lef"])] + [lef_path(SLICES[n]) for n in NAMES]
    OUT.mkdir(parents=True, exist_ok=True)
    tcl = OUT / "read_lef.tcl"
    tcl.write_text("".join(f"read_lef {p}\n" for p in lefs) + (
        "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
        "  puts \"MASTER [$m getName] [$m getType] [$m getWidth] [$m getHeight]\" } }\n"))
    r = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cell="slices", step="openroad",
            log=OUT / "read_lef.log")
    bad = [ln for ln in r.stdout.splitlines() if re.search(r"WARNING|ERROR|Error", ln)]
    assert r.returncode == 0 and not bad, r.stdout
    masters = {f[1]: f[2:] for f in (ln.split() for ln in r.stdout.splitlines()) if f and f[0] == "MASTER"}
    for n in NAMES:
        assert masters.get(n, [None])[0] == "BLOCK", f"{n}: {masters.get(n)}"


@pytest.mark.parametrize("name", NAMES)
def test_slice_datasheet_committed(name):
    spec = SLICES[name]
    fresh = slicesheet.render(spec)
    committed = spec.folder / "datasheet.md"
    assert committed.is_file() and committed.read_text() == fresh, \
        f"{committed} differs from the regenerated one; python -m flintmux.views.slicesheet --commit"


@pytest.fixture(scope="module")
def slice_xor(sgds, monkeypatch_module):
    # a fill slice has nothing on Activ/GatPoly/Metal1: the slices are compared on their
    # own metals too, so an empty fill can neither match nor hide a copied pad's metal
    monkeypatch_module.setattr(xor, "XOR_LAYERS", xor.XOR_LAYERS + ("Metal2", "Metal3", "Metal4"))
    xor.kit_cells.cache_clear()
    ours = {}
    for n in NAMES:
        ours.update(xor.load_library(sgds[n], "flintmux", [n]))
    rep = xor.check(ours)
    xor.kit_cells.cache_clear()
    return rep


@pytest.fixture(scope="module")
def monkeypatch_module():
    mp = pytest.MonkeyPatch()
    yield mp
    mp.undo()


@pytest.mark.parametrize("name", NAMES)
def test_slice_not_a_kit_cell(name, slice_xor):
    m = slice_xor.closest[name]
    # the check's own verdict (xor.check: equal, or below NEAR_FRACTION), not a copy of it
    assert m not in slice_xor.equal + slice_xor.near, f"{name}: {m.line()}"


def test_every_slice_key_read():
    unread = [k for k in load_template()["slice"] if not key_read(k, within="slice_canvas")]
    assert not unread, f"[slice] keys no slice generator reads: {unread}"


def test_every_slice_has_views():
    for n in NAMES:
        s = SLICES[n]
        for p in (s.cdl, s.verilog, lef_path(s), s.folder / "datasheet.md"):
            assert p.is_file(), f"{n}: {p} missing"


# ----------------------------------------------------------------- tie slice: DC and protection
from flintmux.conditions import CORNERS                      # noqa: E402
from flintmux.verify import slicebench as SB                 # noqa: E402

TIE = "flintmux_tieslice_1"
RAILS = {"VDD", "VSS"}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tie_dc(corner):
    v = SB.tie_dc(SLICES[TIE], corner, OUT / "bench")
    bad = SB.tie_problems({corner: v})
    assert not bad, f"{TIE}: {bad}"


def test_tie_dc_can_fail(monkeypatch):
    """MN1's source moved to VDD in the extracted netlist: TIE_LO no longer reaches VSS."""
    real = SB.extracted

    def broken(spec, workdir):
        net, ports = real(spec, workdir)
        text = net.read_text()
        new = re.sub(r"^(X\S+ TIE_LO \S+ )VSS( VSS sg13_lv_nmos)", r"\1VDD\2", text, count=1, flags=re.M)
        assert new != text, "damage found no TIE_LO NMOS in the extracted netlist"
        bad = net.with_name("broken.spice")
        bad.write_text(new)
        return bad, ports
    monkeypatch.setattr(SB, "extracted", broken)
    v = SB.tie_dc(SLICES[TIE], "typ_1p20V_25C", OUT / "bench_damage")
    bad = SB.tie_problems({"typ_1p20V_25C": v})
    assert [b.split(" ")[1] for b in bad] == ["TIE_LO"], (v, bad)


def _committed(name: str) -> dict[str, list[float]]:
    """{corner: [values]} of a slice in reports/slices.toml (what the datasheet tables print)."""
    import tomllib
    return tomllib.loads(SB.MEASURED.read_text())[name]["corners"]


TOML_SIG = 6           # reports/slices.toml prints 6 significant digits (SB.toml_text)


@pytest.mark.parametrize("out", ["TIE_HI", "TIE_LO"])
def test_tie_margin_bites_just_past_and_not_just_inside(out):
    """Issue 32: at each corner the committed tie figures with one output set one printed step
    (6 significant digits, as reports/slices.toml prints) past TIE_MARGIN of VDD from its rail:
    that corner and output are named alone; one step inside: passes."""
    keys = SB.BENCHES["tie"]["keys"]
    base = {c: dict(zip(keys, v)) for c, v in _committed(TIE).items()}
    assert set(base) == set(CORNERS) and not SB.tie_problems(base), base
    wrong = []
    for c, v in base.items():
        vdd = v["vdd"]
        ref, edge = (vdd, (1 - SB.TIE_MARGIN) * vdd) if out == "TIE_HI" else (0.0, SB.TIE_MARGIN * vdd)
        for value, must_fail in zip(edge_values(ref, edge, sig_step(edge, TOML_SIG)), (True, False)):
            one = {c_: dict(v_) for c_, v_ in base.items()}
            one[c]["hi" if out == "TIE_HI" else "lo"] = float(value)
            bad = SB.tie_problems(one)
            if [b.split(" ")[:2] for b in bad] != ([[f"{c}:", out]] if must_fail else []):
                wrong.append(f"{c} {out} {value} V (limit {edge:.6g} V): {bad or 'passed'}; must "
                             f"{'be named alone' if must_fail else 'pass'}")
    assert not wrong, "\n".join(wrong)


def test_datasheets_state_the_tie_margin_and_tolerance():
    """The tie and decap datasheets' checks sentences (flintmux.views.slicesheet.CHECKS) state
    TIE_MARGIN and DECAP_TOLERANCE: moving a constant alone fails here."""
    tie = " ".join(slicesheet.CHECKS["tie"])
    want = f"TIE_HI >= {(1 - SB.TIE_MARGIN) * 100:g} % of VDD, TIE_LO <= {SB.TIE_MARGIN * 100:g} % of VDD"
    assert want in tie, f"the tie datasheet does not say {want!r}: {tie}"
    for kind in ("decap", "swingref"):
        text = " ".join(slicesheet.CHECKS[kind])
        assert re.search(rf"compared with this table \((tolerance )?{SB.DECAP_TOLERANCE * 100:g} %", text), \
            f"the {kind} datasheet does not state {SB.DECAP_TOLERANCE:.0%}: {text}"


def gates_on_rails(netlist: str) -> list[str]:
    """MOS lines (M or X, d g s b model) whose gate is VDD or VSS."""
    bad = []
    for ln in netlist.splitlines():
        f = ln.split()
        if len(f) >= 6 and f[0][:1].upper() in "MX" and "sg13_" in f[5] and f[2] in RAILS:
            bad.append(ln)
    return bad


def test_tie_no_gate_on_a_rail():
    net, _ = SB.extracted(SLICES[TIE], OUT / "bench")
    for what, text in (("hand CDL", SLICES[TIE].cdl.read_text()), ("extracted", net.read_text())):
        assert not gates_on_rails(text), f"{TIE} {what}: gate on a rail: {gates_on_rails(text)}"
    # the check can fail: the kit-style decap line (gate on VDD) is caught
    assert gates_on_rails("MN0 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u")


# ----------------------------------------------------------------- decap slice: figures vs datasheet
DECAP = "flintmux_decapslice_1"


@pytest.fixture(scope="module")
def decap_fresh():
    spec = SLICES[DECAP]
    return {c: [SB.decap_figures(spec, c, OUT / "bench")[k] for k in SB.BENCHES["decap"]["keys"]]
            for c in CORNERS}


def test_decap_figures_match_datasheet(decap_fresh):
    sheet = SB.datasheet_figures(SLICES[DECAP].folder / "datasheet.md")
    assert set(sheet) == set(CORNERS), f"datasheet corners {sorted(sheet)}"
    bad = SB.compare_to_datasheet(decap_fresh, sheet)
    assert not bad, f"{DECAP} datasheet vs a fresh measurement (tolerance {SB.DECAP_TOLERANCE:.0%}): {bad}"


SHEET_SIG = 4          # the slice datasheets' measured tables print 4 significant digits


@pytest.mark.parametrize("side", ["away", "toward"])
@pytest.mark.parametrize("name", [DECAP, "flintmux_swingrefslice_1"])
def test_datasheet_check_bites_just_past_its_tolerance(name, side):
    """Issue 32: compare_to_datasheet (DECAP_TOLERANCE of the larger value) against the committed
    figures (reports/slices.toml, a stand-in for a fresh measurement): every value of the
    datasheet's table, each corner and column (the swing reference's negative steps too), set
    one printed step (4 significant digits) past the tolerance, away from zero or toward it: named
    alone; one step inside: passes. The rest of the table as the datasheet prints it."""
    tol = SB.DECAP_TOLERANCE
    fresh = _committed(name)
    sheet = SB.datasheet_figures(SLICES[name].folder / "datasheet.md")
    assert set(sheet) == set(fresh) and not SB.compare_to_datasheet(fresh, sheet), (fresh, sheet)
    wrong = []
    for c, vals in fresh.items():
        for k, a in enumerate(vals):
            edge = a / (1 - tol) if side == "away" else a * (1 - tol)
            for value, must_fail in zip(edge_values(a, edge, sig_step(edge, SHEET_SIG)), (True, False)):
                off = {c_: list(v) for c_, v in sheet.items()}
                off[c][k] = float(f"{value:.{SHEET_SIG}g}")
                dev = abs(off[c][k] - a) / max(abs(a), abs(off[c][k]))
                bad = SB.compare_to_datasheet(fresh, off)
                if [b.split(":")[0] for b in bad] != ([f"{c} column {k + 1}"] if must_fail else []) \
                        or not (tol < dev <= 1.2 * tol if must_fail else 0.8 * tol <= dev < tol):
                    wrong.append(f"{c} column {k + 1} {a:.6g} -> {off[c][k]} ({dev / tol:.3f} x the tolerance): "
                                 f"{bad or 'passed'}; must {'be named alone' if must_fail else 'pass'}")
    assert not wrong, "\n".join(wrong)


def test_decap_short_is_caught_by_lvs(sgds, tmp_path):
    """A via joining the VSS spine to the VDD strap: the kit LVS no longer matches."""
    bad = _short_vdd_to_vss(sgds[DECAP], DECAP, tmp_path / f"{DECAP}.gds")
    res = slice_lvs(SLICES[DECAP], bad, OUT / "lvs_damage" / DECAP)
    assert not res.ok, res.message


def test_tie_contact_removed_is_caught_by_lvs(sgds, tmp_path):
    """The only contact of MN1's gate (net2) removed: the kit LVS no longer matches."""
    from flintmux.layout.generators.slices import tie_place
    from flintmux.layout.slicecell import SliceCell
    from flintmux.verify.damage import remove_via
    s = SliceCell("probe")
    s.frame()
    x, y = tie_place(s)["MN1"]["g"]
    bad = tmp_path / f"{TIE}.gds"
    remove_via(sgds[TIE], TIE, bad, x, y, layer="Cont")
    res = slice_lvs(SLICES[TIE], bad, OUT / "lvs_damage" / "tie_cont")
    assert not res.ok, res.message


# ----------------------------------------------------------------- swing reference: DC test
REF = "flintmux_swingrefslice_1"


@pytest.fixture(scope="module")
def ref_fresh():
    return {c: SB.swingref_dc(SLICES[REF], c, OUT / "bench") for c in CORNERS}


def ref_problems(fresh: dict[str, dict]) -> list[str]:
    bad = []
    for c, v in fresh.items():
        if abs(v["ratio"] - SB.REF_RATIO) > SB.REF_RATIO_TOL:
            bad.append(f"{c}: VBIAS/VDD {v['ratio']:.3f}, goal {SB.REF_RATIO} +- {SB.REF_RATIO_TOL}")
        for k in ("dv_out_mV", "dv_in_mV"):
            if abs(v[k]) > SB.REF_REG_MV:
                bad.append(f"{c}: {k} {v[k]:.1f} mV, goal <= {SB.REF_REG_MV} mV")
    return bad


def test_swingref_dc(ref_fresh):
    bad = ref_problems(ref_fresh)
    assert not bad, f"{REF}: {bad}"


def test_swingref_figures_match_datasheet(ref_fresh):
    keys = SB.BENCHES["swingref"]["keys"]
    fresh = {c: [v[k] for k in keys] for c, v in ref_fresh.items()}
    bad = SB.compare_to_datasheet(fresh, SB.datasheet_figures(SLICES[REF].folder / "datasheet.md"))
    assert not bad, f"{REF} datasheet vs a fresh measurement: {bad}"


def test_swingref_dc_can_fail(monkeypatch):
    """The PMOS diode narrowed to the NMOS width in the extracted netlist: VBIAS falls out of its band."""
    real = SB.extracted

    def narrowed(spec, workdir):
        net, ports = real(spec, workdir)
        text = net.read_text()
        new = re.sub(r"(sg13_lv_pmos .*?)w=4\.2u", r"\1w=0.6u", text, count=1)
        assert new != text, "damage found no 4.2 um PMOS in the extracted netlist"
        bad = net.with_name("narrowed.spice")
        bad.write_text(new)
        return bad, ports
    monkeypatch.setattr(SB, "extracted", narrowed)
    v = SB.swingref_dc(SLICES[REF], "typ_1p20V_25C", OUT / "bench_damage")
    assert ref_problems({"typ_1p20V_25C": v}), v
