"""Hand-placed half-rate serialiser, topology t6 (issue 12): place / route / add_pins.

The t6 topology (bench/sermux_alt/flintmux_sermux_t6.cdl) without the stage blocks' full-height
bars and long Metal2 tracks: every net is a short Metal1 link, a poly strap, or one Metal2 run on
one of five levels, and the CK pin net is one Metal2 trunk with its gates grouped.

Left to right (islands of shared diffusion, ``|`` a column, ``||`` an Activ gap):

    latch 0:  R | k0 | lb0 | l0a | c0 | D0 | R | D0 | c0 | l0b
              keeper k0 (P ckl0 / N CK, narrow strips), C2MOS input (clock gates c0 next to
              l0a / l0b: P CK, N ckl0); the two D0 gates share the rail column and a poly strap
    clocks:   ckl0 | CK | R | CK | CKB | CK | R      ckl0 inverter and the CKB inverter, one strap
    ckd:      CK | gn | gp | CKD                     always-on transmission gate
    core:     lb0' | l0 | R | l0 | lb0 | g1 | yn | g2 | lb1 | l1 | R | l1 | lb1'
              the latch output inverters (two fingers each) around the TG pair; g1: P CKB /
              N CKD, g2: P CKD / N CKB; yn's NMOS and PMOS contacts meet only at ob's gate
    ob:       R | yn | yb          odrv: R | yb | Y | yb | R          ckl1: R | CK | ckl1
    latch 1:  l1b | c1 | D1 | R | D1 | c1 | l1a | lb1 | k1 | R       (c1: P ckl1 / N CK)

Metal2 levels (y): tn over the NMOS contacts, ta / tb at the gate-contact tracks, tp1 / tp2
over the PMOS contacts. CK runs on tp2 from the clock island to latch 1 (crossing the core,
whose own nets use ta, tb, tn and tp1); CKB / CKD cross on a Metal1 / Metal2 pair of
zig-zags between g1 and g2 over yn, whose mid band carries no metal.

Every length comes from tech.RULES, the row template and blocks.plan (the shared vertical plan);
strip widths are the transistor sizes of the hand CDL (cells/flintmux_sermux_1).
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, POLY_PAD, RowCell
from flintmux.layout.generators import blocks as B
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

# strip widths (um): the cell plan (latches, clocks, core), the keepers, the output stages
PLAN = {"wn": 0.64, "wp": 0.90}
KEEP = {"wn": 0.30, "wp": 0.30}
OUT = {"wn": 0.74, "wp": 1.12}
OB = {"wn": 0.78, "wp": 1.12}     # yn -> yb: the stronger NMOS evens Y's rise and fall (DCD)
# the always-on TG as wide as its gate pads allow (gn's on track A, gp's on track B): CKD, driven
# through a series device, carries the same gates as CKB (DDJ, D0/D1 mismatch)
CKD = {"wn": 0.71, "wp": 1.19}
CKB = {"wn": 0.64, "wp": 0.64}    # per finger (two): narrow P, CKB rise matched to CKD's (mismatch)
NF = 2                            # odrv fingers (drive 1: 2, drive 2: 3)


def _up(v: float) -> float:
    s = snap(v)
    return s if s >= v - 1e-9 else snap(s + 0.005)


class _Cell:
    """RowCell plus the few shapes this generator draws (all sizes from the rules)."""

    def __init__(self, c: RowCell, y: dict):
        self.c, self.y = c, y
        r = c.rowt
        self.pin = r.pin_width
        self.m = R["M1.a"] / 2
        self.vh = R["V1.a"] / 2
        self.land_w = snap(R["V1.a"] + 2 * R["V1.c"])       # Metal1 under a Via1, across
        self.land_h = snap(R["V1.a"] + 2 * R["V1.c1"])      # and along (endcaps)
        self.m2h = R["M2.a"] / 2
        self.m2e = snap(self.vh + R["M2.c1"])              # Metal2 end beyond a via centre
        # a gate pad that carries a Via1: pin-width landing made long enough for Metal1 area
        self.pad_h = max(self.pin, _up(R["M1.d"] / self.pin))
        self.pad_off = snap(self.pad_h / 2 - self.pin / 2)  # via centre off the poly contact
        self.vias: dict[str, list] = {}
        self.m1lo = snap(r.rail_width / 2 + R["M1.b"])
        self.m1hi = snap(r.height - r.rail_width / 2 - R["M1.b"])

    def rect(self, layer, x0, y0, x1, y1):
        self.c.rect(layer, x0, y0, x1, y1)

    def m1(self, x0, y0, x1, y1):
        self.rect("Metal1", x0, y0, x1, y1)

    def vbar(self, x, y0, y1, w=None):
        h = (w or R["M1.a"]) / 2
        self.m1(x - h, min(y0, y1), x + h, max(y0, y1))

    def hwire(self, x0, x1, y):
        self.m1(min(x0, x1) - self.m, y - self.m, max(x0, x1) + self.m, y + self.m)

    def via(self, net, x, y, landing=True):
        if landing:
            self.m1(x - self.land_w / 2, y - self.land_h / 2, x + self.land_w / 2, y + self.land_h / 2)
        self.rect("Via1", x - self.vh, y - self.vh, x + self.vh, y + self.vh)
        self.vias.setdefault(net, []).append((snap(x), snap(y)))

    def m2h_(self, x0, x1, y, ends="vv"):
        """Horizontal Metal2 from x0 to x1; an end 'v' covers a via there, 'j' meets a jog."""
        e = {"v": self.m2e, "j": self.m2h}
        self.rect("Metal2", x0 - e[ends[0]], y - self.m2h, x1 + e[ends[1]], y + self.m2h)

    def m2v(self, x, y0, y1):
        self.rect("Metal2", x - self.m2h, min(y0, y1) - self.m2h, x + self.m2h, max(y0, y1) + self.m2h)

    def pad(self, x, level, via_net=None, grow=0):
        """Poly contact on a gate at level 'a' or 'b'. With via_net: a Via1 on it, the landing
        grown away from the other track (grow=-1 down for 'a', +1 up for 'b')."""
        y = self.y["ya" if level == "a" else "yb"]
        p = POLY_PAD / 2
        self.rect("GatPoly", x - p, y - p, x + p, y + p)
        self.c.cont(x, y)
        self.c.gate_contacts.append((snap(x), snap(y)))
        h = self.pin / 2
        if via_net is None:
            self.m1(x - h, y - h, x + h, y + h)
            return y
        s = -1 if level == "a" else 1
        y0, y1 = (y - h, y - h + self.pad_h) if s > 0 else (y + h - self.pad_h, y + h)
        self.m1(x - h, y0, x + h, y1)
        yv = snap(y + s * self.pad_off)
        self.via(via_net, x, yv, landing=False)
        return yv


# ------------------------------------------------------------------ place ----
def _columns(seq):
    """x of each entry of [(name, step)] (steps are centre distances from the previous)."""
    x, out = 0.0, {}
    for name, step in seq:
        x = snap(x + step)
        out[name] = x
    return out


def _steps():
    cg = B.CG                       # contact column next to a gate (room for a pad or bar)
    gg = B.GG_PAD                   # two gates with pads, uncontacted diffusion between
    gap = snap(2 * END_EXT + B.block_gap())   # contact columns of neighbouring islands
    tb = B.CG_BAR                   # tgon columns (its gate wires beside the contact bars)
    seq = [
        # latch 0
        ("L0.R", 0.0), ("L0.k", cg), ("L0.lb", gg), ("L0.l0a", cg), ("L0.c1", cg), ("L0.d1", gg),
        ("L0.Rm", cg), ("L0.d2", cg), ("L0.c2", gg), ("L0.l0b", cg),
        # ckl0 + ckb
        ("C.ckl0", gap), ("C.g1", cg), ("C.R1", cg), ("C.g2", cg), ("C.ckb", cg), ("C.g3", cg), ("C.R2", cg),
        # ckd
        ("D.ck", gap), ("D.gn", tb), ("D.gp", tb), ("D.ckd", tb),
        # core
        ("M.lb0x", gap), ("M.f1", cg), ("M.R0", cg), ("M.f2", cg), ("M.lb0", cg), ("M.g1", cg),
        ("M.yn", cg), ("M.g2", cg), ("M.lb1", cg), ("M.f3", cg), ("M.R1", cg), ("M.f4", cg), ("M.lb1x", cg),
        # ob, odrv
        ("O.R", gap), ("O.g", cg), ("O.yb", cg),
        ("Q.c0", gap), *[(n, cg) for i in range(1, NF + 1) for n in (f"Q.g{i}", f"Q.c{i}")],
        # ckl1
        ("K.R", gap), ("K.g", cg), ("K.ckl1", cg),
        # latch 1 (mirror of latch 0)
        ("L1.l1b", gap), ("L1.c2", cg), ("L1.d2", gg), ("L1.Rm", cg), ("L1.d1", cg), ("L1.c1", gg),
        ("L1.l1a", cg), ("L1.lb", cg), ("L1.k", gg), ("L1.R", cg),
    ]
    # (the mirrored latch repeats latch 0's steps in reverse order)
    return seq


def sites() -> int:
    x = _columns(_steps())
    span = max(x.values()) + 2 * END_EXT
    return math.ceil((span + 2 * R["pSD.c"]) / _row().site_width - 1e-9)


def _levels(y: dict, d: _Cell) -> dict:
    """Metal2 levels: tn / tp2 centred on the NMOS / PMOS contacts of the cell plan, tp1 one
    Metal2 pitch below tp2, ta / tb the via positions on the gate pads."""
    cc, ca, pitch = R["Cnt.c"], R["Cnt.a"], snap(max(R["M2.a"] + R["M2.b"], R["V1.a"] + R["V1.b"]))
    probe = RowCell("probe", 1)
    nc = probe.cont_column(0, y["n0"] + cc, y["n1"] - cc, "low")
    pc = probe.cont_column(0, y["p0"] + cc, min(y["p1"] - cc, y["strap0"] - R["Cnt.f"]), "high")
    t = {"tn": snap((nc[0] + nc[1]) / 2),
         "ta": snap(y["ya"] - d.pad_off), "tb": snap(y["yb"] + d.pad_off)}
    # tp1 as low and tp2 as high as their landings go (under the tb pads' clearance, under the
    # VDD rail's), so the CK trunk on tp2 keeps away from the nets on tp1
    t["tp1"] = _up(max(y["yb"] - d.pin / 2 + d.pad_h + R["M1.b"] + d.land_h / 2,
                       t["tb"] + d.m2h + R["M2.b"] + d.m2h))
    t["tp2"] = snap(d.m1hi - d.land_h / 2)
    if t["tp2"] - t["tp1"] < pitch - 1e-9 or t["tp1"] - d.land_h / 2 > pc[1] - d.land_h:
        raise ValueError("no room for two Metal2 levels over the PMOS strip; widen it")
    return t


def _narrower(a: dict, b: dict) -> dict:
    """Strips of a column shared by two islands: the contacts fit both."""
    return dict(a, n1=min(a["n1"], b["n1"]), p0=max(a["p0"], b["p0"]))


def _tgon_strips(y: dict, w: dict) -> dict:
    """Strips of the always-on TG: each half has one gate pad (gn on track A, gp on B) on its own
    column, so a strip may reach that pad's poly-contact clearance (Cnt.e, Gat.d) and the NWell edge."""
    n1_max = min(y["ya"] - R["Cnt.a"] / 2 - R["Cnt.e"], y["ya"] - POLY_PAD / 2 - R["Gat.d"],
                 _row().nwell_bottom - R["NW.d"])
    p0_min = max(y["yb"] + R["Cnt.a"] / 2 + R["Cnt.e"], y["yb"] + POLY_PAD / 2 + R["Gat.d"],
                 _row().nwell_bottom + R["NW.c"])
    out = dict(y, n1=snap(y["n0"] + w["wn"]), p0=snap(y["p1"] - w["wp"]))
    if out["n1"] > n1_max + 1e-9 or out["p0"] < p0_min - 1e-9:
        raise ValueError(f"ckd wn={w['wn']} wp={w['wp']}: max {n1_max - y['n0']:.3f} / {y['p1'] - p0_min:.3f}")
    return out


