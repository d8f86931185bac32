"""Segmented voltage-mode driver slice (issue 18): eight tri-state SST legs and a pre-driver.

Circuit (the hand CDL cells/flintmux_drvslice_1/flintmux_drvslice_1.cdl):

* pre-driver: DIN -> three inverters -> DN (odd count: PAD follows DIN), the last one sized
  for the data gates of all eight legs (bench/driver_sizing.py);
* leg k (k = 0..7), source-series terminated, resistance set by device width alone:
  pull-up VDD - MPE (gate ENB_k) - MPD (gate DN) - PAD, pull-down PAD - MND (gate DN) -
  MNE (gate EN_k) - VSS, and the enable inverter EN_k -> ENB_k. EN_k = 0: both stacks off,
  the leg is high impedance.

Floor plan, on the slice frame of ``flintmux.layout.slicecell`` (VSS at y = 0, VDD at the
top, the core-facing edge):

* Every device is a row of ``fingers`` vertical gates with a contact column between each
  two (pitch ``P``); even columns are the rail (VSS below, VDD above), odd columns the
  stack's middle node or the output. Per leg four such strips: A (MNE) over the substrate
  tie, B (MND) above it, D (MPD) and C (MPE) under the NWell tie. The odd columns of A and B
  are one net (x_k) joined by a Metal1 strap in the A-B gap, those of C and D (y_k) likewise;
  the even columns of B and D are PAD, one Metal1 column running from B up to D.
* Gates: A's fingers hang from a poly bus below A (EN_k, one contact, right of the strip:
  the leg's only EN gate contact), C's from a bus above C (ENB_k, one contact); B's and D's
  from buses facing the middle (DN, a contact on every second odd column, each a via stack
  to a Metal3 DN bus). The enable inverter is one more finger at the right end of A (NMOS,
  gate on A's bus, drain ENB_k) and of C (PMOS, its own gate hanging into the C-D gap and
  contacted there).
* Metal2 risers run the full height: EN_k (from A's bus contact to the EN_k pin at the top
  edge, tapped by the inverter PMOS gate) and ENB_k (the inverter drains in A and C).
* PAD: a wide Metal3 bus across the legs at mid-height, a via stack on every PAD column,
  and a wide Metal2 riser at the right end up to the PAD pin.
* The pre-driver inverters stand left of the legs: NMOS strip over the substrate tie, PMOS
  strip under the NWell tie, their output columns one Metal1 column from one to the other,
  the input on a Metal2 riser left of each (DIN's riser is the DIN pin). The last
  inverter's output columns carry via stacks onto both Metal3 DN buses.

Every length is derived from ``tech.RULES`` and the frame; sizes are keyword parameters
(defaults ``DRIVER``, chosen by bench/driver_sizing.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from flintmux.layout.slicecell import SliceCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import Slice, slice_canvas

LEGS = 8
# Sizes (bench/driver_sizing.py, reports/driver_sizing.md): per leg every device 10 fingers;
# eight legs reach 50 ohm (within 10 %) at the slow corner, so every corner has a code.
# The pre-driver chain: per inverter (NMOS fingers, finger width, PMOS fingers, finger width),
# 1.5 / 3.5, 6 / 14.1 and 24 / 56 um in total (the sweep's "1.5-6-24").
DRIVER = dict(fingers=10, hn=1.42, hp=3.1, chain=[(1, 1.5, 1, 3.5), (2, 3.0, 3, 4.7), (8, 3.0, 10, 5.6)])


# ----------------------------------------------------------------- derived rule numbers
P = snap(R["Cnt.a"] + 2 * R["Cnt.f"] + R["Gat.a"])            # contact column pitch (one gate between)
END = snap(R["Cnt.a"] / 2 + R["Cnt.c"])                      # Activ beyond an end column's centre
M1W = snap(R["Cnt.a"] + 2 * R["M1.c1"])                      # Metal1 column width
PP = snap(R["Cnt.a"] / 2 + R["Cnt.d"])                        # half the poly bus / pad
PADH = snap(math.ceil(R["M1.d"] / M1W / (2 * 0.005)) * 0.005)   # half-height of a lone Metal1 pad (M1.d)
VW = snap(R["V1.a"] + 2 * max(R["V1.c1"], R["M2.c1"]))      # Metal2 riser width (holds a Via1)
M2LAND = snap(max(R["V1.a"] + 2 * R["M2.c1"], 0.144 / VW) / 2)  # half-height of a Metal2 landing (kit M2.d 0.144)
CP = snap(R["Cnt.a"] + R["Cnt.b"])                           # contact pitch along a column
GAP = 1.0                   # design: strip-to-strip gap holding a Metal1 strap (and the PMOS inverter gate)
PAD_BUS = 4.0               # design: PAD Metal3 bus width (tens of mA peak at Metal3 ~1 mA/um)
DN_BUS = 0.8                # design: DN Metal3 bus width (a Via2 with endcaps, low resistance)
PAD_RISER = 2.0             # design: PAD Metal2 riser to the pin


@dataclass
class Strip:
    """One finger row: columns x (contact centres), Activ y0..y1, its column Metal1 extent."""
    xs: list[float]
    y0: float
    y1: float
    m1: tuple[float, float]

    @property
    def gates(self) -> list[float]:
        return [snap((a + b) / 2) for a, b in zip(self.xs, self.xs[1:])]


@dataclass
class Plan:
    y: dict = field(default_factory=dict)
    pre: list = field(default_factory=list)      # per inverter: dict(x=[..], n=Strip, p=Strip)
    legs: list = field(default_factory=list)     # per leg: dict(x=[..], A, B, C, D)
    pad_x: tuple[float, float] = (0.0, 0.0)
    nwell_bottom: float = 0.0


def _margin(h: float) -> float:
    """Distance from the Activ edge to the first contact's edge in a column of height h."""
    n = int(math.floor((h - 2 * R["Cnt.c"] - R["Cnt.a"]) / CP + 1e-9)) + 1
    return snap((h - (n - 1) * CP - R["Cnt.a"]) / 2)


