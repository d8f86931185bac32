"""klayout.db drawing primitives in the kit's layer names.

Everything is in micrometres; every rule value comes from ``tech.RULES`` and
every row number from the template (``template.row()``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from flintmux.layout.tech import LAYERS, RULES as R, snap
from flintmux.layout.template import row as _row

DBU = 0.001


def _b(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(round(min(x0, x1) / DBU), round(min(y0, y1) / DBU),
                  round(max(x0, x1) / DBU), round(max(y0, y1) / DBU))


# Distances between column centres along a transistor strip (see RowCell.columns).
CONT_TO_GATE = snap(max(R["Cnt.a"] / 2 + R["Cnt.f"] + R["Gat.a"] / 2,
                        # a pin bar over the gate must clear the contact's metal
                        _row().pin_width / 2 + R["M1.b"] + R["M1.a"] / 2))
POLY_PAD = snap(R["Cnt.a"] + 2 * R["Cnt.d"])           # poly landing under a gate contact
GATE_TO_GATE = snap(max(R["Gat.a"] + R["Gat.b"],          # shared, uncontacted diffusion
                        POLY_PAD / 2 + R["Gat.b"] + R["Gat.a"] / 2))
END_EXT = snap(R["Cnt.a"] / 2 + R["Cnt.c"])             # Activ beyond an end contact centre
CONT_PITCH = snap(R["Cnt.a"] + R["Cnt.b"])


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple[float, float, float, float]
    direction: str = "INPUT"
    use: str = "SIGNAL"


class RowCell:
    """One row cell being drawn: boundary, rails, ties, wells, then devices and wires."""

    def __init__(self, name: str, sites: int, layout: db.Layout | None = None):
        self.rowt = _row()
        self.name = name
        self.sites = sites
        self.width = snap(sites * self.rowt.site_width)
        self.height = self.rowt.height
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins: list[Pin] = []
        self.gate_contacts: list[tuple[float, float]] = []   # each the only Cont of its gate

    # -- primitive shapes ------------------------------------------------------
    def li(self, layer: str) -> int:
        l, d = LAYERS[layer]
        return self.layout.layer(l, d)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.cell.shapes(self.li(layer)).insert(_b(x0, y0, x1, y1))

    def cont(self, xc: float, yc: float) -> None:
        h = R["Cnt.a"] / 2
        self.rect("Cont", xc - h, yc - h, xc + h, yc + h)

    def cont_column(self, xc: float, y0: float, y1: float, anchor: str = "centre") -> tuple[float, float]:
        """Contacts on xc filling [y0, y1] (contact edges); returns their extent.

        anchor "low"/"high" starts the pitch at y0/y1, so two strips that share a
        column and an edge get identical contacts (no overlapping cuts).
        """
        n = max(1, int(math.floor((y1 - y0 - R["Cnt.a"]) / CONT_PITCH + 1e-9)) + 1)
        span = (n - 1) * CONT_PITCH + R["Cnt.a"]
        start = {"centre": (y0 + y1 - span) / 2, "low": y0, "high": y1 - span}[anchor]
        ys = snap(start + R["Cnt.a"] / 2)
        for i in range(n):
            self.cont(xc, ys + i * CONT_PITCH)
        return snap(ys - R["Cnt.a"] / 2), snap(ys + (n - 1) * CONT_PITCH + R["Cnt.a"] / 2)

    def poly_contact(self, xc: float, yc: float) -> None:
        """Gate contact: poly pad, Cont, and a pin-width Metal1 landing."""
        p = POLY_PAD / 2
        self.rect("GatPoly", xc - p, yc - p, xc + p, yc + p)
        self.cont(xc, yc)
        self.gate_contacts.append((snap(xc), snap(yc)))
        m = self.rowt.pin_width / 2
        self.rect("Metal1", xc - m, yc - m, xc + m, yc + m)

    def label(self, net: str, layer: str, box: tuple[float, float, float, float],
              direction: str = "INPUT", use: str = "SIGNAL") -> None:
        """Pin shape on <layer>.pin and a text on <layer>.text (what run_lvs.py reads)."""
        want = self.rowt.rail_layer if use in ("POWER", "GROUND") else self.rowt.pin_layer
        if layer != want:
            raise ValueError(f"{self.name}: pin {net} on {layer}; the template puts "
                             f"{'rails' if use != 'SIGNAL' else 'pins'} on {want}")
        x0, y0, x1, y1 = box
        self.rect(layer + ".pin", x0, y0, x1, y1)
        t = db.Text(net, db.Trans(db.Vector(round((x0 + x1) / 2 / DBU), round((y0 + y1) / 2 / DBU))))
        self.cell.shapes(self.li(layer + ".text")).insert(t)
        self.pins.append(Pin(net, layer, (snap(x0), snap(y0), snap(x1), snap(y1)), direction, use))

    # -- the row frame ---------------------------------------------------------
    def frame(self) -> None:
        """prBoundary, VDD/VSS rails with their ties, NWell and the tie implants."""
        r, w, h = self.rowt, self.width, self.height
        if r.tap_policy != "taps-in-rails":
            raise ValueError(f"template tap_policy {r.tap_policy!r}: the row frame draws only "
                             "'taps-in-rails' (ties under both rails)")
        if r.rail_layer != "Metal1":
            raise ValueError(f"template rail_layer {r.rail_layer!r}: the tie contacts (Cont) land on "
                             "Metal1 only, so the rails must be Metal1")
        self.rect("prBoundary", 0, 0, w, h)
        rw, ta = r.rail_width / 2, r.tap_active_half
        for yc in (0.0, h):
            self.rect(r.rail_layer, 0, yc - rw, w, yc + rw)
            self.rect("Activ", 0, yc - ta, w, yc + ta)
            for i in range(self.sites):
                self.cont(snap((i + 0.5) * r.site_width), yc)
        # substrate tie under VSS is P+; NWell tie under VDD is N+ (no pSD)
        e = R["pSD.c1"]
        self.rect("pSD", -e, -ta - e, w + e, ta + e)
        ne = R["NW.e"]
        self.rect("NWell", -ne, r.nwell_bottom, w + ne, h + ta + ne)
        self.label("VSS", r.rail_layer, (0, -rw, w, rw), "INOUT", "GROUND")
        self.label("VDD", r.rail_layer, (0, h - rw, w, h + rw), "INOUT", "POWER")

    def pmos_implant(self, p_bottom: float) -> None:
        """pSD over the PMOS strip: from the gate enclosure up to the NWell tie."""
        r = self.rowt
        top = self.height - r.tap_active_half - R["pSD.d1"]
        self.rect("pSD", 0, p_bottom - R["pSD.i"], self.width, top)

    # -- transistor strips -------------------------------------------------------
    @staticmethod
    def columns(seq: str, x0: float) -> list[float]:
        """x of each column of a strip: 'c' contacted diffusion, 'g' gate.

        Two gates in a row share an uncontacted diffusion (series stack).
        """
        xs, x = [], x0
        for i, kind in enumerate(seq):
            if i:
                prev = seq[i - 1]
                x += GATE_TO_GATE if (prev == "g" and kind == "g") else CONT_TO_GATE
            xs.append(snap(x))
        return xs

    @staticmethod
    def strip_span(seq: str) -> float:
        xs = RowCell.columns(seq, 0.0)
        return xs[-1] - xs[0] + 2 * END_EXT

    def write(self, path) -> None:
        self.layout.write(str(path))
