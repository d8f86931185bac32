"""Issue 8, "not a kit cell": no flintmux cell equals a sg13g2_stdcell / sg13g2_io cell
on Activ, GatPoly and Metal1 (XOR, 8 orientations, origin and bbox alignment), and
the check flags kit cells copied under our names (copies built in build/ only)."""
from __future__ import annotations

import sys
from decimal import Decimal

import klayout.db as db
import pytest

from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.library import CELLS
from flintmux.layout.tech import LAYERS, kit_file
from flintmux.layout.template import ROOT, load as load_template
from flintmux.tools import run
from flintmux.verify import xor
from flintmux.verify.xor import check, kit_cells, load_library, print_report

from edges import edge_values

DMG = BUILD / "damage" / "xor"


def test_no_cell_equals_a_kit_cell(gds):
    ours = {}
    for name, path in gds.items():
        ours.update(load_library(path, "flintmux", [name]))
    rep = check(ours)
    out = BUILD / "xor" / "report.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as fh:
        print_report(rep, fh)
    print_report(rep)
    assert set(rep.closest) == set(gds)
    assert rep.ok, "flintmux cell(s) equal or near kit cells:\n" + "\n".join(m.line() for m in rep.equal + rep.near)
    # the committed figures (reports/xor.md, quoted by the README) are today's
    want, have = xor.markdown(rep), xor.REPORT.read_text()
    stale = [ln for ln in want.splitlines() if ln not in have.splitlines()]
    assert want == have, (f"{xor.REPORT} differs from the XOR computed now (rewrite it: python -m "
                          "flintmux.verify.xor --write); today's lines it lacks:\n" + "\n".join(stale))


def test_a_moved_shape_changes_the_committed_xor_figures():
    """The comparison with reports/xor.md can fail: flintmux_tinv_1 with one Metal1 shape of its
    own moved by 20 nm (a copy, built in memory) no longer matches its committed row."""
    name = "flintmux_tinv_1"
    have = xor.REPORT.read_text().splitlines()
    geo = load_library(build_cell(CELLS[name]), "flintmux", [name])[name]
    assert xor.row(check({name: geo}).closest[name]) in have
    m1 = geo.regions["Metal1"]
    poly = next(iter(m1.each()))
    moved = m1.dup()
    moved -= db.Region(poly)
    moved += db.Region(poly.moved(20, 0))
    geo = xor.Geo(geo.lib, geo.name, dict(geo.regions, Metal1=moved.merged()))
    assert xor.row(check({name: geo}).closest[name]) not in have


def _fake(kit_gds_key: str, kit_cell: str, name: str, trans: db.Trans = db.Trans(),
          hierarchical: bool = False, nudge_metal1: int = 0) -> "db.Layout":
    """A copy of a kit cell renamed as if ours, written to build/damage/xor/<name>.gds.

    trans: placement of the copy; hierarchical: the kit geometry sits in a sub-cell
    instance and the top cell adds a label and a pin shape; nudge_metal1: move one
    Metal1 shape by that many nm (a near copy that must NOT be flagged equal).
    """
    src = db.Layout()
    src.read(str(kit_file(load_template()["kit"][kit_gds_key])))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(name)
    if hierarchical:
        sub = ly.create_cell(name + "_core")
        sub.copy_tree(src.cell(kit_cell))
        top.insert(db.CellInstArray(sub.cell_index(), trans))
        top.shapes(ly.layer(*LAYERS["Metal1.text"])).insert(db.Text("A", db.Trans()))
        top.shapes(ly.layer(*LAYERS["Metal1.pin"])).insert(db.Box(0, 0, 100, 100))
    else:
        top.copy_tree(src.cell(kit_cell))
        top.transform(trans)
    if nudge_metal1:
        li = ly.layer(*LAYERS["Metal1"])
        target = top if not hierarchical else sub
        sh = next(iter(target.shapes(li).each()))
        sh.transform(db.Trans(nudge_metal1, 0))
    path = DMG / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.mark.parametrize("key,kit_cell,trans,hier", [
    ("stdcell_gds", "sg13g2_einvn_2", db.Trans(), False),                             # at the origin
    ("stdcell_gds", "sg13g2_mux2_1", db.Trans(1, True, 1234, -5675), True),          # m45, shifted, in a sub-cell
    ("stdcell_gds", "sg13g2_inv_1", db.Trans(2, False, 0, 0), False),                # r180 about the origin
    ("io_gds", "sg13g2_io_inv_x1", db.Trans(3, False, -20005, 7000), True),          # io cell, r270, shifted
], ids=["einvn_2-origin", "mux2_1-m45-shifted-hier", "inv_1-r180", "io_inv_x1-r270-shifted"])
def test_renamed_kit_copy_is_flagged(key, kit_cell, trans, hier):
    name = f"flintmux_fake_{kit_cell}"
    path = _fake(key, kit_cell, name, trans, hier)
    rep = check(load_library(path, "flintmux", [name]))
    lib = "sg13g2_stdcell" if key == "stdcell_gds" else "sg13g2_io"
    assert not rep.ok, f"copy of {kit_cell} as {name} was not flagged"
    assert any(m.kit == f"{lib}/{kit_cell}" for m in rep.equal), [m.line() for m in rep.equal]
    assert rep.closest[name].total == 0