def place(name: str):
    x0 = _columns(_steps())
    span = max(x0.values()) + 2 * END_EXT
    c = RowCell(name, sites())
    c.frame()
    off = snap((c.width - span) / 2 + END_EXT)
    x = {k: snap(v + off) for k, v in x0.items()}
    y = B.plan(PLAN["wn"], PLAN["wp"])
    yk = B.narrow(y, KEEP["wn"], KEEP["wp"])
    yo = B.widen(y, OUT["wn"], OUT["wp"])
    yob = B.widen(y, OB["wn"], OB["wp"])
    ytg = _tgon_strips(y, CKD)
    d = _Cell(c, y)
    d.x, d.yk, d.yo, d.yob = x, yk, yo, yob
    d.t = _levels(y, d)
    e = END_EXT

    def activ(xa, xb, s):
        c.rect("Activ", xa, s["n0"], xb, s["n1"])
        c.rect("Activ", xa, s["p0"], xb, s["p1"])
    # latch 0: keeper strips narrow up to l0a, the input stage on the cell plan
    activ(x["L0.R"] - e, x["L0.l0a"], yk)
    activ(x["L0.l0a"] - e, x["L0.l0b"] + e, y)
    ycb = _tgon_strips(y, CKB)        # ckb: pads on track A (pin, trunk bar) and B (latch-0 CK)
    ycb = dict(ycb, p0=max(ycb["p0"], snap(y["p1"] - CKB["wp"])))
    activ(x["C.ckl0"] - e, x["C.R1"] + e, y)
    activ(x["C.R1"] - e, x["C.R2"] + e, ycb)
    activ(x["D.ck"] - e, x["D.ckd"] + e, ytg)
    activ(x["M.lb0x"] - e, x["M.lb1x"] + e, y)
    activ(x["O.R"] - e, x["O.yb"] + e, yob)
    activ(x["Q.c0"] - e, x[f"Q.c{NF}"] + e, yo)
    activ(x["K.R"] - e, x["K.ckl1"] + e, y)
    activ(x["L1.l1b"] - e, x["L1.l1a"] + e, y)
    activ(x["L1.l1a"], x["L1.R"] + e, yk)
    c.pmos_implant(min(yo["p0"], yob["p0"], ytg["p0"], ycb["p0"]))
    d.ytg, d.ycb = ytg, ycb
    return c, d