def strip(s: SliceCell, x0: float, nf: int, y0: float, h: float) -> Strip:
    """Activ, contact columns (x0 + i P, i = 0..nf) with Metal1, and nf gates over the Activ
    with their end caps (bus extensions are drawn by the caller)."""
    if h < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise ValueError(f"{s.name}: finger width {h} um is below one contact's Activ")
    xs = [snap(x0 + i * P) for i in range(nf + 1)]
    s.rect("Activ", xs[0] - END, y0, xs[-1] + END, y0 + h)
    mg = _margin(h)
    n = int(math.floor((h - 2 * mg - R["Cnt.a"]) / CP + 1e-9)) + 1
    a = R["Cnt.a"] / 2
    for x in xs:
        for j in range(n):
            yc = snap(y0 + mg + a + j * CP)
            s.rect("Cont", x - a, yc - a, x + a, yc + a)
    m1 = (snap(y0 + mg - R["M1.c1"]), snap(y0 + h - mg + R["M1.c1"]))
    for x in xs:
        s.rect("Metal1", x - M1W / 2, m1[0], x + M1W / 2, m1[1])
    st = Strip(xs, y0, snap(y0 + h), m1)
    for g in st.gates:
        s.rect("GatPoly", g - R["Gat.a"] / 2, y0 - R["Gat.c"], g + R["Gat.a"] / 2, y0 + h + R["Gat.c"])
    return st


def bus_offset(h: float) -> float:
    """Poly bus centre from its strip's Activ edge: a contact on it keeps Cnt.e from the Activ,
    and its Metal1 pad M1.b from the columns (which end _margin - M1.c1 inside the Activ)."""
    return snap(max(R["Cnt.e"] + R["Cnt.a"] / 2, PADH + R["M1.b"] - (_margin(h) - R["M1.c1"])))


def poly_bus(s: SliceCell, xa: float, xb: float, y: float, gates: list[float], edge: float) -> None:
    """Horizontal poly bus centred on y from xa to xb; each gate extended from ``edge`` (its
    Activ edge + end cap) to the bus."""
    s.rect("GatPoly", xa - PP, y - PP, xb + PP, y + PP)
    for g in gates:
        s.rect("GatPoly", g - R["Gat.a"] / 2, min(edge, y), g + R["Gat.a"] / 2, max(edge, y))


def gate_contact(s: SliceCell, x: float, y: float) -> None:
    """Cont on a poly pad, Metal1 pad big enough for M1.d."""
    a = R["Cnt.a"] / 2
    s.rect("GatPoly", x - PP, y - PP, x + PP, y + PP)
    s.rect("Cont", x - a, y - a, x + a, y + a)
    s.rect("Metal1", x - M1W / 2, y - PADH, x + M1W / 2, y + PADH)


