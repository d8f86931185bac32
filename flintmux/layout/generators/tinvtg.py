"""Tri-state inverter with gated output gates and an unstacked output pair (A, TE_B -> Y).

Why this topology (issue 13, bench/tristate_sizing.py): a stacked tri-state output needs
two series devices per rail, twice the width for one drive, and in high impedance Y sees
the stack. tbuf_16's NAND/NOR pre-drivers avoid the stack for a buffer, but for an
inverter they would need A's complement (an extra stage). Here A reaches the output
gates through transmission gates that the enable opens, and the gates are parked off
while disabled::

    PG = A while TE = 1 (TG: NMOS gate TE, PMOS gate TE_B), else pulled to VDD (PMOS, gate TE)
    NG = A while TE = 1 (TG), else pulled to VSS (NMOS, gate TE_B)
    Y: output PMOS on PG, output NMOS on NG, one device per rail: Y = !A, or Z

So A -> Y is one inversion; Y carries only the output drains (the Z check sees the same
small capacitance as tbuf_16). Why not PDKMaster/c4m-flexcell: its canvas cannot reach the
3.78 um row (tinv.py).

Three diffusions (b = an Activ break), both strips at the same column x::

    c0 g TB c1 g TB c2 | b | c3 g TE c4 g S c5 g S c6 g TB c7 | b | c8 g O c9 g O c10 ...
    N: VSS   TE   VSS |   | A     PG    A     NG    VSS |   | VSS  Y   VSS
    P: VDD   TE   VDD |   | VDD   PG    A     NG    A   |   | VDD  Y   VDD
       TE_B -> TE         \\---- gated output gates ---/       output, `fingers` gates

S: split gates, the NMOS half on TE (a poly bar over the NMOS strip joining it to the TE
gate), the PMOS half on TE_B (a bar under the PMOS strip joining it to the TB gate). The
outer TG-block gates add a second NMOS to PG's gate (with the pull-up PMOS on TE) and a
second PMOS to NG's (with the pull-down NMOS on TE_B): the edges that turn the output on
(PG falling, NG rising) go through two fingers. Output gates split as in tbufnn.py (NG
bar over the NMOS strip, PG bar under the PMOS strip).

Gate contacts are pads abutting a gate over a column with no Metal1 between the strips:
TE_B left of the inverter (the TE_B pin), TE left of the TE gate (Metal1 from the inverter
drain c1), TE_B right of the TB gate, NG left of the first output gate, PG right of the
last. A joins c3 (NMOS), c5 (both) and c7 (PMOS) by Metal1 buses on the strips' rail
sides; c5's Metal1 is the A pin. Three Metal2 tracks (tbufnn's plan): T1 TE_B, T2 NG, T3 PG.
Widths and positions come from the template row and RULES (tristate.sect_plan).
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, POLY_PAD, RowCell
from flintmux.layout.generators.tristate import L_G, PAD_OFF, TIGHT, sect_plan
from flintmux.layout.tech import GRID, RULES as R, snap
from flintmux.layout.template import row as _row

# Contact column roles: (NMOS part, PMOS part), parts as tristate.sect_plan ('bot' = rail
# side, 'top' = middle side, 'full'); and whether Metal1 runs between the strips.
_ROLES = {
    "rail_on": ("bot", "bot", False),     # a pad and a pin bar between the strips
    "rail_n": ("bot", "full", False),     # a pad or the TE wire over the NMOS side
    "rail_o": ("full", "bot", False),     # output rail: the Y bus runs on the PMOS middle side
    "te": ("full", "full", True),         # enable inverter drain
    "aV": ("bot", "full", False),         # A (NMOS, bus) / VDD
    "pg": ("top", "top", True),
    "a": ("bot", "bot", True),            # A in both strips: the A pin
    "ng": ("top", "top", True),
    "vA": ("bot", "bot", False),          # VSS / A (PMOS, bus)
    "Y": ("full", "top", True),
}


def columns(fingers: int) -> list[tuple[str, str]]:
    """The column sequence: ('c', role), ('g', gate kind), ('b', '') an Activ break."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers={fingers}: need an even number >= 2 (rail columns at both "
                         "output ends; the PG pad sits beside the last output gate)")
    seq = [("c", "rail_on"), ("g", "TBs"), ("c", "te"), ("g", "TBs"), ("c", "rail_n"), ("b", ""),
           ("c", "aV"), ("g", "TE"), ("c", "pg"), ("g", "S"), ("c", "a"), ("g", "S"), ("c", "ng"),
           ("g", "TB"), ("c", "vA"), ("b", ""), ("c", "rail_n")]
    for k in range(fingers):
        seq += [("g", "O"), ("c", "Y" if k % 2 == 0 else "rail_o")]
    return seq


