"""Termination slice generator (issue 19): a split rppd termination with a binary trim.

Circuit (the hand CDL cells/flintmux_termslice_1): a pull-down half (PAD to VSS) and a pull-up
half (PAD to VDD), each a base leg and ``bits`` binary-weighted trim legs; every leg is rppd
resistor(s) from PAD to a drain node and a switch from that node to the rail (NMOS in the
pull-down, gate PD_EN / PDi; PMOS in the pull-up, gate PU_EN_B / PU_Bi, active low). Bit i is
2^i unit legs: 2^i parallel unit rppd and a switch of 2^(i+1) unit fingers; the base leg is one
wide rppd and ``base_units`` unit switches. Every number is in the template's [term] section
(sized by bench/term_sizing.py) or the kit's rules (flintmux.layout.tech).

Floorplan, bottom (VSS edge) to top (VDD edge, the core side, where the pins are):

* NMOS switch row over the substrate tie: sources down to the tie, a gate bus above the
  fingers with its contact over the leg's last source column (Via1, then a pin-layer line up to
  the VDD edge), drains up to a Metal1 drain bar per leg;
* the pull-down rppd band: each leg's bodies over its own switch, bottom heads on the drain
  bar, top heads on the PAD bar (the short base resistor by a Metal1 strap);
* the PAD bar (Metal1) across the slice, and the PAD strip on the pin layer up to the VDD edge
  where no control line runs;
* the pull-up rppd band (mirror image), the PMOS switch row under the NWell tie, legs in the
  opposite x order so that no PMOS gate line meets an NMOS one.

rppd as the kit draws and recognises it (LVS res_derivations: PolyRes and EXTBlock and pSD
and SalBlock, no nSD; DRC Rppd.a-e, Sal.a-e): the body on PolyRes only, SalBlock over the body
(Sal.c beyond its sides, exactly its length), GatPoly heads at both ends with one contact row
exactly Rppd.c from the SalBlock, pSD and EXTBlock enclosing the poly by Rppd.b / Rppd.d.
"""
from __future__ import annotations

import math

from flintmux.layout.generators.slices import _cell
from flintmux.layout.slicecell import SliceCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import Slice, Term, term


def term_slice(*, name: str, canvas: Slice | None = None, sizes: Term | None = None) -> SliceCell:
    """The termination slice (module docstring) on the slice frame; ValueError when the
    [term] numbers do not fit the canvas."""
    t = sizes or term()
    if t.bits < 1 or t.base_units < 1:
        raise ValueError(f"[term] bits {t.bits} and base_units {t.base_units} must be at least 1")
    if min(t.unit_width, t.base_width) < R["Rppd.a"] or min(t.unit_length, t.base_length) < R["Rppd.e"]:
        raise ValueError(f"[term] rppd W/L below the kit minimum (Rppd.a {R['Rppd.a']}, Rppd.e {R['Rppd.e']} um)")
    if min(t.nfinger, t.pfinger) < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise ValueError(f"[term] switch finger widths ({t.nfinger}, {t.pfinger}) below one contact's Activ")
    s = _cell(name, canvas)
    s.frame()
    plan = term_place(s, t)
    term_route(s, t, plan)
    keep = term_add_pins(s, t, plan)
    s.ties(nwell_bottom=plan["nwell_bottom"], keepout=keep)
    return s


# ----------------------------------------------------------------- numbers
def _m1w() -> float:
    return snap(R["Cnt.a"] + 2 * R["M1.c1"])


def _pad() -> float:
    """Half width of a Via1 landing (Metal1 and Metal2 pads, pin-layer lines)."""
    return snap(R["V1.a"] / 2 + max(R["V1.c1"], R["M2.c1"]))


def _pitch() -> float:
    """Contact column to contact column across one gate."""
    return snap(max(R["Cnt.a"] + 2 * R["Cnt.f"] + R["Gat.a"], _m1w() + R["M1.b"]))


def _end() -> float:
    return snap(R["Cnt.a"] / 2 + R["Cnt.c"])