def via1(s: SliceCell, x: float, y: float) -> None:
    a = R["V1.a"] / 2
    s.rect("Via1", x - a, y - a, x + a, y + a)


def stack12(s: SliceCell, x: float, y: float) -> None:
    """Via1 + Metal2 landing + Via2 at (x, y): a Metal1 column onto a Metal3 bus."""
    via1(s, x, y)
    s.rect("Metal2", x - VW / 2, y - M2LAND, x + VW / 2, y + M2LAND)
    a = R["V2.a"] / 2
    s.rect("Via2", x - a, y - a, x + a, y + a)


def riser(s: SliceCell, x: float, y0: float, y1: float) -> None:
    e = snap(R["V1.a"] / 2 + R["M2.c1"])
    s.rect("Metal2", x - VW / 2, y0 - e, x + VW / 2, y1 + e)


# ----------------------------------------------------------------- the generator
def drv_slice(*, name: str, canvas: Slice | None = None, legs: int = LEGS, fingers: int = DRIVER["fingers"],
              hn: float = DRIVER["hn"], hp: float = DRIVER["hp"],
              chain: list[tuple[int, float, int, float]] | None = None) -> SliceCell:
    """Driver slice: ``legs`` SST legs of ``fingers`` fingers per device (finger widths hn /
    hp um, NMOS / PMOS), and the pre-driver ``chain`` of inverters, each (NMOS fingers, finger
    width, PMOS fingers, finger width), an odd count. See the module docstring for the
    circuit and the floor plan."""
    if not name:
        raise ValueError("a slice needs a name")
    chain = chain if chain is not None else DRIVER["chain"]
    if legs < 1 or fingers < 2 or fingers % 2:
        raise ValueError(f"legs {legs} / fingers {fingers}: need at least one leg and an even finger count >= 2")
    if len(chain) % 2 != 1:
        raise ValueError(f"pre-driver chain of {len(chain)} inverters: needs an odd count (PAD follows DIN)")
    if any(len(c) != 4 or c[0] < 1 or c[2] < 1 for c in chain):
        raise ValueError(f"pre-driver chain {chain}: each inverter is (NMOS fingers, width, PMOS fingers, width)")
    s = SliceCell(name, canvas or slice_canvas())
    s.frame()
    g = drv_plan(s, legs=legs, fingers=fingers, hn=hn, hp=hp, chain=chain)
    drv_place(s, g, fingers=fingers, hn=hn, hp=hp, chain=chain)
    drv_route(s, g)
    pins = drv_add_pins(s, g)
    s.ties(nwell_bottom=g.nwell_bottom, keepout=tuple(pins))
    return s


def en_gate_contacts(*, canvas: Slice | None = None, legs: int = LEGS, fingers: int = DRIVER["fingers"],
                     hn: float = DRIVER["hn"], hp: float = DRIVER["hp"],
                     chain: list[tuple[int, float, int, float]] | None = None) -> list[tuple[float, float]]:
    """(x, y) of each leg's EN gate contact: the only contact of that leg's enable gates
    (the planted fault of tests/test_driver.py removes one)."""
    s = SliceCell("probe", canvas or slice_canvas())
    g = drv_plan(s, legs=legs, fingers=fingers, hn=hn, hp=hp, chain=chain or DRIVER["chain"])
    return [(leg["x"][fingers + 2], g.y["bus_a"]) for leg in g.legs]