# ------------------------------------------------------------------ gates ----
def _gates(d: _Cell) -> None:
    x, y, yo = d.x, d.y, d.yo
    ga, gc = R["Gat.a"] / 2, R["Gat.c"]

    def poly(xg, y0, y1):
        d.rect("GatPoly", xg - ga, y0, xg + ga, y1)

    def full(xg, s, strap=False):
        poly(xg, s["n0"] - gc, y["strap1"] if strap else s["p1"] + gc)

    def split(xg, s):
        poly(xg, s["n0"] - gc, y["ya"])
        poly(xg, y["yb"], s["p1"] + gc)

    def strap(xa, xb):
        d.rect("GatPoly", xa - ga, y["strap0"], xb + ga, y["strap1"])

    yk = d.yk
    for side in ("L0", "L1"):
        split(x[f"{side}.k"], yk)
        full(x[f"{side}.lb"], yk)
        split(x[f"{side}.c1"], y)
        split(x[f"{side}.c2"], y)
        full(x[f"{side}.d1"], y, strap=True)
        full(x[f"{side}.d2"], y, strap=True)
        strap(x[f"{side}.d1"], x[f"{side}.d2"])
    full(x["C.g1"], y, strap=True)
    for g in ("C.g2", "C.g3"):
        full(x[g], d.ycb, strap=True)
    strap(x["C.g1"], x["C.g3"])
    poly(x["D.gn"], y["n0"] - gc, y["ya"])          # always-on TG: NMOS gate to VDD ...
    poly(x["D.gp"], y["yb"], y["p1"] + gc)          # ... PMOS gate to VSS (its own column each)
    for g in ("M.f1", "M.f2", "M.f3", "M.f4"):
        full(x[g], y, strap=True)
    strap(x["M.f1"], x["M.f2"])
    strap(x["M.f3"], x["M.f4"])
    split(x["M.g1"], y)
    split(x["M.g2"], y)
    full(x["O.g"], d.yob)
    for i in range(1, NF + 1):
        full(x[f"Q.g{i}"], yo, strap=True)
    strap(x["Q.g1"], x[f"Q.g{NF}"])
    full(x["K.g"], y)