def tinvtg(*, name: str, fingers: int, wn: float, wp: float) -> RowCell:
    """Tri-state inverter, Y = !A while TE_B = 0, high impedance while TE_B = 1.

    fingers: output NMOS/PMOS fingers (even, >= 2); wn/wp: every NMOS/PMOS width. The
    enable inverter has two fingers, the gating block one device per gate.
    """
    y = sect_plan(wn, wp)
    full = columns(fingers)
    brk = snap(2 * END_EXT + R["Act.b"])           # Activ break: both end extensions + Act.b
    seq, xs, x, starts = [], [], 0.0, [0]
    for j, item in enumerate(full):
        if item[0] == "b":
            starts.append(len(seq))
            continue
        if seq:
            x += brk if full[j - 1][0] == "b" else TIGHT
        seq.append(item)
        xs.append(snap(x))
    r = _row()
    left, right = xs[0] - END_EXT, xs[-1] + END_EXT
    span = right - left
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    x0 = snap((c.width - span) / 2 - left)
    cols = [(k, role, snap(x0 + xx)) for (k, role), xx in zip(seq, xs)]
    islands = [(cols[a][2], cols[b - 1][2]) for a, b in zip(starts, starts[1:] + [len(cols)])]
    c.frame()
    pads = place(c, cols, y, islands)
    route(c, cols, y, pads)
    return c


def _gates(cols, kind):
    return [x for k, role, x in cols if k == "g" and role == kind]


def _cols(cols, role):
    return [x for k, r_, x in cols if k == "c" and r_ == role]


def place(c: RowCell, cols, y, islands) -> dict[str, list[tuple[float, float]]]:
    """Diffusion, gates, poly bars and gate contacts; returns the pads by net."""
    for xa, xb in islands:
        c.rect("Activ", xa - END_EXT, y["n0"], xb + END_EXT, y["n1"])
        c.rect("Activ", xa - END_EXT, y["p0"], xb + END_EXT, y["p1"])
    c.pmos_implant(y["p0"])
    h, ext = L_G / 2, R["Gat.c"]
    bot, top = y["n0"] - ext, y["p1"] + ext
    strap = (snap(y["p1"] + R["Gat.d"]), snap(y["p1"] + R["Gat.d"] + L_G))
    for k, role, x in cols:
        if k != "g":
            continue
        if role in ("O", "S"):                      # split: NMOS half, PMOS half
            c.rect("GatPoly", x - h, bot, x + h, y["te_bar"][1])
            c.rect("GatPoly", x - h, y["tb_bar"][0], x + h, top)
        else:
            c.rect("GatPoly", x - h, bot, x + h, strap[1] if role == "TBs" else top)
    tbs, og = _gates(cols, "TBs"), _gates(cols, "O")
    te, s, tb = _gates(cols, "TE")[0], _gates(cols, "S"), _gates(cols, "TB")[0]
    c.rect("GatPoly", tbs[0] - h, strap[0], tbs[-1] + h, strap[1])     # inverter gates joined above
    c.rect("GatPoly", te - h, y["te_bar"][0], s[-1] + h, y["te_bar"][1])   # TE: TE gate + S NMOS halves
    c.rect("GatPoly", s[0] - h, y["tb_bar"][0], tb + h, y["tb_bar"][1])    # TE_B: S PMOS halves + TB gate
    c.rect("GatPoly", og[0] - h, y["te_bar"][0], og[-1] + h, y["te_bar"][1])   # NG bar
    c.rect("GatPoly", og[0] - h, y["tb_bar"][0], og[-1] + h, y["tb_bar"][1])   # PG bar
    pads: dict[str, list[tuple[float, float]]] = {}

    def pad(net, xc, yc):
        c.poly_contact(snap(xc), yc)
        pads.setdefault(net, []).append((snap(xc), yc))

    pad("TE_B", tbs[0] - PAD_OFF, y["yte"])         # inverter gates: the TE_B pin
    pad("TE", te - PAD_OFF, y["yte"])                # TE gate and bar
    pad("TE_B", tb + PAD_OFF, y["yt"])               # TB gate and bar
    pad("NG", og[0] - PAD_OFF, y["yte"])             # NG bar, left end
    pad("PG", og[-1] + PAD_OFF, y["yt"])             # PG bar, right end
    return pads


