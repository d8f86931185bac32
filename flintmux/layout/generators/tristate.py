"""Tri-state inverters and buffers x1..x16 (A, TE_B -> Y), drawn with klayout.db.

Why not PDKMaster/c4m-flexcell: its canvas cannot reach the kit's 3.78 um CoreSite
row (see tinv.py and ../shared/FLOW_NOTES.md).

Sectioned output stage. The stack's enable devices (E) and data devices (A) are
drawn as two sections of parallel fingers that share one stack node per strip
(nm, pm), like a schematic with one enable and one data device of ng fingers::

    enable island   output island: E section          A section           pre-inverter island
    |r| T |TE|      |m| E |Y| E |m| ... E |mb| A |r| A |m| ... A |r|          |AB| P |r| P |AB|
                    (output='E': enable devices at Y; output='A': the data devices at Y,
                     E section |r| E |m| E |r| ... E |mb|, A section |mb| A |Y| A |m| ...)

Islands are separate Activ (a diffusion break of Act.b). T: enable-inverter gate
(TE_B -> TE). E: split gate, NMOS half on TE, PMOS half on TE_B. A: data gate (A, or
AB in a buffer). P: pre-inverter gate. r: rail columns. m, ma, mb: the stack node.

Contacts fill one part of a strip: the rail side, the middle side or the whole
strip. Columns of one net in one section take the same part and are joined by a
Metal1 bus along it, so the only Metal1 between the strips is: the Y columns, the A
bar (A pin of an inverter) or the AB wire, the TE wire, the TE_B pin. Between the
strips run the TE poly bar (over the NMOS strip) and the TE_B poly bar (under the
PMOS strip) joining the E gate halves.

    NMOS strip   rail, E-section m (output 'E') / A-section m (output 'A'): rail side
                 Y, and the stack node of the rail-side section (ma): middle side
    PMOS strip   mirrored
    middle       TE and TE_B poly bars; gate contacts and Metal1 at yA / yte / yt

output='E' gives the least Y capacitance in high impedance (Y sees only the off
enable devices), needed by the x16 cells for the Z check (50 kOhm pull, 2 ns slot);
output='A' gives the faster A->Y edge (the stack node stays at its rail through the
on enable device). Widths come only from the template rows and RULES.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import CONT_TO_GATE, END_EXT, POLY_PAD, RowCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

L_G = R["Gat.a"]
# contact column beside a gate that carries no Metal1 over the strips
TIGHT = snap(R["Cnt.a"] / 2 + R["Cnt.f"] + L_G / 2)
# a gate contact pad abutting a gate (centre offset from that gate's centre)
PAD_OFF = snap(L_G / 2 + POLY_PAD / 2)

# Parts of each contact column: (NMOS part, PMOS part, Metal1 through the middle)
_PARTS = {
    "rail": ("bot", "bot", False),     # 'bot' = rail side in both strips
    "TE": ("full", "full", True),
    "m": ("bot", "bot", False),        # stack node of the Y-side section: rail side
    "Y": ("top", "top", True),         # 'top' = middle side in both strips
    "Y0": ("top", "top", False),       # output 'E', odd fingers: first Y, under the TE contact
    "mb": ("full", "full", False),
    "ma": ("top", "top", False),       # stack node of the rail-side section: middle side
    "AB": ("top", "top", True),
}


def sect_plan(wn: float, wp: float, te_over_y: bool = False) -> dict[str, float]:
    """Vertical plan of the sectioned cell. te_over_y: the TE gate contact sits over a
    Y column (odd finger count), so its Metal1 must clear the Y bus below it."""
    r = _row()
    pw, cc, e = r.pin_width, R["Cnt.c"], R["M1.c1"]
    n0, p1 = r.nmos_bottom, r.pmos_top
    n1, p0 = snap(n0 + wn), snap(p1 - wp)
    split_min = 2 * R["Cnt.a"] + 2 * cc + R["M1.b"] + 2 * e
    for nm, w in (("wn", wn), ("wp", wp)):
        if w < split_min - 1e-9:
            raise ValueError(f"{nm}={w} um: a strip holding a rail-side and a middle-side "
                             f"contact needs >= {snap(split_min)} um")

    def parts(lo, hi, rail_side_low):
        """Contact-edge ranges (lo, hi) of the rail-side part, middle-side part, full."""
        a, b = lo + cc, hi - cc
        half = (b - a - (R["M1.b"] + 2 * e)) / 2
        low = (snap(a), snap(a + half))
        high = (snap(b - half), snap(b))
        rail, mid = (low, high) if rail_side_low else (high, low)
        return {"bot": rail, "top": mid, "full": (snap(a), snap(b))}

    nparts, pparts = parts(n0, n1, True), parts(p0, p1, False)
    n_m1_top = n1 - cc + e
    p_m1_bot = p0 + cc - e
    te_bar = (snap(n1 + R["Gat.d"]), snap(n1 + R["Gat.d"] + L_G))
    tb_bar = (snap(p0 - R["Gat.d"] - L_G), snap(p0 - R["Gat.d"]))
    yte = snap(n1 + R["Cnt.e"] + R["Cnt.a"] / 2)          # pad covers te_bar (from n1 + Gat.d)
    if te_over_y:
        yte = snap(max(yte, n_m1_top + R["M1.b"] + pw / 2))
    yt = snap(p0 - R["Cnt.e"] - R["Cnt.a"] / 2)
    ya = snap((n1 + p0) / 2)
    need = {
        "A bar clear of the strip buses": min((ya - pw / 2) - (n_m1_top + R["M1.b"]),
                                              (p_m1_bot - R["M1.b"]) - (ya + pw / 2)),
        "TE and TE_B poly bars": tb_bar[0] - te_bar[1] - R["Gat.b"],
        "TE contact clear of the TE_B bar": tb_bar[0] - (yte + POLY_PAD / 2) - R["Gat.b"],
        "TE_B contact clear of the TE bar": (yt - POLY_PAD / 2) - te_bar[1] - R["Gat.b"],
        "TE contact pad meets the TE bar": te_bar[1] - (yte - POLY_PAD / 2),
        "TE_B contact pad covers the TE_B bar": (yt + POLY_PAD / 2) - tb_bar[1],
        "TE wire over rail-side Metal1": (yte - pw / 2) - (nparts["bot"][1] + e) - R["M1.b"],
        "NWell clear of NMOS": (r.nwell_bottom - R["NW.d"]) - n1,
        "NWell encloses PMOS": p0 - (r.nwell_bottom + R["NW.c"]),
        "pSD clear of NMOS gates": (p0 - R["pSD.i"]) - (n1 + R["pSD.j"]),
    }
    bad = [k for k, v in need.items() if v < -1e-9]
    if bad:
        raise ValueError(f"wn={wn} um, wp={wp} um do not fit the {r.height} um row: "
                         f"{', '.join(bad)}")
    return dict(n0=n0, n1=n1, p0=p0, p1=p1, ya=ya, yte=yte, yt=yt, te_bar=te_bar,
                tb_bar=tb_bar, nparts=nparts, pparts=pparts,
                m1_top=snap(r.height - r.rail_width / 2 - R["M1.b"]))


def sect_sequence(fingers: int, n_te: int, n_pre: int,
                  a_fingers: int | None = None, output: str = "E") -> list[list[tuple[str, str]]]:
    """Islands, each a list of (kind, role) columns. output: which device sits at Y,
    'E' (enable devices at Y, data devices at the rails) or 'A' (data devices at Y)."""
    if output not in ("E", "A"):
        raise ValueError(f"output={output!r}: choose 'E' or 'A'")
    a_fingers = fingers if a_fingers is None else a_fingers
    if a_fingers < 1:
        raise ValueError(f"a_fingers={a_fingers}: need >= 1")
    if fingers < (2 if output == "E" else 1):
        raise ValueError(f"fingers={fingers}: output='{output}' needs more enable fingers")
    if n_te not in (1, 2):
        raise ValueError("n_te must be 1 or 2")
    en = [("c", "rail"), ("g", "T"), ("c", "TE")]
    if n_te == 2:
        en += [("g", "T"), ("c", "rail")]
    out: list[tuple[str, str]]
    if output == "E":
        # E section: contact columns alternate m / Y and end on the shared node mb
        odd = fingers % 2
        out = [("c", "Y0" if odd else "m")]
        for k in range(fingers):
            nxt = "mb" if k == fingers - 1 else ("Y" if (k + odd) % 2 == 0 else "m")
            out += [("g", "E"), ("c", nxt)]
        for k in range(a_fingers):
            out += [("g", "A"), ("c", "rail" if k % 2 == 0 else "ma")]
    else:
        # E section at the rails (rail / ma), A section at Y (Y / m); an odd count of
        # enable fingers ends the E section on the shared node after a rail column
        if fingers % 2 == 0:
            raise ValueError(f"fingers={fingers}: output='A' needs an odd number of enable fingers")
        out = [("c", "rail")]
        for k in range(fingers):
            nxt = "mb" if k == fingers - 1 else ("ma" if k % 2 == 0 else "rail")
            out += [("g", "E"), ("c", nxt)]
        for k in range(a_fingers):
            out += [("g", "A"), ("c", "Y" if k % 2 == 0 else "m")]
    islands = [en, out]
    if n_pre:
        pre: list[tuple[str, str]] = [("c", "AB")]
        for j in range(n_pre):
            pre += [("g", "P"), ("c", "rail" if j % 2 == 0 else "AB")]
        islands.append(pre)
    return islands


def _sect_gap(a, b) -> float:
    (ka, ra), (kb, rb) = a, b
    c, g = (ra, rb) if ka == "c" else (rb, ra)
    if g == "T" or (g == "P" and c == "AB"):
        return CONT_TO_GATE                      # pin bar / gate contact beside a Metal1 column
    return TIGHT


def tristate(*, name: str, fingers: int, wn: float, wp: float, n_te: int = 1,
                       n_pre: int = 0, a_fingers: int | None = None,
                       output: str = "E") -> RowCell:
    """Tri-state inverter (n_pre=0) or buffer (n_pre>=1), sectioned output stage.

    fingers: enable-device fingers of the output stage (output 'E': >= 2; output 'A':
    odd); a_fingers: data-device
    fingers (default: fingers); wn/wp: every NMOS/PMOS device width; n_te:
    enable-inverter fingers (1 or 2); n_pre: pre-inverter fingers; output: 'E' puts the
    enable devices next to Y (least Y capacitance in high impedance), 'A' the data
    devices (faster A->Y: the stack node stays at the rail through the on enable device).
    """
    r = _row()
    y = sect_plan(wn, wp, te_over_y=output == "E" and bool(fingers % 2))
    islands = sect_sequence(fingers, n_te, n_pre, a_fingers, output)
    brk = snap(2 * END_EXT + R["Act.b"])
    cols, x = [], 0.0
    for i, isl in enumerate(islands):
        if i:
            x += brk
        for j, col in enumerate(isl):
            if j:
                x += _sect_gap(isl[j - 1], col)
            cols.append((col[0], col[1], snap(x), i))
    # output 'A': the data gates are reached by a poly bar ending in a gate contact beyond
    # the output island (their own columns are taken by the Y Metal1)
    out_last = max(xx for _, _, xx, i in cols if i == 1)
    x_apad = snap(out_last + CONT_TO_GATE) if output == "A" else None
    # ...unless an inverter has two data gates around a stack-node column: then a poly
    # bridge over that column carries the contact, between the Y columns' Metal1
    bridge = None
    if output == "A" and n_pre == 0:
        for j in range(len(cols) - 2):
            if [cols[j + d][1] for d in range(3)] == ["A", "m", "A"]:
                bridge, x_apad = j, None
                break
    right = cols[-1][2] + END_EXT
    if x_apad is not None and n_pre == 0:
        right = max(right, x_apad + r.pin_width / 2)
    span = right - (cols[0][2] - END_EXT)
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    x0 = snap((c.width - span) / 2 + END_EXT)
    cols = [(k, role, snap(x0 + xx), i) for k, role, xx, i in cols]
    x_apad = None if x_apad is None else snap(x0 + x_apad)
    bridge = None if bridge is None else tuple(cols[bridge + d][2] for d in range(3))
    c.frame()
    _sect_place(c, cols, y, len(islands), x_apad, bridge)
    _sect_route(c, cols, y, buffer=n_pre > 0, x_apad=x_apad, bridge=bridge)
    return c


def _sx(cols, role, island=None):
    return [x for _, r_, x, i in cols if r_ == role and (island is None or i == island)]


def _sect_place(c: RowCell, cols, y, n_islands: int, x_apad, bridge=None) -> None:
    for i in range(n_islands):
        xs = [x for _, _, x, j in cols if j == i]
        c.rect("Activ", xs[0] - END_EXT, y["n0"], xs[-1] + END_EXT, y["n1"])
        c.rect("Activ", xs[0] - END_EXT, y["p0"], xs[-1] + END_EXT, y["p1"])
    c.pmos_implant(y["p0"])
    h, ext = L_G / 2, R["Gat.c"]
    bot, top = y["n0"] - ext, y["p1"] + ext
    for k, role, x, _ in cols:
        if k != "g":
            continue
        if role == "E":
            c.rect("GatPoly", x - h, bot, x + h, y["te_bar"][1])
            c.rect("GatPoly", x - h, y["tb_bar"][0], x + h, top)
        else:
            c.rect("GatPoly", x - h, bot, x + h, top)
    e, t = _sx(cols, "E"), _sx(cols, "T")
    xte = e[0] - PAD_OFF                          # TE gate contact abutting the first E gate
    c.rect("GatPoly", xte, y["te_bar"][0], e[-1] + h, y["te_bar"][1])
    c.poly_contact(xte, y["yte"])
    c.rect("GatPoly", t[0] - h, y["tb_bar"][0], e[-1] + h, y["tb_bar"][1])
    c.poly_contact(t[0], y["yt"])                 # TE_B pin contact on the outer T gate
    a = _sx(cols, "A")
    if bridge is not None:
        xl, xm, xr = bridge
        c.rect("GatPoly", a[0] - h, y["ya"] - h, a[-1] + h, y["ya"] + h)
        c.rect("GatPoly", xl - h, y["ya"] - POLY_PAD / 2, xr + h, y["ya"] + POLY_PAD / 2)
        c.poly_contact(xm, y["ya"])
    elif x_apad is None:
        for x in a:
            c.poly_contact(x, y["ya"])
    else:
        c.rect("GatPoly", a[0] - h, y["ya"] - h, x_apad, y["ya"] + h)
        c.poly_contact(x_apad, y["ya"])
    p = _sx(cols, "P")
    for x in p[:2]:
        c.poly_contact(x, y["ya"])
    if len(p) > 2:                                # further P gates: poly under the AB columns
        c.rect("GatPoly", p[0] - h, y["ya"] - h, p[-1] + h, y["ya"] + h)


def _sect_route(c: RowCell, cols, y, buffer: bool, x_apad=None, bridge=None) -> None:
    r = c.rowt
    pw = r.pin_width
    hp, m, e = pw / 2, R["M1.a"] / 2, R["M1.c1"]
    ext: dict[float, tuple[tuple[float, float], tuple[float, float]]] = {}
    for k, role, x, _ in cols:
        if k != "c":
            continue
        npart, ppart, through = _PARTS[role]
        nb, nt = c.cont_column(x, *y["nparts"][npart])
        pb, pt = c.cont_column(x, *y["pparts"][ppart])
        ext[x] = ((nb, nt), (pb, pt))
        if role == "rail":
            c.rect("Metal1", x - m, 0, x + m, nt + e)
            c.rect("Metal1", x - m, pb - e, x + m, r.height)
        elif through:
            c.rect("Metal1", x - m, nb - e, x + m, pt + e)
        else:
            c.rect("Metal1", x - m, nb - e, x + m, nt + e)
            c.rect("Metal1", x - m, pb - e, x + m, pt + e)

    def bus(xs, strip, ref=None):
        """Metal1 along the contact part of column `ref` (default xs[0]) joining xs."""
        if len(xs) < 2:
            return None
        i = 0 if strip == "n" else 1
        lo, hi = ext[xs[0] if ref is None else ref][i]
        box = (xs[0] - m, lo - e, xs[-1] + m, hi + e)
        c.rect("Metal1", *box)
        return box

    mE, mb = _sx(cols, "m"), _sx(cols, "mb")
    ys = sorted(_sx(cols, "Y0") + _sx(cols, "Y"))
    ma = _sx(cols, "ma")
    # stack node buses: rail-side part ('m', the Y section) and middle-side part ('ma')
    bus(sorted(mE + mb), "n", mE[0] if mE else None)
    bus(sorted(mE + mb), "p", mE[0] if mE else None)
    bus(sorted(mb + ma), "n", ma[0] if ma else None)
    bus(sorted(mb + ma), "p", ma[0] if ma else None)
    y_pin = bus(ys, "n")                            # Y_n: the Y pin
    bus(ys, "p")
    if y_pin is None:                               # one Y column: its NMOS part is the pin
        (nb, nt), _ = ext[ys[0]]
        y_pin = (ys[0] - m, nb - e, ys[0] - m + pw, nt + e)
        c.rect("Metal1", *y_pin)
    # TE wire: enable-inverter drains to the TE contact beside the first E gate
    te = _sx(cols, "TE")[0]
    xte = _sx(cols, "E")[0] - PAD_OFF
    c.rect("Metal1", te - m, y["yte"] - hp, xte + hp, y["yte"] + hp)
    # TE_B pin: outer T gate contact, bar up over the PMOS strip
    t = _sx(cols, "T")[0]
    tb_pin = (t - hp, y["yt"] - hp, t + hp, y["m1_top"])
    c.rect("Metal1", *tb_pin)
    # A bar: every A gate contact (the A pin of the inverter), or the poly bar's contact
    a = _sx(cols, "A")
    if buffer:
        ab = _sx(cols, "AB")
        left = a[0] if x_apad is None else x_apad
        c.rect("Metal1", left - hp, y["ya"] - hp, ab[0] + m, y["ya"] + hp)
        bus(ab, "n")
        bus(ab, "p")
        p = _sx(cols, "P")
        right = p[1] + hp if len(p) > 1 else _sx(cols, "rail", 2)[0] + hp
        a_pin = (p[0] - hp, y["ya"] - hp, right, y["ya"] + hp)
    elif bridge is not None:                       # between the neighbouring Y columns
        xm = bridge[1]
        left = max(v for v in ys if v < xm) + m + R["M1.b"]
        right = min((v for v in ys if v > xm), default=xm + hp + m + R["M1.b"]) - m - R["M1.b"]
        a_pin = (left, y["ya"] - hp, right, y["ya"] + hp)
    elif x_apad is None:
        a_pin = (a[0] - hp, y["ya"] - hp, a[-1] + hp, y["ya"] + hp)
    else:                                          # vertical bar beyond the output island
        a_pin = (x_apad - hp, snap(r.rail_width / 2 + R["M1.b"]), x_apad + hp, y["m1_top"])
    c.rect("Metal1", *a_pin)
    c.label("A", "Metal1", a_pin)
    c.label("TE_B", "Metal1", tb_pin)
    c.label("Y", "Metal1", y_pin, "OUTPUT")
