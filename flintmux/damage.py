"""Damaged copies of good cells, made in build/ to prove each check can fail."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from .tech import LAYERS, RULES


def spacing_cut(gds: Path, cell: str, out: Path, layer: str = "Metal1", rule: str = "M1.b",
                short_by: float = 0.04) -> tuple[float, float]:
    """Close the narrowest gap between two <layer> shapes to (rule - short_by) um.

    Returns the (x, y) of the damage. A box grows one shape into the gap, so the
    copy differs from the cell only by that gap.
    """
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer])
    reg = db.Region(c.begin_shapes_rec(li)).merged()
    space = RULES[rule]
    pairs = list(reg.space_check(round((space + 0.02) / ly.dbu)).each())
    if not pairs:
        raise ValueError(f"{cell}: no {layer} gap near {rule}={space} to cut")
    gap = min(pairs, key=lambda p: p.distance()).polygon(0).bbox()
    keep = round((space - short_by) / ly.dbu)
    if gap.width() <= gap.height():       # gap runs along y: shapes left and right
        box = db.Box(gap.left, gap.bottom, gap.right - keep, gap.top)
    else:
        box = db.Box(gap.left, gap.bottom, gap.right, gap.top - keep)
    c.shapes(li).insert(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return box.center().x * ly.dbu, box.center().y * ly.dbu


def change_gate_net(cdl: Path, out: Path, device: str, new_gate: str) -> None:
    """Copy a CDL with one transistor's gate moved to another net."""
    lines = cdl.read_text().splitlines()
    hit = False
    for i, ln in enumerate(lines):
        f = ln.split()
        if f and f[0] == device:
            f[2] = new_gate
            lines[i] = " ".join(f)
            hit = True
    if not hit:
        raise ValueError(f"device {device} not found in {cdl}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