# ------------------------------------------------------------------ route ----
def _contacts(d: _Cell):
    """Contact columns: (name, strips, kind) with kind rail / join / split."""
    x, y, yk, yo, yob = d.x, d.y, d.yk, d.yo, d.yob
    cols = [("L0.R", yk, "rail"), ("L0.l0a", y, "join"), ("L0.Rm", y, "rail"), ("L0.l0b", y, "join"),
            ("C.ckl0", y, "join"), ("C.R1", _narrower(y, d.ycb), "rail"), ("C.ckb", d.ycb, "join"),
            ("C.R2", d.ycb, "rail"),
            ("D.ck", d.ytg, "join"), ("D.ckd", d.ytg, "join"),
            ("M.lb0x", y, "join"), ("M.R0", y, "rail"), ("M.lb0", y, "join"), ("M.yn", y, "split"),
            ("M.lb1", y, "join"), ("M.R1", y, "rail"), ("M.lb1x", y, "join"),
            ("O.R", yob, "rail"), ("O.yb", yob, "join"),
            *[(f"Q.c{i}", yo, "join" if i % 2 else "rail") for i in range(NF + 1)],
            ("K.R", y, "rail"), ("K.ckl1", y, "join"),
            ("L1.l1b", y, "join"), ("L1.Rm", y, "rail"), ("L1.l1a", y, "join"), ("L1.R", yk, "rail")]
    cc, ec, m = R["Cnt.c"], R["M1.c1"], d.m
    top = {}
    for name, s, kind in cols:
        xc = x[name]
        ptop = min(s["p1"] - cc, y["strap0"] - R["Cnt.f"])
        nc = d.c.cont_column(xc, s["n0"] + cc, s["n1"] - cc, "low")
        pc = d.c.cont_column(xc, s["p0"] + cc, ptop, "high")
        top[name] = (nc, pc)
        if kind == "rail":
            d.m1(xc - m, 0, xc + m, nc[1] + ec)
            d.m1(xc - m, pc[0] - ec, xc + m, d.c.height)
        elif kind == "join":
            d.m1(xc - m, nc[0] - ec, xc + m, pc[1] + ec)
        else:
            d.m1(xc - m, nc[0] - ec, xc + m, nc[1] + ec)
            d.m1(xc - m, pc[0] - ec, xc + m, pc[1] + ec)
    return top


