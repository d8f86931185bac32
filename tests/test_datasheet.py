"""Every cell has a one-page datasheet equal to the one its views generate."""
from __future__ import annotations

import pytest

from flintmux.datasheet import render
from flintmux.library import CELLS


@pytest.mark.parametrize("name", sorted(CELLS))
def test_datasheet_matches_views(name):
    spec = CELLS[name]
    path = spec.folder / "datasheet.md"
    assert path.is_file(), f"{path} missing; run `python -m flintmux.datasheet {name}` and commit it"
    assert path.read_text() == render(spec), \
        f"{path} is stale (Liberty/LEF changed); run `python -m flintmux.datasheet {name}` and commit it"


def test_datasheet_is_one_page():
    for name, spec in CELLS.items():
        path = spec.folder / "datasheet.md"
        if path.is_file():
            assert len(path.read_text().splitlines()) <= 80, f"{name} datasheet is over one page"
