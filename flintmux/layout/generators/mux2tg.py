"""Compact transmission-gate 2:1 mux, drive 1 (flintmux_mux2tg_1): place / route / add_pins.

Topology (X = S ? A1 : A0, buffered output, ten transistors):

    S  -> SB                   select inverter
    A0 -> n  while S=0         TG: NMOS gate SB, PMOS gate S
    A1 -> n  while S=1         TG: NMOS gate S,  PMOS gate SB
    n  -> nb -> X              two inverters (the output one is the drive)

Unlike the composed cells (generators/blocks.py), this one is hand-placed for
a short internal node n and no Metal2 on S/SB: three diffusion strips, left to
right

    rail | S | SB   ||   A0 | g1 | n | g2 | A1   ||   nb | n | rail | nb | X
    select inverter      TG pair (split gates)        n -> nb -> X, one shared rail

g1 is S over the PMOS and SB over the NMOS, g2 the reverse. S runs on one
GatPoly track from the select inverter's gate under SB and A0 to the upper
half of g1 and the lower half of g2 (the poly crossing); SB leaves the select
inverter's drain through a poly contact beside it and runs on GatPoly under A0
to the lower half of g1, and on Metal1 from there to the upper half of g2. n
crosses that Metal1 on a short Metal2 jumper (its NMOS and PMOS contacts),
which also carries it to the first inverter's gate. Every other net is Metal1.

All lengths come from tech.RULES and the row template; the strip widths are the
transistor sizes (parameters), checked against the vertical plan here.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import CONT_TO_GATE, END_EXT, POLY_PAD, RowCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

# Transistor widths (um). TG strip (and select inverter) / output strip (both inverters).
TG = {"wn": 0.64, "wp": 0.88}
OUT = {"wn": 0.74, "wp": 1.12}   # "wn1"/"wp1": a narrower first inverter (n -> nb), optional


def _up(v: float) -> float:
    """Snap up to the manufacturing grid."""
    s = snap(v)
    return s if s >= v - 1e-9 else snap(s + 0.005)


def _clear(dx: float) -> float:
    """Vertical clearance two Metal1 shapes dx apart in x need to keep M1.b (euclidean)."""
    dx = max(0.0, dx)
    return 0.0 if dx >= R["M1.b"] else _up(math.sqrt(R["M1.b"] ** 2 - dx ** 2))


class _Geo:
    """Column x and level y of every feature (place step), all derived from the rules."""

    def __init__(self, tg: dict, out: dict, nf: int = 1, k1: int = 1):
        r = _row()
        self.r = r
        m1w, m1s, pin = R["M1.a"], R["M1.b"], r.pin_width
        cg = CONT_TO_GATE_MIN
        cgp = snap(m1w + m1s)                        # gate with a Metal1 pad next to a Metal1 column
        cgpin = snap(pin / 2 + m1s + m1w / 2)        # gate with a pad next to a pin bar
        gap = snap(2 * END_EXT + R["Act.b"])         # end columns of neighbouring strips
        self.cg, self.cgp, self.cgpin, self.gap = cg, cgp, cgpin, gap
        x = 0.0
        cols = {}

        def put(name, step):
            nonlocal x
            x = snap(x + step)
            cols[name] = x
        put("R0", 0.0)
        put("gS", cg)
        put("SB", cgp)
        put("A0", gap)
        # nf >= 2: the A0/A1 pin bars are widened away from the TG (the x1 keeps them centred)
        cga = cgp if nf >= 2 else cgpin
        put("g1", cga)
        put("n", cg)
        put("g2", cg)
        put("A1", cga)
        if k1 == 1:
            put("nb", gap)
            put("gn", cgp)
        elif k1 == 2:
            # two first-inverter fingers around a shared nb drain: rail | gn | nb | gn2 | rail;
            # the n pad sits on gn shifted towards the left rail column (no metal in the gap
            # there), so gn may stand at the plain contact-to-gate distance from nb
            put("R1a", gap)
            put("gn", cg)
            put("nb", cg)
            put("gn2", cg)
        else:
            raise ValueError(f"k1={k1} must be 1 or 2")
        put("R1", cg)
        put("gnb", cg)
        put("X", cgp)
        # more output fingers: X | g | rail | g | X ..., every gate joined by a poly strap
        # above the PMOS strip (the nb pad is on the first one only)
        for f in range(2, nf + 1):
            put(f"gX{f}", cg)
            put(f"R{f}" if f % 2 == 0 else f"X{f}", cg)
        self.nf, self.k1 = nf, k1
        self.pad_shift = snap(cgp - cg) if k1 == 2 else 0.0
        self.last = list(cols)[-1]
        self.fingers = ["gnb"] + [f"gX{f}" for f in range(2, nf + 1)]
        self.xcols = ["X"] + [f"X{f}" for f in range(3, nf + 1, 2)]
        self.rails = ["R0", "R1"] + [f"R{f}" for f in range(2, nf + 1, 2)] + (["R1a"] if k1 == 2 else [])
        self.n_land = "R1a" if k1 == 2 else "R1"     # rail column whose gap carries n's Via1
        self.g_last1 = "gn2" if k1 == 2 else "gn"     # first-inverter gate next to R1
        self.span = snap(x + 2 * END_EXT)
        self.sites = math.ceil((self.span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
        self.cols0 = cols
        self.tg, self.out = tg, out

    def at(self, x0: float) -> None:
        self.x = {k: snap(v + x0) for k, v in self.cols0.items()}


def sites(*, nf: int = 1, k1: int = 1) -> int:
    """CoreSite count of the cell with nf output and k1 first-inverter fingers (the sizing
    bench reads it, so sweep and drawing agree)."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    return _Geo(TG, OUT, nf, k1).sites