def _switch_width(fingers: int) -> float:
    return snap(fingers * _pitch() + 2 * _end())


def _enc() -> float:
    """pSD / EXTBlock / SalBlock beyond the rppd bodies' sides."""
    return snap(max(R["Rppd.b"], R["Rppd.d"], R["Sal.c"]))


def _head() -> float:
    """rppd body edge to the far edge of its GatPoly head."""
    return snap(R["Rppd.c"] + R["Cnt.a"] + R["Cnt.d"])


def legs(t: Term) -> list[dict]:
    """Leg list: name, switch units, rppd count, width, length."""
    out = [dict(name="base", units=t.base_units, n=1, w=t.base_width, l=t.base_length)]
    for i in reversed(range(t.bits)):
        out.append(dict(name=str(i), units=2 ** i, n=2 ** i, w=t.unit_width, l=t.unit_length))
    return out


def _slots(t: Term, x0: float, x1: float) -> list[dict]:
    """Each leg's x slot: wide enough for its switch and for its rppd group with the implant
    margins, slots a pSD space apart (which also keeps Activ, Metal1 bars apart)."""
    gap = snap(max(R["pSD.b"], R["Act.b"], R["M1.b"], R["Sal.b"]))
    out, x = [], x0
    for leg in legs(t):
        sw = _switch_width(2 * leg["units"])
        rg = snap(leg["n"] * leg["w"] + (leg["n"] - 1) * t.unit_space)
        width = snap(max(sw, rg + 2 * _enc()))
        out.append(dict(leg, x0=x, x1=snap(x + width), sw=sw, rg=rg))
        x = snap(x + width + gap)
    if out[-1]["x1"] > x1:
        raise ValueError(f"termination legs need {out[-1]['x1'] - x0:.2f} um of width; the slice "
                         f"offers {x1 - x0:.2f} um between its spines")
    return out


# ----------------------------------------------------------------- place
def term_place(s: SliceCell, t: Term) -> dict:
    """Both switch rows, both rppd bands; returns the plan the router and pins use."""
    f = s.f
    lo, hi = snap(f.vss_spine[1] + R["M2.b"]), snap(f.vdd_spine[0] - R["M2.b"])
    nslots = _slots(t, lo, hi)
    # pull-up slots: the same legs and gaps in the opposite order, aligned to the right
    pslots, x = [], hi
    for k, sl in enumerate(nslots):
        width = snap(sl["x1"] - sl["x0"])
        pslots.append(dict(sl, x0=snap(x - width), x1=x))
        gap = snap(nslots[k + 1]["x0"] - sl["x1"]) if k + 1 < len(nslots) else 0.0
        x = snap(x - width - gap)
    yn0 = snap(f.sub_tie[1] + R["pSD.c1"] + R["pSD.j"])
    yp1 = snap(f.nwell_tie[0] - R["pSD.d1"] - R["pSD.i"])
    nrow = [_switch(s, sl, y0=yn0, w=t.nfinger, up=True) for sl in nslots]
    prow = [_switch(s, sl, y0=snap(yp1 - t.pfinger), w=t.pfinger, up=False) for sl in pslots]
    # drain bars: beyond the gate pads by a Metal1 space
    bh = t.bar_height
    nbar = (snap(nrow[0]["pad_y"] + _pad() + R["M1.b"]), 0.0)
    nbar = (nbar[0], snap(nbar[0] + bh))
    pbar = (snap(prow[0]["pad_y"] - _pad() - R["M1.b"] - bh), snap(prow[0]["pad_y"] - _pad() - R["M1.b"]))
    yc_n = snap((nbar[0] + nbar[1]) / 2)
    yc_p = snap((pbar[0] + pbar[1]) / 2)
    c2c = snap(2 * R["Rppd.c"] + R["Cnt.a"])          # head contact centre to head contact centre, minus L
    top_n = snap(yc_n + t.unit_length + c2c)           # pull-down units' PAD-side contact row
    bot_p = snap(yc_p - t.unit_length - c2c)           # pull-up units' PAD-side contact row
    need = snap(R["Cnt.a"] + 2 * R["Cnt.d"] + R["Gat.b"])
    if bot_p - top_n < need:
        raise ValueError(f"[term] unit_length {t.unit_length} um: the two rppd bands need "
                         f"{need - (bot_p - top_n):.3f} um more height than the slice has")
    # rppd: the pull-down band hangs on the NMOS drain bars, the pull-up band on the PMOS ones
    nres = [_rppd_group(s, sl, t, yc_n, +1) for sl in nslots]
    pres = [_rppd_group(s, sl, t, yc_p, -1) for sl in pslots]
    # PMOS implant: the switches' gates enclosed, up to the NWell tie
    a0, a1 = min(r["activ"][0] for r in prow), max(r["activ"][2] for r in prow)
    s.rect("pSD", a0 - R["pSD.c"], snap(yp1 - t.pfinger - R["pSD.i"]), a1 + R["pSD.c"],
           snap(f.nwell_tie[0] - R["pSD.d1"]))
    return dict(nslots=nslots, pslots=pslots, nrow=nrow, prow=prow, nbar=nbar, pbar=pbar,
                nres=nres, pres=pres, pad_bar=(snap(top_n - _m1w() / 2), snap(bot_p + _m1w() / 2)),
                nwell_bottom=snap(yp1 - t.pfinger - R["NW.c"]), lo=lo, hi=hi)


