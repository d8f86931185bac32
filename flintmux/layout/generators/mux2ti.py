"""Compact clocked-inverter 2:1 mux (flintmux_mux2ti_1/_2/_4): place / route / add_pins.

Topology (X = S ? A1 : A0, twelve transistors at x1):

    S  -> SB                              select inverter
    A0 -> n  while S=0   clocked inverter: rail - A0 gate - select gate - n
                         (PMOS select gate S, NMOS select gate SB)
    A1 -> n  while S=1   the same with A1, PMOS select gate SB, NMOS select gate S
    n  -> X                               output inverter, nf fingers (the drive)

The data gate stands at the rail side and the select gate next to n. That costs about
4 % of the A0->X delay against the kit's order (data next to n; bench/mux_sizing.py,
style "tir"), but it makes the two select gates flank n. They are then split gates
crossed like the TG pair of generators/mux2tg.py, and the whole cell is ONE diffusion
strip with every rail and drain column shared:

    SB | S | rail | A0 | g1 | n | g2 | A1 | rail | X gate | X [| gate | rail ...]

g1 is S over the PMOS and SB over the NMOS, g2 the reverse. S runs on GatPoly from
g1's upper half to g2's lower half under n. SB runs on Metal1 from g1's lower pad to
g2's upper pad, again under n. n is joined on a Metal2 jumper, so no n Metal1 sits in
the strip gap. S and SB reach g1 on Metal2 from the select inverter, over the A0 pin,
each through a Via1 stacked on g1's gate contact. n reaches the output gate the same
way, on Metal2 over the A1 pin. Every length comes from tech.RULES and the row
template. The strip widths are the transistor sizes; the vertical plan is checked here.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, GATE_TO_GATE, POLY_PAD, RowCell
from flintmux.layout.generators.mux2tg import (CONT_TO_GATE_MIN, _contacts, _ext, _ext_min, _levels,
                                               _pad, _up)
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

STACK = {"wn": 0.64, "wp": 0.88}   # select inverter and both clocked inverters
OUT = {"wn": 0.74, "wp": 1.12}     # one output finger (the kit mux2_1's output size)


def _via_stack_half() -> tuple[float, float]:
    """(x, y) half size of a Metal1 landing holding a Cont and a Via1 (endcaps in y)."""
    v = R["V1.a"] / 2
    return snap(max(R["Cnt.a"] / 2, v + R["V1.c"])), snap(max(R["Cnt.a"] / 2 + R["M1.c1"], v + R["V1.c1"]))


class _Geo:
    """Column x of every feature (place step), all derived from the rules."""

    def __init__(self, nf: int = 1):
        r = _row()
        m1w, m1s, pin = R["M1.a"], R["M1.b"], r.pin_width
        cg = CONT_TO_GATE_MIN
        cgp = snap(m1w + m1s)                       # gate pad next to a Metal1 column
        vx, _ = _via_stack_half()
        m2 = R["M2.a"] / 2
        # A0/A1 pin bar beside a gate with stacked-via landings: bar offset towards the
        # rail column by the amount the landing is wider than a pad
        self.a_off = snap(vx - m1w / 2)
        gg = snap(max(GATE_TO_GATE, vx + m1s + pin / 2 - self.a_off))
        # g1's Via1 (Metal2 endcaps in y) one Metal2 space from n's Metal2 jumper
        g1n = snap(max(cg, R["V1.a"] / 2 + R["V1.c"] + R["M2.b"] + m2))
        gx = snap(vx + m1s + m1w / 2)                # stacked landing next to the X bar
        # data-gate pad shift: the A pad at level S and g1's pads at l and h one poly space
        # apart corner to corner (levels from mux2tg._levels: one pad + space + track apart)
        pp, gb, ga = POLY_PAD, R["Gat.b"], R["Gat.a"]
        dy = ga / 2 + gb + pp / 2 - pp          # vertical gap between the staggered pads
        dx_need = math.sqrt(max(0.0, gb ** 2 - dy ** 2))
        self.pad_off = _up(max(0.0, dx_need - (GATE_TO_GATE - pp)))
        x, cols = 0.0, {}

        def put(name, step):
            nonlocal x
            x = snap(x + step)
            cols[name] = x
        put("SB", 0.0)
        put("gS", cgp)
        # the S pin bar (widened towards R0) and the A0 bar (offset towards R0) one Metal1
        # space apart across the rail column, which has no Metal1 in the gap
        put("R0", cg)
        put("gA0", snap(max(cg, pin - m1w / 2 + m1s + self.a_off + pin / 2 - cg)))
        put("g1", gg)
        put("n", g1n)
        put("g2", cg)
        put("gA1", gg)
        # the A1 pad (shifted towards R1) and the output gate's n pad, both at level S,
        # one poly space apart across R1
        put("R1", snap(max(cg, self.pad_off + POLY_PAD + R["Gat.b"] - cg)))
        put("gX", cg)
        put("X", gx)
        for f in range(2, nf + 1):
            put(f"gX{f}", cg)
            put(f"R{f}" if f % 2 == 0 else f"X{f}", cg)
        self.nf = nf
        self.last = list(cols)[-1]
        self.fingers = ["gX"] + [f"gX{f}" for f in range(2, nf + 1)]
        self.xcols = ["X"] + [f"X{f}" for f in range(3, nf + 1, 2)]
        self.rails = ["R0", "R1"] + [f"R{f}" for f in range(2, nf + 1, 2)]
        self.span = snap(x + 2 * END_EXT)
        self.sites = math.ceil((self.span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
        self.cols0 = cols

    def at(self, x0: float) -> None:
        self.x = {k: snap(v + x0) for k, v in self.cols0.items()}


def sites(*, nf: int = 1) -> int:
    """CoreSite count with nf output fingers (the sizing bench reads it)."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    return _Geo(nf).sites