def route(d: _Cell) -> None:
    x, y, t = d.x, d.y, d.t
    _gates(d)
    _contacts(d)
    # the l0a column on the keeper side sits on the cell-plan strips (its contacts are the
    # input stage's); l1a likewise
    ta, tb, tn, tp1, tp2 = t["ta"], t["tb"], t["tn"], t["tp1"], t["tp2"]

    # ---- latch 0 -------------------------------------------------------------
    # CK: k0 NMOS half (ta) -> jog on lb's column -> tb over the input clock gates' PMOS halves
    d.pad(x["L0.k"], "a", "CK")
    d.m2h_(x["L0.k"], x["L0.lb"], ta, "vj")
    d.m2v(x["L0.lb"], ta, tb)
    d.pad(x["L0.c1"], "b", "CK")
    d.pad(x["L0.c2"], "b", "CK")
    # ckl0: k0 PMOS half -> bar up to tp2; input clock gates' NMOS halves on ta
    yb = d.pad(x["L0.k"], "b")
    d.vbar(x["L0.k"], yb, tp2)
    d.via("ckl0", x["L0.k"], tp2)
    d.pad(x["L0.c1"], "a", "ckl0")
    d.pad(x["L0.c2"], "a", "ckl0")
    # lb0: keeper data gate, bar up to tp1
    yb = d.pad(x["L0.lb"], "b")
    d.vbar(x["L0.lb"], yb, tp1)
    d.via("lb0", x["L0.lb"], tp1)
    # D0: pad on d1 (strapped to d2), pin bar down
    d.pad(x["L0.d1"], "a")
    # l0: both drain columns on tn
    d.via("l0", x["L0.l0a"], tn)
    d.via("l0", x["L0.l0b"], tn)

    # ---- clock island: ckl0 inverter + CKB inverter (one strap) ---------------
    d.pad(x["C.g1"], "b", "CK")                                  # CK from latch 0 (tb)
    d.m2h_(x["L0.lb"], x["C.g1"], tb, "jv")
    d.via("ckl0", x["C.ckl0"], ta)
    d.m2h_(x["L0.c1"], x["C.ckl0"], ta)
    d.via("ckl0", x["C.ckl0"], tp2)
    d.m2h_(x["L0.k"], x["C.ckl0"], tp2)
    ya = d.pad(x["C.g3"], "a")                                   # CK trunk: bar up to tp2
    d.vbar(x["C.g3"], ya, tp2)
    d.via("CK", x["C.g3"], tp2)
    d.via("CKB", x["C.ckb"], tb)
    # ---- ckd: always-on TG --------------------------------------------------
    ya = d.pad(x["D.gn"], "a")
    d.vbar(x["D.gn"], ya, d.c.height)
    yb_ = d.pad(x["D.gp"], "b")
    d.vbar(x["D.gp"], 0, yb_)
    d.via("CK", x["D.ck"], tp2)
    d.via("CKD", x["D.ckd"], ta)

    # ---- core ---------------------------------------------------------------
    # l0 -> latch-0 output inverter (pad on f1, bar down to tn)
    ya = d.pad(x["M.f1"], "a")
    d.vbar(x["M.f1"], ya, tn)
    d.via("l0", x["M.f1"], tn)
    d.m2h_(x["L0.l0a"], x["M.f1"], tn)
    # lb0: its two drain columns joined on Metal1 at the tb pad track; lb0x to the keeper (tp1)
    d.hwire(x["M.lb0x"], x["M.lb0"], y["yb"])
    d.via("lb0", x["M.lb0x"], tp1)
    d.m2h_(x["L0.lb"], x["M.lb0x"], tp1)
    # TG gates: g1 N = CKD (ta), P = CKB (tb); g2 N = CKB, P = CKD
    d.pad(x["M.g1"], "a", "CKD")
    d.m2h_(x["D.ckd"], x["M.g1"], ta)
    d.pad(x["M.g1"], "b", "CKB")
    d.m2h_(x["C.ckb"], x["M.g1"], tb)
    # CKB: Metal1 zig-zag g1 (yb) -> over yn -> g2 (ya)
    d.pad(x["M.g2"], "a")
    d.hwire(x["M.g1"], x["M.yn"], y["yb"])
    d.vbar(x["M.yn"], y["ya"] - d.m, y["yb"] + d.m)
    d.hwire(x["M.yn"], x["M.g2"], y["ya"])
    # CKD: Metal2 zig-zag g1 (ta) -> jog between yn and g2 -> g2 (tb)
    d.pad(x["M.g2"], "b", "CKD")
    xm = _up(x["M.g1"] + d.m2e + R["M2.b"] + d.m2h)
    if xm + d.m2h > x["M.g2"] + d.m2e + 1e-9:
        raise ValueError("no room for the CKD Metal2 jog between g1 and g2")
    d.m2h_(x["M.g1"], xm, ta, "vj")
    d.m2v(xm, ta, tb)
    d.m2h_(xm, x["M.g2"], tb, "jv")
    # yn: NMOS contacts on tn, PMOS contacts on tp1, both to ob's gate bar
    d.via("yn", x["M.yn"], tn)
    d.via("yn", x["M.yn"], tp1)
    d.vbar(x["M.yn"], tp1, tp2)                 # the landing up to the PMOS contacts' metal
    yb_ = d.pad(x["O.g"], "b")
    d.vbar(x["O.g"], tn, tp1)
    d.via("yn", x["O.g"], tn)
    d.via("yn", x["O.g"], tp1)
    d.m2h_(x["M.yn"], x["O.g"], tn)
    d.m2h_(x["M.yn"], x["O.g"], tp1)
    # lb1: drain columns joined at yb; lb1x on tb to latch 1's keeper gate
    d.hwire(x["M.lb1"], x["M.lb1x"], y["yb"])
    d.via("lb1", x["M.lb1x"], tb)
    # l1: latch-1 output inverter pad (f4, ta) -> ta to a jog over odrv -> tn to latch 1
    d.pad(x["M.f4"], "a", "l1")
    xj = x[f"Q.c{NF - NF % 2}"]                 # the last rail column of odrv
    d.m2h_(x["M.f4"], xj, ta, "vj")
    d.m2v(xj, tn, ta)

    # ---- ob -> odrv ---------------------------------------------------------
    yb_ = d.pad(x["Q.g1"], "b")
    d.hwire(x["O.yb"], x["Q.g1"], yb_)

    # ---- ckl1 inverter, CK trunk --------------------------------------------
    ya = d.pad(x["K.g"], "a", "CK")
    d.vbar(x["K.g"], y["ya"], tp2)
    d.via("CK", x["K.g"], tp2)
    d.via("ckl1", x["K.ckl1"], tp1)

    # ---- latch 1 ------------------------------------------------------------
    # CK: input clock gates' NMOS halves (ta) from the ckl1 inverter's gate; keeper PMOS half
    # (yb) bar up to the tp2 trunk
    d.pad(x["L1.c2"], "a", "CK")
    d.pad(x["L1.c1"], "a", "CK")
    d.m2h_(x["K.g"], x["L1.c1"], ta)
    yb_ = d.pad(x["L1.k"], "b")
    d.vbar(x["L1.k"], yb_, tp2)
    d.via("CK", x["L1.k"], tp2)
    d.m2h_(x["C.g3"], x["L1.k"], tp2)
    # ckl1: input clock gates' PMOS halves, bars up to tp1; keeper NMOS half (ta) jogs up to tp1
    for g in ("L1.c2", "L1.c1"):
        yb_ = d.pad(x[g], "b")
        d.vbar(x[g], yb_, tp1)
        d.via("ckl1", x[g], tp1)
    d.pad(x["L1.k"], "a", "ckl1")
    d.m2h_(x["L1.k"], x["L1.k"], ta)           # the via's Metal2 endcaps (M2.c1)
    d.m2v(x["L1.k"], ta, tp1)
    d.m2h_(x["K.ckl1"], x["L1.k"], tp1)
    # lb1: keeper data gate (tb)
    d.pad(x["L1.lb"], "b", "lb1")
    d.m2h_(x["M.lb1x"], x["L1.lb"], tb)
    # l1: both drain columns on tn
    d.via("l1", x["L1.l1b"], tn)
    d.via("l1", x["L1.l1a"], tn)
    d.m2h_(xj, x["L1.l1a"], tn, "jv")
    # D1
    d.pad(x["L1.d1"], "a")