def _switch(s: SliceCell, sl: dict, *, y0: float, w: float, up: bool) -> dict:
    """One leg's switch, centred in its slot: 2 x units gate fingers between contact columns
    (source, drain, source, ...), the gate bus beyond the Activ on the drain side (``up``: above),
    the gate contact over the last (NMOS) / first (PMOS) source column. Sources reach the tie
    bar on Metal1; drains and the gate pad are left to the router."""
    nf = 2 * sl["units"]
    p, end, a = _pitch(), _end(), R["Cnt.a"]
    x0 = snap((sl["x0"] + sl["x1"]) / 2 - sl["sw"] / 2 + end)
    cols = [snap(x0 + i * p) for i in range(nf + 1)]
    y1 = snap(y0 + w)
    s.rect("Activ", cols[0] - end, y0, cols[-1] + end, y1)
    # contacts along each column
    cp = snap(a + R["Cnt.b"])
    k = int(math.floor((w - 2 * R["Cnt.c"] - a) / cp + 1e-9)) + 1
    ys = snap((y0 + y1 - (k - 1) * cp) / 2)
    cy = [snap(ys + j * cp) for j in range(k)]
    for x in cols:
        for yc in cy:
            s.rect("Cont", x - a / 2, yc - a / 2, x + a / 2, yc + a / 2)
    m = R["M1.c1"]
    c_lo, c_hi = snap(cy[0] - a / 2 - m), snap(cy[-1] + a / 2 + m)
    f = s.f
    # gate bus beyond the Activ on the drain side, clear of the source columns' Metal1 ends
    pp, hp = snap(a / 2 + R["Cnt.d"]), _pad()
    if up:
        pad_y = snap(max(y1 + R["Cnt.e"] + a / 2, c_hi + R["M1.b"] + hp))
        gate = (snap(y0 - R["Gat.c"]), snap(pad_y + pp))
        xs_pad = cols[-1]
        tie = f.sub_tie[0]
    else:
        pad_y = snap(min(y0 - R["Cnt.e"] - a / 2, c_lo - R["M1.b"] - hp))
        gate = (snap(pad_y - pp), snap(y1 + R["Gat.c"]))
        xs_pad = cols[0]
        tie = f.nwell_tie[1]
    for xa, xb in zip(cols, cols[1:]):
        xg = snap((xa + xb) / 2)
        s.rect("GatPoly", xg - R["Gat.a"] / 2, gate[0], xg + R["Gat.a"] / 2, gate[1])
    g0 = snap(min(cols[0] + p / 2 - R["Gat.a"] / 2, xs_pad - pp))
    g1 = snap(max(cols[-1] - p / 2 + R["Gat.a"] / 2, xs_pad + pp))
    s.rect("GatPoly", g0, pad_y - pp, g1, pad_y + pp)
    s.rect("Cont", xs_pad - a / 2, pad_y - a / 2, xs_pad + a / 2, pad_y + a / 2)
    # the pad's Metal1 wide enough along x for the minimum area (M1.d)
    hx = snap(max(hp, R["M1.d"] / (2 * hp) / 2 + 0.0025))
    s.rect("Metal1", xs_pad - hx, pad_y - hp, xs_pad + hx, pad_y + hp)
    # sources (even columns) to the tie bar
    mw = _m1w() / 2
    for x in cols[0::2]:
        if up:
            s.rect("Metal1", x - mw, tie, x + mw, c_hi)
        else:
            s.rect("Metal1", x - mw, c_lo, x + mw, tie)
    return dict(cols=cols, drains=cols[1::2], pad=(xs_pad, pad_y), pad_y=pad_y, c=(c_lo, c_hi),
                activ=(cols[0] - end, y0, cols[-1] + end, y1))


