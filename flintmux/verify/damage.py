"""Damaged copies of good cells, made in build/ to prove each check can fail."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from flintmux.layout.tech import GRID, LAYERS, RULES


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
    grid = round(GRID / ly.dbu)
    pairs = [p for p in reg.space_check(round((space + 0.02) / ly.dbu)).each()
             if min(p.first.length(), p.second.length()) >= RULES[layer.replace("Metal", "M") + ".a"] / ly.dbu]
    if not pairs:
        raise ValueError(f"{cell}: no {layer} gap near {rule}={space} to cut")
    pair = min(pairs, key=lambda p: (p.distance(), -p.polygon(0).bbox().area()))
    gap = pair.polygon(0).bbox()
    keep = round((space - short_by) / ly.dbu)

    def g(v):  # onto the manufacturing grid
        return int(round(v / grid)) * grid
    if gap.width() <= gap.height():       # gap runs along y: shapes left and right
        box = db.Box(g(gap.left), g(gap.bottom), g(gap.right - keep), g(gap.top))
    else:
        box = db.Box(g(gap.left), g(gap.bottom), g(gap.right), g(gap.top - keep))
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


def swap_labels(gds: Path, cell: str, out: Path, a: str, b: str, layer: str = "Metal1") -> None:
    """Swap two pin labels (text and pin shape stay; names trade places)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer + ".text"])
    seen = set()
    for sh in c.shapes(li).each():
        if sh.is_text() and sh.text_string in (a, b):
            seen.add(sh.text_string)
            sh.text_string = b if sh.text_string == a else a
    if seen != {a, b}:
        raise ValueError(f"{cell}: labels {a} and {b} not both found")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def remove_via(gds: Path, cell: str, out: Path, x: float, y: float, layer: str = "Via1") -> None:
    """Delete the one via (or Cont, with layer="Cont") at (x, y)."""
    _remove_cut(gds, cell, out, x, y, layer)


def _remove_cut(gds: Path, cell: str, out: Path, x: float, y: float, layer: str) -> None:
    """Delete the one via at (x, y): a cut node (the wire on either side stays)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer])
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hits = [sh for sh in c.shapes(li).each() if sh.bbox().contains(p)]
    if len(hits) != 1:
        raise ValueError(f"{cell}: expected one {layer} at ({x}, {y}), found {len(hits)}")
    c.shapes(li).erase(hits[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
