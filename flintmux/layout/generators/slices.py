"""Pad-pitch slice generators: tap, fill, tie, decap.

Each is split into place (devices), route (wires) and add_pins, on the frame of
``flintmux.layout.slicecell`` (width from the kit IO LEF via ``template.slice_canvas``,
the rest from [slice] and ``tech.RULES``). No lengths are written here.
"""
from __future__ import annotations

from flintmux.layout.slicecell import SliceCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import Slice, slice_canvas


def _cell(name: str, canvas: Slice | None) -> SliceCell:
    if not name:
        raise ValueError("a slice needs a name")
    return SliceCell(name, canvas or slice_canvas())


def tap_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Tap slice: the frame with its substrate and NWell ties only (no devices)."""
    s = _cell(name, canvas)
    s.frame()
    s.ties()
    return s


def fill_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Fill slice: straps, spines and the bias track only; no devices and no ties
    (it relies on tap-slice neighbours for latch-up, having nothing to protect)."""
    s = _cell(name, canvas)
    s.frame()
    return s


# ----------------------------------------------------------------- transistor strips
def _m1w() -> float:
    """Metal1 width over one contact (contact + endcap enclosure each side)."""
    return snap(R["Cnt.a"] + 2 * R["M1.c1"])


def _ctg() -> float:
    """Contact column to gate: the contact rule, or room for a gate-pad Metal1 beside a
    contact column's Metal1 (wires pass gate pads)."""
    return snap(max(R["Cnt.a"] / 2 + R["Cnt.f"] + R["Gat.a"] / 2, _m1w() + R["M1.b"]))


def _strip(s: SliceCell, *, xg: float, y0: float, w: float, length: float, pad_above: bool) -> dict:
    """One transistor, gate vertical at xg, Activ y0..y0+w; the gate pad beyond the Activ
    (above or below). Returns the contact centres and the gate pad centre."""
    # a longer gate moves its contacts out (Cnt.f from the gate edge)
    ctg = max(_ctg(), snap(R["Cnt.a"] / 2 + R["Cnt.f"] + length / 2))
    end = snap(R["Cnt.a"] / 2 + R["Cnt.c"])
    xs, xd = snap(xg - ctg), snap(xg + ctg)
    s.rect("Activ", xs - end, y0, xd + end, y0 + w)
    yc = snap(y0 + w / 2)
    a, m = R["Cnt.a"] / 2, _m1w() / 2
    for x in (xs, xd):
        s.rect("Cont", x - a, yc - a, x + a, yc + a)
        s.rect("Metal1", x - m, yc - m, x + m, yc + m)
    dy = snap(R["Cnt.e"] + R["Cnt.a"] / 2)
    yp = snap(y0 + w + dy) if pad_above else snap(y0 - dy)
    pp = snap(R["Cnt.a"] / 2 + R["Cnt.d"])
    g0, g1 = (y0 - R["Gat.c"], yp + pp) if pad_above else (yp - pp, y0 + w + R["Gat.c"])
    s.rect("GatPoly", xg - length / 2, g0, xg + length / 2, g1)
    s.rect("GatPoly", xg - pp, yp - pp, xg + pp, yp + pp)
    s.rect("Cont", xg - a, yp - a, xg + a, yp + a)
    s.rect("Metal1", xg - m, yp - m, xg + m, yp + m)
    return dict(s=(xs, yc), d=(xd, yc), g=(xg, yp), activ=(xs - end, y0, xd + end, y0 + w))


def _wire(s: SliceCell, layer: str, x0: float, y0: float, x1: float, y1: float, width: float) -> None:
    """A straight horizontal or vertical wire between two centres."""
    h = width / 2
    s.rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def _via1(s: SliceCell, x: float, y: float) -> None:
    a, e = R["V1.a"] / 2, R["V1.a"] / 2 + max(R["V1.c1"], R["M2.c1"])
    s.rect("Via1", x - a, y - a, x + a, y + a)
    s.rect("Metal1", x - e, y - e, x + e, y + e)
    s.rect("Metal2", x - e, y - e, x + e, y + e)


