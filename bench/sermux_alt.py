"""Serialiser topology study (issue 12): alternatives to the library's generators/mux.py sermux.

Candidates are hand CDLs in bench/sermux_alt/ (never library cells). At schematic level they
run through the PRBS7 eye bench with bench/sermux_sizing.py (group values are per-device
widths, as each CDL writes its devices):

  python -m bench.sermux_sizing --cdl bench/sermux_alt/flintmux_sermux_t6.cdl \
      --subckt flintmux_sermux_t6 --point odrv=1.48/2.6

Two of them are also drawn here from the stage blocks (generators/blocks.py compose, the
library cell's own drawing style), LVS-checked against their CDL, Magic-extracted and run
through the same bench; the extracted wiring per net (Via1 probe labels) is printed, and the
eye is re-run with the extracted capacitors scaled (``--scale``) or with some nets' wiring
removed (``--drop``, e.g. ``CK+CKB+CKD``), as bench/sermux_wiring.py does for the library cell:

  python -m bench.sermux_alt --variant t6 --points typ:6,typ:8,slow:4,slow:5 --scale 0,0.3 \
      --drop CK+CKB+CKD+yn+yb+lb0+lb1
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from bench import eye
from bench.sermux_wiring import edited, net_caps
from flintmux.errors import FlowError
from flintmux.layout.draw import END_EXT
from flintmux.layout.generators import blocks as B
from flintmux.layout.generators.blocks import compose
from flintmux.layout.tech import RULES as R, snap

ROOT = eye.ROOT
WORK = eye.BUILD_EYE / "alt"
CDL_DIR = ROOT / "bench/sermux_alt"
WN, WP = 0.64, 0.90          # the stage blocks' cell plan (generators/mux.py WN/WP)

# (count, wn, wp per finger or block, um); the CDLs repeat them
CINV = {"ckb": (2, 0.55, 0.84), "ckd": (1, 0.64, 0.90), "ckl": (1, 0.74, 1.12), "li": (2, 0.64, 0.90),
        "lk": (1, 0.30, 0.30), "kf": (1, 0.30, 0.30), "mx": (2, 0.64, 0.90), "ob": (1, 0.74, 1.12),
        "odrv": (3, 0.50, 0.86)}
T6 = {"ckb": (2, 0.74, 0.90), "ckd": (1, 0.64, 0.90), "ckl": (1, 0.74, 1.12), "li": (2, 0.64, 0.90),
      "lk": (1, 0.30, 0.30), "lf": (2, 0.74, 1.12), "tg": (1, 0.64, 0.90), "ob": (1, 0.74, 1.12),
      "odrv": (2, 0.74, 1.12)}


def _w(sz, g):
    return {"wn": sz[g][1], "wp": sz[g][2]}


def _inv(sz, g, flip=False, **kw):
    return {"nf": sz[g][0], **_w(sz, g), "flip": flip, **kw}


def cinv(*, name: str, sz: dict = CINV):
    """Clocked-inverter mux fed by the latch storage nodes (flintmux_sermux_cinv.cdl). Left to
    right latch 1, latch 0, splitter, mux, output: the only section order whose nets fit the
    blocks' seven Metal2 tracks."""
    open_ = {0: {"EN": "ckl0", "ENB": "CK"}, 1: {"EN": "CK", "ENB": "ckl1"}}
    hold = {0: {"EN": "CK", "ENB": "ckl0"}, 1: {"EN": "ckl1", "ENB": "CK"}}
    leg = {0: {"EN": "CKD", "ENB": "CKB"}, 1: {"EN": "CKB", "ENB": "CKD"}}
    ci = {"clock_out": True}

    def latch(i, mirror):
        li = [(f"li{i}", ("cinv", {**ci, **_w(sz, "li"), "flip": (k % 2 == 1) != mirror},
                           {"A": f"D{i}", "Y": f"l{i}", **open_[i]})) for k in range(sz["li"][0])]
        lk = (f"lk{i}", ("cinv", {**ci, **_w(sz, "lk"), "flip": (len(li) % 2 == 1) != mirror},
                         {"A": f"f{i}", "Y": f"l{i}", **hold[i]}))
        kf = (f"kf{i}", ("inv", _inv(sz, "kf", not mirror), {"A": f"l{i}", "Y": f"f{i}"}))
        ckl = (f"ckl{i}", ("inv", _inv(sz, "ckl", mirror), {"A": "CK", "Y": f"ckl{i}"}))
        st = [ckl] + li + [lk, kf]
        return st[::-1] if mirror else st

    named = [*latch(1, True), *latch(0, False),
             ("ckb", ("inv", _inv(sz, "ckb"), {"A": "CK", "Y": "CKB"})),
             *[("ckd", ("tgon", _w(sz, "ckd"), {"A": "CK", "Y": "CKD"})) for _ in range(sz["ckd"][0])],
             *[(f"mx{i}", ("cinv", {**ci, **_w(sz, "mx"), "flip": k % 2 == 1},
                           {"A": f"l{i}", "Y": "yn", **leg[i]})) for i in (0, 1) for k in range(sz["mx"][0])],
             ("ob", ("inv", _inv(sz, "ob", True), {"A": "yn", "Y": "yb"})),
             ("odrv", ("inv", _inv(sz, "odrv"), {"A": "yb", "Y": "Y"}))]
    return _compose(name, named)