# smallest contact-to-gate centre distance (Cnt.f); draw.CONT_TO_GATE also leaves
# room for a pin bar over the gate, which this cell does not put there
CONT_TO_GATE_MIN = _up(R["Cnt.a"] / 2 + R["Cnt.f"] + R["Gat.a"] / 2)
assert CONT_TO_GATE_MIN <= CONT_TO_GATE


def _levels(c: RowCell, tg: dict, out: dict, ext_t: dict, ext_o: dict) -> dict[str, float]:
    """y of the poly/Metal1 tracks between the strips (place step); raises if they do not fit."""
    r = c.rowt
    ca, ce, gd, ga, gb, pp = R["Cnt.a"], R["Cnt.e"], R["Gat.d"], R["Gat.a"], R["Gat.b"], POLY_PAD
    m1w, m1s, ec = R["M1.a"], R["M1.b"], R["M1.c1"]
    cg = CONT_TO_GATE_MIN
    pad_h = ca / 2 + ec                                      # Metal1 pad half height (endcaps in y)
    via_h = R["V1.a"] / 2 + R["V1.c"]                        # Via1 landing half height (endcaps in x)
    n1t, p0t = ext_t["n1"], ext_t["p0"]
    n1o, p0o = ext_o["n1"], ext_o["p0"]
    ntt, pbt = ext_t["m1_top_n"], ext_t["m1_bot_p"]         # Metal1 over the TG strip contacts
    nto, pbo = ext_o["m1_top_n"], ext_o["m1_bot_p"]
    lo_act = max(ca / 2 + ce, gd + pp / 2)                   # poly contact centre from an Activ edge
    y = {}
    # SB: poly contact on g1 (pad endcaps in y) and a Metal1 wire over n's NMOS contacts
    y["l"] = _up(max(n1t + lo_act, ntt + m1s + m1w / 2, ntt + _clear(cg - m1w) + pad_h))
    # S: the poly crossing, one poly space above the g1 pad
    y["S"] = _up(y["l"] + pp / 2 + gb + ga / 2)
    # SB pad on the upper half of g2, one poly space above the S track
    y["h"] = _up(y["S"] + ga / 2 + gb + pp / 2)
    top = min(p0t - lo_act, pbt - _clear(cg - m1w) - pad_h)
    if y["h"] > top + 1e-9:
        raise ValueError(f"TG strip wn={tg['wn']} wp={tg['wp']}: SB pad at {y['h']:.3f} above "
                         f"{top:.3f}; reduce the TG widths")
    # output strip: n lands on a Via1 over the shared rail column, nb on a wire to the X gate
    # (the n landing is one Metal1 bar of pad height from the gate pad over the Via1)
    hl = max(pad_h, via_h)
    y["gl"] = _up(max(n1o + lo_act, nto + m1s + hl, nto + _clear(cg - m1w) + hl))
    y["nb"] = _up(max(y["gl"] + hl + m1s + m1w / 2,
                      y["gl"] + hl + _clear(cg - m1w / 2 - R["V1.a"] / 2 - R["V1.c1"]) + pad_h))
    top = min(p0o - lo_act, pbo - m1s - m1w / 2, pbo - _clear(cg - m1w) - pad_h)
    if y["nb"] > top + 1e-9:
        raise ValueError(f"output strip wn={out['wn']} wp={out['wp']}: nb track at {y['nb']:.3f} "
                         f"above {top:.3f}; reduce the output widths")
    return y


