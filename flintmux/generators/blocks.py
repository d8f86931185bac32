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

from ..draw import CONT_TO_GATE, END_EXT, GATE_TO_GATE, POLY_PAD, RowCell
from ..tech import RULES as R, snap
from ..template import row as _row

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
        if w < wmin:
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
def _contacts(c: RowCell, xs, y):
    cc = R["Cnt.c"]
    top = min(y["p1"] - cc, y["strap0"] - R["Cnt.f"])
    nc = {x: c.cont_column(x, y["n0"] + cc, y["n1"] - cc) for x in xs}
    pc = {x: c.cont_column(x, y["p0"] + cc, top) for x in xs}
    return nc, pc


def _to_rails(c: RowCell, x: float, nc, pc) -> None:
    m, e = R["M1.a"] / 2, R["M1.c1"]
    c.rect("Metal1", x - m, 0, x + m, nc[x][1] + e)
    c.rect("Metal1", x - m, pc[x][0] - e, x + m, c.height)


def _out_bar(c: RowCell, x: float, nc, pc, right: bool = True) -> Box:
    """Full-height output bar over a drain column, widened away from the gate side."""
    m, e, w = R["M1.a"] / 2, R["M1.c1"], c.rowt.pin_width
    x0, x1 = (x - m, x - m + w) if right else (x + m - w, x + m)
    r = c.rowt
    box = (x0, min(nc[x][0] - e, snap(r.rail_width / 2 + R["M1.b"])), x1,
           max(pc[x][1] + e, snap(r.height - r.rail_width / 2 - R["M1.b"])))
    c.rect("Metal1", *box)
    return tuple(snap(v) for v in box)


def _in_bar(c: RowCell, g: float, y, band: str = "up") -> Box:
    """Input bar at a gate: "up" from track B over the PMOS strip, "down" from
    track A over the NMOS strip, "full" both (only where no track-A metal)."""
    h = c.rowt.pin_width / 2
    m1_bot = snap(c.rowt.rail_width / 2 + R["M1.b"])
    y0 = {"up": y["yb"] - h, "down": m1_bot, "full": m1_bot}[band]
    y1 = {"up": y["m1_top"], "down": y["ya"] + h, "full": y["m1_top"]}[band]
    box = (g - h, y0, g + h, y1)
    c.rect("Metal1", *box)
    return tuple(snap(v) for v in box)


def _gate(c: RowCell, g: float, y0: float, y1: float) -> None:
    c.rect("GatPoly", g - R["Gat.a"] / 2, y0, g + R["Gat.a"] / 2, y1)


def _strips(c: RowCell, xa0: float, xa1: float, y) -> None:
    c.rect("Activ", xa0, y["n0"], xa1, y["n1"])
    c.rect("Activ", xa0, y["p0"], xa1, y["p1"])


