"""The template follows the kit: row numbers equal CoreSite; slice width follows the IO LEF."""
from __future__ import annotations

from pathlib import Path

import pytest

from flintmux.layout import template
from flintmux.errors import FlowError
from flintmux.layout.tech import kit_file

CASES = Path(__file__).parent / "cases"


def coresite_mismatch(path: Path = template.TEMPLATE) -> str | None:
    """None when the template's row equals the kit's CoreSite, else what differs."""
    t = template.load(path)
    w, h = template.lef_macro_size(kit_file(t["kit"]["stdcell_lef"]), t["row"]["site_name"])
    r = template.row(path)
    return None if (r.site_width, r.height) == (w, h) else \
        f"template row {r.site_width} x {r.height} um, kit CoreSite {w} x {h} um"


def test_row_matches_kit_coresite():
    assert coresite_mismatch() is None


def test_changed_row_height_is_caught(tmp_path):
    """The check can fail: a template copy whose row is 3.92 um tall (tests/cases holds the edit)."""
    old, new = (CASES / "template_height_392.txt").read_text().splitlines()[:2]
    src = template.TEMPLATE.read_text()
    assert old in src
    bad = tmp_path / "flintmux.toml"
    bad.write_text(src.replace(old, new, 1))
    assert coresite_mismatch(bad) == "template row 0.48 x 3.92 um, kit CoreSite 0.48 x 3.78 um"


def test_slice_width_read_from_kit_io_lef():
    assert template.slice_canvas().width == 80.0


def test_slice_width_follows_a_changed_io_lef(tmp_path):
    t = template.load()
    src = kit_file(t["kit"]["io_lef"]).read_text()
    macro = t["slice"]["io_reference_macro"]
    # tests/cases holds the edit (not a kit copy): the reference macro widened to 90 um
    edit = (CASES / "io_lef_width_90.txt").read_text().splitlines()
    old, new = edit[0], edit[1]
    head, sep, tail = src.partition(f"MACRO {macro}")
    tail = tail.replace(old, new, 1)
    lef = tmp_path / "sg13g2_io_wide.lef"
    lef.write_text(head + sep + tail)
    assert template.slice_canvas(io_lef=lef).width == 90.0


def test_missing_io_macro_is_one_clear_error(tmp_path):
    lef = tmp_path / "empty.lef"
    lef.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(FlowError, match="not found in"):
        template.slice_canvas(io_lef=lef)