def drv_plan(s: SliceCell, *, legs: int, fingers: int, hn: float, hp: float, chain) -> Plan:
    """y levels of the strips and buses, x grid of the pre-driver and the legs."""
    f = s.f
    g = Plan()
    y = g.y
    # lowest poly bus: its pad clears the substrate tie's Metal1, and the Metal2 riser ending
    # on it clears the tie's Metal2 bar (which reaches half a strap up)
    bar_top = s.canvas.supply_width / 2
    y["bus_a"] = snap(max(f.sub_tie[1] + R["M1.b"] + PADH,
                          bar_top + R["M2.b"] + R["V1.a"] / 2 + R["M2.c1"]))
    hpre_n = max(c[1] for c in chain)
    hpre_p = max(c[3] for c in chain)
    y["a0"] = snap(y["bus_a"] + max(bus_offset(hn), bus_offset(hpre_n)))
    y["b0"] = snap(y["a0"] + hn + GAP)
    y["bus_b"] = snap(y["b0"] + hn + bus_offset(hn))
    # top: the C bus sits a gate end cap and a poly space above C (the inverter PMOS gate's
    # end cap passes under it), its pad clears the NWell tie's Metal1
    y["c1"] = snap(f.nwell_tie[0] - R["M1.b"] - PADH - (R["Gat.c"] + R["Gat.b"] + PP))
    y["bus_c"] = snap(y["c1"] + R["Gat.c"] + R["Gat.b"] + PP)
    y["c0"] = snap(y["c1"] - hp)
    y["d0"] = snap(y["c0"] - GAP - hp)
    y["bus_d"] = snap(y["d0"] - bus_offset(hp))
    y["pad"] = snap((y["bus_b"] + y["bus_d"]) / 2)
    y["strap_ab"] = snap(y["a0"] + hn + GAP / 2)
    y["strap_cd"] = snap(y["c0"] - GAP / 2)
    y["pre_n1"] = snap(y["a0"] + hpre_n)
    y["pre_p0"] = snap(y["c1"] - hpre_p)
    if y["pre_n1"] > y["bus_b"] - DN_BUS / 2 - M2LAND - R["M2.b"] or y["pre_p0"] < y["bus_d"] + DN_BUS / 2 + M2LAND:
        raise ValueError(f"{s.name}: pre-driver fingers ({hpre_n:.2f} / {hpre_p:.2f} um) reach the DN buses")
    if y["bus_b"] + DN_BUS / 2 + R["M3.e"] > y["pad"] - PAD_BUS / 2:
        raise ValueError(f"{s.name}: no room for the PAD bus between the DN buses")
    g.nwell_bottom = snap(min(y["d0"], y["pre_p0"]) - R["NW.c"])
    # x: first pre-driver input riser clear of the VSS spine
    x = snap(f.vss_spine[1] + R["M2.e"] + VW / 2)         # the spine is a wide line (M2.e)
    for nn, wn, nps, wp in chain:
        nmax = max(nn, nps)
        xs = [snap(x + i * P) for i in range(nmax + 2)]      # xs[0] = input riser, xs[1..] columns
        g.pre.append(dict(x=xs, nn=nn, np=nps, wn=wn, wp=wp))
        x = snap(xs[-1] + P)
    x = snap(x + P)
    lp = (fingers + 4) * P
    for k in range(legs):
        x0 = snap(x + k * lp)
        g.legs.append(dict(x=[snap(x0 + i * P) for i in range(fingers + 3)]))
    x_end = snap(g.legs[-1]["x"][-1] + VW / 2 + R["M2.e"])     # the PAD riser is a wide line
    g.pad_x = (x_end, snap(x_end + PAD_RISER))
    if g.pad_x[1] > f.vdd_spine[0] - R["M2.e"]:
        raise ValueError(f"{s.name}: {legs} legs of {fingers} fingers and the pre-driver do not fit "
                         f"in the slice width {f.width} um")
    return g