# --------------------------------------------------------------------- place ----
def place(name: str, st: dict, out: dict, nf: int) -> tuple[RowCell, _Geo, dict]:
    g = _Geo(nf)
    c = RowCell(name, g.sites)
    c.frame()
    g.at(snap((c.width - g.span) / 2 + END_EXT))
    es, eo = _ext(c, st), _ext(c, out)
    y = _levels(c, st, out, es, eo)        # l, S, h: the TG-pair levels of mux2tg, same rules
    x = g.x
    ga, gc, gd = R["Gat.a"], R["Gat.c"], R["Gat.d"]
    lo_act = max(R["Cnt.a"] / 2 + R["Cnt.e"], gd + POLY_PAD / 2)
    # the n pad on the output gate sits at level S: inside the output strip's gap, and its
    # stacked landing clear of the rail column's contact metal beside it
    _, vy = _via_stack_half()
    dx = CONT_TO_GATE_MIN - _via_stack_half()[0] - R["M1.a"] / 2
    clr = 0.0 if dx >= R["M1.b"] else _up(math.sqrt(R["M1.b"] ** 2 - dx ** 2))
    lo = max(eo["n1"] + lo_act, eo["m1_top_n"] + clr + vy)
    hi = min(eo["p0"] - lo_act, eo["m1_bot_p"] - clr - vy)
    if not lo - 1e-9 <= y["S"] <= hi + 1e-9:
        raise ValueError(f"output strip wn={out['wn']} wp={out['wp']}: n pad at {y['S']:.3f} outside "
                         f"[{lo:.3f}, {hi:.3f}]; change the output or stack widths")
    # one strip: stack widths up to the step before R1, output widths from there
    step = snap(x["gA1"] + ga / 2 + gd)
    if step > x["R1"] - R["Cnt.a"] / 2 + 1e-9:
        raise ValueError("no room for the Activ step between A1's gate and the rail")
    for s0, x0, x1 in ((es, x["SB"] - END_EXT, x["R1"] + END_EXT), (eo, step, x[g.last] + END_EXT)):
        c.rect("Activ", x0, s0["n0"], x1, s0["n1"])
        c.rect("Activ", x0, s0["p0"], x1, s0["p1"])
    c.pmos_implant(min(es["p0"], eo["p0"]))

    def poly(x0, y0, x1, y1):
        c.rect("GatPoly", x0, y0, x1, y1)

    def gate(xg, y0, y1):
        poly(xg - ga / 2, y0, xg + ga / 2, y1)

    for k in ("gS", "gA0", "gA1"):
        gate(x[k], es["n0"] - gc, es["p1"] + gc)
    for k in g.fingers:
        gate(x[k], eo["n0"] - gc, eo["p1"] + gc)
    if nf >= 2:    # output fingers joined by a poly strap above the PMOS strip, as in mux2tg
        s0 = snap(eo["p1"] + gd)
        s1 = snap(max(s0 + ga, eo["p1"] + gc))
        poly(x["gX"] - ga / 2, s0, x[g.fingers[-1]] + ga / 2, s1)
    # split select gates: g1 = SB (NMOS) / S (PMOS), g2 = S (NMOS) / SB (PMOS)
    gate(x["g1"], es["n0"] - gc, y["l"])
    gate(x["g1"], y["S"], es["p1"] + gc)
    gate(x["g2"], es["n0"] - gc, y["S"])
    gate(x["g2"], y["h"], es["p1"] + gc)
    poly(x["g1"] - ga / 2, y["S"] - ga / 2, x["g2"] + ga / 2, y["S"] + ga / 2)   # S crossing under n
    return c, g, {"y": y, "es": es, "eo": eo}