def test_near_copy_is_flagged():
    """One Metal1 shape moved by 5 nm: not equal, but a near copy of the kit original."""
    name = "flintmux_fake_near_einvn_2"
    path = _fake("stdcell_gds", "sg13g2_einvn_2", name, nudge_metal1=5)
    rep = check(load_library(path, "flintmux", [name]))
    m = rep.closest[name]
    assert not rep.equal, [x.line() for x in rep.equal]
    assert m.kit == "sg13g2_stdcell/sg13g2_einvn_2" and m.xor["Activ"] == 0 and m.xor["GatPoly"] == 0
    assert 0 < m.um2() < 0.05, m.line()
    assert not rep.ok and rep.near == [m], "a kit cell with one shape moved by 5 nm passed the XOR check"


def test_kit_mux2_1_plus_sliver_is_flagged():
    """The kit's mux2_1 geometry plus a 0.01 x 0.44 um Metal1 sliver (made here from the kit GDS,
    never committed) is flagged as a near copy, by the check and by the command line."""
    name = "flintmux_fake_mux2_1_sliver"
    path = _fake("stdcell_gds", "sg13g2_mux2_1", name)
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(name)
    w = top.bbox().width()
    top.shapes(ly.layer(*LAYERS["Metal1"])).insert(db.Box(w + 500, 1000, w + 510, 1440))   # 10 x 440 nm, apart
    ly.write(str(path))
    rep = check(load_library(path, "flintmux", [name]))
    m = rep.closest[name]
    assert not rep.equal and abs(m.um2() - 0.0044) < 1e-6, m.line()
    assert rep.near == [m] and m.kit == "sg13g2_stdcell/sg13g2_mux2_1", m.line()
    r = run([sys.executable, "-m", "flintmux.verify.xor", "--gds", str(path)], cell=name, step="xor",
            log=BUILD / "xor" / f"{name}.cli.log", cwd=ROOT)
    assert r.returncode == 1 and "NEAR COPY" in r.stdout, r.stdout


def test_cli_exit_status_on_a_copy():
    name = "flintmux_fake_sg13g2_einvn_2"
    path = _fake("stdcell_gds", "sg13g2_einvn_2", name)
    r = run([sys.executable, "-m", "flintmux.verify.xor", "--gds", str(path)], cell=name, step="xor",
            log=BUILD / "xor" / f"{name}.cli.log", cwd=ROOT)
    assert r.returncode == 1, r.stdout
    assert "EQUAL" in r.stdout and "sg13g2_einvn_2" in r.stdout


def test_kit_libraries_loaded():
    kit = kit_cells()
    libs = {k.split("/")[0] for k in kit}
    assert libs == {"sg13g2_stdcell", "sg13g2_io"}
    assert sum(k.startswith("sg13g2_stdcell/") for k in kit) >= 80
    assert "sg13g2_io/sg13g2_IOPadOut16mA" in kit


# ------------------------------------------------------------ NEAR_FRACTION at its limit (issue 32)
STEP = Decimal("0.0001")       # the fraction as the report and the check's lines print it


def _plus_area(geo: "xor.Geo", name: str, layer: str, fraction: float) -> "xor.Geo":
    """`geo` (a kit cell's copy) with a rectangle 1 um tall on `layer`, 1 um right of the cell,
    as wide as makes the copy's XOR against its original (the rectangle) `fraction` of the
    copy's own area on the XOR layers: area A = f K / (1 - f), K the original's area."""
    own = sum(geo.area.values())
    h = 1000
    w = round(fraction * own / (1 - fraction) / h)
    box = db.Box(geo.bbox.right + 1000, geo.bbox.bottom, geo.bbox.right + 1000 + w, geo.bbox.bottom + h)
    return xor.Geo(geo.lib, name, dict(geo.regions, **{layer: (geo.regions[layer] + db.Region(box)).merged()}))


def test_near_fraction_bites_just_below_and_not_just_above():
    """A kit cell's copy (sg13g2_einvn_2) with a known area added on one XOR layer, so its XOR
    against the kit original is one printed step (0.0001) below NEAR_FRACTION of its own area:
    flagged a near copy; one step above: passes. On each of Activ, GatPoly and Metal1, all six
    copies in one check, so a copy that passes beside one that fails is seen too."""
    kit = "sg13g2_einvn_2"
    base = load_library(_fake("stdcell_gds", kit, "flintmux_fake_edge"), "flintmux", ["flintmux_fake_edge"])
    past, inside = edge_values(1.0, xor.NEAR_FRACTION, STEP)     # from a cell of its own (1) down to the limit
    ours, want_near = {}, set()
    for layer in xor.XOR_LAYERS:
        for f, near in ((past, True), (inside, False)):
            name = f"flintmux_fake_{layer}_{f}"
            ours[name] = _plus_area(base["flintmux_fake_edge"], name, layer, float(f))
            if near:
                want_near.add(name)
    rep = check(ours)
    wrong = []
    for name, m in rep.closest.items():
        f = Decimal(name.rsplit("_", 1)[1])
        if m.kit != f"sg13g2_stdcell/{kit}" or f"{m.fraction:.4f}" != str(f):
            wrong.append(f"{name}: closest {m.line()}; built to be {f} of {kit}")
    got = {m.ours for m in rep.near}
    if got != want_near or rep.equal:
        wrong.append(f"near copies {sorted(got)}, must be {sorted(want_near)} (NEAR_FRACTION {xor.NEAR_FRACTION:g})")
    assert not wrong, "\n".join(wrong)


def test_readme_states_the_near_fraction():
    """The README states the limit; the check and the report follow NEAR_FRACTION (moving it alone
    fails here, and test_no_cell_equals_a_kit_cell until reports/xor.md is rewritten)."""
    text = " ".join((ROOT / "README.md").read_text().split())
    want = f"is below {xor.NEAR_FRACTION:g} of its own area"
    assert want in text, f"README does not say {want!r}"
