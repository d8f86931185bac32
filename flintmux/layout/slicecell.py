"""The pad-pitch slice frame: boundary, supply straps, spines, bias track, ties.

Every number comes from the template's [slice] section (``template.slice_canvas()``:
the width is the kit IO pad's LEF width, read at build time) and from ``tech.RULES``.

The frame, in the slice's own coordinates (y = 0 at the VSS edge):

* VSS strap on ``supply_layer`` centred on y = 0, VDD strap centred on y = height, both
  the full width (``supply_width`` wide). A column of slices alternates unmirrored and
  X-mirrored copies (as rows do), so each boundary carries one strap shared by the two
  slices that meet there; side by side (along the pad ring) the straps simply continue.
* Two vertical spines on the metal below the straps, the full height: VSS at the left,
  VDD at the right, each joined by vias to its own strap. They line up in every copy of a
  column, mirrored or not, so all VSS straps of a column are one net and all VDD straps
  another. They sit ``inset`` inside the side edges so two slices side by side keep the
  spacing rule between one's VDD spine and the next one's VSS spine.
* The bias track (VBIAS) on ``bias_layer``: a horizontal track ``bias_offset`` above the
  VSS edge and a vertical spine at mid-width, the full height, so the bias is continuous
  across every boundary of a column and along the ring. Never on a supply net.
* With ``tap_policy = "tie-ring"``: a substrate tie under the VSS strap and an NWell tie
  under the VDD strap, the full width, each contacted up to its strap (``ties()``).
* The edge facing the core is the VDD edge (y = height): signal pins sit there on
  ``pin_layer``, ending ``inset`` inside the boundary.

Everything that is not meant to be continuous stays ``inset`` inside the boundary:
half of the largest same-layer spacing among the base layers, so any two slices (or a
slice and a mirrored copy) abut legally.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from flintmux.layout.draw import DBU, Pin, _b
from flintmux.layout.tech import LAYERS, RULES as R, snap
from flintmux.layout.template import Slice, slice_canvas

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
# via above each metal, and the rule names of its size, space and the endcap enclosures
VIA = {"Metal1": ("Via1", "V1.a", "V1.b", "V1.c1", "M2.c1"),
       "Metal2": ("Via2", "V2.a", "V2.b", "V2.c1", "M3.c1"),
       "Metal3": ("Via3", "V3.a", "V3.b", "V3.c1", "M4.c1")}
TIE_POLICY = "tie-ring"


def metal_rule(layer: str, what: str) -> float:
    """A metal's rule by letter: metal_rule("Metal3", "b") -> RULES["M3.b"]."""
    return R[f"M{layer.removeprefix('Metal')}.{what}"]


@dataclass(frozen=True)
class Frame:
    """Derived frame numbers every slice generator shares."""
    width: float
    height: float
    inset: float              # keep-away from the boundary for non-continuous shapes
    spine_layer: str          # metal under the straps carrying the spines
    tie_height: float         # tie Activ height: one contact row
    vss_spine: tuple[float, float]
    vdd_spine: tuple[float, float]
    nwell_tie: tuple[float, float]   # y range of the NWell tie Activ
    sub_tie: tuple[float, float]     # y range of the substrate tie Activ


