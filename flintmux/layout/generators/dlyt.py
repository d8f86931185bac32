"""Current-starved tunable delay (flintmux_dlyt_1) and its bias cell (flintmux_dlybias_1):
place / route / add_pins.

Tunable delay (issue 16): ``n`` current-starved inverters, then the kit's x1 output
inverter. A starved stage is one diffusion strip, natural order

    R | gs | ga | Y        gs: split gate, NMOS half VBN (pad on track A), PMOS half VBP
                           (pad on track B); ga: the stage input; the starving devices sit
                           at the rail, so the stage's own devices switch the output

(the geometry of blocks.cinv; sized by bench/tunable_sizing.py --final). Stages go in pairs
sharing a rail column, as in generators/dly.py: [Y ga gs R gs ga Y] gap [Y ga gs R g Y].
Chain nets, VBP and VBN join on horizontal Metal2 tracks (blocks.route_m2): chain nets and
VBP in the upper band, VBN in the lower band. VBN and VBP are pins of their own (Metal1 bars
on the first stage's split gate), never a supply rail (statement of work item 1).

Bias cell: two split-gate columns sharing a rail column,

    [VBP gp R gn VBN]      gp: NMOS half VCTRL (the control input device), PMOS half VBP
                           (the PMOS diode); gn: PMOS half VBP (the mirror), NMOS half VBN
                           (the NMOS diode)

so VCTRL sets the current of the input NMOS, the diode PMOS turns it into VBP, the PMOS
mirror copies it into the diode NMOS, which makes VBN. Each diode's gate pad is strapped on
Metal1 to its own drain bar; VBP reaches the mirror's gate on a Metal2 track.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, RowCell
from flintmux.layout.generators.blocks import (CG, GG_PAD, Placed, _contacts, _full_gate, _gate,
                                               _in_bar, _m1_span, _out_bar, _place_columns,
                                               _placed, _split_gate, _strips, _to_rails, block_gap,
                                               cont_to_gate, inv, m2_tracks, narrow, plan,
                                               route_m2)
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row


# ------------------------------------------------------------ starved stage ----
def csinv(c: RowCell, xc0: float, y, *, flip: bool = False, in_bar: str = "pad") -> Placed:
    """Current-starved inverter R | gs | ga | Y (natural order; ``flip`` mirrors it).

    Pins: VBN / VBP the split gate's lower / upper bars, A the input (``in_bar`` "pad": the
    gate contact's landing, the caller routes it; "low": a bar from the bottom of the Metal1
    span up to the contact), Y a minimum-width full-height output column (less coupling to
    the input bars; the caller lands its Via1 with its own pad).
    """
    if in_bar not in ("pad", "low"):
        raise ValueError(f"in_bar={in_bar!r}: 'pad' or 'low'")
    xs = _place_columns(xc0, [CG, GG_PAD, CG], flip)
    r, gs, ga, yo = xs
    _strips(c, xs, y)
    _split_gate(c, gs, y)
    _full_gate(c, ga, y)
    c.poly_contact(ga, y["yb"])
    nc, pc = _contacts(c, (r, yo), y)
    _to_rails(c, r, nc, pc)
    h = c.rowt.pin_width / 2
    lo, hi = _m1_span(c)
    if in_bar == "low":
        a = (ga - h, lo, ga + h, y["yb"] + h)
        c.rect("Metal1", *a)
    else:
        a = (ga - h, y["yb"] - h, ga + h, y["yb"] + h)
    m = R["M1.a"] / 2
    c.rect("Metal1", yo - m, lo, yo + m, hi)
    pins = {"VBN": _in_bar(c, gs, y, "down"), "VBP": _in_bar(c, gs, y, "up"),
            "A": tuple(snap(v) for v in a), "Y": (snap(yo - m), lo, snap(yo + m), hi)}
    return _placed("csinv", xs, ("R", "S"), pins, flip)


def pair_gap() -> float:
    """Distance added between two stage pairs beyond their Activ ends."""
    return snap(2 * END_EXT + block_gap())


def _check_dlyt(n: int, wn: float, wp: float, out: tuple[float, float]) -> None:
    if n < 1 or n % 2 == 0:
        raise ValueError(f"n={n}: the tunable delay needs an odd number of starved stages >= 1 "
                         "(with the output inverter, X follows A)")
    if out[0] < wn or out[1] < wp:
        raise ValueError(f"output inverter {out} narrower than the starved stages ({wn}, {wp})")


# --------------------------------------------------------------------- place ----
def place(name: str, n: int, wn: float, wp: float, out: tuple[float, float]):
    _check_dlyt(n, wn, wp, out)
    r = _row()
    y = plan(wn, wp)
    cs, ci = 2 * CG + GG_PAD, 2 * CG          # column spans: starved stage, output inverter
    spans = [cs] * n + [ci]
    xs, x = [], 0.0
    for k in range(0, len(spans), 2):
        if k:
            x = snap(x + pair_gap())
        xs.append(x)
        x = snap(x + spans[k])
        xs.append(x)
        x = snap(x + spans[k + 1])
    span = snap(x + 2 * END_EXT)
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    c.frame()
    x0 = snap((c.width - span) / 2 + END_EXT)
    blocks = []
    for i in range(n):
        blocks.append(csinv(c, snap(x0 + xs[i]), y, flip=(i % 2 == 0), in_bar="low" if i == 0 else "pad"))
    # the output inverter is natural (R g Y) and shares the last stage's rail column, which
    # keeps the narrower strips (blocks.inv narrow_rail)
    blocks.append(inv(c, snap(x0 + xs[n]), y, flip=False, wn=out[0], wp=out[1],
                      narrow_rail=True, in_bar="pad"))
    c.pmos_implant(min([y["p0"]] + [b.p0 for b in blocks if getattr(b, "p0", None) is not None]))
    return c, y, blocks


# --------------------------------------------------------------------- route ----
def route(c: RowCell, y: dict, blocks) -> None:
    """Stage i's output column to stage i+1's input, VBP across every stage in the upper
    band, VBN in the lower band. Inner inputs rise from their gate contact on a
    Via1-landing-wide bar to the highest upper track the chain may use; every Via1 gets its
    own Metal1 landing (as generators/dly.py)."""
    tr = m2_tracks(y)
    n_up = sum(1 for t in tr if t > y["ya"])
    # chain nets on the second and third upper tracks (as generators/dly.py), VBP on the
    # top track: a track apart from the chain, whose edges would otherwise couple into
    # the bias node and load the starved nodes (extracted: 0.4-0.8 fF per node to VBP on
    # the track between them)
    chain, vbp, low = tr[1:3], tr[n_up - 1:n_up], tr[n_up:]
    v, e, ec = R["V1.a"] / 2, R["V1.c"], R["V1.c1"]
    m = v + e
    top = snap(chain[-1] + v + ec)
    for b in blocks[1:]:
        x0, y0, x1, _ = b.pins["A"]
        xc = snap((x0 + x1) / 2)
        b.pins["A"] = (snap(xc - m), y0, snap(xc + m), top)
        c.rect("Metal1", *b.pins["A"])
    nets = {f"n{i + 1}": [b.pins["Y"], blocks[i + 1].pins["A"]] for i, b in enumerate(blocks[:-1])}
    starved = blocks[:-1]
    route_m2(c, nets, chain)
    vias = dict(c.vias)
    route_m2(c, {"vbp": [b.pins["VBP"] for b in starved]}, vbp)
    vias.update(c.vias)
    route_m2(c, {"vbn": [b.pins["VBN"] for b in starved]}, low)
    vias.update(c.vias)
    c.vias = vias
    for pts in c.vias.values():
        for xv, yv in pts:
            c.rect("Metal1", xv - v - e, yv - v - ec, xv + v + e, yv + v + ec)


# ------------------------------------------------------------------ add_pins ----
def add_pins(c: RowCell, blocks) -> None:
    c.label("A", "Metal1", blocks[0].pins["A"], "INPUT")
    c.label("VBN", "Metal1", blocks[0].pins["VBN"], "INPUT", "ANALOG")
    c.label("VBP", "Metal1", blocks[0].pins["VBP"], "INPUT", "ANALOG")
    c.label("X", "Metal1", blocks[-1].pins["Y"], "OUTPUT")


def dlyt(*, name: str, n: int, wn: float, wp: float, out: tuple[float, float]) -> RowCell:
    """X = A after ``n`` current-starved inverters (strips wn / wp, starving devices as wide
    as the stage's own, minimum length) and an output inverter ``out`` = (wn, wp)."""
    c, y, blocks = place(name, n, wn, wp, tuple(out))
    route(c, y, blocks)
    add_pins(c, blocks)
    return c


# ----------------------------------------------------------------- bias cell ----
def _bias_half(c: RowCell, xc0: float, y, *, flip: bool, ln: float, lp: float) -> Placed:
    """One split-gate column R | g | D (natural order): the gate's NMOS half (length ``ln``)
    has its pad on track A, the PMOS half (``lp``) on track B; D a pin-width full-height
    drain bar. Both contact columns sit far enough for the longer half."""
    xs = _place_columns(xc0, [cont_to_gate(max(ln, lp))] * 2, flip)
    r, g, d = xs
    _strips(c, xs, y)
    ext = R["Gat.c"]
    _gate(c, g, y["n0"] - ext, y["ya"], ln)
    _gate(c, g, y["yb"], y["p1"] + ext, lp)
    c.poly_contact(g, y["ya"])
    c.poly_contact(g, y["yb"])
    nc, pc = _contacts(c, (r, d), y)
    _to_rails(c, r, nc, pc)
    side = 1 if d > g else -1
    pins = {"D": _out_bar(c, d, nc, pc, side), "GN": _in_bar(c, g, y, "down"),
            "GP": _in_bar(c, g, y, "up"), "g": (g, g, g, g)}
    return _placed("biashalf", xs, ("R", "S"), pins, flip)


def _check_len(l: float) -> None:
    if l < R["Gat.a"] - 1e-9:
        raise ValueError(f"L={l} um below the minimum gate length {R['Gat.a']} um")
    if abs(snap(l / 2) * 2 - l) > 1e-9:
        raise ValueError(f"L={l} um is not twice a grid step (gate centred on a column)")


def bias_place(name: str, wi: float, li: float, wd: float, wpd: float, ld: float):
    for l in (li, ld):
        _check_len(l)
    if wd > wi:
        raise ValueError(f"wd={wd} um wider than the input device wi={wi} um: the cell plan "
                         "takes the input device's strip and narrows the diode's")
    r = _row()
    y = plan(wi, wpd)
    yd = narrow(y, wd, None)
    spans = (2 * cont_to_gate(max(li, ld)), 2 * cont_to_gate(ld))
    span = snap(sum(spans) + 2 * END_EXT)
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    c.frame()
    x0 = snap((c.width - span) / 2 + END_EXT)
    p = _bias_half(c, x0, y, flip=True, ln=li, lp=ld)                  # VBP gp R
    n = _bias_half(c, snap(x0 + spans[0]), yd, flip=False, ln=ld, lp=ld)   # R gn VBN
    c.pmos_implant(y["p0"])
    return c, y, p, n


def bias_route(c: RowCell, y: dict, p: Placed, n: Placed) -> dict:
    """Diode straps on Metal1 (gate pad to its own drain bar at the pad's height) and VBP to
    the mirror gate on an upper Metal2 track. Returns the pin bars."""
    h = c.rowt.pin_width / 2
    for blk, key in ((p, "yb"), (n, "ya")):
        g = blk.pins["g"][0]
        d = blk.pins["D"]
        dx = snap((d[0] + d[2]) / 2)
        c.rect("Metal1", min(g, dx) - h, y[key] - h, max(g, dx) + h, y[key] + h)
    tr = m2_tracks(y)
    route_m2(c, {"vbp": [p.pins["D"], n.pins["GP"]]}, [tr[2]])
    v, e, ec = R["V1.a"] / 2, R["V1.c"], R["V1.c1"]
    for pts in c.vias.values():
        for xv, yv in pts:
            c.rect("Metal1", xv - v - e, yv - v - ec, xv + v + e, yv + v + ec)
    return {"VCTRL": p.pins["GN"], "VBP": p.pins["D"], "VBN": n.pins["D"]}


def bias_add_pins(c: RowCell, pins: dict) -> None:
    c.label("VCTRL", "Metal1", pins["VCTRL"], "INPUT", "ANALOG")
    c.label("VBN", "Metal1", pins["VBN"], "OUTPUT", "ANALOG")
    c.label("VBP", "Metal1", pins["VBP"], "OUTPUT", "ANALOG")


def dlybias(*, name: str, wi: float, li: float, wd: float, wpd: float, ld: float) -> RowCell:
    """Bias for flintmux_dlyt: VCTRL on the input NMOS (wi x li) whose current a diode PMOS
    (wpd x ld) turns into VBP; a PMOS mirror (wpd x ld) copies it into a diode NMOS (wd x ld),
    which makes VBN. Diodes and mirror as the tunable cell's starving devices, so each
    starved stage carries the input device's current both ways (bench/tunable_sizing.py)."""
    c, y, p, n = bias_place(name, wi, li, wd, wpd, ld)
    pins = bias_route(c, y, p, n)
    bias_add_pins(c, pins)
    return c