def route(c: RowCell, cols, y, pads) -> None:
    r = c.rowt
    m, e, hp = R["M1.a"] / 2, R["M1.c1"], r.pin_width / 2
    vh = R["V1.a"] / 2 + R["V1.c1"]                 # Via1 half height with its Metal1 endcap
    ext: dict[float, dict[str, tuple[float, float]]] = {}
    for k, role, x in cols:
        if k != "c":
            continue
        npart, ppart, through = _ROLES[role]
        ext[x] = {"n": c.cont_column(x, *y["nparts"][npart]), "p": c.cont_column(x, *y["pparts"][ppart])}
        n, p = ext[x]["n"], ext[x]["p"]
        if role.startswith("rail"):                 # rail columns: contacts to their rails
            c.rect("Metal1", x - m, 0, x + m, n[1] + e)
            c.rect("Metal1", x - m, p[0] - e, x + m, r.height)
        elif through:
            c.rect("Metal1", x - m, n[0] - e, x + m, p[1] + e)
        elif role == "aV":                          # NMOS: A bus; PMOS: VDD
            c.rect("Metal1", x - m, n[0] - e, x + m, n[1] + e)
            c.rect("Metal1", x - m, p[0] - e, x + m, r.height)
        elif role == "vA":                          # NMOS: VSS; PMOS: A bus
            c.rect("Metal1", x - m, 0, x + m, n[1] + e)
            c.rect("Metal1", x - m, p[0] - e, x + m, p[1] + e)
    # A: NMOS rail-side bus aV..a, PMOS rail-side bus a..vA, the a column at pin width
    xa, xav, xva = _cols(cols, "a")[0], _cols(cols, "aV")[0], _cols(cols, "vA")[0]
    nb = ext[xav]["n"]
    c.rect("Metal1", xav - m, nb[0] - e, xa + m, nb[1] + e)
    pb = ext[xva]["p"]
    c.rect("Metal1", xa - m, pb[0] - e, xva + m, pb[1] + e)
    a_pin = (xa - hp, ext[xa]["n"][0] - e, xa + hp, ext[xa]["p"][1] + e)
    c.rect("Metal1", *a_pin)
    # Y bus along the PMOS middle side: the Y pin
    ys = _cols(cols, "Y")
    yb = ext[ys[0]]["p"]
    y_pin = (ys[0] - m, yb[0] - e, ys[-1] + m, yb[1] + e)
    if len(ys) == 1:                                # one Y column: the column, at pin width
        y_pin = (ys[0] - hp, ext[ys[0]]["n"][0] - e, ys[0] + hp, yb[1] + e)
    c.rect("Metal1", *y_pin)

    # Metal2 tracks as tbufnn.route: T1 just clears the rail-side NMOS contacts' Metal1
    pitch = snap(max(R["M2.a"] + R["M2.b"], R["V1.a"] + R["V1.b"]))
    n_bot = max(ext[x]["n"][1] for k, role, x in cols if k == "c" and _ROLES[role][0] == "bot")
    t1 = snap(n_bot + e + R["M1.b"] + vh)
    t2, t3 = snap(t1 + pitch), snap(t1 + 2 * pitch)
    p_bot = min(ext[x]["p"][0] for k, role, x in cols if k == "c" and _ROLES[role][1] == "bot")
    top_ok = snap(p_bot - e - R["M1.b"])            # below the rail-side PMOS Metal1
    if t3 + vh > top_ok + 1e-9:
        raise ValueError(f"wn={y['n1'] - y['n0']:.2f}/wp={y['p1'] - y['p0']:.2f} um leave no room for "
                         "three Metal2 tracks between the rail-side contacts")
    vias: dict[str, list[float]] = {}
    c.vias = {}

    def bar(xc, y0, y1):
        c.rect("Metal1", xc - hp, min(y0, y1), xc + hp, max(y0, y1))

    def via(net, xc, t, lo=None, hi=None):
        """Via1 at (xc, t) on a Metal1 bar reaching from lo..hi (default: the via), grown
        upwards to the Metal1 minimum area if shorter."""
        y0 = min(t - vh, lo if lo is not None else t)
        y1 = max(t + vh, hi if hi is not None else t)
        h_min = math.ceil(R["M1.d"] / r.pin_width / GRID - 1e-9) * GRID
        bar(xc, y0, max(y1, snap(y0 + h_min)))
        v = R["V1.a"] / 2
        c.rect("Via1", xc - v, t - v, xc + v, t + v)
        vias.setdefault(net, []).append(xc)
        c.vias.setdefault(net, []).append((snap(xc), t))      # damage tests cut these

    tracks = (("TE_B", t1), ("NG", t2), ("PG", t3))
    for net, t in tracks:                           # pads: bars from the landing to the track
        for xc, yc in pads[net]:
            via(net, xc, t, min(yc - hp, t1 - vh) if t == t2 else yc - hp, yc + hp)
    via("NG", _cols(cols, "ng")[0], t2)
    via("PG", _cols(cols, "pg")[0], t3)
    m2 = R["M2.a"] / 2
    for net, t in tracks:
        xv = vias[net]
        c.rect("Metal2", min(xv) - vh, t - m2, max(xv) + vh, t + m2)
    # TE: inverter drain to the TE pad, on Metal1 across the inverter's right gate and rail
    xte = _cols(cols, "te")[0]
    (xp, yp), = pads["TE"]
    c.rect("Metal1", xte - m, yp - hp, xp + hp, yp + hp)
    # TE_B pin: the inverter pad's bar, from T1 up to the rail-side PMOS contacts' clearance
    xb = pads["TE_B"][0][0]
    tb_pin = (xb - hp, snap(t1 - vh), xb + hp, top_ok)
    c.rect("Metal1", *tb_pin)
    c.label("A", "Metal1", a_pin)
    c.label("TE_B", "Metal1", tb_pin)
    c.label("Y", "Metal1", y_pin, "OUTPUT")
