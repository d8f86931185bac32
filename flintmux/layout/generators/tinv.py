"""Tri-state inverter row cell (A, TE_B -> Y), drawn with klayout.db.

Why not PDKMaster/c4m-flexcell: its canvas cannot reach the kit's 3.78 um
CoreSite row ("Not enough height for fitting one row", ../shared/FLOW_NOTES.md),
so the cell would not abut sg13g2_stdcell cells. The datasheet records this.

Topology (both strips share the column x positions)::

    PMOS  TE | TE_B | VDD | TE_B | pm | A | Y
    NMOS  TE | TE_B | VSS |  TE  | nm | A | Y
          c1   g1     c2    g2        g3  c3

g1 is the enable inverter (TE_B -> TE); g2 is split: its PMOS half is tied to
TE_B by a poly strap above the PMOS strip, its NMOS half takes TE from c1 on
Metal1 track A (ya). Five sites (issue 13: area x delay against sg13g2_einvn_2):
the gate contacts of g1 (TE_B, track B) and g2 (TE, track A) are pads abutting
their gates over c2, which carries no Metal1 between the strips, so c1, c2 and g2
sit at the contact-to-gate minimum (TIGHT) instead of a pin bar's clearance; the
two pads only need g2 - g1 >= L + pad + Gat.b. The TE_B pin is a bar on track B
from c1's Metal1 to the A pin bar's clearance; A is a pin bar on g3 reaching up
over the PMOS strip (its gate contact centred: only g3 - c3 keeps the pin-bar
clearance). g2 and g3 share an uncontacted diffusion at Gat.a + Gat.b: the A pad
clears g2's halves vertically (the plan puts tracks A and B a pad + Gat.b apart).
"""
from __future__ import annotations

import math

from flintmux.layout.draw import CONT_TO_GATE, END_EXT, POLY_PAD, RowCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

L_G = R["Gat.a"]
TIGHT = snap(R["Cnt.a"] / 2 + R["Cnt.f"] + L_G / 2)      # contact column beside a gate
PAD_OFF = snap(L_G / 2 + POLY_PAD / 2)                     # pad abutting a gate: centre offset


def _columns(x0: float) -> list[float]:
    """x of c1, g1, c2, g2, g3, c3 (see the module docstring for each gap)."""
    g1_g2 = snap(L_G + POLY_PAD + R["Gat.b"])              # g1's pad and g2's pad clear each other's gate
    gaps = [TIGHT, TIGHT, max(TIGHT, snap(g1_g2 - TIGHT)), snap(L_G + R["Gat.b"]), CONT_TO_GATE]
    xs = [x0]
    for g in gaps:
        xs.append(snap(xs[-1] + g))
    return xs


def _plan(wn: float, wp: float) -> dict[str, float]:
    """Vertical plan: strips, gate-contact tracks A/B and the top poly strap
    (the same plan the composed cells use, see blocks.plan)."""
    from flintmux.layout.generators.blocks import plan
    r = _row()
    y = plan(wn, wp)
    y["m1_bot"] = snap(r.rail_width / 2 + R["M1.b"])
    return y


