"""Stage blocks that compose into larger row cells, and the Metal2 net router.

A block draws its transistors and Metal1 into a RowCell at an x offset and
returns its pin bars. Every block shares one vertical plan (``plan``): NMOS
strip, two gate-contact tracks (A low, B high), PMOS strip, top poly strap.
Block inputs are Metal1 bars rising from track B over the PMOS strip; block
outputs are full-height Metal1 bars. So every net can be joined on horizontal
Metal2 tracks in the band where all bars overlap (``m2_tracks``), with one Via1
per bar: no routing puzzle per cell.

Blocks:
  inv   A -> Y, ``nf`` gate fingers joined by the top poly strap
  tinv  A, TE_B -> Y (clocked inverter with its own TE_B -> TE inverter)
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from flintmux.layout.draw import CONT_TO_GATE, END_EXT, GATE_TO_GATE, POLY_PAD, RowCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

Box = tuple[float, float, float, float]


@dataclass
class Block:
    kind: str
    x0: float                      # left Activ edge
    x1: float                      # right Activ edge
    pins: dict[str, Box] = field(default_factory=dict)   # block pin -> Metal1 bar


def plan(wn: float, wp: float) -> dict[str, float]:
    """Vertical plan shared by every block (raises ValueError if wn/wp do not fit)."""
    r = _row()
    wmin = max(R["Act.a"], R["Cnt.a"] + 2 * R["Cnt.c"])
    for nm, w in (("wn", wn), ("wp", wp)):
        if w < wmin - 1e-9:
            raise ValueError(f"{nm}={w} um is below the minimum contacted width {wmin} um")
    n0 = r.nmos_bottom
    n1 = snap(n0 + wn)
    p1 = r.pmos_top
    p0 = snap(p1 - wp)
    ya = snap(max(n1 - R["Cnt.c"] + R["M1.c1"] + R["M1.b"] + r.pin_width / 2,
                  n1 + R["Cnt.e"] + R["Cnt.a"] / 2))
    yb = snap(ya + POLY_PAD + R["Gat.b"])
    need_p0 = yb + POLY_PAD / 2 + R["Gat.b"] + R["Gat.c"]
    if p0 < need_p0 - 1e-9:
        raise ValueError(f"wp={wp} um does not fit with wn={wn} um: PMOS bottom {p0:.3f} "
                         f"< {need_p0:.3f}; reduce wp or wn")
    strap0 = snap(p1 + R["Gat.d"])
    strap1 = snap(strap0 + R["Gat.a"])
    m1_top = snap(r.height - r.rail_width / 2 - R["M1.b"])
    return dict(n0=n0, n1=n1, p0=p0, p1=p1, ya=ya, yb=yb, strap0=strap0, strap1=strap1,
                m1_top=m1_top, wn=wn, wp=wp)


def m2_tracks(y: dict[str, float]) -> list[float]:
    """Metal2 track centres: the upper band (over "up" bars, from track B to the
    top) first, then the lower band (over "down" bars, from the bottom to track A)."""
    r = _row()
    h = R["V1.a"] / 2 + R["V1.c1"]                    # Via1 plus its Metal1 endcap
    pitch = snap(max(R["M2.a"] + R["M2.b"], R["V1.a"] + R["V1.b"]))
    m1_bot = snap(r.rail_width / 2 + R["M1.b"])
    bands = [(y["yb"] - r.pin_width / 2 + h, y["m1_top"] - h),
             (m1_bot + h, y["ya"] + r.pin_width / 2 - h)]
    out = []
    for lo, hi in bands:
        n = int(math.floor((hi - lo) / pitch + 1e-9)) + 1
        out += [snap(lo + i * pitch) for i in range(n)]
    return out


# --------------------------------------------------------------- helpers ------
# Column spacings (centre to centre), all from the rules via draw.py:
CG = CONT_TO_GATE            # contact column next to a gate (room for a pin bar)
GG = GATE_TO_GATE            # two stacked gates, uncontacted diffusion between
GG_PAD = snap(max(POLY_PAD + R["Gat.b"], _row().pin_width + R["M1.b"]))   # stacked, both padded
CG_BAR = snap(_row().pin_width + R["M1.b"])   # a 0.26 via bar on a column next to a gate bar


def cont_to_gate(l: float) -> float:
    """CG for a gate of length ``l``: Cnt.f from the gate edge, and room for a pin bar
    over the gate (the same two bounds as draw.CONT_TO_GATE, which is the L-min case)."""
    return snap(max(R["Cnt.a"] / 2 + R["Cnt.f"] + l / 2,
                    _row().pin_width / 2 + R["M1.b"] + R["M1.a"] / 2))


def block_gap() -> float:
    """Space between the end columns' Activ of two neighbouring blocks that share no
    column: Activ space, and Metal1 space between two widened output bars."""
    r = _row()
    return snap(max(R["Act.b"], R["M1.b"] + 2 * (r.pin_width - R["M1.a"] / 2 - END_EXT)))


def _place_columns(xc0: float, gaps: list[float], flip: bool) -> list[float]:
    """Column centres from the first (leftmost) one; ``flip`` mirrors the order."""
    offs = [0.0]
    for g in gaps:
        offs.append(offs[-1] + g)
    w = offs[-1]
    return [snap(xc0 + (w - o if flip else o)) for o in offs]


def _contacts(c: RowCell, xs, y):
    cc = R["Cnt.c"]
    top = min(y["p1"] - cc, y["strap0"] - R["Cnt.f"])
    # anchored at the rail side: blocks sharing a column get the same cuts
    nc = {x: c.cont_column(x, y["n0"] + cc, y["n1"] - cc, "low") for x in xs}
    pc = {x: c.cont_column(x, y["p0"] + cc, top, "high") for x in xs}
    return nc, pc


def _to_rails(c: RowCell, x: float, nc, pc) -> None:
    m, e = R["M1.a"] / 2, R["M1.c1"]
    c.rect("Metal1", x - m, 0, x + m, nc[x][1] + e)
    c.rect("Metal1", x - m, pc[x][0] - e, x + m, c.height)


def _m1_span(c: RowCell) -> tuple[float, float]:
    r = c.rowt
    return snap(r.rail_width / 2 + R["M1.b"]), snap(r.height - r.rail_width / 2 - R["M1.b"])


def _out_bar(c: RowCell, x: float, nc, pc, side: int = 1) -> Box:
    """Full-height output bar over a drain column, widened to the pin width on
    ``side`` (+1 right, -1 left, 0 centred) away from any gate bar."""
    m, w = R["M1.a"] / 2, c.rowt.pin_width
    x0 = {1: x - m, -1: x + m - w, 0: x - w / 2}[side]
    lo, hi = _m1_span(c)
    box = (x0, lo, x0 + w, hi)
    c.rect("Metal1", *box)
    return tuple(snap(v) for v in box)


def _out_column(c: RowCell, x: float, y) -> Box:
    """Drain column joined over its full height, via-able (pin width, centred)
    only in the lower band, where neighbouring gates carry no bars."""
    m, h = R["M1.a"] / 2, c.rowt.pin_width / 2
    lo, hi = _m1_span(c)
    c.rect("Metal1", x - m, lo, x + m, hi)
    box = (x - h, lo, x + h, y["ya"] + h)
    c.rect("Metal1", *box)
    return tuple(snap(v) for v in box)


def _in_bar(c: RowCell, g: float, y, band: str = "up") -> Box:
    """Input bar at a gate: "up" from track B over the PMOS strip, "down" from
    track A over the NMOS strip, "full" both (only where no track-A metal)."""
    h = c.rowt.pin_width / 2
    lo, hi = _m1_span(c)
    y0 = {"up": y["yb"] - h, "down": lo, "full": lo}[band]
    y1 = {"up": hi, "down": y["ya"] + h, "full": hi}[band]
    box = (g - h, y0, g + h, y1)
    c.rect("Metal1", *box)
    return tuple(snap(v) for v in box)


def _gate(c: RowCell, g: float, y0: float, y1: float, l: float | None = None) -> None:
    h = (R["Gat.a"] if l is None else l) / 2
    c.rect("GatPoly", g - h, y0, g + h, y1)


def _strips(c: RowCell, xs: list[float], y) -> None:
    x0, x1 = min(xs) - END_EXT, max(xs) + END_EXT
    c.rect("Activ", x0, y["n0"], x1, y["n1"])
    c.rect("Activ", x0, y["p0"], x1, y["p1"])


def _split_gate(c: RowCell, g: float, y) -> None:
    """A gate whose PMOS and NMOS halves are different nets (pads on B and A)."""
    ext = R["Gat.c"]
    _gate(c, g, y["n0"] - ext, y["ya"])
    _gate(c, g, y["yb"], y["p1"] + ext)
    c.poly_contact(g, y["ya"])
    c.poly_contact(g, y["yb"])


def _full_gate(c: RowCell, g: float, y, strap: bool = False, l: float | None = None) -> None:
    ext = R["Gat.c"]
    _gate(c, g, y["n0"] - ext, y["strap1"] if strap else y["p1"] + ext, l)


# --------------------------------------------------------------- blocks -------
@dataclass
class Placed(Block):
    ends: tuple[str, str] = ("S", "S")     # end column kinds, left to right: R rail, S signal
    first: float = 0.0                      # leftmost column centre
    last: float = 0.0                       # rightmost column centre
    p0: float | None = None                 # PMOS strip bottom if wider than the cell plan


SHARE_OUT = {"cinv"}      # blocks whose output column may be shared with a neighbour's


def _placed(kind, xs, ends, pins, flip) -> Placed:
    e = tuple(reversed(ends)) if flip else tuple(ends)
    lo, hi = min(xs), max(xs)
    return Placed(kind, snap(lo - END_EXT), snap(hi + END_EXT), pins, e, lo, hi)


def widen(y: dict[str, float], wn: float | None, wp: float | None) -> dict[str, float]:
    """The cell plan with wider strips for a block that uses only gate-contact
    track B (an inverter): strips may grow up to that track's clearances and
    the NWell edge, never moving the tracks every block shares."""
    if wn is None and wp is None:
        return y
    r = _row()
    yb, h = y["yb"], r.pin_width / 2
    n1_max = min(yb - R["Cnt.a"] / 2 - R["Cnt.e"], yb - POLY_PAD / 2 - R["Gat.d"],
                 yb - h - R["M1.b"] - R["M1.c1"] + R["Cnt.c"], r.nwell_bottom - R["NW.d"])
    p0_min = max(yb + R["Cnt.a"] / 2 + R["Cnt.e"], yb + POLY_PAD / 2 + R["Gat.d"],
                 yb + h + R["M1.b"] + R["M1.c1"] - R["Cnt.c"], r.nwell_bottom + R["NW.c"])
    out = dict(y)
    if wn is not None:
        out["n1"] = snap(y["n0"] + wn)
        if out["n1"] > n1_max + 1e-9:
            raise ValueError(f"wn={wn} um too wide for an inverter block (max {n1_max - y['n0']:.3f})")
    if wp is not None:
        out["p0"] = snap(y["p1"] - wp)
        if out["p0"] < p0_min - 1e-9:
            raise ValueError(f"wp={wp} um too wide for an inverter block (max {y['p1'] - p0_min:.3f})")
    return out


def inv(c: RowCell, xc0: float, y, *, nf: int = 1, flip: bool = False,
        wn: float | None = None, wp: float | None = None, l: float | None = None,
        narrow_rail: bool = False, in_bar: str = "full", thin_out: bool = False) -> Placed:
    """Inverter, nf fingers: rail | A | Y | A | rail ... (natural order).

    The input is one full-height bar (gates joined by the top poly strap); each
    output column carries a full-height bar widened away from the input bar.
    ``wn``/``wp`` widen this block's strips beyond the cell plan (see widen);
    ``l`` is the gate length (default the minimum, Gat.a). ``narrow_rail``: the
    first rail column keeps the cell plan's strips (it is shared with a narrower
    neighbour whose gate may sit closer than Gat.d to a wider Activ); the widened
    strips start END_EXT past that column (nf=1 only). ``in_bar`` "pad": no
    full-height input bar, pin A is the gate contact's landing (the caller routes
    it; a full bar beside the output bar couples input and output); "low": a bar
    from the bottom of the Metal1 span up to the contact only. ``thin_out``:
    the output column stays Metal1 minimum width (less coupling to a neighbouring
    bar); the caller lands its Via1 with its own pad (nf=1 only).
    """
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    if l is not None and l < R["Gat.a"] - 1e-9:
        raise ValueError(f"l={l} um is below the minimum gate length {R['Gat.a']} um")
    if narrow_rail and nf != 1:
        raise ValueError("narrow_rail needs nf=1")
    y0, y = y, widen(y, wn, wp)
    xs = _place_columns(xc0, [CG if l is None else cont_to_gate(l)] * (2 * nf), flip)
    gates, conts = xs[1::2], xs[0::2]
    if narrow_rail:
        # the wide strips start between the rail contacts and the neighbour's gate, Gat.d
        # from any gate that keeps Cnt.f from those contacts (and so Act.c beyond our own
        # gate); the rail contacts stay inside the narrow strips (Cnt.c)
        rail, s = xs[0], (1 if xs[1] > xs[0] else -1)
        jog = snap(rail - s * (R["Cnt.a"] / 2 + R["Cnt.f"] - R["Gat.d"]))
        for lo, hi in (("n0", "n1"), ("p0", "p1")):
            c.rect("Activ", rail - s * END_EXT, y0[lo], rail + s * END_EXT, y0[hi])
            c.rect("Activ", jog, y[lo], xs[-1] + s * END_EXT, y[hi])
    else:
        _strips(c, xs, y)
    for g in gates:
        _full_gate(c, g, y, strap=nf > 1, l=l)
    if nf > 1:
        g0, g1 = min(gates), max(gates)
        c.rect("GatPoly", g0 - R["Gat.a"] / 2, y["strap0"], g1 + R["Gat.a"] / 2, y["strap1"])
    if narrow_rail:
        nc, pc = _contacts(c, conts[1:], y)
        n0, p0 = _contacts(c, conts[:1], y0)
        nc.update(n0)
        pc.update(p0)
    else:
        nc, pc = _contacts(c, conts, y)
    for i, xc in enumerate(conts):
        if i % 2 == 0:
            _to_rails(c, xc, nc, pc)
    pad_g = gates[0]
    c.poly_contact(pad_g, y["yb"])
    if in_bar == "full":
        pins = {"A": _in_bar(c, pad_g, y, "full")}
    elif in_bar == "pad":
        h = c.rowt.pin_width / 2
        pins = {"A": tuple(snap(v) for v in (pad_g - h, y["yb"] - h, pad_g + h, y["yb"] + h))}
    elif in_bar == "low":          # from the bottom of the Metal1 span up to the contact
        h = c.rowt.pin_width / 2
        box = (pad_g - h, _m1_span(c)[0], pad_g + h, y["yb"] + h)
        c.rect("Metal1", *box)
        pins = {"A": tuple(snap(v) for v in box)}
    else:
        raise ValueError(f"in_bar={in_bar!r}: 'full', 'low' or 'pad'")
    outs = conts[1::2]
    for i, xc in enumerate(outs):
        side = (1 if xc > pad_g else -1) if nf == 1 else 0
        if nf > 1:        # between two gates, only A's own gate carries a bar
            side = 1 if xc > pad_g else -1
        if thin_out and nf == 1:
            m = R["M1.a"] / 2
            lo, hi = _m1_span(c)
            c.rect("Metal1", xc - m, lo, xc + m, hi)
            pins["Y"] = (snap(xc - m), lo, snap(xc + m), hi)
            continue
        pins["Y" if i == 0 else f"Y{i}"] = _out_bar(c, xc, nc, pc, side)
    ends = ("R", "R") if nf % 2 == 0 else ("R", "S")
    b = _placed("inv", xs, ends, pins, flip)
    b.p0 = y["p0"]
    return b


def narrow(y: dict[str, float], wn: float | None, wp: float | None) -> dict[str, float]:
    """The cell plan with narrower strips for one block (a weak keeper): the
    gate-contact tracks stay where every block has them."""
    out = dict(y)
    for key, w, full in (("n1", wn, y["n1"] - y["n0"]), ("p0", wp, y["p1"] - y["p0"])):
        if w is None:
            continue
        if w > full + 1e-9:
            raise ValueError(f"width {w} um is wider than the cell plan's {full:.3f} um strip")
        if w < R["Cnt.a"] + 2 * R["Cnt.c"] - 1e-9:
            raise ValueError(f"width {w} um is below the minimum contacted width")
        out[key] = snap(y["n0"] + w) if key == "n1" else snap(y["p1"] - w)
    return out


def cinv(c: RowCell, xc0: float, y, *, flip: bool = False, clock_out: bool = False,
         wn: float | None = None, wp: float | None = None) -> Placed:
    """Clocked inverter: rail | EN/ENB | A | Y (natural order), or with
    ``clock_out`` rail | A | EN/ENB | Y (the clock devices next to the output,
    so the stack node is already at the rail when the clock opens it: a C2MOS
    latch input that follows its data as soon as it opens).

    PMOS stack VDD-ENB-A-Y, NMOS stack VSS-EN-A-Y: Y = !A while EN=1 (ENB=0),
    high impedance while EN=0. EN and ENB are separate pins (split gate), so a
    cell shares its clock and clock complement among all its clocked stages.
    ``wn``/``wp`` narrow this block's strips (a weak keeper; see narrow).
    """
    y = narrow(y, wn, wp)
    # clock_out: the split gate's lower bar faces the output column's via-able
    # lower band, so those two are a bar pitch apart
    xs = _place_columns(xc0, [CG, GG_PAD, CG_BAR if clock_out else CG], flip)
    r, ge, ga, yo = xs
    if clock_out:
        ge, ga = ga, ge
    _strips(c, xs, y)
    _split_gate(c, ge, y)
    _full_gate(c, ga, y)
    c.poly_contact(ga, y["yb"])
    nc, pc = _contacts(c, (r, yo), y)
    _to_rails(c, r, nc, pc)
    pins = {"EN": _in_bar(c, ge, y, "down"), "ENB": _in_bar(c, ge, y, "up"),
            "A": _in_bar(c, ga, y, "up"), "Y": _out_column(c, yo, y)}
    return _placed("cinv", xs, ("R", "S"), pins, flip)


def tgpair(c: RowCell, xc0: float, y, *, flip: bool = False,
           wn: float | None = None, wp: float | None = None) -> Placed:
    """Two transmission gates onto one node (a clock-selected mux fed by driven nodes):

        A0 | g1 | n | g2 | A1
        g1: PMOS gate P1, NMOS gate N1; g2: PMOS gate P2, NMOS gate N2

    Every column carries a full-height bar, so the columns are a bar pitch apart.
    ``wn``/``wp`` narrow the strips (see narrow).
    """
    y = narrow(y, wn, wp)
    xs = _place_columns(xc0, [CG_BAR] * 4, flip)
    a0, g1, n, g2, a1 = xs
    _strips(c, xs, y)
    for g in (g1, g2):
        _split_gate(c, g, y)
    nc, pc = _contacts(c, (a0, n, a1), y)
    pins = {"A0": _out_bar(c, a0, nc, pc, 0), "A1": _out_bar(c, a1, nc, pc, 0),
            "P1": _in_bar(c, g1, y, "up"), "N1": _in_bar(c, g1, y, "down"),
            "P2": _in_bar(c, g2, y, "up"), "N2": _in_bar(c, g2, y, "down"),
            "Y": _out_bar(c, n, nc, pc, 0)}
    return _placed("tgpair", xs, ("S", "S"), pins, flip)


def tgon(c: RowCell, xc0: float, y, *, flip: bool = False,
         wn: float | None = None, wp: float | None = None) -> Placed:
    """Always-on transmission gate A -> Y (a delay matched to an inverter's):

        A | gn | gp | Y     NMOS gate gn tied to VDD, PMOS gate gp tied to VSS

    The two gates sit on different columns (gn over the NMOS strip only, gp
    over the PMOS strip only), so each pad reaches its rail on Metal1 without
    crossing the other: gn's pad (track A) rises over the PMOS diffusion,
    which has no gate there, to VDD; gp's (track B) falls to VSS.
    ``wn``/``wp`` narrow the strips (see narrow).
    """
    y = narrow(y, wn, wp)
    xs = _place_columns(xc0, [CG_BAR] * 3, flip)
    a, gn, gp, yo = xs
    _strips(c, xs, y)
    ext = R["Gat.c"]
    _gate(c, gn, y["n0"] - ext, y["ya"])
    _gate(c, gp, y["yb"], y["p1"] + ext)
    c.poly_contact(gn, y["ya"])
    c.poly_contact(gp, y["yb"])
    m = R["M1.a"] / 2
    c.rect("Metal1", gn - m, y["ya"], gn + m, c.height)
    c.rect("Metal1", gp - m, 0, gp + m, y["yb"])
    nc, pc = _contacts(c, (a, yo), y)
    pins = {"A": _out_bar(c, a, nc, pc, 0), "Y": _out_bar(c, yo, nc, pc, 0)}
    return _placed("tgon", xs, ("S", "S"), pins, flip)


def tgmux(c: RowCell, xc0: float, y, *, flip: bool = False) -> Placed:
    """Input inverters and a transmission-gate pair on one diffusion:

        rail | A0 | a0b | g1 | n | g2 | a1b | A1 | rail
        g1: PMOS gate S, NMOS gate SB (passes a0b while S=0)
        g2: PMOS gate SB, NMOS gate S (passes a1b while S=1)
    """
    xs = _place_columns(xc0, [CG, CG, CG, CG_BAR, CG_BAR, CG, CG, CG], flip)
    r0, ga0, a0b, g1, n, g2, a1b, ga1, r1 = xs
    _strips(c, xs, y)
    for g in (ga0, ga1):
        _full_gate(c, g, y)
        c.poly_contact(g, y["yb"])
    for g in (g1, g2):
        _split_gate(c, g, y)
    nc, pc = _contacts(c, xs[0::2], y)
    for xr in (r0, r1):
        _to_rails(c, xr, nc, pc)
    m, e = R["M1.a"] / 2, R["M1.c1"]
    for xc in (a0b, a1b):
        c.rect("Metal1", xc - m, nc[xc][0] - e, xc + m, pc[xc][1] + e)
    pins = {"A0": _in_bar(c, ga0, y, "full"), "A1": _in_bar(c, ga1, y, "full"),
            "S1": _in_bar(c, g1, y, "up"), "SB1": _in_bar(c, g1, y, "down"),
            "SB2": _in_bar(c, g2, y, "up"), "S2": _in_bar(c, g2, y, "down"),
            "Y": _out_bar(c, n, nc, pc, 0)}
    return _placed("tgmux", xs, ("R", "R"), pins, flip)


BLOCKS = {"inv": inv, "cinv": cinv, "tgmux": tgmux, "tgpair": tgpair, "tgon": tgon}


# --------------------------------------------------------------- composition --
def compose(name: str, stages: list[tuple], *, wn: float, wp: float,
            pins: dict[str, tuple[str, str]], outputs: tuple[str, ...] = (),
            quiet: tuple[str, ...] = ()) -> RowCell:
    """Place stages left to right and join their nets on Metal2.

    stages: (block kind, block params, {block pin: net}); params may hold
    ``flip``. Two neighbouring rail columns are shared (one diffusion); any
    other neighbours are a diffusion gap apart.
    pins: top-level pin -> (stage index as str, block pin) whose Metal1 bar carries the label.
    """
    r = _row()
    y = plan(wn, wp)
    gap = block_gap()

    def shares(p: Placed, pconn: dict, b: Placed, bconn: dict) -> bool:
        if p.ends[1] == "R" and b.ends[0] == "R":
            return True
        return (p.ends[1] == "S" and b.ends[0] == "S" and p.kind in SHARE_OUT and b.kind in SHARE_OUT
                and pconn.get("Y") is not None and pconn.get("Y") == bconn.get("Y"))

    def layout(cell: RowCell, x_first: float) -> list[Placed]:
        out: list[Placed] = []
        xc = x_first
        for i, (kind, params, conn) in enumerate(stages):
            if out:
                p = out[-1]
                trial = BLOCKS[kind](RowCell("probe", 1), 0.0, y, **params)
                xc = p.last if shares(p, stages[i - 1][2], trial, conn) else snap(p.last + 2 * END_EXT + gap)
            out.append(BLOCKS[kind](cell, xc, y, **params))
        return out

    dry = layout(RowCell("probe", 1), 0.0)
    span = dry[-1].last - dry[0].first + 2 * END_EXT
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    c.frame()
    blocks = layout(c, snap((c.width - span) / 2 + END_EXT))
    c.pmos_implant(min([y["p0"]] + [b.p0 for b in blocks if b.p0 is not None]))
    nets: dict[str, list[Box]] = {}
    for b, (_, _, conn) in zip(blocks, stages):
        for bp, net in conn.items():
            keys = [k for k in b.pins if k == bp or (bp == "Y" and k.startswith("Y"))]
            if not keys:
                raise ValueError(f"{name}: block {b.kind} has no pin {bp}")
            lst = nets.setdefault(net, [])
            lst.extend(b.pins[k] for k in keys if b.pins[k] not in lst)
    tracks = m2_tracks(y)
    route_m2(c, nets, tracks, n_up=sum(1 for t in tracks if t > y["ya"]), quiet=quiet)
    for pin, (idx, bp) in pins.items():
        c.label(pin, "Metal1", blocks[int(idx)].pins[bp], "OUTPUT" if pin in outputs else "INPUT")
    return c


AVOID: tuple = ("ckl0", "ckl1", "CKB")   # inverted clocks: kept off the quiet nets' neighbour tracks


def route_m2(c: RowCell, nets: dict[str, list[Box]], tracks: list[float],
             n_up: int | None = None, quiet: tuple[str, ...] = ()) -> dict[str, float]:
    """Join each net's bars by a horizontal Metal2 track and one Via1 per bar.

    ``quiet`` nets are routed first, on the outermost track of each band (one Metal2
    neighbour, the rail on the other side), and the tracks beside them stay empty
    where they run: a fast net kept off its neighbours' coupling."""
    v = R["V1.a"] / 2
    m2h = R["M2.a"] / 2
    ext = v + R["V1.c"] + 0.0                # Metal2 end beyond the outer vias (V1 enclosure)
    ext = max(ext, v + 0.05)                 # Metal2 endcap enclosure of Via1 (V1.c1 on M2 side)
    n_up = len(tracks) if n_up is None else n_up
    c.vias = {}                              # net -> [(x, y)] of its Via1s (damage tests)
    busy: dict[float, list[tuple[float, float]]] = {t: [] for t in tracks}
    used: dict[str, float] = {}
    order = sorted((n for n in nets if len(nets[n]) > 1),
                   key=lambda n: (n not in quiet, min(b[0] for b in nets[n]), n))
    qruns: list = []
    avoid = set(AVOID)
    pitch = min((b - a for a, b in zip(sorted(tracks), sorted(tracks)[1:])), default=0.0)
    def reach(b, t):
        return b[1] + v + R["V1.c1"] <= t + 1e-9 and t <= b[3] - v - R["V1.c1"] + 1e-9

    def place(net, bars):
        xs = [snap((b[0] + b[2]) / 2) for b in bars]
        lo, hi = min(xs) - ext, max(xs) + ext
        order_t = tracks
        if net in quiet:    # outermost first: the top of the upper band, the bottom of the lower
            order_t = sorted(tracks[:n_up], reverse=True) + sorted(tracks[n_up:])
        for t in order_t:
            if net in avoid and any(0 < abs(u - t) <= pitch + 1e-9 and hi > a and lo < z
                                    for u, a, z in qruns):
                continue
            if all(reach(b, t) for b in bars) and \
                    all(hi + R["M2.b"] <= a or lo >= z + R["M2.b"] for a, z in busy[t]):
                busy[t].append((lo, hi))
                if net in quiet:
                    qruns.append((t, lo, hi))
                c.rect("Metal2", lo, t - m2h, hi, t + m2h)
                for xv in xs:
                    c.rect("Via1", xv - v, t - v, xv + v, t + v)
                    c.vias.setdefault(net, []).append((xv, t))
                return t
        return None

    for net in order:
        bars = nets[net]
        t = place(net, bars)
        if t is None:
            # bars in both bands: an upper and a lower group joined through full-height bars
            up = [b for b in bars if any(reach(b, t) for t in tracks[:n_up])]
            dn = [b for b in bars if any(reach(b, t) for t in tracks[n_up:])]
            full = [b for b in bars if b in up and b in dn]
            if not full or len(up) < 2 or len(dn) < 2 or set(up) | set(dn) != set(bars):
                raise ValueError(f"{c.name}: net {net} cannot be joined on Metal2 tracks {tracks}")
            t = (place(net, up), place(net, dn))
            if None in t:
                raise ValueError(f"{c.name}: no free Metal2 track for net {net}; tracks {tracks}")
        used[net] = t
    return used