def _rppd(s: SliceCell, x0: float, w: float, length: float, y_c: float, d: int) -> dict:
    """One rppd body of width ``w`` from x0, its first head's contact row centred on y_c, the
    body running in direction d (+1 up, -1 down). Returns the far contact row's centre."""
    a, rc = R["Cnt.a"], R["Rppd.c"]
    b0 = snap(y_c + d * (a / 2 + rc))               # body starts here
    b1 = snap(b0 + d * length)
    y_far = snap(b1 + d * (rc + a / 2))
    lo, hi = min(b0, b1), max(b0, b1)
    s.rect("PolyRes", x0, lo, x0 + w, hi)
    hd = _head()
    for edge, out in ((lo, -1), (hi, +1)):
        s.rect("GatPoly", x0, edge, x0 + w, snap(edge + out * hd))
    for yc in (y_c, y_far):
        _cont_row(s, x0, x0 + w, yc)
    return dict(body=(x0, lo, x0 + w, hi), far=y_far)


def _cont_row(s: SliceCell, x0: float, x1: float, yc: float) -> None:
    """Contacts across a head (GatPoly enclosure Cnt.d), with their Metal1."""
    a, pitch = R["Cnt.a"], snap(R["Cnt.a"] + R["Cnt.b"])
    n = max(1, int(math.floor((x1 - x0 - 2 * R["Cnt.d"] - a) / pitch + 1e-9)) + 1)
    xs = snap((x0 + x1 - (n - 1) * pitch) / 2)
    for i in range(n):
        xc = snap(xs + i * pitch)
        s.rect("Cont", xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)
    m = R["M1.c1"]
    s.rect("Metal1", snap(xs - a / 2 - m), snap(yc - a / 2 - m), snap(xs + (n - 1) * pitch + a / 2 + m),
           snap(yc + a / 2 + m))


def _rppd_group(s: SliceCell, sl: dict, t: Term, y_c: float, d: int) -> dict:
    """A leg's rppd bodies, side by side and centred in its slot, with their SalBlock, pSD
    and EXTBlock; heads on the drain bar at y_c. Returns the bodies and the PAD-side row."""
    x = snap((sl["x0"] + sl["x1"]) / 2 - sl["rg"] / 2)
    bodies = []
    for _ in range(sl["n"]):
        bodies.append(_rppd(s, x, sl["w"], sl["l"], y_c, d))
        x = snap(x + sl["w"] + t.unit_space)
    e = _enc()
    bx0, bx1 = bodies[0]["body"][0], bodies[-1]["body"][2]
    lo, hi = bodies[0]["body"][1], bodies[0]["body"][3]
    s.rect("SalBlock", bx0 - e, lo, bx1 + e, hi)
    hd = _head()
    for layer in ("pSD", "EXTBlock"):
        s.rect(layer, bx0 - e, snap(lo - hd - R["Rppd.b"]), bx1 + e, snap(hi + hd + R["Rppd.b"]))
    return dict(bodies=bodies, x=(bx0, bx1), far=bodies[0]["far"])