def t6(*, name: str, sz: dict = T6):
    """The library cell's latches and transmission-gate mux, no CK input buffer and no data input
    inverters (flintmux_sermux_t6.cdl), in the library cell's order: latch 0, splitter, mux,
    output, latch 1."""
    nli = sz["li"][0]
    li = {"clock_out": True, **_w(sz, "li")}
    hold = {0: {"EN": "CK", "ENB": "ckl0"}, 1: {"EN": "ckl1", "ENB": "CK"}}
    open_ = {0: {"EN": "ckl0", "ENB": "CK"}, 1: {"EN": "CK", "ENB": "ckl1"}}
    named = [
        ("ckl0", ("inv", _inv(sz, "ckl", True, in_bar="low"), {"A": "CK", "Y": "ckl0"})),
        *[("li0", ("cinv", {**li, "flip": i % 2 == 0}, {"A": "D0", "Y": "l0", **open_[0]})) for i in range(nli)],
        ("lk0", ("cinv", {**_w(sz, "lk"), "flip": nli % 2 == 0}, {"A": "lb0", "Y": "l0", **hold[0]})),
        ("lf0", ("inv", _inv(sz, "lf"), {"A": "l0", "Y": "lb0"})),
        ("ckb", ("inv", _inv(sz, "ckb", in_bar="low"), {"A": "CK", "Y": "CKB"})),
        *[("ckd", ("tgon", _w(sz, "ckd"), {"A": "CK", "Y": "CKD"})) for _ in range(sz["ckd"][0])],
        *[("tg", ("tgpair", _w(sz, "tg"), {"A0": "lb0", "A1": "lb1", "Y": "yn",
                                           "N1": "CKD", "P1": "CKB", "N2": "CKB", "P2": "CKD"}))
          for _ in range(sz["tg"][0])],
        ("ob", ("inv", _inv(sz, "ob"), {"A": "yn", "Y": "yb"})),
        ("odrv", ("inv", _inv(sz, "odrv"), {"A": "yb", "Y": "Y"})),
        ("lf1", ("inv", _inv(sz, "lf", True), {"A": "l1", "Y": "lb1"})),
        ("lk1", ("cinv", {**_w(sz, "lk"), "flip": nli % 2 == 1}, {"A": "lb1", "Y": "l1", **hold[1]})),
        *[("li1", ("cinv", {**li, "flip": i % 2 == 1}, {"A": "D1", "Y": "l1", **open_[1]})) for i in range(nli)],
        ("ckl1", ("inv", _inv(sz, "ckl", in_bar="low"), {"A": "CK", "Y": "ckl1"})),
    ]
    return _compose(name, named, quiet=("CK",))


def _compose(name, named, quiet=()):
    idx: dict[str, str] = {}
    for i, (k, _) in enumerate(named):
        idx.setdefault(k, str(i))
    pins = {"D0": (idx["li0"], "A"), "D1": (idx["li1"], "A"), "CK": (idx["ckb"], "A"), "Y": (idx["odrv"], "Y")}
    return compose(name, [st for _, st in named], wn=WN, wp=WP, pins=pins, outputs=("Y",), quiet=quiet)


