"""Tri-state buffer with NAND/NOR pre-drivers and an unstacked output pair (A, TE_B -> Y).

Why this topology (issue 13, bench/tristate_sizing.py): a stacked tri-state output needs
two series devices per rail, so twice the width for one drive, and in high impedance Y
sees the stack. Here the output pair is one NMOS and one PMOS per finger, gated by

    PG = NAND(A, TE)   -> output PMOS gates   (TE_B = 1: PG = 1, PMOS off)
    NG = NOR(A, TE_B)  -> output NMOS gates   (TE_B = 1: NG = 0, NMOS off)

so Y = A while TE_B = 0 and Y floats while TE_B = 1, and Y carries only the output
drains. Why not PDKMaster/c4m-flexcell: its canvas cannot reach the 3.78 um row (tinv.py).

One diffusion, both strips at the same column x (c contact column, g gate)::

    c2 g TE c3 g A c4 g A c5 g TE c6 g TB cT g TB c7 g TB c8 g A c9 g A c10 g TB c11 | g O c12 g O ...
    N: VSS   x1a   PG    x1b   VSS    TE    VSS   NG    VSS   NG    VSS  | Y, VSS alternately
    P: VDD   PG    VDD   PG    VDD    TE    VDD   x2a   NG    x2b   VDD  | Y, VDD alternately
       \\---- NAND(A,TE) ----/  \\ TE_B->TE /  \\---- NOR(A,TE_B) ----/     output, `fingers` gates

Output gates are split: the NMOS half on NG (a poly bar over the NMOS strip), the PMOS
half on PG (a bar under the PMOS strip), as tristate.py splits its enable gates.

Every gate contact sits between the strips on a column that carries no Metal1 there
(a rail column, or the NAND/NOR output column whose contact is on its rail side): a pad
abutting one gate, or a poly bridge over the column joining its two gates. Three
horizontal Metal2 tracks join what Metal1 cannot (each track lowest first):
  T1: TE (NAND TE gates, left) and TE_B (the inverter / NOR pair, right)
  T2: A (NAND and NOR data gates) and NG (NOR output to the output NMOS gates)
  T3: PG (NAND output to the output PMOS gates)
Metal1 alone joins: PG's drains (a bus over the NMOS strip's rail side), NG's drains (a
bus over the PMOS strip's rail side), TE (inverter drain to the right NAND TE pad), Y
(a bus along the PMOS strip's middle side, as in tristate.py). Widths and positions come
from the template row and RULES (tristate.sect_plan gives the vertical plan).

pre_fingers=1 (the x4, issue 13): one finger per pre-driver device, so the NAND and the NOR
each end on a non-rail column (pgN, ngP) and only the enable inverter keeps two fingers
(rail columns at both ends, joining NAND and NOR on one diffusion); the output sits on its
own diffusion after an Activ break (b)::

    c0 g A c1 g TE c2 g TB c3 g TB c4 g TB c5 g A c6 | b | c7 g O c8 g O c9 ...
    N: PG   x1   VSS   TE   VSS   NG   VSS |   | VSS   Y   VSS
    P: VDD  PG   VDD   TE   VDD   x2   NG  |   | VDD   Y   VDD
       \\NAND(A,TE)/ \\TE_B->TE/ \\NOR(TE_B,A)/       output, `fingers` gates

Gate contacts: a pad beside each A gate (over c0 and c6), the TE pad over c2 (Metal1 to
the inverter drain c3, as above), one poly bridge over c4 joining the inverter and the NOR
TE_B gates (the TE_B pin), the NG pad over c7 and the PG pad after the last output gate.
Metal2 then carries only A (T1, NAND pad to the NOR pad = the A pin), NG (T2) and PG (T3).
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, POLY_PAD, RowCell
from flintmux.layout.generators.tristate import L_G, PAD_OFF, TIGHT, sect_plan
from flintmux.layout.tech import GRID, RULES as R, snap
from flintmux.layout.template import row as _row

# a gate, then a pad abutting it, then the next gate: pad + Gat.b clear of that gate
PAD_GAP = snap(PAD_OFF + POLY_PAD / 2 + R["Gat.b"] + L_G / 2 - TIGHT)

# Contact column roles: (NMOS part, PMOS part); None = no contact in that strip.
# Parts as tristate.sect_plan: 'bot' = rail side, 'top' = middle side, 'full'.
_ROLES = {
    "rail": ("full", "full"),
    "rail_n": ("bot", "full"),       # a pad or bar above the NMOS contacts
    "rail_o": ("full", "bot"),       # output rail: the Y bus runs on the PMOS middle side
    "rail_on": ("bot", "bot"),       # output rail under a pad
    "pgP": (None, "full"),           # NAND PMOS drain (PG); NMOS stack node x1 uncontacted
    "pgN": ("bot", "bot"),           # NAND NMOS drain (PG) / PMOS source (VDD)
    "te": ("full", "full"),          # enable inverter drain
    "ngN": ("full", None),           # NOR NMOS drain (NG); PMOS stack node x2 uncontacted
    "ngP": ("bot", "bot"),           # NOR NMOS source (VSS) / PMOS drain (NG)
    "Y": ("full", "top"),
}


def columns(fingers: int) -> list[tuple[str, str]]:
    """The column sequence: ('c', role) and ('g', gate kind), left to right."""
    if fingers < 4 or fingers % 2:
        raise ValueError(f"fingers={fingers}: need an even number >= 4 (rail columns at both "
                         "output ends, and an inner rail column for the NG contact)")
    seq = [("c", "rail_n"), ("g", "TE"), ("c", "pgP"), ("g", "A"), ("c", "pgN"), ("g", "A"),
           ("c", "pgP"), ("g", "TE"), ("c", "rail_n"), ("g", "TBs"), ("c", "te"), ("g", "TBs"),
           ("c", "rail_on"), ("g", "TB"), ("c", "ngN"), ("g", "A"), ("c", "ngP"), ("g", "A"),
           ("c", "ngN"), ("g", "TB"), ("c", "rail_on")]
    for k in range(fingers):
        last = k == fingers - 1
        seq += [("g", "O"), ("c", "Y" if k % 2 == 0 else ("rail_o" if k != 1 else "rail_on"))]
        if last:
            seq[-1] = ("c", "rail_o")
    return seq


def columns1(fingers: int) -> list[tuple[str, str]]:
    """pre_fingers=1: NAND, inverter, NOR on one diffusion; ('b', '') an Activ break; output."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers={fingers}: need an even number >= 2 (rail columns at both "
                         "output ends; the PG pad sits beside the last output gate)")
    seq = [("c", "pgN"), ("g", "A"), ("c", "pgP"), ("g", "TE"), ("c", "rail_n"), ("g", "TBs"),
           ("c", "te"), ("g", "TBs"), ("c", "rail_on"), ("g", "TB"), ("c", "ngN"), ("g", "A"),
           ("c", "ngP"), ("b", ""), ("c", "rail_n")]
    for k in range(fingers):
        seq += [("g", "O"), ("c", "Y" if k % 2 == 0 else "rail_o")]
    return seq


