"""Not a kit cell: ``python -m flintmux.verify.xor [CELL ...]``.

Every flintmux cell is compared with every cell of the kit's sg13g2_stdcell and
sg13g2_io libraries by a KLayout XOR of Activ (1/0), GatPoly (5/0) and Metal1
(8/0), flattened and merged, in all 8 orientations (4 rotations, each with and
without a mirror), aligned at the origin and by bounding box. A pair is EQUAL
when the XOR area is 0 on all three layers for some orientation and alignment;
any equal pair fails the check. So does a NEAR copy: a cell whose XOR against some
kit cell is below NEAR_FRACTION of its own area on the three layers (a kit cell
plus a sliver is not our own layout). The closest pair and its XOR area are printed.
``--write`` writes every row cell's closest kit cell and its fraction to reports/xor.md
(the figures the README quotes); tests/test_not_kit_cell.py requires that file to equal
the XOR it computes, so a layout change that moves a figure fails until it is rewritten.

What "equal" needs, and why the search is still exact while fast:

* Geometry is compared as merged, flattened regions on the three layers only:
  a copy that was re-fractured, put in a sub-cell, renamed, or given extra
  shapes on other layers (labels, implants, pins) is still found equal.
* Any translation is covered by the bounding-box alignment: two equal
  regions have the same bounding box, so aligning the lower-left corners of the
  three-layer bounding boxes finds a shifted copy wherever it sits. Origin
  alignment (orientation about 0,0, no shift) is run as well.
* Pre-filters never skip an equal pair: equal regions have equal area per
  layer, and |area(a) - area(b)| <= area(a XOR b) on each layer. That sum is a
  lower bound on every orientation's XOR area, so kit cells are taken in order
  of that bound and the exact XOR stops once the bound reaches the best XOR so
  far. A pair whose bounding boxes differ in size (after rotation) cannot be
  equal after bbox alignment; it is still XOR-ed when it can be the closest.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from flintmux.errors import FlowError
from flintmux.layout.tech import LAYERS, kit_file
from flintmux.layout.template import ROOT, load as load_template

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
REPORT = ROOT / "reports" / "xor.md"      # every row cell's closest kit cell (--write)
# a cell closer than this fraction of its own (Activ + GatPoly + Metal1) area to a kit cell
# is a near copy (what our own drawings measure: reports/xor.md)
NEAR_FRACTION = 0.25
DBU = 0.001
# (rotation in quarter turns, mirror about x before rotating)
ORIENTATIONS = [(r, m) for m in (False, True) for r in range(4)]
# KLayout's names: r0 r90 r180 r270, m0 (mirror at the x axis) m45 m90 (at the y axis) m135
ORIENT_NAMES = {o: db.Trans(o[0], o[1], 0, 0).to_s().split()[0] for o in ORIENTATIONS}


@dataclass
class Geo:
    """One cell's merged, flattened geometry on the XOR layers (database units of 1 nm)."""
    lib: str
    name: str
    regions: dict[str, db.Region]
    area: dict[str, int] = field(default_factory=dict)
    bbox: db.Box = field(default_factory=db.Box)

    def __post_init__(self):
        self.area = {l: r.area() for l, r in self.regions.items()}
        b = db.Box()
        for r in self.regions.values():
            b += r.bbox()
        self.bbox = b

    def transformed(self, t: db.Trans) -> dict[str, db.Region]:
        return {l: r.transformed(t) for l, r in self.regions.items()}


def load_library(gds: Path, lib: str, names: list[str] | None = None) -> dict[str, Geo]:
    """Geo of every cell (or the named ones) of a GDS file."""
    ly = db.Layout()
    ly.read(str(gds))
    scale = ly.dbu / DBU
    out = {}
    for c in ly.each_cell():
        if names is not None and c.name not in names:
            continue
        regs = {}
        for l in XOR_LAYERS:
            r = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[l])))
            if abs(scale - 1) > 1e-12:
                r = r.transformed(db.ICplxTrans(scale))
            regs[l] = r.merged()
        out[c.name] = Geo(lib, c.name, regs)
    if names is not None:
        missing = sorted(set(names) - set(out))
        if missing:
            raise FlowError(f"{gds} has no cell(s) {missing}")
    return out


