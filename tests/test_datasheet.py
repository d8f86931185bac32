"""Every cell has a one-page datasheet equal to the one its views generate."""
from __future__ import annotations

import re

import pytest

from flintmux.views import datasheet
from flintmux.views.datasheet import render
from flintmux.layout.library import CELLS


@pytest.mark.parametrize("name", sorted(CELLS))
def test_datasheet_matches_views(name):
    spec = CELLS[name]
    path = spec.folder / "datasheet.md"
    assert path.is_file(), f"{path} missing; run `python -m flintmux.views.datasheet --commit {name}` (or `make views`) and commit it"
    assert path.read_text() == render(spec), \
        f"{path} is stale (Liberty/LEF changed); run `python -m flintmux.views.datasheet --commit {name}` (or `make views`) and commit it"


def test_datasheet_is_one_page():
    for name, spec in CELLS.items():
        path = spec.folder / "datasheet.md"
        if path.is_file():
            assert len(path.read_text().splitlines()) <= 80, f"{name} datasheet is over one page"


def _halve_cell_rise(text: str) -> str:
    """Every cell_rise table of a Liberty text with its values halved."""
    def halve(m):
        nums = re.sub(r"[-+0-9.eE]+", lambda v: f"{float(v.group()) / 2:g}", m.group(2))
        return m.group(1) + nums
    return re.sub(r"(cell_rise \([^)]*\) \{[^}]*?values \()([^)]*)", halve, text)


def test_stale_datasheet_is_caught(monkeypatch, tmp_path):
    """The check can fail: with the pilot's typ Liberty delays halved, the rendered page
    no longer equals the committed one, while the same render on the real files does."""
    spec = CELLS["flintmux_tinv_1"]
    committed = (spec.folder / "datasheet.md").read_text()
    real = datasheet.lib_path

    def damaged(name, corner):
        p = real(name, corner)
        if corner != "typ_1p20V_25C":
            return p
        bad = tmp_path / p.name
        bad.write_text(_halve_cell_rise(p.read_text()))
        return bad
    assert render(spec) == committed
    monkeypatch.setattr(datasheet, "lib_path", damaged)
    assert render(spec) != committed, "a datasheet rendered from halved delays equals the committed one"