def drv_place(s: SliceCell, g: Plan, *, fingers: int, hn: float, hp: float, chain) -> None:
    """The strips with their poly buses and gate contacts."""
    y = g.y
    for inv in g.pre:
        xs = inv["x"]
        inv["n"] = n = strip(s, xs[1], inv["nn"], y["a0"], snap(inv["wn"]))
        inv["p"] = p = strip(s, xs[1], inv["np"], snap(y["c1"] - inv["wp"]), snap(inv["wp"]))
        poly_bus(s, xs[0], n.gates[-1], y["bus_a"], n.gates, n.y0 - R["Gat.c"])
        gate_contact(s, xs[0], y["bus_a"])
        poly_bus(s, xs[0], p.gates[-1], y["bus_c"], p.gates, p.y1 + R["Gat.c"])
        gate_contact(s, xs[0], y["bus_c"])
    for leg in g.legs:
        xs = leg["x"]
        M = fingers
        leg["A"] = a = strip(s, xs[0], M + 1, y["a0"], hn)            # MNE + the inverter NMOS
        leg["B"] = b = strip(s, xs[0], M, y["b0"], hn)                # MND
        leg["D"] = d = strip(s, xs[0], M, y["d0"], hp)                # MPD
        leg["C"] = c = strip(s, xs[0], M + 1, y["c0"], hp)            # MPE + the inverter PMOS
        # EN: every gate of A (the inverter NMOS too), one contact right of the ENB column
        poly_bus(s, a.gates[0], xs[M + 2], y["bus_a"], a.gates, a.y0 - R["Gat.c"])
        gate_contact(s, xs[M + 2], y["bus_a"])
        # DN: B's bus above B, D's below D, a contact on every second odd column
        poly_bus(s, b.gates[0], b.gates[-1], y["bus_b"], b.gates, b.y1 + R["Gat.c"])
        poly_bus(s, d.gates[0], d.gates[-1], y["bus_d"], d.gates, d.y0 - R["Gat.c"])
        leg["dn"] = [xs[i] for i in range(1, M, 4)]
        for x in leg["dn"]:
            gate_contact(s, x, y["bus_b"])
            gate_contact(s, x, y["bus_d"])
        # ENB: C's fingers but the last on a bus above C; its contact above the ENB column
        poly_bus(s, c.gates[0], xs[M + 1], y["bus_c"], c.gates[:M], c.y1 + R["Gat.c"])
        gate_contact(s, xs[M + 1], y["bus_c"])
        # the inverter PMOS gate (EN) hangs into the C-D gap, contacted there
        gi = c.gates[M]
        s.rect("GatPoly", gi - R["Gat.a"] / 2, y["strap_cd"], gi + R["Gat.a"] / 2, c.y0)
        gate_contact(s, gi, y["strap_cd"])
    # PMOS implant: every PMOS strip (gate enclosure below, up to the NWell tie)
    f = s.f
    x0 = snap(g.pre[0]["x"][1] - END - R["pSD.c"])
    x1 = snap(g.legs[-1]["x"][fingers + 1] + END + R["pSD.c"])
    s.rect("pSD", x0, snap(min(y["d0"], y["pre_p0"]) - R["pSD.i"]), x1, snap(f.nwell_tie[0] - R["pSD.d1"]))


def _col(s: SliceCell, x: float, y0: float, y1: float) -> None:
    s.rect("Metal1", x - M1W / 2, min(y0, y1), x + M1W / 2, max(y0, y1))