# --------------------------------------------------------------------- route ----
def _stacked(c: RowCell, xc: float, yc: float, net: str, grow: int = 0) -> None:
    """Gate contact with a Via1 on it: poly pad, Cont, Metal1 landing, Via1, Metal2 head
    (Metal2 endcaps in y, so the head is no wider than a Metal2 wire plus side enclosure).
    grow: +1 / -1 / 0 lengthens an isolated landing up / down / both ways to the Metal1
    minimum area (M1.d)."""
    _pad(c, xc, yc)
    hx, hy = _via_stack_half()
    y0, y1 = yc - hy, yc + hy
    if grow is not None:
        need = _up(R["M1.d"] / (2 * hx))
        if need > y1 - y0:
            extra = need - (y1 - y0)
            y0, y1 = ((y0, y1 + extra) if grow > 0 else (y0 - extra, y1) if grow < 0
                      else (y0 - extra / 2, y1 + extra / 2))
    c.rect("Metal1", xc - hx, snap(y0), xc + hx, _up(y1))
    _via2(c, xc, yc, net)


def _via2(c: RowCell, xc: float, yc: float, net: str) -> None:
    v = R["V1.a"] / 2
    c.rect("Via1", xc - v, yc - v, xc + v, yc + v)
    hx = max(R["M2.a"] / 2, v + R["V1.c"])
    hy = v + R["V1.c1"]
    c.rect("Metal2", xc - hx, yc - hy, xc + hx, yc + hy)
    c.vias.setdefault(net, []).append((snap(xc), snap(yc)))