# ----------------------------------------------------------------- route
def term_route(s: SliceCell, t: Term, p: dict) -> None:
    """Drain columns to the drain bars, drain bars over the rppd heads, the PAD bar, the base
    resistors' straps to it."""
    mw = _m1w() / 2
    for row, slots, bar, up in ((p["nrow"], p["nslots"], p["nbar"], True),
                                (p["prow"], p["pslots"], p["pbar"], False)):
        for sw, sl in zip(row, slots):
            s.rect("Metal1", sl["x0"], bar[0], sl["x1"], bar[1])
            c_lo, c_hi = sw["c"]
            for x in sw["drains"]:
                if up:
                    s.rect("Metal1", x - mw, c_lo, x + mw, bar[1])
                else:
                    s.rect("Metal1", x - mw, bar[0], x + mw, c_hi)
    y0, y1 = p["pad_bar"]
    s.rect("Metal1", p["lo"], y0, p["hi"], y1)
    # PAD-side rows that stop short of the PAD bar (the short base resistors): a strap
    for grp in p["nres"] + p["pres"]:
        yf = grp["far"]
        if not (y0 <= yf <= y1):
            a, b = sorted((yf, y0 if yf < y0 else y1))
            s.rect("Metal1", grp["x"][0], snap(a - mw), grp["x"][1], snap(b + mw))


# ----------------------------------------------------------------- pins
def term_add_pins(s: SliceCell, t: Term, p: dict) -> tuple[tuple[float, float], ...]:
    """Each switch's gate: Via1 on its gate pad, a pin-layer line up to the VDD edge; PAD: a
    wide pin-layer strip from the PAD bar to the VDD edge, in the widest stretch free of control
    lines. Returns the pins' x ranges (the tie bar under the VDD strap keeps out of them)."""
    f, c = s.f, s.canvas
    hp, top = _pad(), snap(f.height - f.inset)
    a = R["V1.a"] / 2
    lines = []
    for row, slots, en, bit in ((p["nrow"], p["nslots"], "PD_EN", "PD{}"),
                                (p["prow"], p["pslots"], "PU_EN_B", "PU_B{}")):
        for sw, sl in zip(row, slots):
            net = en if sl["name"] == "base" else bit.format(sl["name"])
            x, y = sw["pad"]
            s.rect("Via1", x - a, y - a, x + a, y + a)
            lines.append((net, x, y))
    xs = sorted(x for _, x, _ in lines)
    gap = R["M2.b"]
    for u, v in zip(xs, xs[1:]):
        if v - u < 2 * hp + gap:
            raise ValueError(f"control lines at x {u} and {v} um closer than the pin-layer spacing")
    for net, x, y in lines:
        s.rect(c.pin_layer, x - hp, y - hp, x + hp, top)
        s.label(net, c.pin_layer, (x - hp, y - hp, x + hp, top), "INPUT")
    # PAD: the widest free stretch between the spines and the control lines
    edges = [p["lo"] - gap] + [x for x in xs] + [p["hi"] + gap]
    best = max(zip(edges, edges[1:]), key=lambda ab: ab[1] - ab[0])
    room = best[1] - best[0] - 2 * (hp + gap)
    if room < t.pad_width:
        raise ValueError(f"[term] pad_width {t.pad_width} um: only {room:.2f} um free of control lines")
    xc = snap((best[0] + best[1]) / 2)
    x0, x1 = snap(xc - t.pad_width / 2), snap(xc + t.pad_width / 2)
    y0, y1 = p["pad_bar"]
    s.rect(c.pin_layer, x0, y0, x1, top)
    s.via_array("Metal1", (x0, y0, x1, y1), inner=True)
    s.label("PAD", c.pin_layer, (x0, y0, x1, top), "INOUT")
    return tuple([(snap(x - hp), snap(x + hp)) for _, x, _ in lines] + [(x0, x1)])