@lru_cache(maxsize=1)
def kit_cells() -> dict[str, Geo]:
    """Every cell of sg13g2_stdcell.gds and sg13g2_io.gds (sub-cells included)."""
    t = load_template()["kit"]
    kit = {}
    for key, lib in (("stdcell_gds", "sg13g2_stdcell"), ("io_gds", "sg13g2_io")):
        for name, g in load_library(kit_file(t[key]), lib).items():
            kit[f"{lib}/{name}"] = g
    return kit


def _trans(orient: tuple[int, bool], shift: db.Vector = db.Vector()) -> db.Trans:
    rot, mirror = orient
    return db.Trans(rot, mirror, shift.x, shift.y)    # mirror, rotate, then shift


@dataclass
class Match:
    ours: str
    kit: str
    orient: str
    align: str
    xor: dict[str, int]                # per layer, dbu^2
    fraction: float | None = None      # XOR / our cell's area on the XOR layers (set by check)

    @property
    def total(self) -> int:
        return sum(self.xor.values())

    @property
    def equal(self) -> bool:
        return self.total == 0

    def um2(self) -> float:
        return self.total * DBU * DBU

    def line(self) -> str:
        per = ", ".join(f"{l} {a * DBU * DBU:.4f}" for l, a in self.xor.items())
        frac = "" if self.fraction is None else f" = {self.fraction:.4f} of its area"
        return (f"{self.ours} ~ {self.kit} [{self.orient}, {self.align} aligned]: "
                f"XOR {self.um2():.4f} um2{frac} ({per})")


def xor_pair(a: Geo, b: Geo, best: int | None = None) -> tuple[Match | None, int]:
    """Smallest XOR of b onto a over 8 orientations x 2 alignments; (match, exact XOR count)."""
    found, n = None, 0
    for orient in ORIENTATIONS:
        base = _trans(orient)
        tb = b.bbox.transformed(base)
        aligns = [("origin", db.Vector())]
        if not a.bbox.empty() and not tb.empty():
            aligns.append(("bbox", a.bbox.p1 - tb.p1))
        for align, shift in aligns:
            if align == "bbox" and shift == db.Vector() and aligns[0][1] == shift:
                continue                   # same placement as origin alignment
            t = _trans(orient, shift)
            xs, total = {}, 0
            for l in XOR_LAYERS:
                x = (a.regions[l] ^ b.regions[l].transformed(t)).area()
                xs[l] = x
                total += x
                if best is not None and total >= best:
                    break                  # cannot beat the best: stop this placement
            n += 1
            if len(xs) == len(XOR_LAYERS) and (best is None or total < best):
                best = total
                found = Match(a.name, f"{b.lib}/{b.name}", ORIENT_NAMES[orient], align, xs)
    return found, n


@dataclass
class Report:
    closest: dict[str, Match]          # per our cell
    equal: list[Match]
    near: list[Match]                  # closest XOR below NEAR_FRACTION of the cell's area, not equal
    pairs: int
    exact: int
    same_bbox: int
    seconds: float

    @property
    def ok(self) -> bool:
        return not self.equal and not self.near

    def overall(self) -> Match:
        return min(self.closest.values(), key=lambda m: m.total)


def check(ours: dict[str, Geo], kit: dict[str, Geo] | None = None) -> Report:
    t0 = time.monotonic()
    kit = kit if kit is not None else kit_cells()
    closest, equal, near, exact, same_bbox = {}, [], [], 0, 0
    for name, a in ours.items():
        lb = sorted(((sum(abs(a.area[l] - b.area[l]) for l in XOR_LAYERS), k) for k, b in kit.items()))
        adims = sorted((a.bbox.width(), a.bbox.height()))
        same_bbox += sum(sorted((kit[k].bbox.width(), kit[k].bbox.height())) == adims for _, k in lb)
        best: Match | None = None
        for bound, k in lb:
            if best is not None and bound > 0 and bound >= best.total:
                break                      # sorted: no later kit cell can be closer or equal
            m, n = xor_pair(a, kit[k], None if best is None or best.total == 0 else best.total)
            exact += n
            if m is not None and m.equal:
                equal.append(m)
            if m is not None and (best is None or m.total < best.total):
                best = m
        if best is None:
            raise FlowError(f"{name}: no kit cell compared (empty kit library?)")
        closest[name] = best
        own = sum(a.area.values())
        best.fraction = best.total / own if own else 0.0
        if not best.equal and best.total < NEAR_FRACTION * own:
            near.append(best)
    return Report(closest, equal, near, len(ours) * len(kit), exact, same_bbox, time.monotonic() - t0)


