"""The pad stack: a column of every slice type beside a real kit IO pad, by klayout.db.

    python -m flintmux.block.padstack [--out DIR]     # build, kit DRC, kit LVS of the column

The kit pad (the template's [slice] io_reference_macro, sg13g2_IOPadOut16mA) is placed
from the kit's sg13g2_io GDS as it is, at the origin; the column of slices stands beside
it, one spacing (``GAP_RULE`` beyond the pad's own overhang) to its right, from y = 0 upward, in the order ``ORDER``:
tap, driver, fill, decap, tie, swing reference, termination, tap. Every second slice is X-mirrored, so each boundary carries one
strap shared by the two slices meeting there, the VSS/VDD spines and the VBIAS spine run
through the whole column, and the fill slice (no ties) sits between tap-carrying slices.

* DRC: the kit's run_drc.py --no_density on the whole stack (pad and column), counted
  from the .lyrdb (flintmux.verify.kit.run_drc).
* LVS: the column cell against a CDL assembled from the slices' hand CDLs (a top subckt
  instantiating them, ``column_cdl``), with the kit's run_lvs.py.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from flintmux.errors import FlowError
from flintmux.layout.build import BUILD, atomic_write_layout
from flintmux.layout.library import SLICES
from flintmux.layout.tech import RULES, snap
from flintmux.layout.template import Slice, slice_canvas
from flintmux.verify.kit import copy_kit_cell

ORDER = ("flintmux_tapslice_1", "flintmux_drvslice_1", "flintmux_fillslice_1", "flintmux_decapslice_1",
         "flintmux_tieslice_1", "flintmux_swingrefslice_1",
         "flintmux_termslice_1",          # issue 19
         "flintmux_tapslice_1")
TOP = "flintmux_padstack"
COLUMN = "flintmux_padstack_column"
# column to pad: the slices' NWell (VDD) and the pad's NWell are different nets, so the kit's
# NW.b1 (PWell width between NWells of different nets) sets the gap beyond whatever the pad
# draws outside its boundary (its ring NWell reaches past the edge to merge with the next
# pad's); nothing else is wider
GAP_RULE = RULES["NW.b1"]
OUT = BUILD / "padstack"


def column(ly: db.Layout, canvas: Slice, suffix: str = "") -> db.Cell:
    """The column cell: the slices of ORDER drawn on ``canvas``, abutting, alternately mirrored."""
    col = ly.create_cell(COLUMN + suffix)
    cells: dict[str, db.Cell] = {}
    h = round(canvas.height / ly.dbu)
    for k, name in enumerate(ORDER):
        if name not in cells:
            s = SLICES[name].make(name=name, canvas=canvas)
            c = ly.create_cell(name + suffix)
            c.copy_tree(s.cell)
            cells[name] = c
        mirrored = k % 2 == 1
        t = db.Trans(0, mirrored, 0, (k + 1) * h if mirrored else k * h)
        col.insert(db.CellInstArray(cells[name].cell_index(), t))
    return col


def stack_layout(out: Path, canvases: dict[str, Slice] | None = None,
                 top_name: str = TOP) -> dict[str, tuple[float, float]]:
    """GDS with one stack (kit pad + column) per canvas, side by side; returns each stack's
    name and its x range (um). The default canvas is the template's."""
    canvases = canvases or {"": slice_canvas()}
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    pad = copy_kit_cell(ly, next(iter(canvases.values())).io_reference_macro, "io_gds")
    bnd = pad.bbox_per_layer(ly.layer(189, 4))
    if bnd.empty():
        raise FlowError(f"kit pad {pad.name} has no prBoundary (189/4)")
    pw = bnd.width()
    gap = round(snap(GAP_RULE + (pad.bbox().right - bnd.right) * ly.dbu) / ly.dbu)
    x, spans = 0, {}
    for suffix, canvas in canvases.items():
        col = column(ly, canvas, suffix)
        top.insert(db.CellInstArray(pad.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(col.cell_index(), db.Trans(x + pw + gap, 0)))
        w = pw + gap + round(canvas.width / ly.dbu)
        spans[suffix or "template"] = (x * ly.dbu, (x + w) * ly.dbu)
        x += w + round(20 / ly.dbu)        # stacks apart: one pad pitch's worth of nothing between
    atomic_write_layout(ly, out)
    return spans


def column_gds(out: Path, canvas: Slice | None = None) -> Path:
    """The column alone (for LVS)."""
    ly = db.Layout()
    ly.dbu = 0.001
    column(ly, canvas or slice_canvas())
    atomic_write_layout(ly, out)
    return out


def column_cdl(out: Path) -> Path:
    """The column's CDL, assembled from the slices' hand CDLs: each slice subckt once, and a
    top subckt instantiating ORDER (the tie outputs are the column's own pins)."""
    parts, seen = [], []
    for name in ORDER:
        if name not in seen:
            seen.append(name)
            parts.append(SLICES[name].cdl.read_text())
    # every slice pin is a column pin (the slices' labels), each once, supplies last; a signal
    # name that two different slices carry (the driver's and the termination's PAD) is two nets
    # in the column (nothing joins them there), so each is a net of its own instance, not a port
    def signals(name):
        spec = SLICES[name]
        return set(spec.outputs) | set(spec.inputs) | (set(spec.analog) - {"VBIAS"})
    owners: dict[str, set[str]] = {}
    for name in ORDER:
        for p in signals(name):
            owners.setdefault(p, set()).add(name)
    ports: dict[str, str] = {}
    inst = []
    for k, name in enumerate(ORDER):
        spec = SLICES[name]
        pins = list(spec.outputs) + list(spec.inputs) + list(spec.analog) + ["VDD", "VSS"]
        nets = [f"{p}_X{k}" if len(owners.get(p, ())) > 1 else p for p in pins]
        for p, n in zip(pins[:-2], nets[:-2]):
            if n == p:
                ports.setdefault(p, "O" if p in spec.outputs else "I" if p in spec.inputs else "B")
        inst.append(f"X{k} {' '.join(nets)} {name}")
    ports.update(VDD="B", VSS="B")
    parts.append("\n".join([f"* {COLUMN}: assembled by flintmux.block.padstack from the hand CDLs",
                            f".SUBCKT {COLUMN} {' '.join(ports)}",
                            "*.PININFO " + " ".join(f"{p}:{d}" for p, d in ports.items()), *inst, ".ENDS", ""]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


def check(outdir: Path = OUT, canvases: dict[str, Slice] | None = None) -> tuple[object, object]:
    """(DRC result of the stacks, one per canvas, LVS result of the template's column)."""
    from flintmux.verify.kit import DRC_TOP, run_drc, run_lvs
    stack_layout(outdir / f"{TOP}.gds", canvases)       # the stack as a file of its own
    drc = run_drc({TOP: outdir / f"{TOP}.gds"}, outdir / "drc",
                  arrange=lambda paths, out: stack_layout(out, canvases, top_name=DRC_TOP))
    cg = column_gds(outdir / f"{COLUMN}.gds")
    lvs = run_lvs(COLUMN, cg, column_cdl(outdir / f"{COLUMN}.cdl").resolve(), outdir / "lvs")
    return drc, lvs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.block.padstack", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        drc, lvs = check(a.out)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    print(f"[padstack] DRC {drc.total} violations {drc.by_rule or ''} ({drc.run_dir})")
    print(f"[padstack] LVS {COLUMN}: {lvs.message} ({lvs.run_dir})")
    return 0 if drc.ok and lvs.ok else 1


if __name__ == "__main__":
    sys.exit(main())