def tgmux2(c, xc0: float, y, *, flip: bool = False) -> B.Placed:
    """Two-finger input inverters and a transmission-gate pair on one diffusion (the
    latches' output inverters and the mux, with lb0/lb1 never leaving Metal1):

        a0o | A0 | rail | A0 | a0b | g1 | n | g2 | a1b | A1 | rail | A1 | a1o
        g1: PMOS gate S1, NMOS gate SB1 (passes a0b while S=0)
        g2: PMOS gate SB2, NMOS gate S2 (passes a1b while S=1)

    Each inverter's two gates share the rail column and join on the top poly strap; its
    outer drain column joins the inner one on Metal1 at track A (over the rail column's
    gap and the two gates, whose pads sit on track B with "up" input bars).
    """
    cg, cgb = B.CG, B.CG_BAR
    xs = B._place_columns(xc0, [cg, cg, cg, cg, cg, cgb, cgb, cg, cg, cg, cg, cg], flip)
    a0o, ga0o, r0, ga0, a0b, g1, n, g2, a1b, ga1, r1, ga1o, a1o = xs
    B._strips(c, xs, y)
    for gg in (ga0o, ga0, ga1o, ga1):
        B._full_gate(c, gg, y, strap=True)
    ga = R["Gat.a"] / 2
    for u, v in ((ga0o, ga0), (ga1, ga1o)):
        c.rect("GatPoly", min(u, v) - ga, y["strap0"], max(u, v) + ga, y["strap1"])
    for gg in (g1, g2):
        B._split_gate(c, gg, y)
    for gg in (ga0, ga1):
        c.poly_contact(gg, y["yb"])
    nc, pc = B._contacts(c, (a0o, r0, a0b, n, a1b, r1, a1o), y)
    for xr in (r0, r1):
        B._to_rails(c, xr, nc, pc)
    m, e = R["M1.a"] / 2, R["M1.c1"]
    for xc in (a0o, a0b, a1b, a1o):
        c.rect("Metal1", xc - m, nc[xc][0] - e, xc + m, pc[xc][1] + e)
    for u, v in ((a0o, a0b), (a1b, a1o)):
        c.rect("Metal1", min(u, v) - m, y["ya"] - m, max(u, v) + m, y["ya"] + m)
    pins = {"A0": B._in_bar(c, ga0, y, "up"), "A1": B._in_bar(c, ga1, y, "up"),
            "S1": B._in_bar(c, g1, y, "up"), "SB1": B._in_bar(c, g1, y, "down"),
            "SB2": B._in_bar(c, g2, y, "up"), "S2": B._in_bar(c, g2, y, "down"),
            "Y": B._out_bar(c, n, nc, pc, 0)}
    return B._placed("tgmux2", xs, ("S", "S"), pins, flip)


# compose() looks blocks up by kind in blocks.BLOCKS; the study block joins it only while this
# bench is imported (it is not a library block)
B.BLOCKS.setdefault("tgmux2", tgmux2)

T7 = {"ckb": (2, 0.74, 0.90), "ckd": (1, 0.64, 0.90), "ckl": (1, 0.74, 1.12), "li": (2, 0.64, 0.90),
      "lk": (1, 0.30, 0.30), "kf": (1, 0.30, 0.30), "ob": (1, 0.74, 1.12), "odrv": (2, 0.74, 1.12)}
T7_ORDER = "1 s m o 0"


def t7(*, name: str, sz: dict = T7, order: str = T7_ORDER):
    """t6 with the latch output inverters and the transmission-gate pair in one tgmux2 block
    (flintmux_sermux_t7.cdl; each keeper has its own feedback inverter, since lb0/lb1 stay
    inside the block). order: latch 1, splitter, mux block, output inverters, latch 0."""
    nli = sz["li"][0]
    li = {"clock_out": True, **_w(sz, "li")}
    hold = {0: {"EN": "CK", "ENB": "ckl0"}, 1: {"EN": "ckl1", "ENB": "CK"}}
    open_ = {0: {"EN": "ckl0", "ENB": "CK"}, 1: {"EN": "CK", "ENB": "ckl1"}}

    def latch(i, mirror):
        st = [(f"ckl{i}", ("inv", _inv(sz, "ckl", not mirror, in_bar="low"), {"A": "CK", "Y": f"ckl{i}"})),
              *[(f"li{i}", ("cinv", {**li, "flip": (k % 2 == 0) != mirror}, {"A": f"D{i}", "Y": f"l{i}", **open_[i]}))
                for k in range(nli)],
              (f"lk{i}", ("cinv", {**_w(sz, "lk"), "flip": (nli % 2 == 0) != mirror},
                          {"A": f"f{i}", "Y": f"l{i}", **hold[i]})),
              (f"kf{i}", ("inv", _inv(sz, "kf", mirror), {"A": f"l{i}", "Y": f"f{i}"}))]
        return st[::-1] if mirror else st

    sec = {"0": lambda: latch(0, True), "1": lambda: latch(1, False),
           "s": lambda: [("ckb", ("inv", _inv(sz, "ckb", in_bar="low"), {"A": "CK", "Y": "CKB"})),
                         *[("ckd", ("tgon", _w(sz, "ckd"), {"A": "CK", "Y": "CKD"})) for _ in range(sz["ckd"][0])]],
           "m": lambda: [("tg", ("tgmux2", {}, {"A0": "l1", "A1": "l0", "Y": "yn",
                                                 "S1": "CKD", "SB1": "CKB", "SB2": "CKB", "S2": "CKD"}))],
           "o": lambda: [("ob", ("inv", _inv(sz, "ob"), {"A": "yn", "Y": "yb"})),
                         ("odrv", ("inv", _inv(sz, "odrv"), {"A": "yb", "Y": "Y"}))]}
    keys = order.split()
    if sorted(keys) != sorted(sec):
        raise ValueError(f"order {order!r}: each of {sorted(sec)} once")
    return _compose(name, [st for k in keys for st in sec[k]()], quiet=("CK",))