def _strip_y(c: RowCell, w: dict) -> dict[str, float]:
    r = c.rowt
    n0, p1 = r.nmos_bottom, r.pmos_top
    n1, p0 = snap(n0 + w["wn"]), snap(p1 - w["wp"])
    if n1 > r.nwell_bottom - R["NW.d"] + 1e-9 or p0 < r.nwell_bottom + R["NW.c"] - 1e-9:
        raise ValueError(f"wn={w['wn']} wp={w['wp']} cross the NWell edge clearances")
    return {"n0": n0, "n1": n1, "p0": p0, "p1": p1}


def _contacts(c: RowCell, x: float, s: dict, draw: bool = True):
    cc = R["Cnt.c"]
    probe = c if draw else RowCell("probe", 1)
    nc = probe.cont_column(x, s["n0"] + cc, s["n1"] - cc, "low")
    pc = probe.cont_column(x, s["p0"] + cc, s["p1"] - cc, "high")
    return nc, pc


def _ext(c: RowCell, w: dict) -> dict[str, float]:
    s = _strip_y(c, w)
    nc, pc = _contacts(c, 0.0, s, draw=False)
    ec = R["M1.c1"]
    return {**s, "nc": nc, "pc": pc, "m1_top_n": snap(nc[1] + ec), "m1_bot_p": snap(pc[0] - ec)}


def _ext_min(a: dict, b: dict) -> dict:
    """Strip plan of a column shared by two strips: the narrower of each."""
    return a if (a["n1"] - a["n0"]) <= (b["n1"] - b["n0"]) and (a["p1"] - a["p0"]) <= (b["p1"] - b["p0"]) else b


