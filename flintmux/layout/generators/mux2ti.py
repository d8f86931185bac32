"""Compact clocked-inverter 2:1 mux (flintmux_mux2ti_1/_2/_4): place / route / add_pins.

Topology (X = S ? A1 : A0, twelve transistors at x1):

    S  -> SB                              select inverter
    A0 -> n  while S=0   clocked inverter: rail - A0 gate - select gate - n
                         (PMOS select gate S, NMOS select gate SB)
    A1 -> n  while S=1   the same with A1, PMOS select gate SB, NMOS select gate S
    n  -> X                               output inverter, nf fingers (the drive)

The data gate stands at the rail side and the select gate next to n. That costs about
4 % of the A0->X delay against the kit's order (data next to n; bench/mux_sizing.py,
style "tir"), but it lets the two select gates flank n, so the whole cell is ONE
diffusion strip with every rail and drain column shared:

    SB | S | rail | A0 | g1 | n | g2 | A1 | rail | X gate | X [| gate | rail ...]

g1 is S over the PMOS and SB over the NMOS, g2 the reverse (split gates). Three levels
run across the strip gap:
- l: the SB wire (Metal1) from SB's drain column over the S and A0 gates to g1's lower
  pad, on under n to g2, and up g2 to its upper pad;
- S: the GatPoly crossing from g1's upper half to g2's lower half under n; the A0 and A1
  pads and pins (one Via1's worth of Metal1, minimum area) between the two wires; the
  output gate's n pad;
- h: the S wire (Metal1) from the S pad over the A0 gate to g1's upper pad.
n alone is on Metal2: a jumper joins its NMOS and PMOS contacts, and a wire over the
NMOS strip (clear of the A1 pin, which the router must reach) runs up to a Via1 beside
the output gate's pad. Every length comes from tech.RULES and the row template. The
strip widths are the transistor sizes; the vertical plan is checked here.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, GATE_TO_GATE, POLY_PAD, RowCell
from flintmux.layout.generators.mux2tg import (CONT_TO_GATE_MIN, _contacts, _ext, _ext_min,
                                               _pad, _up)
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

STACK = {"wn": 0.60, "wp": 0.90}   # select inverter and both clocked inverters (the most the gap allows)
OUT = {"wn": 0.74, "wp": 1.12}     # one output finger (the kit mux2_1's output size)


def _via_stack_half() -> tuple[float, float]:
    """(x, y) half size of a Metal1 landing holding a Via1 over a Cont (endcaps in y)."""
    v = R["V1.a"] / 2
    return snap(max(R["Cnt.a"] / 2, v + R["V1.c"])), snap(max(R["Cnt.a"] / 2 + R["M1.c1"], v + R["V1.c1"]))


class _Geo:
    """Column x of every feature (place step), all derived from the rules."""

    def __init__(self, nf: int = 1):
        r = _row()
        m1w, m1s, pw = R["M1.a"], R["M1.b"], r.pin_width
        pp, gb, ga, ca = POLY_PAD, R["Gat.b"], R["Gat.a"], R["Cnt.a"]
        cg = CONT_TO_GATE_MIN
        cgp = snap(m1w + m1s)                       # gate pad next to a Metal1 column
        gg = GATE_TO_GATE                           # data gate beside a select gate (shared diffusion)
        d = level_step()
        # data-gate pads (level S) shifted towards their rail columns, so they clear the
        # select gates' pads at l and h corner to corner (Gat.b); the A pin bar covers the
        # shifted contact
        dy = d - pp
        self.pad_off = _up(max(0.0, math.sqrt(max(0.0, gb ** 2 - dy ** 2)) - (gg - pp)))
        self.a_off = _up(max(0.0, self.pad_off + ca / 2 - pw / 2))
        if gg - m1w / 2 - (pw / 2 - self.a_off) < m1s - 1e-9:
            raise ValueError("A pin bar too close to the select gate's pads")
        # n's Via1 on the output gate, shifted towards R1 so its landing keeps a pad's
        # distance from the X bar
        self.v_off = snap(max(0.0, R["V1.a"] / 2 + R["V1.c"] - m1w / 2))
        x, cols = 0.0, {}

        def put(name, step):
            nonlocal x
            x = snap(x + step)
            cols[name] = x
        put("SB", 0.0)
        put("gS", cgp)                               # S pad next to SB's column (S bar widened right)
        put("R0", cg)
        # the S bar (widened towards R0) and the A0 bar one Metal1 space apart; the S pad
        # (level h) and the shifted A0 pad (level S) one poly space apart corner to corner
        sa = max(2 * cg, (pw - m1w / 2) + m1s + (pw / 2 + self.a_off),
                 self.pad_off + pp + math.sqrt(max(0.0, gb ** 2 - dy ** 2)))
        put("gA0", snap(sa - cg))
        put("g1", gg)
        put("n", cg)
        put("g2", cg)
        put("gA1", gg)
        # the A1 pad (shifted towards R1) and the output gate's n pad, both at level S
        put("R1", snap(max(cg, self.pad_off + pp + gb - cg)))
        put("gX", cg)
        put("X", cgp)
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


def pin_height() -> float:
    """A data pin: one Via1 with Metal1 endcaps in y, and the Metal1 minimum area."""
    return _up(max(R["V1.a"] + 2 * R["V1.c1"], R["M1.d"] / _row().pin_width))


def level_step() -> float:
    """l -> S -> h: a gate pad, a poly space and the S crossing track; and the A pin
    (level S) one Metal1 space from the SB / S wires (levels l / h)."""
    return _up(max(POLY_PAD / 2 + R["Gat.b"] + R["Gat.a"] / 2,
                   pin_height() / 2 + R["M1.b"] + R["M1.a"] / 2))


def levels(c: RowCell, st: dict, es: dict) -> dict[str, float]:
    """y of l (SB wire), S (S crossing, A pads, n pad) and h (S wire); raises if they do
    not fit in the stack strip's gap."""
    ca, ce, gd, pp = R["Cnt.a"], R["Cnt.e"], R["Gat.d"], POLY_PAD
    m1w, m1s = R["M1.a"], R["M1.b"]
    pad_h = ca / 2 + R["M1.c1"]
    lo_act = max(ca / 2 + ce, gd + pp / 2)
    dx = CONT_TO_GATE_MIN - m1w                     # a select-gate pad beside n's contacts
    clr = 0.0 if dx >= m1s else _up(math.sqrt(m1s ** 2 - dx ** 2))
    y = {}
    # SB wire crosses the SB, R0 and n contact columns' gap
    y["l"] = _up(max(es["n1"] + lo_act, es["m1_top_n"] + m1s + m1w / 2, es["m1_top_n"] + clr + pad_h))
    y["S"] = snap(y["l"] + level_step())
    y["h"] = snap(y["S"] + level_step())
    top = min(es["p0"] - lo_act, es["m1_bot_p"] - m1s - m1w / 2, es["m1_bot_p"] - clr - pad_h)
    if y["h"] > top + 1e-9:
        raise ValueError(f"stack strip wn={st['wn']} wp={st['wp']}: S wire at {y['h']:.3f} above "
                         f"{top:.3f}; reduce the stack widths")
    return y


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
    y = levels(c, st, es)
    x = g.x
    ga, gc, gd = R["Gat.a"], R["Gat.c"], R["Gat.d"]
    lo_act = max(R["Cnt.a"] / 2 + R["Cnt.e"], gd + POLY_PAD / 2)
    # n's landing on the output gate (level S): inside the output strip's gap, clear of the
    # rail column's contact metal beside it; grown to the Metal1 minimum area
    vx, vy = _via_stack_half()
    vy = max(vy, _up(R["M1.d"] / (2 * vx)) / 2)
    dx = CONT_TO_GATE_MIN - R["M1.a"] / 2 - (g.v_off + vx)
    clr = 0.0 if dx >= R["M1.b"] else _up(math.sqrt(R["M1.b"] ** 2 - dx ** 2))
    lo = max(eo["n1"] + lo_act, eo["m1_top_n"] + clr + vy)
    hi = min(eo["p0"] - lo_act, eo["m1_bot_p"] - clr - vy)
    if not lo - 1e-9 <= y["S"] <= hi + 1e-9:
        raise ValueError(f"output strip wn={out['wn']} wp={out['wp']}: n landing at {y['S']:.3f} outside "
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
    return c, g, {"y": y, "es": es, "eo": eo, "vy": vy}


# --------------------------------------------------------------------- route ----
def _via1(c: RowCell, xc: float, yc: float, net: str, hy: float | None = None) -> None:
    """Via1 with a Metal1 landing (endcaps in y, half height hy) and a Metal2 head."""
    v = R["V1.a"] / 2
    hx = v + R["V1.c"]
    hy = v + R["V1.c1"] if hy is None else hy
    c.rect("Metal1", xc - hx, yc - hy, xc + hx, yc + hy)
    c.rect("Via1", xc - v, yc - v, xc + v, yc + v)
    mx = max(R["M2.a"] / 2, v + R["V1.c"])
    c.rect("Metal2", xc - mx, yc - v - R["V1.c1"], xc + mx, yc + v + R["V1.c1"])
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
    # gate pads
    h = R["Cnt.a"] / 2 + ec
    _pad(c, x["gS"], y["h"])                        # S
    _pad(c, x["g1"], y["l"])                        # SB on g1's lower half
    _pad(c, x["g1"], y["h"])                        # S on g1's upper half
    _pad(c, x["g2"], y["h"])                        # SB on g2's upper half
    _pad(c, snap(x["gA0"] - g.pad_off), y["S"])     # A0, shifted towards R0
    _pad(c, snap(x["gA1"] + g.pad_off), y["S"])     # A1, shifted towards R1
    _pad(c, x["gX"], y["S"])                        # n
    # SB: drain column -> Metal1 at level l (over gS, R0, A0's gate, g1's pad, under n) -> g2,
    # up g2 to its upper pad
    c.rect("Metal1", x["SB"] - m, y["l"] - m, x["g2"] + m, y["l"] + m)
    c.rect("Metal1", x["g2"] - m, y["l"] - m, x["g2"] + m, y["h"] + h)
    # S: select gate pad -> Metal1 at level h (over R0 and A0's gate) -> g1's upper pad
    c.rect("Metal1", x["gS"] - m, y["h"] - m, x["g1"] + m, y["h"] + m)
    # n: NMOS and PMOS contacts, each with a Via1, on a Metal2 jumper; from its NMOS end
    # on Metal2 over the NMOS strip (clear of the A1 pin) to the output gate, up to level S
    nc, pc = conts["n"]
    column("n", nc[0] - ec, nc[1] + ec)
    column("n", pc[0] - ec, pc[1] + ec)
    yvn, yvp = snap((nc[0] + nc[1]) / 2), snap((pc[0] + pc[1]) / 2)
    # (each landing, with the contact column under it, at least the Metal1 minimum area:
    # a narrow NMOS strip holds a single contact)
    _via1(c, x["n"], yvn, "n", hy=p["vy"])
    _via1(c, x["n"], yvp, "n", hy=p["vy"])
    w2 = R["M2.a"] / 2
    xv = snap(x["gX"] - g.v_off)
    c.rect("Metal2", x["n"] - w2, yvn, x["n"] + w2, yvp)
    c.rect("Metal2", x["n"] - w2, yvn - w2, xv + w2, yvn + w2)
    c.rect("Metal2", xv - w2, yvn - w2, xv + w2, y["S"])
    _via1(c, xv, y["S"], "n", hy=p["vy"])
    c.m1_span = (lo, hi)


# ------------------------------------------------------------------ add_pins ----
def add_pins(c: RowCell, g: _Geo, p: dict) -> None:
    x, y = g.x, p["y"]
    pw, m, ms = c.rowt.pin_width, R["M1.a"] / 2, R["M1.b"]
    lo, hi = c.m1_span
    ph = pin_height()
    # A0 / A1: one Via1's worth of Metal1 over the shifted pad, between the SB and S wires
    for net, side in (("A0", -1), ("A1", 1)):
        xc = snap(x[f"g{net}"] + side * g.a_off)
        box = (xc - pw / 2, y["S"] - ph / 2, xc + pw / 2, y["S"] + ph / 2)
        c.rect("Metal1", *box)
        c.label(net, "Metal1", box, "INPUT")
    # S: over the select gate from above the SB wire to its pad, widened towards R0
    h = R["Cnt.a"] / 2 + R["M1.c1"]
    box = (x["gS"] - m, snap(y["l"] + m + ms), x["gS"] - m + pw, snap(y["h"] + h))
    c.rect("Metal1", *box)
    c.label("S", "Metal1", box, "INPUT")
    box = (x["X"] - m, lo, x["X"] - m + pw, hi)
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