# --------------------------------------------------------------- blocks -------
def inv(c: RowCell, x: float, y, *, nf: int = 1, out_right: bool = True) -> Block:
    """Inverter with nf fingers: rail | A | Y | A | rail ... ; x = left Activ edge."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    seq = "c" + "gc" * nf
    xs = RowCell.columns(seq, x + END_EXT)
    _strips(c, x, xs[-1] + END_EXT, y)
    gates, conts = xs[1::2], xs[0::2]
    ext = R["Gat.c"]
    for g in gates:
        _gate(c, g, y["n0"] - ext, y["strap1"] if nf > 1 else y["p1"] + ext)
    if nf > 1:
        c.rect("GatPoly", gates[0] - R["Gat.a"] / 2, y["strap0"], gates[-1] + R["Gat.a"] / 2, y["strap1"])
    nc, pc = _contacts(c, conts, y)
    outs = conts[1::2]
    for i, xc in enumerate(conts):
        if i % 2 == 0:
            _to_rails(c, xc, nc, pc)
    bars = [_out_bar(c, xc, nc, pc, right=(out_right or nf > 1 or True)) for xc in outs]
    if nf > 1:   # join the outputs on Metal1 across the mid gap is blocked by A bars: use M2 (router)
        pass
    pad_g = gates[0]
    c.poly_contact(pad_g, y["yb"])
    pins = {"A": _in_bar(c, pad_g, y, "full")}
    for i, b in enumerate(bars):
        pins["Y" if i == 0 else f"Y{i}"] = b
    return Block("inv", x, xs[-1] + END_EXT, pins)


def tinv(c: RowCell, x: float, y) -> Block:
    """Clocked inverter with its enable inverter (see generators/tinv.py for the plan)."""
    xs = RowCell.columns("cgcggc", x + END_EXT)
    c1, g1, c2, g2, g3, c3 = xs
    _strips(c, x, c3 + END_EXT, y)
    ext = R["Gat.c"]
    _gate(c, g1, y["n0"] - ext, y["strap1"])
    _gate(c, g2, y["n0"] - ext, y["ya"])
    _gate(c, g2, y["p0"] - ext, y["strap1"])
    c.rect("GatPoly", g1 - R["Gat.a"] / 2, y["strap0"], g2 + R["Gat.a"] / 2, y["strap1"])
    _gate(c, g3, y["n0"] - ext, y["p1"] + ext)
    c.poly_contact(g1, y["yb"])
    c.poly_contact(g2, y["ya"])
    c.poly_contact(g3, y["yb"])
    nc, pc = _contacts(c, (c1, c2, c3), y)
    m, e, h = R["M1.a"] / 2, R["M1.c1"], c.rowt.pin_width / 2
    c.rect("Metal1", c1 - m, nc[c1][0] - e, c1 + m, pc[c1][1] + e)
    c.rect("Metal1", c1 - m, y["ya"] - h, g2 + h, y["ya"] + h)
    _to_rails(c, c2, nc, pc)
    pins = {"TE_B": _in_bar(c, g1, y), "A": _in_bar(c, g3, y), "Y": _out_bar(c, c3, nc, pc)}
    return Block("tinv", x, c3 + END_EXT, pins)


def tgmux(c: RowCell, x: float, y) -> Block:
    """Input inverters and a transmission-gate pair on one diffusion:

        rail | A0 | a0b | g1 | n | g2 | a1b | A1 | rail
        g1: PMOS gate S, NMOS gate SB (passes a0b while S=0)
        g2: PMOS gate SB, NMOS gate S (passes a1b while S=1)

    Split gates take their halves from pads on tracks B (up) and A (down).
    """
    xs = RowCell.columns("cgcgcgcgc", x + END_EXT)
    r0, ga0, a0b, g1, n, g2, a1b, ga1, r1 = xs
    _strips(c, x, r1 + END_EXT, y)
    ext = R["Gat.c"]
    for g in (ga0, ga1):
        _gate(c, g, y["n0"] - ext, y["p1"] + ext)
        c.poly_contact(g, y["yb"])
    for g in (g1, g2):
        _gate(c, g, y["n0"] - ext, y["ya"])
        _gate(c, g, y["yb"], y["p1"] + ext)
        c.poly_contact(g, y["ya"])
        c.poly_contact(g, y["yb"])
    nc, pc = _contacts(c, xs[0::2], y)
    for xr in (r0, r1):
        _to_rails(c, xr, nc, pc)
    m, e = R["M1.a"] / 2, R["M1.c1"]
    for xc in (a0b, a1b):
        c.rect("Metal1", xc - m, nc[xc][0] - e, xc + m, pc[xc][1] + e)
    pins = {"A0": _in_bar(c, ga0, y, "full"), "A1": _in_bar(c, ga1, y, "full"),
            "S1": _in_bar(c, g1, y, "up"), "SB1": _in_bar(c, g1, y, "down"),
            "SB2": _in_bar(c, g2, y, "up"), "S2": _in_bar(c, g2, y, "down"),
            "Y": _out_bar(c, n, nc, pc)}
    return Block("tgmux", x, r1 + END_EXT, pins)


def block_width(kind: str, **kw) -> float:
    seq = {"inv": "c" + "gc" * kw.get("nf", 1), "tinv": "cgcggc", "tgmux": "cgcgcgcgc"}[kind]
    return RowCell.strip_span(seq)


# --------------------------------------------------------------- composition --
BLOCKS = {"inv": inv, "tinv": tinv, "tgmux": tgmux}


def compose(name: str, stages: list[tuple[str, dict, dict]], *, wn: float, wp: float,
            pins: dict[str, tuple[str, str]], outputs: tuple[str, ...] = ()) -> RowCell:
    """Place stages left to right and join their nets on Metal2.

    stages: (block kind, block params, {block pin: net}).
    pins:   top-level pin -> (stage index as str, block pin) whose Metal1 bar carries the label.
    Nets with one bar need no Metal2. Each multi-bar net gets the lowest Metal2
    track free over its x-span (left-edge channel assignment).
    """
    r = _row()
    y = plan(wn, wp)
    gap = R["Act.b"]
    span = sum(block_width(k, **p) for k, p, _ in stages) + gap * (len(stages) - 1)
    margin = R["pSD.c"]
    sites = math.ceil((span + 2 * margin) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    c.frame()
    x = snap((c.width - span) / 2)
    blocks: list[Block] = []
    for kind, params, _ in stages:
        b = BLOCKS[kind](c, x, y, **params)
        blocks.append(b)
        x = snap(b.x1 + gap)
    c.pmos_implant(y["p0"])
    # nets -> bars
    nets: dict[str, list[Box]] = {}
    for b, (_, _, conn) in zip(blocks, stages):
        for bp, net in conn.items():
            keys = [k for k in b.pins if k == bp or (bp == "Y" and k.startswith("Y"))]
            if not keys:
                raise ValueError(f"{name}: block {b.kind} has no pin {bp}")
            nets.setdefault(net, []).extend(b.pins[k] for k in keys)
    tracks = m2_tracks(y)
    route_m2(c, nets, tracks, n_up=sum(1 for t in tracks if t > y["ya"]))
    for pin, (idx, bp) in pins.items():
        c.label(pin, "Metal1", blocks[int(idx)].pins[bp], "OUTPUT" if pin in outputs else "INPUT")
    return c


def route_m2(c: RowCell, nets: dict[str, list[Box]], tracks: list[float],
             n_up: int | None = None) -> dict[str, float]:
    """Join each net's bars by a horizontal Metal2 track and one Via1 per bar."""
    v = R["V1.a"] / 2
    m2h = R["M2.a"] / 2
    ext = v + R["V1.c"] + 0.0                # Metal2 end beyond the outer vias (V1 enclosure)
    ext = max(ext, v + 0.05)                 # Metal2 endcap enclosure of Via1 (V1.c1 on M2 side)
    n_up = len(tracks) if n_up is None else n_up
    c.vias = {}                              # net -> [(x, y)] of its Via1s (damage tests)
    busy: dict[float, list[tuple[float, float]]] = {t: [] for t in tracks}
    used: dict[str, float] = {}
    order = sorted((n for n in nets if len(nets[n]) > 1),
                   key=lambda n: (min(b[0] for b in nets[n]), n))
    def reach(b, t):
        return b[1] + v + R["V1.c1"] <= t + 1e-9 and t <= b[3] - v - R["V1.c1"] + 1e-9

    def place(net, bars):
        xs = [snap((b[0] + b[2]) / 2) for b in bars]
        lo, hi = min(xs) - ext, max(xs) + ext
        for t in tracks:
            if all(reach(b, t) for b in bars) and \
                    all(hi + R["M2.b"] <= a or lo >= z + R["M2.b"] for a, z in busy[t]):
                busy[t].append((lo, hi))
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
