"""The template follows the kit: row numbers equal CoreSite; slice width follows the IO LEF."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from flintmux.layout import template
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS
from flintmux.layout.tech import kit_file
from flintmux.verify.unmet import key_read
from flintmux.views.lef import LefMacro, lef_path, parse_lef

CASES = Path(__file__).parent / "cases"


def coresite_mismatch(path: Path = template.TEMPLATE) -> str | None:
    """None when the template's row equals the kit's CoreSite, else what differs."""
    t = template.load(path)
    w, h = template.lef_macro_size(kit_file(t["kit"]["stdcell_lef"]), t["row"]["site_name"])
    r = template.row(path)
    return None if (r.site_width, r.height) == (w, h) else \
        f"template row {r.site_width} x {r.height} um, kit CoreSite {w} x {h} um"


def kit_row_macros() -> dict[str, LefMacro]:
    """Every kit sg13g2_stdcell macro on SITE CoreSite, parsed."""
    t = template.load()
    text = kit_file(t["kit"]["stdcell_lef"]).read_text()
    site = t["row"]["site_name"]
    bodies = [m.group(0) for m in re.finditer(r"^MACRO (\S+)$.*?^END \1$", text, re.S | re.M)
              if re.search(rf"^\s*SITE {site} ;", m.group(0), re.M)]
    macros = parse_lef("\n".join(bodies))
    assert len(macros) > 80, f"only {len(macros)} kit macros on {site}"
    return macros


def rails(mac) -> dict[str, set[tuple[str, float, float]]]:
    """Per supply pin: (layer, width, centre y) of each RECT spanning the whole macro width."""
    w = mac.size[0]
    return {p: {(layer, round(y1 - y0, 3), round((y0 + y1) / 2, 3))
                for layer, (x0, y0, x1, y1) in mac.pins.get(p, []) if x0 <= 0 and x1 >= w}
            for p in ("VDD", "VSS")}


def kit_row_mismatch(path: Path = template.TEMPLATE) -> list[str]:
    """What the template's row says differently from the kit's CoreSite macros: the rail layer,
    width and centring (VSS on y=0, VDD on y=height) and the signal pin layer."""
    r = template.row(path)
    want = {"VSS": {(r.rail_layer, r.rail_width, 0.0)}, "VDD": {(r.rail_layer, r.rail_width, r.height)}}
    bad = []
    for name, mac in kit_row_macros().items():
        for p, got in rails(mac).items():
            if got != want[p]:
                bad.append(f"{name} {p} rail {sorted(got)} vs template {sorted(want[p])}")
        for p, rects in mac.pins.items():
            if p not in ("VDD", "VSS") and r.pin_layer not in {layer for layer, _ in rects}:
                bad.append(f"{name} pin {p} has no {r.pin_layer} shape (template pin_layer)")
    return bad


def test_template_rails_and_pins_match_kit_macros():
    bad = kit_row_mismatch()
    assert not bad, f"{len(bad)} kit macros disagree with the template:\n" + "\n".join(bad[:10])


@pytest.mark.parametrize("key,old,new,expect", [
    ("rail_width", "rail_width  = 0.44", "rail_width  = 0.40", "rail [('Metal1', 0.44, 0.0)] vs template [('Metal1', 0.4, 0.0)]"),
    ("rail_layer", 'rail_layer  = "Metal1"', 'rail_layer  = "Metal2"', "vs template [('Metal2', 0.44, 3.78)]"),
    ("pin_layer", 'pin_layer   = "Metal1"', 'pin_layer   = "Metal2"', "has no Metal2 shape (template pin_layer)"),
])
def test_changed_rail_or_pin_layer_is_caught(key, old, new, expect, tmp_path):
    src = template.TEMPLATE.read_text()
    assert old in src, f"template no longer has {old!r}"
    bad = tmp_path / "flintmux.toml"
    bad.write_text(src.replace(old, new, 1))
    found = kit_row_mismatch(bad)
    assert any(expect in b for b in found), found[:3]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_our_rails_meet_kit_rails(name):
    """Our committed LEF's rails are the kit's: same layer, width and centre (rails abut)."""
    ours = rails(parse_lef(lef_path(CELLS[name]).read_text())[name])
    kit = rails(kit_row_macros()["sg13g2_inv_1"])
    assert ours == kit, f"{name}: rails {ours} vs kit sg13g2_inv_1 {kit}"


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


# ----------------------------------------------------------------- every key is read
# [row] numbers are read by the row canvas or the generators; [kit] file names by the flow or
# its checks. [slice] keys wait for the slice generators: a goal in the unmet list
# (flintmux/verify/unmet.py, "template [slice] keys read by a slice generator").
# section: (folders searched, files that do not count: the loader for numbers, this test)
READERS = {"row": (("flintmux",), ("flintmux/layout/template.py",)),
           "kit": (("flintmux", "tests"), ("tests/test_template.py",))}


def unread_keys(path: Path = template.TEMPLATE) -> list[str]:
    t = template.load(path)
    return [f"[{sec}] {k}" for sec, (folders, exclude) in READERS.items() for k in t[sec]
            if not key_read(k, folders=folders, exclude=exclude)]


def test_every_row_and_kit_key_is_read():
    assert not unread_keys(), f"template keys no code reads (wire them or remove them): {unread_keys()}"


def test_unread_key_is_caught(tmp_path):
    src = template.TEMPLATE.read_text()
    bad = tmp_path / "flintmux.toml"
    bad.write_text(src.replace("[row]\n", "[row]\nwell_tap_pitch = 7.0\n", 1))
    assert unread_keys(bad) == ["[row] well_tap_pitch"]