def _gap(seq, j: int) -> float:
    """Centre distance between column j-1 and j."""
    a, b = seq[j - 1], seq[j]
    # the right NAND TE pad (on the rail after the TE gate) and the NOR's right TE_B pad
    # (on the rail before the first output gate) abut the gate on their left
    if b[1] == "TBs" and seq[j - 2][1] == "TE":
        return PAD_GAP
    if b[1] == "O" and seq[j - 2][1] == "TB":
        return PAD_GAP
    return TIGHT


def tbufnn(*, name: str, fingers: int, wn: float, wp: float, pre_fingers: int = 2,
           wn_pre: float | None = None) -> RowCell:
    """Tri-state buffer, Y = A while TE_B = 0, high impedance while TE_B = 1.

    fingers: output NMOS/PMOS fingers (even; >= 4 with pre_fingers=2, >= 2 with 1);
    wn/wp: every NMOS/PMOS width; pre_fingers: fingers per NAND/NOR device (2, or 1 for
    the small drives). The enable inverter has two fingers. wn_pre (pre_fingers=1 only):
    the NMOS width of the pre-driver diffusion (NAND, inverter, NOR), narrower than wn to
    slow the NAND's pull-down of PG (the Y rise) to the NOR's series PMOS pull-up of NG
    (the Y fall): the rise/fall balance a clock buffer needs.
    """
    if pre_fingers not in (1, 2):
        raise ValueError(f"pre_fingers={pre_fingers}: choose 1 or 2")
    y = sect_plan(wn, wp)
    if wn_pre is not None:
        if pre_fingers != 1:
            raise ValueError("wn_pre: only the one-finger pre-drivers (pre_fingers=1) have their own diffusion")
        # the pre-driver NMOS columns keep the wide plan's rail-side contacts ('bot': the Metal2
        # tracks sit just above them) or fill the narrow strip ('full'); none uses the middle side
        n1p = snap(y["n0"] + wn_pre)
        top = snap(n1p - R["Cnt.c"])
        if not (y["nparts"]["bot"][1] <= top + 1e-9 and wn_pre <= wn + 1e-9):
            raise ValueError(f"wn_pre={wn_pre} um: need the rail-side contact part "
                             f"(to {y['nparts']['bot'][1]} um) inside the strip and wn_pre <= wn={wn}")
        y["pre"] = dict(n1=n1p, nparts=dict(bot=y["nparts"]["bot"], full=(y["nparts"]["full"][0], top)))
    full = columns(fingers) if pre_fingers == 2 else columns1(fingers)
    brk = snap(2 * END_EXT + R["Act.b"])           # Activ break: both end extensions + Act.b
    seq, xs, x, starts = [], [], 0.0, [0]
    for j, item in enumerate(full):
        if item[0] == "b":
            starts.append(len(seq))
            continue
        if seq:
            x += brk if full[j - 1][0] == "b" else _gap(full, j)
        seq.append(item)
        xs.append(snap(x))
    r = _row()
    x_pg = snap(xs[-2] + PAD_OFF)                   # PG pad abutting the last output gate
    left = xs[0] - END_EXT
    right = max(xs[-1] + END_EXT, x_pg + max(POLY_PAD, r.pin_width) / 2)
    span = right - left
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    x0 = snap((c.width - span) / 2 - left)
    cols = [(k, role, snap(x0 + xx)) for (k, role), xx in zip(seq, xs)]
    islands = [(cols[a][2], cols[b - 1][2]) for a, b in zip(starts, starts[1:] + [len(cols)])]
    if "pre" in y:
        y["pre"]["x"] = islands[0]                 # the pre-driver diffusion (columns1: the first)
    c.frame()
    pads = place(c, cols, y, islands, pre_fingers)
    route(c, cols, y, pads, pre_fingers)
    return c