class SliceCell:
    """One pad-pitch slice being drawn (see the module docstring for the frame)."""

    def __init__(self, name: str, canvas: Slice | None = None):
        self.canvas = canvas or slice_canvas()
        c = self.canvas
        if c.supply_layer not in VIA or c.supply_layer == "Metal1":
            raise ValueError(f"template supply_layer {c.supply_layer!r}: the frame needs a metal "
                             f"above Metal1 with a via below it ({', '.join(list(VIA)[1:])})")
        if c.bias_layer == c.supply_layer:
            raise ValueError(f"template bias_layer {c.bias_layer!r} equals supply_layer: the bias "
                             "must never share a layer with the supply straps")
        if c.bias_layer not in METALS:
            raise ValueError(f"template bias_layer {c.bias_layer!r} is not a metal ({METALS})")
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins: list[Pin] = []
        inset = snap(max(R["NW.b"], R["Act.b"], R["pSD.b"], R["M1.b"], R["M2.b"], R["Gat.b"],
                         metal_rule(c.supply_layer, "b"), metal_rule(c.bias_layer, "b")) / 2)
        w, h, sw = c.width, c.height, c.supply_width
        spine = METALS[METALS.index(c.supply_layer) - 1]
        th = snap(R["Cnt.a"] + 2 * R["Cnt.c"])
        nw_top = h - inset
        self.f = Frame(width=w, height=h, inset=inset, spine_layer=spine, tie_height=th,
                       vss_spine=(inset, snap(inset + sw)), vdd_spine=(snap(w - inset - sw), snap(w - inset)),
                       sub_tie=(inset, snap(inset + th)),
                       nwell_tie=(snap(nw_top - R["NW.e"] - th), snap(nw_top - R["NW.e"])))
        if snap(inset + th) > sw / 2 or sw / 2 < inset + 2 * R["V2.b"]:
            raise ValueError(f"template supply_width {sw} um: the tie under a strap needs "
                             f"{2 * snap(inset + th)} um")

    # -- primitives ----------------------------------------------------------------
    def li(self, layer: str) -> int:
        return self.layout.layer(*LAYERS[layer])

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.cell.shapes(self.li(layer)).insert(_b(x0, y0, x1, y1))

    def cont_row(self, x0: float, x1: float, yc: float) -> None:
        """Contacts on y = yc filling [x0, x1] (contact edges)."""
        a, pitch = R["Cnt.a"], snap(R["Cnt.a"] + R["Cnt.b"])
        n = max(1, int(math.floor((x1 - x0 - a) / pitch + 1e-9)) + 1)
        xs = snap((x0 + x1 - (n - 1) * pitch) / 2)
        for i in range(n):
            xc = xs + i * pitch
            self.rect("Cont", xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    def via_array(self, lower: str, box: tuple[float, float, float, float], inner: bool = False) -> int:
        """Vias from ``lower`` to the metal above, filling ``box`` (where both metals are).

        Kept max(endcap enclosure, half the via space) inside the box on every side, so a
        mirrored neighbour's array across a boundary keeps the via space; at most three
        rows, so the wider array spacing rule (Vn.b1) never applies. ``inner``: the box is
        away from any boundary and other arrays, so the endcap enclosure alone is kept."""
        via, a_, b_, c1, c2 = VIA[lower]
        a, b = R[a_], R[b_]
        m = snap(max(R[c1], R[c2]) if inner else max(R[c1], R[c2], b / 2))
        x0, y0, x1, y1 = box
        pitch = snap(a + b)
        nx = int(math.floor((x1 - x0 - 2 * m - a) / pitch + 1e-9)) + 1
        ny = min(3, int(math.floor((y1 - y0 - 2 * m - a) / pitch + 1e-9)) + 1)
        if nx < 1 or ny < 1:
            raise ValueError(f"{self.name}: no room for a {via} in {box}")
        xs = snap((x0 + x1 - (nx - 1) * pitch) / 2)
        ys = snap((y0 + y1 - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                xc, yc = xs + i * pitch, ys + j * pitch
                self.rect(via, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)
        return nx * ny

    def via_stack(self, lower: str, upper: str, box: tuple[float, float, float, float]) -> None:
        """Metal pads and vias joining ``lower`` to ``upper`` over ``box``."""
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j):
            if k > i:
                self.rect(METALS[k], *box)
            self.via_array(METALS[k], box)

    def label(self, net: str, layer: str, box: tuple[float, float, float, float],
              direction: str = "INPUT", use: str = "SIGNAL") -> None:
        """Pin shape on <layer>.pin and text on <layer>.text; supplies on the supply layer,
        VBIAS on the bias layer, signals on the template's pin layer."""
        c = self.canvas
        want = {"POWER": c.supply_layer, "GROUND": c.supply_layer, "ANALOG": c.bias_layer}.get(use, c.pin_layer)
        if layer != want:
            raise ValueError(f"{self.name}: pin {net} on {layer}; the template puts it on {want}")
        x0, y0, x1, y1 = box
        self.rect(layer + ".pin", x0, y0, x1, y1)
        t = db.Text(net, db.Trans(db.Vector(round((x0 + x1) / 2 / DBU), round((y0 + y1) / 2 / DBU))))
        self.cell.shapes(self.li(layer + ".text")).insert(t)
        self.pins.append(Pin(net, layer, (snap(x0), snap(y0), snap(x1), snap(y1)), direction, use))

    # -- the frame -----------------------------------------------------------------
    def frame(self) -> None:
        """Boundary, straps, supply spines with their vias, and the bias track and spine."""
        c, f = self.canvas, self.f
        w, h, sw = f.width, f.height, c.supply_width
        self.rect("prBoundary", 0, 0, w, h)
        self.rect(c.supply_layer, 0, -sw / 2, w, sw / 2)
        self.rect(c.supply_layer, 0, h - sw / 2, w, h + sw / 2)
        for (x0, x1), y0, y1 in ((f.vss_spine, 0, sw / 2), (f.vdd_spine, h - sw / 2, h)):
            self.rect(f.spine_layer, x0, 0, x1, h)
            self.via_stack(f.spine_layer, c.supply_layer, (x0, y0, x1, y1))
        bw, bo = c.bias_width, c.bias_offset
        if not (sw / 2 <= bo - bw / 2 and bo + bw / 2 <= h - sw / 2):
            raise ValueError(f"template bias_offset {bo} um: the bias track must lie between the straps")
        self.rect(c.bias_layer, 0, bo - bw / 2, w, bo + bw / 2)
        self.rect(c.bias_layer, snap(w / 2 - bw / 2), 0, snap(w / 2 + bw / 2), h)
        self.label("VSS", c.supply_layer, (0, -sw / 2, w, sw / 2), "INOUT", "GROUND")
        self.label("VDD", c.supply_layer, (0, h - sw / 2, w, h + sw / 2), "INOUT", "POWER")
        self.label("VBIAS", c.bias_layer, (0, bo - bw / 2, w, bo + bw / 2), "INOUT", "ANALOG")

    def ties(self, nwell_bottom: float | None = None, keepout: tuple[tuple[float, float], ...] = ()) -> None:
        """Substrate tie under the VSS strap, NWell tie under the VDD strap (tap policy).

        ``nwell_bottom``: where the NWell starts (a slice with PMOS extends it down over
        them); default just around the tie. ``keepout``: x ranges where the spine-layer
        bar under the VDD strap leaves room for signal pins."""
        c, f = self.canvas, self.f
        if c.tap_policy != TIE_POLICY:
            raise ValueError(f"template tap_policy {c.tap_policy!r}: the slice frame draws only "
                             f"{TIE_POLICY!r} (ties under both straps)")
        w, h, sw, m = f.width, f.height, c.supply_width, f.inset
        sp = f.spine_layer
        gap = metal_rule(sp, "b")
        for (y0, y1), bar, implant in ((f.sub_tie, (m, sw / 2), True), (f.nwell_tie, (h - sw / 2, h - m), False)):
            # the NWell (inset like every layer) must enclose its tie by NW.e on the sides too
            ax = m if implant else snap(m + R["NW.e"])
            self.rect("Activ", ax, y0, w - ax, y1)
            self.cont_row(ax + R["Cnt.c"], w - ax - R["Cnt.c"], snap((y0 + y1) / 2))
            self.rect("Metal1", ax, y0, w - ax, y1)
            if implant:
                e = R["pSD.c1"]
                self.rect("pSD", m - e, y0 - e, w - m + e, y1 + e)
            # spine-layer bar from this net's spine to the other spine, cut around keep-outs
            x0, x1 = (f.vss_spine[0], snap(f.vdd_spine[0] - gap)) if implant else \
                (snap(f.vss_spine[1] + gap), f.vdd_spine[1])
            cuts = sorted((snap(a - gap), snap(b + gap)) for a, b in keepout) if not implant else []
            spans, start = [], x0
            for a, b in cuts:
                if a > start:
                    spans.append((start, a))
                start = max(start, b)
            spans.append((start, x1))
            for a, b in spans:
                # vias only beside the spines (the spines carry their own arrays); a span
                # between two keep-outs too short for a via array is left out altogether
                lo, hi = max(a, f.vss_spine[1]), min(b, f.vdd_spine[0])
                if hi - lo < 2 * (R["V2.a"] + R["V2.b"]):
                    continue
                self.rect(sp, a, bar[0], b, bar[1])
                self.via_array("Metal1", (lo, y0, hi, y1), inner=True)
                self.via_stack(sp, c.supply_layer, (lo, bar[0], hi, bar[1]))
        nb = f.nwell_tie[0] - R["NW.e"] if nwell_bottom is None else nwell_bottom
        self.rect("NWell", m, nb, w - m, h - m)

    def write(self, path) -> None:
        self.layout.write(str(path))