def route(c: RowCell, g: _Geo, p: dict) -> None:
    x, y, es, eo = g.x, p["y"], p["es"], p["eo"]
    m, ec = R["M1.a"] / 2, R["M1.c1"]
    lo, hi = snap(c.rowt.rail_width / 2 + R["M1.b"]), snap(c.height - c.rowt.rail_width / 2 - R["M1.b"])
    c.vias = {}
    cols = {k: es for k in ("SB", "R0", "n")}
    cols["R1"] = _ext_min(es, eo)
    cols.update({k: eo for k in g.rails[2:] + g.xcols})
    conts = {k: _contacts(c, x[k], s) for k, s in cols.items()}

    def column(k, y0, y1):
        c.rect("Metal1", x[k] - m, y0, x[k] + m, y1)

    for k in g.rails:
        nc, pc = conts[k]
        column(k, 0, nc[1] + ec)
        column(k, pc[0] - ec, c.height)
    for k in ("SB", *g.xcols):
        nc, pc = conts[k]
        column(k, nc[0] - ec, pc[1] + ec)
    if len(g.xcols) > 1:
        ym = snap((eo["m1_top_n"] + eo["m1_bot_p"]) / 2)
        c.rect("Metal1", x["X"] - m, ym - m, x[g.xcols[-1]] + m, ym + m)
    w2 = R["M2.a"] / 2
    # n: NMOS and PMOS contacts, each with a Via1, on a Metal2 jumper; then on Metal2 at
    # level S to a Via1 stacked on the output gate's contact
    nc, pc = conts["n"]
    column("n", nc[0] - ec, nc[1] + ec)
    column("n", pc[0] - ec, pc[1] + ec)
    yvn, yvp = snap((nc[0] + nc[1]) / 2), snap((pc[0] + pc[1]) / 2)
    for yv in (yvn, yvp):
        v = R["V1.a"] / 2
        c.rect("Metal1", x["n"] - v - R["V1.c"], yv - v - R["V1.c1"], x["n"] + v + R["V1.c"], yv + v + R["V1.c1"])
        _via2(c, x["n"], yv, "n")
    c.rect("Metal2", x["n"] - w2, yvn, x["n"] + w2, yvp)
    c.rect("Metal2", x["n"] - w2, y["S"] - w2, x["gX"], y["S"] + w2)
    _stacked(c, x["gX"], y["S"], "n", grow=0)
    # S: select gate pad (the S pin) -> Metal2 at level h -> Via1 stacked on g1's upper pad
    # (the S Via1 sits on the pin bar, shifted towards R0 so its landing clears SB's column)
    xs = snap(x["gS"] - m + c.rowt.pin_width / 2)
    v = R["V1.a"] / 2
    c.rect("Metal1", xs - v - R["V1.c"], y["h"] - v - R["V1.c1"], xs + v + R["V1.c"], y["h"] + v + R["V1.c1"])
    _via2(c, xs, y["h"], "S")
    _pad(c, x["gS"], y["h"])
    _stacked(c, x["g1"], y["h"], "S", grow=1)
    c.rect("Metal2", xs, y["h"] - w2, x["g1"], y["h"] + w2)
    # SB: drain column -> Metal2 at level l -> Via1 stacked on g1's lower pad; on Metal1
    # from there to g2 and up to g2's upper pad (under n, which has no Metal1 in the gap)
    # (the SB Via1 shifted away from the S pin bar, to the strip's outer side)
    xb = snap(x["SB"] + m - v - R["V1.c"])
    c.rect("Metal1", xb - v - R["V1.c"], y["l"] - v - R["V1.c1"], xb + v + R["V1.c"], y["l"] + v + R["V1.c1"])
    _via2(c, xb, y["l"], "SB")
    _stacked(c, x["g1"], y["l"], "SB", grow=None)     # joined to the SB wire below
    c.rect("Metal2", xb, y["l"] - w2, x["g1"], y["l"] + w2)
    _pad(c, x["g2"], y["h"])
    h = R["Cnt.a"] / 2 + ec
    c.rect("Metal1", x["g1"] - m, y["l"] - m, x["g2"] + m, y["l"] + m)
    c.rect("Metal1", x["g2"] - m, y["l"] - m, x["g2"] + m, y["h"] + h)
    # data gates: pads at level S (their pin bars in add_pins), shifted towards their rail
    # columns so the pads clear g1's / g2's pads at l and h corner to corner (Gat.b)
    _pad(c, snap(x["gA0"] - g.pad_off), y["S"])
    _pad(c, snap(x["gA1"] + g.pad_off), y["S"])
    c.m1_span = (lo, hi)


# ------------------------------------------------------------------ add_pins ----
def add_pins(c: RowCell, g: _Geo, p: dict) -> None:
    x, es = g.x, p["es"]
    pin, m, ms = c.rowt.pin_width, R["M1.a"] / 2, R["M1.b"]
    lo, hi = c.m1_span
    y0, y1 = snap(es["m1_top_n"] + ms), snap(es["m1_bot_p"] - ms)
    # A0 / A1: bars over their gates in the strip gap, offset towards their rail column
    for net, side in (("A0", -1), ("A1", 1)):
        xc = snap(x[f"g{net}"] + side * g.a_off)
        box = (xc - pin / 2, y0, xc + pin / 2, y1)
        c.rect("Metal1", *box)
        c.label(net, "Metal1", box, "INPUT")
    # S: over the select gate, widened towards the rail column R0
    box = (x["gS"] - m, y0, x["gS"] - m + pin, y1)
    c.rect("Metal1", *box)
    c.label("S", "Metal1", box, "INPUT")
    box = (x["X"] - m, lo, x["X"] - m + pin, hi)
    c.rect("Metal1", *box)
    c.label("X", "Metal1", box, "OUTPUT")


def mux2ti(*, name: str, nf: int = 1, st: dict | None = None, out: dict | None = None) -> RowCell:
    """X = S ? A1 : A0, compact clocked-inverter mux in one diffusion strip; nf output fingers."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    c, g, p = place(name, st or STACK, out or OUT, nf)
    route(c, g, p)
    add_pins(c, g, p)
    return c