def drv_route(s: SliceCell, g: Plan) -> None:
    """Rails, straps, risers and buses (see the module docstring)."""
    f, y = s.f, g.y
    vss_bar = f.sub_tie[0]
    vdd_bar = f.nwell_tie[1]
    half = M1W / 2
    # pre-driver: rails, output columns from NMOS to PMOS, input risers, output straps
    for i, inv in enumerate(g.pre):
        xs, n, p = inv["x"], inv["n"], inv["p"]
        for j, x in enumerate(n.xs):
            if j % 2 == 0:
                _col(s, x, vss_bar, n.m1[1])
        for j, x in enumerate(p.xs):
            if j % 2 == 0:
                _col(s, x, p.m1[0], vdd_bar)
        # output columns (odd): NMOS contacts up to PMOS contacts; a column only one strip has
        # reaches past both DN bus levels
        outs = []
        for j in range(1, max(inv["nn"], inv["np"]) + 1, 2):
            x = xs[1 + j]
            lo = n.m1[0] if j <= inv["nn"] else snap(y["bus_b"] - M2LAND)
            hi = p.m1[1] if j <= inv["np"] else snap(y["bus_d"] + M2LAND)
            _col(s, x, lo, hi)
            outs.append(x)
        # input riser on xs[0] from the NMOS bus contact to the PMOS bus contact
        via1(s, xs[0], y["bus_a"])
        via1(s, xs[0], y["bus_c"])
        riser(s, xs[0], y["bus_a"], y["bus_c"])
        ym = y["pad"]
        if i + 1 < len(g.pre):
            nxt = g.pre[i + 1]["x"][0]
            e = snap(R["V1.a"] / 2 + R["V1.c1"])
            s.rect("Metal1", outs[0] - half, ym - half, nxt + e, ym + half)
            via1(s, nxt, ym)
        else:
            inv["dn"] = outs
            for x in outs:
                stack12(s, x, y["bus_b"])
                stack12(s, x, y["bus_d"])
    # DN buses (Metal3) from the last inverter's first output column to the last leg's DN contacts
    last = g.pre[-1]["dn"]
    xa = snap(last[0] - VW / 2)
    xb = snap(g.legs[-1]["dn"][-1] + VW / 2)
    for yb in (y["bus_b"], y["bus_d"]):
        s.rect("Metal3", xa, yb - DN_BUS / 2, xb, yb + DN_BUS / 2)
    # legs
    for leg in g.legs:
        xs, a, b, c, d = leg["x"], leg["A"], leg["B"], leg["C"], leg["D"]
        M = len(b.xs) - 1
        for j in range(0, M + 1, 2):
            _col(s, xs[j], vss_bar, a.m1[1])                  # MNE sources (and the inverter's) to VSS
            _col(s, xs[j], c.m1[0], vdd_bar)                  # MPE sources to VDD
            _col(s, xs[j], b.m1[0], d.m1[1])                  # PAD: B's drains up to D's
            stack12(s, xs[j], y["pad"])
        for j in range(1, M, 2):
            _col(s, xs[j], a.m1[0], b.m1[1])                  # x_k: A and B odd columns
            _col(s, xs[j], d.m1[0], c.m1[1])                  # y_k: D and C odd columns
        # straps joining the odd columns (x_k below, y_k above)
        for ys in (y["strap_ab"], y["strap_cd"]):
            s.rect("Metal1", xs[1] - half, ys - half, xs[M - 1] + half, ys + half)
        for x in leg["dn"]:
            stack12(s, x, y["bus_b"])
            stack12(s, x, y["bus_d"])
        # ENB: the inverter drains (A and C column M+1) by a riser; C's column up to its bus pad
        xe = xs[M + 1]
        _col(s, xe, c.m1[0], y["bus_c"])
        via1(s, xe, snap((a.y0 + a.y1) / 2))
        via1(s, xe, snap((c.y0 + c.y1) / 2))
        riser(s, xe, snap((a.y0 + a.y1) / 2), snap((c.y0 + c.y1) / 2))
        # EN: riser from A's bus contact to the top; the inverter PMOS gate taps it in the C-D gap
        xn = xs[M + 2]
        via1(s, xn, y["bus_a"])
        e = snap(R["V1.a"] / 2 + R["V1.c1"])
        s.rect("Metal1", c.gates[M] - half, y["strap_cd"] - half, xn + e, y["strap_cd"] + half)
        via1(s, xn, y["strap_cd"])
    # PAD bus over the legs and the riser at the right
    x0 = snap(g.legs[0]["x"][0] - VW / 2)
    s.rect("Metal3", x0, y["pad"] - PAD_BUS / 2, g.pad_x[1], y["pad"] + PAD_BUS / 2)
    box = (g.pad_x[0], y["pad"] - PAD_BUS / 2, g.pad_x[1], y["pad"] + PAD_BUS / 2)
    s.via_array("Metal2", box, inner=True)


def drv_add_pins(s: SliceCell, g: Plan) -> list[tuple[float, float]]:
    """DIN, EN0.., PAD on Metal2 up to the core-facing edge; returns their x ranges (the tie
    bar under the VDD strap keeps out of them)."""
    f, y, c = s.f, g.y, s.canvas
    top = snap(f.height - f.inset)
    pin_y0 = snap(y["bus_c"] + PADH + R["M2.b"])      # pin shapes: the risers above the last via
    ranges = []
    # the other pre-driver input risers end just under the tie bar: it keeps out of them too
    for inv in g.pre[1:]:
        x = inv["x"][0]
        ranges.append((snap(x - VW / 2), snap(x + VW / 2)))
    xd = g.pre[0]["x"][0]
    riser(s, xd, y["bus_c"], top)
    s.label("DIN", c.pin_layer, (xd - VW / 2, pin_y0, xd + VW / 2, top), "INPUT")
    ranges.append((snap(xd - VW / 2), snap(xd + VW / 2)))
    for k, leg in enumerate(g.legs):
        xn = leg["x"][-1]
        riser(s, xn, y["bus_a"], top)
        s.label(f"EN{k}", c.pin_layer, (xn - VW / 2, pin_y0, xn + VW / 2, top), "INPUT")
        ranges.append((snap(xn - VW / 2), snap(xn + VW / 2)))
    x0, x1 = g.pad_x
    s.rect("Metal2", x0, y["pad"] - PAD_BUS / 2, x1, top)
    s.label("PAD", c.pin_layer, (x0, pin_y0, x1, top), "OUTPUT")
    ranges.append((x0, x1))
    return ranges
