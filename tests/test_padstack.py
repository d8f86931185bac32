"""The pad stack (issue 17): a column of every slice type, abutting and alternately
mirrored, beside a real kit sg13g2_IOPadOut16mA. Kit DRC --no_density of the stack is zero,
for the template's canvas and, in the same run, for a canvas whose IO LEF width was changed
to 90 um (the whole column rebuilds at the new width); the column's kit LVS matches a CDL
assembled from the slices' hand CDLs, and fails when that CDL swaps the tie outputs."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from flintmux.block import padstack as P
from flintmux.layout.build import BUILD
from flintmux.layout.tech import kit_file
from flintmux.layout import template
from flintmux.verify.kit import run_lvs

CASES = Path(__file__).parent / "cases"
OUT = BUILD / "padstack_test"


def wide_io_lef(tmp: Path) -> Path:
    """The kit IO LEF with the reference macro widened to 90 um (tests/cases holds the edit)."""
    t = template.load()
    src = kit_file(t["kit"]["io_lef"]).read_text()
    macro = t["slice"]["io_reference_macro"]
    old, new = (CASES / "io_lef_width_90.txt").read_text().splitlines()[:2]
    head, sep, tail = src.partition(f"MACRO {macro}")
    lef = tmp / "sg13g2_io_wide.lef"
    lef.write_text(head + sep + tail.replace(old, new, 1))
    return lef


@pytest.fixture(scope="module")
def canvases(tmp_path_factory):
    wide = template.slice_canvas(io_lef=wide_io_lef(tmp_path_factory.mktemp("lef")))
    return {"": template.slice_canvas(), "_w90": wide}


@pytest.fixture(scope="module")
def result(canvases):
    return P.check(OUT, canvases)


def test_stack_drc_zero(result):
    drc, _ = result
    assert drc.total == 0, f"kit DRC of the pad stacks: {drc.by_rule} (report in {drc.run_dir})"


def test_stack_rebuilds_at_the_io_lef_width(canvases):
    assert canvases["_w90"].width == 90.0
    ly = db.Layout()
    ly.read(str(OUT / f"{P.TOP}.gds"))
    bnd = ly.layer(189, 4)
    for suffix, canvas in canvases.items():
        col = ly.cell(P.COLUMN + suffix)
        box = col.dbbox_per_layer(bnd)
        assert (round(box.width(), 3), round(box.height(), 3)) == (canvas.width, len(P.ORDER) * canvas.height)
        names = {ly.cell(i.cell_index).name.removesuffix(suffix) for i in col.each_inst()}
        assert names == set(P.ORDER), names


def test_column_lvs_match(result):
    _, lvs = result
    assert lvs.ok, f"LVS {P.COLUMN}: {lvs.message} ({lvs.run_dir})"


def test_column_lvs_catches_swapped_ties(result):
    cdl = P.column_cdl(OUT / "damage" / f"{P.COLUMN}.cdl")
    text = cdl.read_text()
    k = P.ORDER.index("flintmux_tieslice_1")
    old = f"X{k} TIE_HI TIE_LO"
    assert old in text
    cdl.write_text(text.replace(old, f"X{k} TIE_LO TIE_HI", 1))
    res = run_lvs(P.COLUMN, OUT / f"{P.COLUMN}.gds", cdl.resolve(), OUT / "damage" / "lvs")
    assert not res.ok, res.message