def _at(cols, j):
    return cols[j][2]


def place(c: RowCell, cols, y, islands, pre_fingers: int = 2) -> dict[str, list[tuple[float, float]]]:
    """Diffusion, gates, poly bars and gate contacts; returns the pads by net."""
    for xa, xb in islands:
        n1 = y["pre"]["n1"] if "pre" in y and (xa, xb) == y["pre"]["x"] else y["n1"]
        c.rect("Activ", xa - END_EXT, y["n0"], xb + END_EXT, n1)
        c.rect("Activ", xa - END_EXT, y["p0"], xb + END_EXT, y["p1"])
    c.pmos_implant(y["p0"])
    h, ext = L_G / 2, R["Gat.c"]
    bot, top = y["n0"] - ext, y["p1"] + ext
    strap = (snap(y["p1"] + R["Gat.d"]), snap(y["p1"] + R["Gat.d"] + L_G))
    gates = [(role, x) for k, role, x in cols if k == "g"]
    for role, x in gates:
        if role == "O":
            c.rect("GatPoly", x - h, bot, x + h, y["te_bar"][1])
            c.rect("GatPoly", x - h, y["tb_bar"][0], x + h, top)
        else:
            c.rect("GatPoly", x - h, bot, x + h, strap[1] if role == "TBs" else top)
    tbs = [x for role, x in gates if role == "TBs"]
    c.rect("GatPoly", tbs[0] - h, strap[0], tbs[-1] + h, strap[1])     # inverter gates joined above
    og = [x for role, x in gates if role == "O"]
    c.rect("GatPoly", og[0] - h, y["te_bar"][0], og[-1] + h, y["te_bar"][1])   # NG bar
    c.rect("GatPoly", og[0] - h, y["tb_bar"][0], og[-1] + h, y["tb_bar"][1])   # PG bar
    pads: dict[str, list[tuple[float, float]]] = {}

    def pad(net, xc, yc):
        c.poly_contact(xc, yc)
        pads.setdefault(net, []).append((xc, yc))

    def bridge(net, j):
        """Poly over column j joining gates j-1 and j+1, contact on the column."""
        xl, xm, xr = _at(cols, j - 1), _at(cols, j), _at(cols, j + 1)
        c.rect("GatPoly", xl - h, y["yte"] - POLY_PAD / 2, xr + h, y["yte"] + POLY_PAD / 2)
        pad(net, xm, y["yte"])

    if pre_fingers == 1:
        _pads1(cols, y, pad, bridge)
        return pads
    roles = [role for _, role, _ in cols]
    g_te = [j for j, (k, role, _) in enumerate(cols) if k == "g" and role == "TE"]
    pad("TE", snap(_at(cols, g_te[0]) - PAD_OFF), y["yte"])            # left NAND TE gate
    pad("TE", snap(_at(cols, g_te[1]) + PAD_OFF), y["yte"])            # right NAND TE gate
    j_pgn = roles.index("pgN")
    bridge("A", j_pgn)                                                 # NAND A gates
    j_ngp = roles.index("ngP")
    bridge("A", j_ngp)                                                 # NOR A gates
    j_tb = [j for j, (k, role, _) in enumerate(cols) if k == "g" and role == "TB"]
    bridge("TE_B", j_tb[0] - 1)                                        # inverter gate + NOR left gate
    pad("TE_B", snap(_at(cols, j_tb[1]) + PAD_OFF), y["yte"])          # NOR right TE_B gate
    j_o = [j for j, (k, role, _) in enumerate(cols) if k == "g" and role == "O"]
    bridge("NG", j_o[1] + 1)                                           # NG bar, inner rail column
    pad("PG", snap(_at(cols, j_o[-1]) + PAD_OFF), y["yt"])             # PG bar, right end
    return pads