# --------------------------------------------------------------- add_pins ----
def add_pins(d: _Cell) -> None:
    x, y = d.x, d.y
    h = d.pin / 2
    for net, g in (("D0", "L0.d1"), ("D1", "L1.d1")):
        box = (x[g] - h, d.m1lo, x[g] + h, y["ya"] + h)
        d.m1(*box)
        d.c.label(net, "Metal1", box, "INPUT")
    # CK: the clock island's middle gate, a pad and a bar down over the NMOS strip
    d.pad(x["C.g2"], "a")
    box = (x["C.g2"] - h, d.m1lo, x["C.g2"] + h, y["ya"] + h)
    d.m1(*box)
    d.c.label("CK", "Metal1", box, "INPUT")
    # Y: the output column, widened away from the odrv gate pad (on g1)
    box = (x["Q.c1"] - d.m, d.m1lo, x["Q.c1"] - d.m + d.pin, d.m1hi)
    ys = [f"Q.c{i}" for i in range(1, NF + 1, 2)]
    if len(ys) > 1:       # the other output columns join on Metal1 at the A track (pads on B)
        d.hwire(x[ys[0]], x[ys[-1]], y["ya"])
    d.m1(*box)
    d.c.label("Y", "Metal1", box, "OUTPUT")


def sermux_tg(*, name: str, sizes: dict | None = None) -> RowCell:
    """Half-rate 2:1 serialiser (D0, D1, CK -> Y), topology t6, hand-placed (see module doc).
    sizes: {"ob" | "ckd" | "ckb": {"wn": .., "wp": ..}} overriding the module's strip widths."""
    g = globals()
    saved = {k: g[k.upper()] for k in (sizes or {})}
    try:
        for k, v in (sizes or {}).items():
            if k.upper() not in ("OB", "CKD", "CKB", "OUT", "NF"):
                raise ValueError(f"unknown size group {k!r}; known ob, ckd, ckb, out, nf")
            if k == "nf" and (not isinstance(v, int) or v < 2):
                raise ValueError(f"nf={v!r}: odrv fingers, an int >= 2")
            g[k.upper()] = v
        return _draw(name)
    finally:
        g.update({k.upper(): v for k, v in saved.items()})


def _draw(name: str) -> RowCell:
    c, d = place(name)
    route(d)
    add_pins(d)
    c.vias = d.vias
    c.latch_to_mux = "l0"      # latch 0's storage node into its output inverter (tests cut it)
    return c