# --------------------------------------------------------------------- place ----
def place(name: str, tg: dict = TG, out: dict = OUT, nf: int = 1, k1: int = 1) -> tuple[RowCell, _Geo, dict]:
    g = _Geo(tg, out, nf, k1)
    c = RowCell(name, g.sites)
    c.frame()
    g.at(snap((c.width - g.span) / 2 + END_EXT))
    et, eo = _ext(c, tg), _ext(c, out)
    y = _levels(c, tg, out, et, eo)
    x = g.x
    ga, gc = R["Gat.a"], R["Gat.c"]

    def activ(x0, x1, s):
        c.rect("Activ", x0 - END_EXT, s["n0"], x1 + END_EXT, s["n1"])
        c.rect("Activ", x0 - END_EXT, s["p0"], x1 + END_EXT, s["p1"])
    activ(x["R0"], x["SB"], et)
    activ(x["A0"], x["A1"], et)
    # output strip: the first inverter (n -> nb) may be narrower than the output one;
    # the step sits between its gate (Gat.d) and the shared rail's contacts (Cnt.c)
    e1 = _ext(c, {"wn": out.get("wn1", out["wn"]), "wp": out.get("wp1", out["wp"])})
    step = snap(x[g.g_last1] + ga / 2 + R["Gat.d"])
    if step > x["R1"] - R["Cnt.a"] / 2 + 1e-9:
        raise ValueError("no room for the Activ step between the first inverter's gate and the rail")
    first = "R1a" if g.k1 == 2 else "nb"
    for s0, x0, x1 in ((e1, x[first] - END_EXT, x["R1"] + END_EXT), (eo, step, x[g.last] + END_EXT)):
        c.rect("Activ", x0, s0["n0"], x1, s0["n1"])
        c.rect("Activ", x0, s0["p0"], x1, s0["p1"])
    p1 = {"e1": e1}
    c.pmos_implant(min(et["p0"], eo["p0"]))

    def poly(x0, y0, x1, y1):
        c.rect("GatPoly", x0, y0, x1, y1)

    def gate(xg, y0, y1):
        poly(xg - ga / 2, y0, xg + ga / 2, y1)

    # full gates: select inverter, both output-strip inverters
    for k, s in (("gS", et), ("gn", eo), *((("gn2", eo),) if g.k1 == 2 else ()), *((f, eo) for f in g.fingers)):
        gate(x[k], s["n0"] - gc, s["p1"] + gc)
    if g.k1 == 2:
        # the two first-inverter gates joined by poly across the strip gap (no Activ there),
        # under the nb drain column's Metal1
        poly(x["gn"] - ga / 2, y["gl"] - ga / 2, x["gn2"] + ga / 2, y["gl"] + ga / 2)
    if g.nf >= 2:
        # output fingers joined by a poly strap above the PMOS strip (Gat.d from its Activ);
        # the gates' end extension (Gat.c) runs into it
        s0 = snap(eo["p1"] + R["Gat.d"])
        s1 = snap(max(s0 + ga, eo["p1"] + gc))
        if s1 > c.height - c.rowt.tap_active_half - R["Gat.d"] + 1e-9:
            raise ValueError("no room for the output poly strap below the NWell tie")
        poly(x["gnb"] - ga / 2, s0, x[g.fingers[-1]] + ga / 2, s1)
    # split TG gates: g1 = SB (NMOS) / S (PMOS), g2 = S (NMOS) / SB (PMOS)
    gate(x["g1"], et["n0"] - gc, y["l"])
    gate(x["g1"], y["S"], et["p1"] + gc)
    gate(x["g2"], et["n0"] - gc, y["S"])
    gate(x["g2"], y["h"], et["p1"] + gc)
    # S track: select-inverter gate -> g1 upper half -> g2 lower half (under SB, A0, n)
    poly(x["gS"] - ga / 2, y["S"] - ga / 2, x["g2"] + ga / 2, y["S"] + ga / 2)
    # SB poly: a contact beside the select inverter's drain, under A0, to g1's lower half
    xp_lo = x["gS"] + ga / 2 + R["Gat.b"] + POLY_PAD / 2
    left = x["A0"] + R["M1.a"] / 2 - c.rowt.pin_width if g.nf >= 2 else x["A0"] - c.rowt.pin_width / 2
    xp_hi = left - R["M1.b"] - R["Cnt.a"] / 2
    if xp_lo > xp_hi + 1e-9:
        raise ValueError("no room for the SB poly contact between the select inverter and A0")
    xp = snap((xp_lo + xp_hi) / 2)
    poly(xp, y["l"] - ga / 2, x["g1"], y["l"] + ga / 2)
    return c, g, {"y": y, "et": et, "eo": eo, "xp": xp, **p1}