# ----------------------------------------------------------------- tie slice
def tie_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Tie slice: TIE_HI and TIE_LO, no gate on a rail (the kit's tie-cell protection).

    MN0 is diode-connected (net1 = its gate and drain, a threshold above VSS); MP0 (gate
    net1) pulls net2 to VDD; MN1 (gate net2) pulls TIE_LO to VSS; MP1 (gate TIE_LO) pulls
    TIE_HI to VDD. Each output is a drain; every gate is an internal node. NMOS sit over
    the substrate tie, PMOS in the NWell under the NWell tie (tap policy: LU within the
    slice). Width of every device: [slice] tie_width; length: the lv gate minimum."""
    s = _cell(name, canvas)
    s.frame()
    dev = tie_place(s)
    tie_route(s, dev)
    pins = tie_add_pins(s, dev)
    s.ties(nwell_bottom=dev["nwell_bottom"], keepout=tuple((x - p, x + p) for x, p in pins))
    return s


def tie_place(s: SliceCell) -> dict:
    """Four strips: MN0/MN1 over the substrate tie, MP0/MP1 under the NWell tie, gates on
    tracks T1 (net1), T2 (net2), T3 = T2 + ctg (TIE_LO)."""
    f, c = s.f, s.canvas
    w, length, ctg = c.tie_width, R["Gat.a"], _ctg()
    if w < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise ValueError(f"template tie_width {w} um is below one contact's Activ")
    yn = snap(f.sub_tie[1] + R["pSD.c1"] + R["pSD.j"])
    yp = snap(f.nwell_tie[0] - R["pSD.d1"] - R["pSD.i"] - w)
    t1 = snap(f.width / 2 - 4 * ctg)
    t2 = snap(t1 + 4 * ctg)
    t3 = snap(t2 + ctg)
    d = dict(t1=t1, t2=t2, t3=t3,
             MN0=_strip(s, xg=t1, y0=yn, w=w, length=length, pad_above=True),
             MN1=_strip(s, xg=t2, y0=yn, w=w, length=length, pad_above=True),
             MP0=_strip(s, xg=t1, y0=yp, w=w, length=length, pad_above=False),
             MP1=_strip(s, xg=t3, y0=yp, w=w, length=length, pad_above=False))
    # PMOS implant: gate enclosure below, up to the NWell tie (pSD.d1); NWell encloses the PMOS
    x0 = min(d["MP0"]["activ"][0], d["MP1"]["activ"][0]) - R["pSD.i"]
    x1 = max(d["MP0"]["activ"][2], d["MP1"]["activ"][2]) + R["pSD.i"]
    s.rect("pSD", x0, yp - R["pSD.i"], x1, f.nwell_tie[0] - R["pSD.d1"])
    d["nwell_bottom"] = snap(yp - R["NW.c"])
    return d


def tie_route(s: SliceCell, d: dict) -> None:
    """Metal1: sources to the tie bars, net1 MN0 drain+gate to MP0 gate, net2 MP0 drain to
    MN1 gate (one jog at mid-height), TIE_LO MN1 drain to MP1 gate."""
    f, m = s.f, _m1w()
    ybar_s = (f.sub_tie[0] + f.sub_tie[1]) / 2
    ybar_n = (f.nwell_tie[0] + f.nwell_tie[1]) / 2
    for k in ("MN0", "MN1"):
        x, y = d[k]["s"]
        _wire(s, "Metal1", x, y, x, ybar_s, m)
    for k in ("MP0", "MP1"):
        x, y = d[k]["s"]
        _wire(s, "Metal1", x, y, x, ybar_n, m)
    # net1: MN0 drain up to its gate pad level, across to the pad, up to MP0's gate pad
    (xd, yd), (xg, yg) = d["MN0"]["d"], d["MN0"]["g"]
    _wire(s, "Metal1", xd, yd, xd, yg, m)
    _wire(s, "Metal1", xd, yg, xg, yg, m)
    _wire(s, "Metal1", xg, yg, *d["MP0"]["g"], m)
    # net2: MP0 drain down to mid-height, across to T2, down to MN1's gate pad
    (xd, yd), ymid = d["MP0"]["d"], snap(f.height / 2)
    _wire(s, "Metal1", xd, yd, xd, ymid, m)
    _wire(s, "Metal1", xd, ymid, d["t2"], ymid, m)
    _wire(s, "Metal1", d["t2"], ymid, *d["MN1"]["g"], m)
    # TIE_LO: MN1 drain straight up (x = T3) to MP1's gate pad
    (xd, yd) = d["MN1"]["d"]
    _wire(s, "Metal1", xd, yd, *d["MP1"]["g"], m)


def tie_add_pins(s: SliceCell, d: dict) -> list[tuple[float, float]]:
    """TIE_LO and TIE_HI on the pin layer, from a Via1 up to the core-facing (VDD) edge.
    Returns each pin's (x, half width) for the tie bar's keep-out."""
    f, c = s.f, s.canvas
    half = snap(R["V1.a"] / 2 + max(R["V1.c1"], R["M2.c1"]))
    top = snap(f.height - f.inset)
    # above the net2 jog (at mid-height, ending at T2 beside T3)
    xl, yl = d["t3"], snap(f.height / 2 + 2 * _ctg())
    _via1(s, xl, yl)
    # TIE_HI: MP1 drain jogs right on Metal1 by one pin pitch, clear of TIE_LO's pin
    (xd, yd) = d["MP1"]["d"]
    xh = snap(xd + 2 * half + R["M2.b"])
    _wire(s, "Metal1", xd, yd, xh, yd, _m1w())
    _via1(s, xh, yd)
    for net, x, y in (("TIE_LO", xl, yl), ("TIE_HI", xh, yd)):
        s.rect(c.pin_layer, x - half, y - half, x + half, top)
        s.label(net, c.pin_layer, (x - half, y - half, x + half, top), "OUTPUT")
    return [(xl, half), (xh, half)]


# ----------------------------------------------------------------- decap slice
def decap_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Decap slice: NMOS (gate VDD, source/drain/bulk VSS) over the substrate tie and PMOS
    (gate VSS, source/drain/bulk VDD) in the NWell under the NWell tie, gate length
    [slice] decap_length, fingers filling the width; thin-oxide lv devices (the kit's
    decaps are lv too: about 2.5x the capacitance per area of the 3.3 V oxide, at the
    price of gate leakage, measured and stated in the datasheet)."""
    s = _cell(name, canvas)
    s.frame()
    dev = decap_place(s)
    decap_route(s, dev)
    decap_add_pins(s, dev)
    s.ties(nwell_bottom=dev["nwell_bottom"])
    return s


def _finger_row(s: SliceCell, *, x0: float, x1: float, y0: float, y1: float, length: float,
                bus_y: float, bus_h: float) -> list[float]:
    """Activ x0..x1 / y0..y1 with gate fingers of ``length`` and contact columns between
    them (c g c g ... c), the fingers joined by a poly bus centred on bus_y. Returns the
    x of each contact column."""
    a, end = R["Cnt.a"], snap(R["Cnt.a"] / 2 + R["Cnt.c"])
    cp = snap(a + 2 * R["Cnt.f"] + length)          # contact column to contact column
    n = int((x1 - x0 - 2 * end) // cp)
    if n < 1:
        raise ValueError(f"{s.name}: no room for a decap finger of length {length} um")
    xc0 = snap((x0 + x1 - n * cp) / 2)
    cols = [snap(xc0 + i * cp) for i in range(n + 1)]
    s.rect("Activ", cols[0] - end, y0, cols[-1] + end, y1)
    pp = snap(a / 2 + R["Cnt.d"])
    g0, g1 = (y0 - R["Gat.c"], bus_y + pp) if bus_y > y1 else (bus_y - pp, y1 + R["Gat.c"])
    for xa, xb in zip(cols, cols[1:]):
        xg = (xa + xb) / 2
        s.rect("GatPoly", xg - length / 2, g0, xg + length / 2, g1)
    s.rect("GatPoly", cols[0] + cp / 2 - length / 2, bus_y - pp, cols[-1] - cp / 2 + length / 2, bus_y + pp)
    s.cont_row(cols[0] + cp / 2 - length / 2 + R["Cnt.d"], cols[-1] - cp / 2 + length / 2 - R["Cnt.d"], bus_y)
    # contact columns over the Activ, their Metal1 to the caller
    pitch = snap(a + R["Cnt.b"])
    k = int((y1 - y0 - 2 * R["Cnt.c"] - a) // pitch) + 1
    ys = snap((y0 + y1 - (k - 1) * pitch) / 2)
    for x in cols:
        for j in range(k):
            yc = ys + j * pitch
            s.rect("Cont", x - a / 2, yc - a / 2, x + a / 2, yc + a / 2)
    return cols


def decap_place(s: SliceCell) -> dict:
    """Two finger rows meeting at mid-height: NMOS below with its gate bus above it, PMOS
    above with its gate bus below it; the buses ``sep`` either side of mid-height."""
    f, c = s.f, s.canvas
    length, m = c.decap_length, f.inset
    if length < R["Gat.a"]:
        raise ValueError(f"template decap_length {length} um is below the lv gate minimum {R['Gat.a']}")
    pad = snap(R["V1.a"] + 2 * max(R["V1.c1"], R["M2.c1"]))      # bus width: holds a Via1
    sep = snap(pad + R["M2.b"])                                    # bus centre from mid-height
    # bus centre to Activ: contact-on-poly to Activ (Cnt.e), and the bus Metal1 clear of the
    # contact columns' Metal1 (which ends an endcap above the last contact)
    to_activ = snap(max(R["Cnt.e"] + R["Cnt.a"] / 2, pad / 2 + R["M1.b"] + R["M1.c1"] - R["Cnt.c"]))
    mid = snap(f.height / 2)
    yn0 = snap(f.sub_tie[1] + R["pSD.c1"] + R["pSD.j"])
    yn1 = snap(mid - sep - to_activ)
    yp1 = snap(f.nwell_tie[0] - R["pSD.d1"] - R["pSD.i"])
    yp0 = snap(mid + sep + to_activ)
    px = snap(m + max(R["NW.c"], R["pSD.c"]))     # PMOS inside the NWell and its implant inside the frame
    d = dict(pad=pad, bus_n=snap(mid - sep), bus_p=snap(mid + sep), n=(yn0, yn1), p=(yp0, yp1),
             ncols=_finger_row(s, x0=m, x1=f.width - m, y0=yn0, y1=yn1, length=length,
                               bus_y=snap(mid - sep), bus_h=pad),
             pcols=_finger_row(s, x0=px, x1=f.width - px, y0=yp0, y1=yp1, length=length,
                               bus_y=snap(mid + sep), bus_h=pad))
    s.rect("pSD", px - R["pSD.c"], yp0 - R["pSD.i"], f.width - px + R["pSD.c"], f.nwell_tie[0] - R["pSD.d1"])
    d["nwell_bottom"] = snap(yp0 - R["NW.c"])
    return d


def decap_route(s: SliceCell, d: dict) -> None:
    """Source/drain columns to their tie bar on Metal1; each gate bus on Metal1, Via1 and a
    spine-layer bar to the other supply's spine (NMOS gates to VDD, PMOS gates to VSS)."""
    f, m1 = s.f, _m1w()
    a = R["Cnt.a"]
    for cols, (y0, y1), bar in ((d["ncols"], d["n"], f.sub_tie), (d["pcols"], d["p"], f.nwell_tie)):
        for x in cols:
            if bar is f.sub_tie:
                s.rect("Metal1", x - m1 / 2, bar[0], x + m1 / 2, snap(y1 - R["Cnt.c"] + R["M1.c1"]))
            else:
                s.rect("Metal1", x - m1 / 2, snap(y0 + R["Cnt.c"] - R["M1.c1"]), x + m1 / 2, bar[1])
    half, gap = d["pad"] / 2, R["M2.b"]
    # the bar runs to its own spine and stops the spacing rule short of the other one
    for cols, y, spine in ((d["ncols"], d["bus_n"], "vdd"), (d["pcols"], d["bus_p"], "vss")):
        x0, x1 = cols[0] - a / 2, cols[-1] + a / 2
        s.rect("Metal1", x0, y - half, x1, y + half)
        if spine == "vdd":
            b0, b1 = snap(max(x0, f.vss_spine[1] + gap)), f.vdd_spine[1]
        else:
            b0, b1 = f.vss_spine[0], snap(min(x1, f.vdd_spine[0] - gap))
        s.via_array("Metal1", (max(x0, b0), y - half, min(x1, b1), y + half), inner=True)
        s.rect(f.spine_layer, b0, y - half, b1, y + half)


def decap_add_pins(s: SliceCell, d: dict) -> None:
    """None beyond the frame's VDD, VSS and VBIAS: a decap has no signal pin."""
    return None


# ----------------------------------------------------------------- swing reference slice
def swingref_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Swing reference: VREF on the slice's own bias track (VBIAS), never on a rail.

    A diode-connected PMOS (VDD to VBIAS) over a diode-connected NMOS (VBIAS to VSS), both
    [slice] ref_length long, widths ref_pwidth / ref_nwidth (sized by
    bench/swingref_sizing.py for VBIAS near VDD/2, tracking VDD across corners). The gates
    sit on the output node, never on a rail. The node reaches the bias track by a via stack
    at mid-height under the bias spine."""
    s = _cell(name, canvas)
    s.frame()
    dev = swingref_place(s)
    swingref_route(s, dev)
    s.ties(nwell_bottom=dev["nwell_bottom"])
    return s


def swingref_place(s: SliceCell) -> dict:
    f, c = s.f, s.canvas
    length = c.ref_length
    if length < R["Gat.a"] or min(c.ref_nwidth, c.ref_pwidth) < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise ValueError(f"template ref_length/ref_nwidth/ref_pwidth ({length}, {c.ref_nwidth}, "
                         f"{c.ref_pwidth}) below the rule minimum")
    xg = snap(f.width / 2)                       # under the bias spine
    yn = snap(f.sub_tie[1] + R["pSD.c1"] + R["pSD.j"])
    yp = snap(f.nwell_tie[0] - R["pSD.d1"] - R["pSD.i"] - c.ref_pwidth)
    d = dict(xg=xg, MN=_strip(s, xg=xg, y0=yn, w=c.ref_nwidth, length=length, pad_above=True),
             MP=_strip(s, xg=xg, y0=yp, w=c.ref_pwidth, length=length, pad_above=False))
    a = d["MP"]["activ"]
    s.rect("pSD", a[0] - R["pSD.i"], yp - R["pSD.i"], a[2] + R["pSD.i"], f.nwell_tie[0] - R["pSD.d1"])
    d["nwell_bottom"] = snap(yp - R["NW.c"])
    return d


def swingref_route(s: SliceCell, d: dict) -> None:
    """Sources to the tie bars; each drain to its own gate pad; the two gate pads joined on
    Metal1 (the VBIAS node), and a via stack from Metal1 to the bias layer at mid-height."""
    f, c, m = s.f, s.canvas, _m1w()
    ybar_s = (f.sub_tie[0] + f.sub_tie[1]) / 2
    ybar_n = (f.nwell_tie[0] + f.nwell_tie[1]) / 2
    x, y = d["MN"]["s"]
    _wire(s, "Metal1", x, y, x, ybar_s, m)
    x, y = d["MP"]["s"]
    _wire(s, "Metal1", x, y, x, ybar_n, m)
    for k in ("MN", "MP"):
        (xd, yd), (xg, yg) = d[k]["d"], d[k]["g"]
        _wire(s, "Metal1", xd, yd, xd, yg, m)
        _wire(s, "Metal1", xd, yg, xg, yg, m)
    _wire(s, "Metal1", *d["MN"]["g"], *d["MP"]["g"], m)
    h = c.bias_width / 2
    xm, ym = d["xg"], snap(f.height / 2)
    box = (xm - h, ym - h, xm + h, ym + h)
    s.rect("Metal1", *box)
    s.via_stack("Metal1", c.bias_layer, box)
