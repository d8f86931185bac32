"""Rebuild cell layouts from source into build/gds/ (never committed)."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db

from flintmux.layout.library import CellSpec
from flintmux.layout.template import ROOT

BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"
# regenerated views (LEF, datasheets, Liberty): never the committed files in cells/ and lib/
VIEWS = BUILD / "views"


def atomic_write_layout(layout: db.Layout, path: Path) -> None:
    """Write via a temporary file so a failed run never leaves a partial GDS."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def build_cell(spec: CellSpec, outdir: Path = GDS_DIR) -> Path:
    c = spec.draw()
    path = outdir / f"{spec.name}.gds"
    atomic_write_layout(c.layout, path)
    return path