# --------------------------------------------------------------------- route ----
def _pad(c: RowCell, xc: float, yc: float) -> None:
    """Gate contact with a minimum Metal1 pad (endcaps in y), no pin-width landing."""
    p = POLY_PAD / 2
    c.rect("GatPoly", xc - p, yc - p, xc + p, yc + p)
    c.cont(xc, yc)
    c.gate_contacts.append((snap(xc), snap(yc)))
    m, h = R["M1.a"] / 2, R["Cnt.a"] / 2 + R["M1.c1"]
    c.rect("Metal1", xc - m, yc - h, xc + m, yc + h)


def _via1(c: RowCell, xc: float, yc: float, net: str, horizontal_m1: bool) -> None:
    """Via1 with its Metal1 landing (endcaps along x if horizontal_m1 else y) and Metal2 cover."""
    v = R["V1.a"] / 2
    e, ec = R["V1.c"], R["V1.c1"]
    ex, ey = (ec, e) if horizontal_m1 else (e, ec)
    c.rect("Metal1", xc - v - ex, yc - v - ey, xc + v + ex, yc + v + ey)
    c.rect("Via1", xc - v, yc - v, xc + v, yc + v)
    c.vias.setdefault(net, []).append((snap(xc), snap(yc)))


def route(c: RowCell, g: _Geo, p: dict) -> None:
    x, y, et, eo = g.x, p["y"], p["et"], p["eo"]
    m, ec = R["M1.a"] / 2, R["M1.c1"]
    lo, hi = snap(c.rowt.rail_width / 2 + R["M1.b"]), snap(c.height - c.rowt.rail_width / 2 - R["M1.b"])
    c.vias = {}
    cols = {k: et for k in ("R0", "SB", "A0", "n", "A1")}
    cols.update({"nb": p["e1"], "R1": _ext_min(p["e1"], eo), "X": eo})
    if g.k1 == 2:
        cols["R1a"] = p["e1"]
    cols.update({k: eo for k in g.rails[2:] + g.xcols[1:] if k != "R1a"})
    conts = {k: _contacts(c, x[k], s) for k, s in cols.items()}

    def column(k, y0, y1):
        c.rect("Metal1", x[k] - m, y0, x[k] + m, y1)

    # rails
    for k in g.rails:
        nc, pc = conts[k]
        column(k, 0, nc[1] + ec)
        column(k, pc[0] - ec, c.height)
    # drains joined through the middle: SB, nb (X and A0/A1 are pin bars, add_pins)
    for k in ("SB", "nb"):
        nc, pc = conts[k]
        column(k, nc[0] - ec, pc[1] + ec)
    for k in ("A0", "A1", *g.xcols):
        nc, pc = conts[k]
        column(k, nc[0] - ec, pc[1] + ec)
    if len(g.xcols) > 1:
        # X drains joined across the gap between the strips, where the rail columns between
        # them carry no metal (midway between their NMOS and PMOS contact metal)
        ym = snap((eo["m1_top_n"] + eo["m1_bot_p"]) / 2)
        if ym - m < eo["m1_top_n"] + R["M1.b"] - 1e-9:
            raise ValueError("no room for the X strap between the output strip's contacts")
        c.rect("Metal1", x["X"] - m, ym - m, x[g.xcols[-1]] + m, ym + m)
    # n: its NMOS and PMOS contacts, each with a Via1, joined on Metal2
    nc, pc = conts["n"]
    column("n", nc[0] - ec, nc[1] + ec)
    column("n", pc[0] - ec, pc[1] + ec)
    yvn, yvp = snap((nc[0] + nc[1]) / 2), snap((pc[0] + pc[1]) / 2)
    _via1(c, x["n"], yvn, "n", False)
    _via1(c, x["n"], yvp, "n", False)
    _via1(c, x[g.n_land], y["gl"], "n", True)
    v, ec2, w2 = R["V1.a"] / 2, R["V1.c1"], R["M2.a"] / 2
    c.rect("Metal2", x["n"] - w2, yvn - v - ec2, x["n"] + w2, yvp + v + ec2)
    c.rect("Metal2", x["n"] - w2, y["gl"] - w2, x[g.n_land] + v + ec2, y["gl"] + w2)
    # gate contacts
    _pad(c, x["gS"], y["h"])                  # S (pin bar in add_pins)
    _pad(c, p["xp"], y["l"])                  # SB at the select inverter's drain
    _pad(c, x["g1"], y["l"])                  # SB on g1's lower half
    _pad(c, x["g2"], y["h"])                  # SB on g2's upper half
    xpn = snap(x["gn"] - g.pad_shift)
    _pad(c, xpn, y["gl"])                     # n
    _pad(c, x["gnb"], y["nb"])                # nb
    # SB: drain column to its poly contact; g1 pad -> g2 pad on Metal1 (over n's gap)
    h = R["Cnt.a"] / 2 + ec
    c.rect("Metal1", x["SB"] - m, y["l"] - h, p["xp"] + m, y["l"] + h)
    c.rect("Metal1", x["g1"] - m, y["l"] - m, x["g2"] + m, y["l"] + m)
    c.rect("Metal1", x["g2"] - m, y["l"] - m, x["g2"] + m, y["h"] + h)
    # n: gate pad of the first inverter to the Via1 on the rail column
    hl = max(h, R["V1.a"] / 2 + R["V1.c"])
    if g.k1 == 2:     # the Via1 is left of the pad
        c.rect("Metal1", x["R1a"] - R["V1.a"] / 2 - R["V1.c1"], y["gl"] - hl, xpn + m, y["gl"] + hl)
    else:
        c.rect("Metal1", x["gn"] - m, y["gl"] - hl, x["R1"] + R["V1.a"] / 2 + R["V1.c1"], y["gl"] + hl)
    # nb: drain column to the output inverter's gate pad
    c.rect("Metal1", x["nb"] - m, y["nb"] - m, x["gnb"] + m, y["nb"] + m)
    c.m1_span = (lo, hi)