def our_cells(names: list[str] | None = None) -> dict[str, Geo]:
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import select
    out = {}
    for spec in select(names):
        out.update(load_library(build_cell(spec), "flintmux", [spec.name]))
    return out


def print_report(rep: Report, out=sys.stdout) -> None:
    for name, m in sorted(rep.closest.items()):
        print(f"[xor]   closest: {m.line()}", file=out)
    o = rep.overall()
    print(f"[xor]   closest pair overall: {o.line()}", file=out)
    print(f"[xor]   {rep.pairs} pairs x 8 orientations x 2 alignments; {rep.exact} placements XOR-ed "
          f"exactly ({rep.same_bbox} pairs with same bbox size); {rep.seconds:.1f}s", file=out)
    for m in rep.equal:
        print(f"[xor]   EQUAL: {m.line()}", file=out)
    for m in rep.near:
        print(f"[xor]   NEAR COPY (XOR below {NEAR_FRACTION:g} of the cell's area): {m.line()}", file=out)
    if rep.ok:
        print(f"[xor]   no flintmux cell equals or nearly equals (XOR < {NEAR_FRACTION:g} of its area) "
              "a kit cell on Activ, GatPoly and Metal1", file=out)


def row(m: Match) -> str:
    """One cell's line of reports/xor.md."""
    per = " | ".join(f"{m.xor[l] * DBU * DBU:.4f}" for l in XOR_LAYERS)
    return (f"| {m.ours} | {m.kit} | {m.orient} | {m.align} | {m.um2():.4f} | {m.fraction:.4f} | {per} |")


def markdown(rep: Report) -> str:
    """reports/xor.md: deterministic (no times), so a test can compare it with a fresh run."""
    ms = sorted(rep.closest.values(), key=lambda m: m.ours)
    lo, hi = min(ms, key=lambda m: m.fraction), max(ms, key=lambda m: m.fraction)
    L = ["# Not a kit cell: the closest kit cell of each flintmux row cell", "",
         "Written by `python -m flintmux.verify.xor --write` (method in the module's docstring): XOR of",
         f"{', '.join(XOR_LAYERS)} against every cell of sg13g2_stdcell and sg13g2_io, 8 orientations,",
         "origin and bounding-box alignment. Fraction = XOR area / the cell's own area on those layers;",
         f"below {NEAR_FRACTION:g} a cell is a near copy and fails. tests/test_not_kit_cell.py computes the",
         "same XOR in `make check` and fails while this file differs from it.", "",
         "| cell | closest kit cell | orientation | aligned | XOR um2 | fraction | "
         + " | ".join(f"{l} um2" for l in XOR_LAYERS) + " |",
         "|---" * (6 + len(XOR_LAYERS)) + "|"]
    L += [row(m) for m in ms]
    L += ["", f"- ours: {lo.fraction:.4f} .. {hi.fraction:.4f} of their own area "
              f"(closest {lo.ours} ~ {lo.kit}; farthest {hi.ours} ~ {hi.kit}); near copy below {NEAR_FRACTION:g}", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.xor", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    ap.add_argument("--gds", type=Path, help="compare every cell of this GDS instead of the built cells")
    ap.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)} (every row cell)")
    a = ap.parse_args(argv)
    if a.write and (a.cells or a.gds):
        print("flintmux: error: --write covers every row cell: give no cells and no --gds", file=sys.stderr)
        return 2
    try:
        ours = load_library(a.gds, "given", a.cells or None) if a.gds else our_cells(a.cells)
        rep = check(ours)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    print_report(rep)
    if a.write:
        REPORT.write_text(markdown(rep))
        print(f"[xor]   wrote {REPORT}")
    return 0 if rep.ok else 1


if __name__ == "__main__":
    sys.exit(main())