def _pads1(cols, y, pad, bridge) -> None:
    """Gate contacts of the one-finger pre-drivers (columns1): one pad per gate, abutting
    it over a column that carries no Metal1 between the strips."""
    def gates(role):
        return [j for j, (k, r_, _) in enumerate(cols) if k == "g" and r_ == role]
    g_a, g_te, g_tb, g_o = gates("A"), gates("TE"), gates("TB"), gates("O")
    pad("A", snap(_at(cols, g_a[0]) - PAD_OFF), y["yte"])              # NAND A gate, over pgN
    pad("A", snap(_at(cols, g_a[-1]) + PAD_OFF), y["yte"])             # NOR A gate, over ngP
    pad("TE", snap(_at(cols, g_te[0]) + PAD_OFF), y["yte"])            # NAND TE gate
    bridge("TE_B", g_tb[0] - 1)                                        # inverter gate + NOR TE_B gate
    pad("NG", snap(_at(cols, g_o[0]) - PAD_OFF), y["yte"])             # NG bar, left end
    pad("PG", snap(_at(cols, g_o[-1]) + PAD_OFF), y["yt"])             # PG bar, right end


def route(c: RowCell, cols, y, pads, pre_fingers: int = 2) -> None:
    r = c.rowt
    m, e, hp = R["M1.a"] / 2, R["M1.c1"], r.pin_width / 2
    vh = R["V1.a"] / 2 + R["V1.c1"]                 # Via1 half height with its Metal1 endcap
    ext: dict[float, dict[str, tuple[float, float]]] = {}
    for k, role, x in cols:
        if k != "c":
            continue
        npart, ppart = _ROLES[role]
        ext[x] = {}
        narrow = "pre" in y and y["pre"]["x"][0] <= x <= y["pre"]["x"][1]
        if npart:
            ext[x]["n"] = c.cont_column(x, *(y["pre"] if narrow else y)["nparts"][npart])
        if ppart:
            ext[x]["p"] = c.cont_column(x, *y["pparts"][ppart])
    xs_of = {}
    for k, role, x in cols:
        if k == "c":
            xs_of.setdefault(role, []).append(x)
    rails = [x for k, role, x in cols if k == "c" and role.startswith("rail")]
    for x in rails:                                 # rail columns: contacts to their rails
        c.rect("Metal1", x - m, 0, x + m, ext[x]["n"][1] + e)
        c.rect("Metal1", x - m, ext[x]["p"][0] - e, x + m, r.height)
    # PG drains: PMOS columns down to a bus on the NMOS rail side through the NMOS drain
    pgn = xs_of["pgN"][0]
    nb, nt = ext[pgn]["n"]
    pg_bus = (nb - e, nt + e)
    c.rect("Metal1", pgn - m, ext[pgn]["p"][0] - e, pgn + m, r.height)     # its PMOS side: VDD
    for x in xs_of["pgP"]:
        c.rect("Metal1", x - m, pg_bus[0], x + m, ext[x]["p"][1] + e)
    pgx = sorted(xs_of["pgP"] + xs_of["pgN"])
    c.rect("Metal1", pgx[0] - m, pg_bus[0], pgx[-1] + m, pg_bus[1])
    # NG drains: NMOS columns up to a bus on the PMOS rail side through the PMOS drain
    ngp = xs_of["ngP"][0]
    pb, pt = ext[ngp]["p"]
    ng_bus = (pb - e, pt + e)
    c.rect("Metal1", ngp - m, 0, ngp + m, ext[ngp]["n"][1] + e)            # its NMOS side: VSS
    for x in xs_of["ngN"]:
        c.rect("Metal1", x - m, ext[x]["n"][0] - e, x + m, ng_bus[1])
    ngx = sorted(xs_of["ngN"] + xs_of["ngP"])
    c.rect("Metal1", ngx[0] - m, ng_bus[0], ngx[-1] + m, ng_bus[1])
    # inverter drain and Y columns: Metal1 through the middle
    for x in xs_of["te"] + xs_of["Y"]:
        c.rect("Metal1", x - m, ext[x]["n"][0] - e, x + m, ext[x]["p"][1] + e)
    ys = xs_of["Y"]
    yb = ext[ys[0]]["p"]
    y_pin = (ys[0] - m, yb[0] - e, ys[-1] + m, yb[1] + e)                  # Y bus: the Y pin
    if len(ys) == 1:                                # one Y column: the column, at pin width
        y_pin = (ys[0] - hp, ext[ys[0]]["n"][0] - e, ys[0] + hp, yb[1] + e)
    c.rect("Metal1", *y_pin)

    # Metal2 tracks: T1 just clears the rail-side NMOS contacts' Metal1, then one pitch each
    pitch = snap(max(R["M2.a"] + R["M2.b"], R["V1.a"] + R["V1.b"]))
    n_bot = max(ext[x]["n"][1] for k, role, x in cols
                if k == "c" and _ROLES[role][0] == "bot")      # top of the drawn rail-side cuts
    t1 = snap(n_bot + e + R["M1.b"] + vh)
    t2, t3 = snap(t1 + pitch), snap(t1 + 2 * pitch)
    p_bot = min(ext[x]["p"][0] for k, role, x in cols if k == "c" and _ROLES[role][1] == "bot")
    top_ok = snap(p_bot - e - R["M1.b"])                      # below the rail-side PMOS Metal1
    if t3 + vh > top_ok + 1e-9:
        raise ValueError(f"wn={y['n1'] - y['n0']:.2f}/wp={y['p1'] - y['p0']:.2f} um leave no room for "
                         "three Metal2 tracks between the rail-side contacts")
    vias: dict[str, list[float]] = {}
    c.vias = {}

    def bar(xc, y0, y1, w=None):
        """Metal1 bar (pin width unless w) from y0 to y1 at xc."""
        hw = hp if w is None else w / 2
        c.rect("Metal1", xc - hw, min(y0, y1), xc + hw, max(y0, y1))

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

    # pads: bars from the landing to the track; the T2 bars reach down to T1's level too
    # (a landing plus one Via1 alone is below the Metal1 minimum area)
    # one-finger pre-drivers: TE and TE_B have one contact each (Metal1 alone), A takes T1
    tracks = ((("TE", t1), ("TE_B", t1), ("A", t2), ("NG", t2), ("PG", t3)) if pre_fingers == 2
              else (("A", t1), ("NG", t2), ("PG", t3)))
    for net, t in tracks:
        for xc, yc in pads[net]:
            via(net, xc, t, min(yc - hp, t1 - vh) if t == t2 else yc - hp, yc + hp)
    # TE: inverter drain to the right NAND TE pad, on Metal1 across the first inverter gate
    xte = xs_of["te"][0]
    xr = max(xc for xc, _ in pads["TE"])
    yte = pads["TE"][-1][1]
    c.rect("Metal1", xr, yte - hp, xte + m, yte + hp)
    # NG: the NOR drain column, PG: a NAND PMOS drain column
    via("NG", xs_of["ngN"][-1], t2)
    via("PG", xs_of["pgP"][-1], t3)
    m2 = R["M2.a"] / 2
    for net, t in tracks:
        xv = vias[net]
        c.rect("Metal2", min(xv) - vh, t - m2, max(xv) + vh, t + m2)
    # pins: A on the NOR's A bar, TE_B on the inverter / NOR bar, both up to the PMOS contacts' Metal1
    xa = pads["A"][-1][0]
    a_pin = (xa - hp, snap(t1 - vh), xa + hp, snap(top_ok))
    xb = pads["TE_B"][0][0]
    tb_pin = (xb - hp, snap(t1 - vh), xb + hp, snap(top_ok))
    c.rect("Metal1", *a_pin)
    c.rect("Metal1", *tb_pin)
    c.label("A", "Metal1", a_pin)
    c.label("TE_B", "Metal1", tb_pin)
    c.label("Y", "Metal1", y_pin, "OUTPUT")