def tinv(*, name: str = "flintmux_tinv_1", wn: float = 0.64, wp: float = 0.90) -> RowCell:
    """Draw a tri-state inverter: Y = ~A when TE_B = 0, high impedance when TE_B = 1.

    wn, wp: NMOS/PMOS widths in um of every device (stack and enable inverter).
    Raises ValueError when a width is below the kit minimum or does not fit the row.
    """
    r = _row()
    wmin = max(R["Act.a"], R["Cnt.a"] + 2 * R["Cnt.c"])
    for nm, w in (("wn", wn), ("wp", wp)):
        if w < wmin:
            raise ValueError(f"{nm}={w} um is below the minimum contacted width {wmin} um")
    y = _plan(wn, wp)
    rel = _columns(0.0)
    span = rel[-1] + 2 * END_EXT
    margin = R["pSD.c"]                      # PMOS Activ kept inside the cell's pSD
    sites = math.ceil((span + 2 * margin) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    x0 = snap((c.width - span) / 2 + END_EXT)
    xs = _columns(x0)
    _place(c, xs, y)
    _route(c, xs, y)
    _add_pins(c, xs, y)
    return c


def _place(c: RowCell, xs: list[float], y: dict[str, float]) -> None:
    c1, g1, c2, g2, g3, c3 = xs
    c.frame()
    xa0, xa1 = c1 - END_EXT, c3 + END_EXT
    c.rect("Activ", xa0, y["n0"], xa1, y["n1"])
    c.rect("Activ", xa0, y["p0"], xa1, y["p1"])
    c.pmos_implant(y["p0"])
    L2 = R["Gat.a"] / 2
    ext = R["Gat.c"]
    c.rect("GatPoly", g1 - L2, y["n0"] - ext, g1 + L2, y["strap1"])           # TE_B, both strips
    c.rect("GatPoly", g2 - L2, y["n0"] - ext, g2 + L2, y["ya"])               # TE, NMOS half
    c.rect("GatPoly", g2 - L2, y["p0"] - ext, g2 + L2, y["strap1"])           # TE_B, PMOS half
    c.rect("GatPoly", g1 - L2, y["strap0"], g2 + L2, y["strap1"])             # strap g1-g2
    c.rect("GatPoly", g3 - L2, y["n0"] - ext, g3 + L2, y["p1"] + ext)         # A
    c.poly_contact(snap(g1 + PAD_OFF), y["yb"])                               # TE_B: pad right of g1
    c.poly_contact(snap(g2 - PAD_OFF), y["ya"])                               # TE: pad left of g2
    c.poly_contact(g3, y["yb"])


def _route(c: RowCell, xs: list[float], y: dict[str, float]) -> None:
    c1, g1, c2, g2, g3, c3 = xs
    r = c.rowt
    cc, e = R["Cnt.c"], R["M1.c1"]
    m = R["M1.a"] / 2
    nc = {x: c.cont_column(x, y["n0"] + cc, y["n1"] - cc) for x in (c1, c2, c3)}
    pc = {x: c.cont_column(x, y["p0"] + cc, min(y["p1"] - cc, y["strap0"] - R["Cnt.f"]))
          for x in (c1, c2, c3)}
    # TE: both drains on c1, then along track A to the NMOS half of g2
    c.rect("Metal1", c1 - m, nc[c1][0] - e, c1 + m, pc[c1][1] + e)
    h = r.pin_width / 2
    c.rect("Metal1", c1 - m, y["ya"] - h, snap(g2 - PAD_OFF) + h, y["ya"] + h)
    # sources to the rails
    c.rect("Metal1", c2 - m, 0, c2 + m, nc[c2][1] + e)
    c.rect("Metal1", c2 - m, pc[c2][0] - e, c2 + m, r.height)
    # Y: both drains on c3, widened to a pin bar away from g3
    c.rect("Metal1", c3 - m, nc[c3][0] - e, c3 - m + r.pin_width, pc[c3][1] + e)
    # A pin bar over the PMOS strip beside c3; TE_B pin bar on track B between c1 and A
    c.rect("Metal1", g3 - h, y["yb"] - h, g3 + h, y["m1_top"])
    c.rect("Metal1", *_tb_pin(xs, y))
    c._ycont = (nc, pc)


def _tb_pin(xs: list[float], y: dict[str, float]) -> tuple[float, float, float, float]:
    """TE_B pin: track B from c1's Metal1 to the A pin bar, each at M1.b."""
    c1, g3 = xs[0], xs[4]
    h = _row().pin_width / 2
    return (snap(c1 + R["M1.a"] / 2 + R["M1.b"]), y["yb"] - h, snap(g3 - h - R["M1.b"]), y["yb"] + h)


def _add_pins(c: RowCell, xs: list[float], y: dict[str, float]) -> None:
    c1, g1, c2, g2, g3, c3 = xs
    h = c.rowt.pin_width / 2
    nc, pc = c._ycont
    c.label("TE_B", "Metal1", _tb_pin(xs, y))
    c.label("A", "Metal1", (g3 - h, y["yb"] - h, g3 + h, y["m1_top"]))
    m = R["M1.a"] / 2
    c.label("Y", "Metal1", (c3 - m, nc[c3][0] - R["M1.c1"], c3 - m + c.rowt.pin_width,
                            pc[c3][1] + R["M1.c1"]), "OUTPUT")