# ------------------------------------------------------------------ add_pins ----
def add_pins(c: RowCell, g: _Geo, p: dict) -> None:
    x, y, et = g.x, p["y"], p["et"]
    pin, m, ms = c.rowt.pin_width, R["M1.a"] / 2, R["M1.b"]
    lo, hi = c.m1_span
    for net, side in (("A0", -1), ("A1", 1)):
        if g.nf >= 2:        # widened away from the TG gate pads (one pad spacing from them)
            x0 = x[net] - m if side > 0 else x[net] + m - pin
            box = (x0, lo, x0 + pin, hi)
        else:
            box = (x[net] - pin / 2, lo, x[net] + pin / 2, hi)
        c.rect("Metal1", *box)
        c.label(net, "Metal1", box, "INPUT")
    # X: widened away from the nb gate pad (towards the cell edge)
    box = (x["X"] - m, lo, x["X"] - m + pin, hi)
    c.rect("Metal1", *box)
    c.label("X", "Metal1", box, "OUTPUT")
    # S: over the select gate, widened towards the rail column (no Metal1 there between the strips)
    box = (x["gS"] + m - pin, snap(et["m1_top_n"] + ms), x["gS"] + m, snap(et["m1_bot_p"] - ms))
    c.rect("Metal1", *box)
    c.label("S", "Metal1", box, "INPUT")


def mux2tg1(*, name: str, nf: int = 1, k1: int = 1, tg: dict | None = None,
            out: dict | None = None) -> RowCell:
    """X = S ? A1 : A0, compact transmission-gate mux; nf output fingers (drive 1, 2, 4).

    nf >= 2 adds output fingers (X | gate | rail | gate | X ...) joined by a poly strap;
    k1 = 2 draws two first-inverter fingers around a shared nb drain (bench/mux_sizing.py:
    the x2 and x4 take it). The TG and the select inverter stay as in the x1.
    """
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    c, g, p = place(name, tg or TG, out or OUT, nf, k1)
    route(c, g, p)
    add_pins(c, g, p)
    return c