def tg(*, name: str):
    """t6 hand-placed (flintmux/layout/generators/sermux_tg.py; flintmux_sermux_tg.cdl)."""
    from flintmux.layout.generators.sermux_tg import sermux_tg
    return sermux_tg(name=name)


VARIANTS = {"cinv": cinv, "t6": t6, "t7": t7, "tg": tg}


def draw_extract(variant: str, probe: bool) -> tuple[Path, int]:
    from flintmux.verify.kit import extract, run_lvs
    cell_name = f"flintmux_sermux_{variant}"
    wd = WORK / variant / ("probe" if probe else "plain")
    wd.mkdir(parents=True, exist_ok=True)
    cell = VARIANTS[variant](name=cell_name)
    if probe:        # name the inner nets in the extracted netlist (never in an LVS'd cell)
        for net, vias in cell.vias.items():
            x, y = vias[0]
            cell.cell.shapes(cell.li("Metal2.text")).insert(
                kdb.Text(net, kdb.Trans(kdb.Vector(round(x * 1000), round(y * 1000)))))
    gds = wd / f"{cell_name}.gds"
    cell.write(gds)
    if not probe:
        r = run_lvs(cell_name, gds, CDL_DIR / f"{cell_name}.cdl", wd / "lvs")
        if not r.ok:
            raise FlowError(f"{cell_name} LVS: {r.message}")
        print(f"{cell_name}: {cell.sites} sites, LVS {r.message}")
    return extract(cell_name, gds, wd / "ext"), cell.sites


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.sermux_alt", description=__doc__.split("\n")[0])
    ap.add_argument("--variant", choices=sorted(VARIANTS), default="t6")
    ap.add_argument("--points", default="typ:6,typ:8,slow:4,slow:5", help="corner:rate,... (Gb/s)")
    ap.add_argument("--scale", default="", help="also with every extracted capacitor scaled: f1,f2,...")
    ap.add_argument("--drop", action="append", default=[],
                    help="also with these nets' wiring removed (net+net+...; repeatable)")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        pts = [(c, float(r)) for c, r in (p.split(":") for p in a.points.split(",") if p)]
        cell_name = f"flintmux_sermux_{a.variant}"
        net, _ = draw_extract(a.variant, probe=False)
        probe, _ = draw_extract(a.variant, probe=True)
        lines = probe.read_text().splitlines()
        caps = net_caps(lines)
        print("wiring fF: " + ", ".join(f"{n} {c:.1f}" for n, c in caps.most_common() if c >= 1.0))
        cases = [("as drawn", net)]
        for f in filter(None, a.scale.split(",")):
            p = probe.parent / f"scaled_{f}.spice"
            p.write_text(edited(lines, scale=float(f)))
            cases.append((f"wiring x{f}", p))
        for d in a.drop:
            p = probe.parent / f"drop_{d.replace('+', '_')}.spice"
            p.write_text(edited(lines, drop=tuple(d.split("+"))))
            cases.append((f"no wiring on {d}", p))
        todo = [(lab, p, c, r) for lab, p in cases for c, r in pts]

        def one(t):
            lab, p, c, r = t
            tag = f"{a.variant}_{lab.replace(' ', '_').replace('+', '_')}"
            return lab, eye.run(eye.Serialiser(tag, p, cell_name), c, r, png=False, workroot=WORK / "runs")
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            for lab, r in ex.map(one, todo):
                shut = r.bit_errors or r.note
                print(f"{lab:40s} {r.corner:4s} {r.rate_gbps:g} Gb/s: eye {r.eye_width_ui:.2f} UI, " +
                      (f"{r.bit_errors} bit errors" if shut else
                       f"DDJ {r.ddj_ps:.1f} ps, DCD r/f {r.dcd_rf_ps:+.1f} ps, mismatch {r.mismatch_ps:+.1f} ps") +
                      f", {r.energy_fj_per_bit:.1f} fJ/bit")
    except (FlowError, ValueError) as e:
        print(f"sermux_alt: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
