"""Issue 15: each datasheet carries a layout picture that KLayout renders from the
cell's GDS (into build/datasheets/ by `make`), and the page text has no leftovers of a
generator template."""
from __future__ import annotations

import re

import klayout.db as db
import klayout.lay as lay
import pytest

from flintmux.views import datasheet
from flintmux.layout.library import CELLS

# A real layout covers a quarter or more of its picture with layer colour (tinv_1 25 %,
# the x16 cells more); a picture with the boundary alone covers under 2 %.
MIN_INK = 0.10


def ink(png) -> float:
    """The fraction of pixels that are not the white background (every 2nd row/column)."""
    pb = lay.PixelBuffer.read_png(str(png))
    pts = [(x, y) for y in range(0, pb.height(), 2) for x in range(0, pb.width(), 2)]
    return sum(pb.pixel(x, y) & 0xFFFFFF != 0xFFFFFF for x, y in pts) / len(pts)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_picture_renders_the_layout(name, gds, tmp_path):
    spec = CELLS[name]
    png = datasheet.render_picture(spec, gds[name], tmp_path / f"{name}.png")
    pb = lay.PixelBuffer.read_png(str(png))
    lay_ = db.Layout()
    lay_.read(str(gds[name]))
    box = lay_.cell(name).dbbox()
    # the scale is the same for every cell: PX_PER_UM, plus a margin of 5 % of the height each side
    assert pb.width() == round((box.width() + 0.1 * box.height()) * datasheet.PX_PER_UM)
    assert pb.height() == round(1.1 * box.height() * datasheet.PX_PER_UM)
    assert ink(png) >= MIN_INK, f"{name}: the picture is nearly blank ({ink(png):.1%} ink)"


def test_blank_picture_is_caught(gds, tmp_path):
    """The ink check can fail: a GDS holding only the cell's boundary renders nearly white."""
    name = "flintmux_tinv_1"
    lay_ = db.Layout()
    lay_.read(str(gds[name]))
    top = lay_.cell(name)
    keep = lay_.find_layer(189, 4)          # prBoundary
    for li in lay_.layer_indexes():
        if li != keep:
            top.shapes(li).clear()
    bare = tmp_path / f"{name}.gds"
    lay_.write(str(bare))
    png = datasheet.render_picture(CELLS[name], bare, tmp_path / "bare.png")
    assert ink(png) < MIN_INK


@pytest.mark.parametrize("name", sorted(CELLS))
def test_page_links_the_picture_and_has_no_template_text(name):
    spec = CELLS[name]
    page = datasheet.render(spec)
    link = datasheet.picture_link(spec)
    assert f"]({link})" in page and link.endswith(f"build/datasheets/{name}.png")
    # words of a generator's parameters or docstring that mean nothing to a reader
    for bad in (r"\bnf\b", r"\bn_pre\b", r"\bn_te\b", r"\bfingers \(1, 2, 4", r"\bDraw\b", r"\(latch holds\)"):
        assert not re.search(bad, page), f"{name}: datasheet contains template text matching {bad!r}"
    drive = name.rsplit("_", 1)[1]
    assert f"drive {drive}" in page.splitlines()[2], f"{name}: description does not give drive {drive}"


def test_template_text_check_can_fail(monkeypatch):
    """The old description source (the generator's docstring, 'nf output fingers')
    is caught by the same patterns."""
    spec = CELLS["flintmux_mux2ti_1"]
    monkeypatch.setattr(datasheet, "description",
                        lambda s: (s.make.__doc__ or "").strip().splitlines()[0])
    page = datasheet.render(spec)
    assert re.search(r"\bnf\b", page)
