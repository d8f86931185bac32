"""Schematic-level sizing sweep for the tri-state cells (issue 13), before drawing.

Each candidate is one parameter set of a generator (flintmux/generators/tristate.py or
tinv.py). The bench writes the candidate's schematic (the same topology the hand CDL
of that generator describes), takes its area from the generator itself (the drawn
cell's sites, so area is exact), and simulates it with the kit models beside the kit's
own schematic cells (sg13g2_einvn_2/4/8, sg13g2_ebufn_2/4/8; the kit Liberty matches
its schematic within 2 %, FLOW_NOTES).

Figure of merit = the issue-13 goal: area x delay at the drive's natural load,
x1: 10 fF, x4: 40 fF, x16: 160 fF; delay = mean of the A->Y rise and fall, 50 %-50 %,
A an ideal ramp of 100 ps 20-80 % slew (166.7 ps 0-100 %), TE_B = 0; compared with
the best kit cell of the family at the same load (the lowest area x delay there).
Drive = output current with Y held at VDD/2 (mean of pull-down and pull-up), to check
that x4 / x16 carry 4x / 16x the x1's current within 15 %.

Schematic figures have no wiring: extracted figures run ~10-25 % slower (the bench
prints the shipped cells' CDL next to their Liberty to show that gap).

Command line:
  python -m bench.tristate_sizing [--corners typ,slow] [--report reports/tristate_sizing.md]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import (BUILD_BENCH, Subject, corner_header, instance,  # noqa: E402
                               kit_area, parse_values, run_ngspice, write_kit_cells)
from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import CORNERS  # noqa: E402

SLEW_S = 100e-12                    # the issue-13 table: 100 ps input slew (20-80 %)
RAMP_S = SLEW_S / 0.6
T_RISE, T_FALL = 0.50037e-9, 3.00041e-9
T_STOP = 5.5e-9
NATURAL_FF = {1: 10.0, 4: 40.0, 16: 160.0}
KIT = {"tinv": ["sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8"],
       "tbuf": ["sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8"]}


@dataclass
class Cand:
    label: str
    family: str                   # tinv | tbuf
    drive: int                    # 1, 4, 16
    gen: str                      # "tristate" | "tinv" | "tbufnn" | "tinvtg" | "nandnor" (not drawn: area estimated)
    params: dict = field(default_factory=dict)

    def area(self) -> float:
        if self.gen == "nandnor":
            return nandnor_area_estimate(**self.params)
        from flintmux.layout.generators.tbufnn import tbufnn
        from flintmux.layout.generators.tinv import tinv
        from flintmux.layout.generators.tinvtg import tinvtg
        from flintmux.layout.generators.tristate import tristate
        from flintmux.layout.template import row
        make = {"tristate": tristate, "tinv": tinv, "tbufnn": tbufnn, "tinvtg": tinvtg}[self.gen]
        c = make(name="sizing", **self.params)
        r = row()
        return c.sites * r.site_width * r.height

    def subckt(self, name: str) -> str:
        """Schematic of the candidate, in the hand CDL's form (w = total width, ng)."""
        p = self.params
        if self.gen == "nandnor":
            return nandnor_subckt(name, **p)
        if self.gen == "tbufnn":                  # drawn: 2- or 1-finger pre-drivers, 2-finger enable inverter
            return nandnor_subckt(name, f=p["fingers"], m=p.get("pre_fingers", 2), te=2,
                                  wn=p["wn"], wp=p["wp"], wn_pre=p.get("wn_pre"))
        if self.gen == "tinvtg":                  # drawn: gated output gates (tinvtg.py)
            return tinvtg_subckt(name, f=p["fingers"], wn=p["wn"], wp=p["wp"])
        if self.gen == "tinv":                    # pilot: one stack, data devices at Y
            wn, wp = p.get("wn", 0.64), p.get("wp", 0.90)
            f = a = te = 1
            pre, out = 0, "A"
        else:
            wn, wp = p["wn"], p["wp"]
            f = p["fingers"]
            a = p.get("a_fingers") or f
            te, pre, out = p.get("n_te", 1), p.get("n_pre", 0), p.get("output", "E")
        d = "AB" if pre else "A"

        def m(nm, dn, g, s, b, model, w, ng):
            return f"X{nm} {dn} {g} {s} {b} {model} w={w * ng:.3f}u l=0.13u ng={ng} m=1"
        n, pm = "sg13_lv_nmos", "sg13_lv_pmos"
        lines = [f".subckt {name} A TE_B Y VDD VSS",
                 m("MN0", "TE", "TE_B", "VSS", "VSS", n, wn, te),
                 m("MP0", "TE", "TE_B", "VDD", "VDD", pm, wp, te)]
        if pre:
            lines += [m("MN3", "AB", "A", "VSS", "VSS", n, wn, pre),
                      m("MP3", "AB", "A", "VDD", "VDD", pm, wp, pre)]
        if out == "A":     # enable devices at the rails, data devices at Y
            lines += [m("MN1", "nm", "TE", "VSS", "VSS", n, wn, f),
                      m("MN2", "Y", d, "nm", "VSS", n, wn, a),
                      m("MP1", "pm", "TE_B", "VDD", "VDD", pm, wp, f),
                      m("MP2", "Y", d, "pm", "VDD", pm, wp, a)]
        else:              # data devices at the rails, enable devices at Y
            lines += [m("MN1", "nm", d, "VSS", "VSS", n, wn, a),
                      m("MN2", "Y", "TE", "nm", "VSS", n, wn, f),
                      m("MP1", "pm", d, "VDD", "VDD", pm, wp, a),
                      m("MP2", "Y", "TE_B", "pm", "VDD", pm, wp, f)]
        return "\n".join(lines + [".ends", ""])


def nandnor_subckt(name: str, *, f: int, m: int, te: int = 1, wn: float = 0.86, wp: float = 1.20,
                   wn_pre: float | None = None) -> str:
    """Tri-state buffer with NAND/NOR pre-drivers and an unstacked output pair:
    PG = NAND(A, TE) drives the output PMOS, NG = NOR(A, TE_B) the output NMOS
    (f fingers each); m fingers per pre-driver device. No stack at Y: the same drive
    with half the output width of a stacked tri-state, and Y in high impedance sees only
    the f output drains. wn_pre: the pre-drivers' (and enable inverter's) NMOS width, if
    not wn (tbufnn.py's one-finger x4 balances rise and fall with it)."""
    def d(nm, dn, g, s_, b, model, w, ng):
        return f"X{nm} {dn} {g} {s_} {b} {model} w={w * ng:.3f}u l=0.13u ng={ng} m=1"
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    wq = wn if wn_pre is None else wn_pre
    return "\n".join([
        f".subckt {name} A TE_B Y VDD VSS",
        d("MT0", "TE", "TE_B", "VSS", "VSS", n, wq, te), d("MT1", "TE", "TE_B", "VDD", "VDD", p, wp, te),
        d("MA0", "PG", "A", "x1", "VSS", n, wq, m), d("MA1", "x1", "TE", "VSS", "VSS", n, wq, m),
        d("MA2", "PG", "A", "VDD", "VDD", p, wp, m), d("MA3", "PG", "TE", "VDD", "VDD", p, wp, m),
        d("MB0", "NG", "A", "VSS", "VSS", n, wq, m), d("MB1", "NG", "TE_B", "VSS", "VSS", n, wq, m),
        d("MB2", "NG", "A", "x2", "VDD", p, wp, m), d("MB3", "x2", "TE_B", "VDD", "VDD", p, wp, m),
        d("MO0", "Y", "NG", "VSS", "VSS", n, wn, f), d("MO1", "Y", "PG", "VDD", "VDD", p, wp, f),
        ".ends", ""])


def tinvtg_subckt(name: str, *, f: int, wn: float = 0.86, wp: float = 1.20) -> str:
    """Tri-state inverter with gated output gates (flintmux/layout/generators/tinvtg.py):
    A reaches PG / NG (output PMOS / NMOS gates, f fingers each, unstacked) through
    transmission gates opened by TE / TE_B (the turn-on edge of each through two fingers);
    disabled, PG is pulled to VDD and NG to VSS. One inversion from A to Y, and Y in high
    impedance sees only the f output drains."""
    def d(nm, dn, g, s_, b, model, w, ng):
        return f"X{nm} {dn} {g} {s_} {b} {model} w={w * ng:.3f}u l=0.13u ng={ng} m=1"
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return "\n".join([
        f".subckt {name} A TE_B Y VDD VSS",
        d("MT0", "TE", "TE_B", "VSS", "VSS", n, wn, 2), d("MT1", "TE", "TE_B", "VDD", "VDD", p, wp, 2),
        d("MG0", "PG", "TE", "A", "VSS", n, wn, 2), d("MG1", "PG", "TE_B", "A", "VDD", p, wp, 1),
        d("MG2", "PG", "TE", "VDD", "VDD", p, wp, 1),
        d("MG3", "NG", "TE", "A", "VSS", n, wn, 1), d("MG4", "NG", "TE_B", "A", "VDD", p, wp, 2),
        d("MG5", "NG", "TE_B", "VSS", "VSS", n, wn, 1),
        d("MO0", "Y", "NG", "VSS", "VSS", n, wn, f), d("MO1", "Y", "PG", "VDD", "VDD", p, wp, f),
        ".ends", ""])


def nandnor_area_estimate(*, f: int, m: int, te: int = 1, wn: float = 0.86, wp: float = 1.20) -> float:
    """Sites of a NAND/NOR tri-state buffer drawn in tristate.py's column style (an
    ESTIMATE, no generator yet): four islands (enable inverter, NAND2, NOR2, output),
    every column pitch the sectioned cell's (TIGHT), an Activ break between islands."""
    from flintmux.layout.draw import CONT_TO_GATE, END_EXT
    from flintmux.layout.generators.tristate import TIGHT
    from flintmux.layout.tech import RULES as R
    from flintmux.layout.template import row
    import math
    r = row()
    cols = [2 * te + 1, 4 * m + 1, 4 * m + 1, 2 * f + 1]          # contact + gate columns per island
    span = sum((k - 1) * TIGHT for k in cols) + 2 * (CONT_TO_GATE - TIGHT) * 3   # pin-bar gates
    span += (len(cols) - 1) * (2 * END_EXT + R["Act.b"]) + 2 * END_EXT
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    return sites * r.site_width * r.height


def shipped() -> list[Cand]:
    """The library's CellSpecs as candidates (their params = what is drawn today)."""
    from flintmux.layout.library import CELLS
    out = []
    for name, s in CELLS.items():
        if "_tinv_" in name or "_tbuf_" in name:
            fam, drv = name.split("_")[1], int(name.rsplit("_", 1)[1])
            gen = s.make.__name__
            out.append(Cand(f"{name} (shipped)", fam, drv, gen, dict(s.params)))
    return out


W = dict(wn=0.86, wp=1.20)          # the widest strips the sectioned plan fits (sect_plan)


def candidates() -> list[Cand]:
    c = shipped()
    # x1 inverter: the pilot's layout at its only widths, or one sectioned stack
    c += [Cand("tinv1 sect f1 a1 0.74/1.04", "tinv", 1, "tristate",
               dict(fingers=1, wn=0.74, wp=1.04, output="A")),
          Cand("tinv1 sect f1 a1 0.86/1.20", "tinv", 1, "tristate", dict(fingers=1, output="A", **W)),
          Cand("tinv1 sect f1 a2", "tinv", 1, "tristate", dict(fingers=1, a_fingers=2, output="A", **W))]
    # x4 inverter: A at Y (its Y capacitance passes the Z check at x4)
    for f, a in ((3, 3), (3, 2), (1, 3), (1, 4), (3, 4), (5, 4), (5, 5)):
        c.append(Cand(f"tinv4 sect f{f} a{a}", "tinv", 4, "tristate", dict(fingers=f, a_fingers=a, output="A", **W)))
    # x16 inverter: enable at Y (Z check) with fewer data fingers, and the A-at-Y variant
    for f, a in ((9, 20), (9, 16), (9, 14), (7, 16), (11, 16), (11, 14), (13, 12)):
        c.append(Cand(f"tinv16 E@Y f{f} a{a}", "tinv", 16, "tristate",
                      dict(fingers=f, a_fingers=a, n_te=2, output="E", wn=0.83, wp=1.17)))
    c.append(Cand("tinv16 A@Y f13 a12 (fails Z check)", "tinv", 16, "tristate",
                  dict(fingers=13, a_fingers=12, n_te=2, output="A", wn=0.83, wp=1.17)))
    # x16 inverter with gated output gates (tinvtg.py): unstacked output, f output fingers;
    # f6 is the one inside the 15 % band around 16x tinv_1's current
    for f in (4, 6, 8):
        c.append(Cand(f"tinv16 TG-gated f{f} (tinvtg)", "tinv", 16, "tinvtg", dict(fingers=f, **W)))
    # buffers: pre-inverter fingers as a taper from A to the output stage
    for wn, wp in ((0.74, 1.04), (0.86, 1.20)):
        c.append(Cand(f"tbuf1 f1 pre1 {wn}/{wp}", "tbuf", 1, "tristate",
                      dict(fingers=1, n_pre=1, output="A", wn=wn, wp=wp)))
    for pre in (1, 2, 3):
        c.append(Cand(f"tbuf4 f3 pre{pre}", "tbuf", 4, "tristate", dict(fingers=3, n_pre=pre, output="A", **W)))
    for f, a in ((3, 2), (1, 3), (1, 4)):
        c.append(Cand(f"tbuf4 f{f} a{a} pre1", "tbuf", 4, "tristate",
                      dict(fingers=f, a_fingers=a, n_pre=1, output="A", **W)))
    for f, a, pre in ((9, 20, 4), (9, 20, 8), (9, 16, 4), (9, 16, 5), (9, 16, 6), (9, 14, 5), (11, 16, 6), (13, 12, 5)):
        out = "A" if f == 13 else "E"
        c.append(Cand(f"tbuf16 {out}@Y f{f} a{a} pre{pre}" + (" (fails Z check)" if out == "A" else ""),
                      "tbuf", 16, "tristate",
                      dict(fingers=f, a_fingers=a, n_pre=pre, n_te=2, output=out, wn=0.83, wp=1.17)))
    # lead, not drawn: NAND/NOR pre-drivers and an unstacked output pair (area estimated)
    c.append(Cand("tbuf16 NAND/NOR f7 m2 (not drawn, area est.)", "tbuf", 16, "nandnor", dict(f=7, m=2)))
    # x4 NAND/NOR drawn with one-finger pre-drivers (tbufnn pre_fingers=1, 12 sites; the
    # column estimate above said 14): 2 output fingers = 4x the 0.86/1.20 x1 within 15 %
    c.append(Cand("tbuf4 NAND/NOR f2 pre1 (tbufnn)", "tbuf", 4, "tbufnn",
                  dict(fingers=2, pre_fingers=1, **W)))
    # ... with narrower pre-driver NMOS: slows the Y rise to the Y fall (clock-buffer balance)
    for wq in (0.74, 0.64):
        c.append(Cand(f"tbuf4 NAND/NOR f2 pre1 wn_pre {wq} (tbufnn)", "tbuf", 4, "tbufnn",
                      dict(fingers=2, pre_fingers=1, wn_pre=wq, **W)))
    # drawn NAND/NOR buffers (flintmux/layout/generators/tbufnn.py): output fingers
    for f in (6, 8, 10):
        c.append(Cand(f"tbuf16 NAND/NOR f{f} (tbufnn)", "tbuf", 16, "tbufnn", dict(fingers=f, **W)))
    return c


def deck(subjects, corner):
    vdd = float(CORNERS[corner]["vdd"])
    half = vdd / 2
    cache: dict = {}
    lines = corner_header(corner, [s.spice for s in subjects])
    lines.append(f"Vr r 0 PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP_S:.6e} {vdd:g} "
                 f"{T_FALL:.6e} {vdd:g} {T_FALL + RAMP_S:.6e} 0)")
    meas = []
    for k, (s, inv, loads) in enumerate(subjects_meta(subjects)):
        for L in loads:
            y = f"y{k}_{int(L)}"
            lines.append(instance(s, y, {"A": "r", "TE_B": "0", "Y": y, "Z": y, "VDD": "vdd", "VSS": "0"}, cache))
            lines.append(f"C{y} {y} 0 {L}f")
            edges = (("RISE", "FALL"), ("FALL", "RISE")) if inv else (("RISE", "RISE"), ("FALL", "FALL"))
            for e_in, e_out in edges:
                meas.append(f"meas tran d{e_out[0].lower()}_{y} TRIG v(r) VAL={half:g} {e_in}=1 "
                            f"TARG v({y}) VAL={half:g} {e_out}=1")
        for d, lvl in (("dn", 1 if inv else 0), ("up", 0 if inv else 1)):
            n = f"i{d}{k}"
            lines.append(f"Vy{n} y{n} 0 {half:g}")
            lines.append(instance(s, n, {"A": "vdd" if lvl else "0", "TE_B": "0", "Y": f"y{n}",
                                         "Z": f"y{n}", "VDD": "vdd", "VSS": "0"}, cache))
            meas.append(f"meas tran {n} FIND i(Vy{n}) AT={T_RISE - 0.1e-9:.6e}")
    lines += [".control", "set noaskquit", f"tran 1p {T_STOP:.6e} 0 5p"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_META: dict = {}


def subjects_meta(subjects):
    return [_META[s.label] for s in subjects]


def make_subjects(cands: list[Cand], outdir: Path) -> list[Subject]:
    outdir.mkdir(parents=True, exist_ok=True)
    subs = []
    for k, c in enumerate(cands):
        name = f"cand{k}"
        p = outdir / f"{name}.spice"
        p.write_text(c.subckt(name))
        s = Subject(c.label, name, p, c.area(), "cand")
        _META[c.label] = (s, c.family == "tinv", sorted(set(NATURAL_FF.values())))
        subs.append(s)
    kit = write_kit_cells(KIT["tinv"] + KIT["tbuf"], outdir)
    for fam, cells in KIT.items():
        for cell in cells:
            s = Subject(cell, cell, kit, kit_area(cell), "kit-sch")
            _META[cell] = (s, fam == "tinv", sorted(set(NATURAL_FF.values())))
            subs.append(s)
    return subs


def run(corners, outdir: Path) -> dict:
    cands = candidates()
    subs = make_subjects(cands, outdir)
    res = {}
    for corner in corners:
        wd = outdir / corner
        text = deck(subs, corner)
        out = run_ngspice(text, wd, f"sizing_{corner}")
        v = parse_values(out)
        r = {}
        for k, s in enumerate(subs):
            row = {"area": s.area}
            for L in sorted(set(NATURAL_FF.values())):
                y = f"y{k}_{int(L)}"
                try:
                    row[L] = 0.5 * (v[f"dr_{y}"] + v[f"df_{y}"]) * 1e12
                except KeyError:
                    raise FlowError(f"{s.label} {corner}: delay at {L} fF missing (see {wd})") from None
            row["i"] = 0.5 * (-v[f"idn{k}"] + v[f"iup{k}"]) * 1e6
            r[s.label] = row
        res[corner] = r
    return {"cands": cands, "res": res}


def markdown(data: dict, seconds: float) -> str:
    cands, res = data["cands"], data["res"]
    corners = list(res)
    out = ["# Tri-state sizing sweep (schematic, issue 13)", "",
           "Generated by `python -m bench.tristate_sizing` (method in its docstring). Schematic "
           "netlists with the kit models, no wiring; area = the generator's own cell for those "
           "parameters. A ramp 100 ps (20-80 %), TE_B = 0, delay = mean of rise and fall at the "
           "drive's natural load (x1 10 fF, x4 40 fF, x16 160 fF). `vs best kit` = our area x "
           "delay over the lowest kit area x delay of the family at that load (kit schematic). "
           "`I/I(x1)` = output current at Y = VDD/2 over the shipped x1's of the family "
           f"(target: the drive name within 15 %). Runtime {seconds:.0f} s.", ""]
    for corner in corners:
        r = res[corner]
        out += [f"## {corner}", "",
                "| candidate | area um2 | drive | load fF | delay ps | AxD um2*ns | vs best kit | I uA | I/I(x1) |",
                "|---|---|---|---|---|---|---|---|---|"]
        best = {}
        for fam, cells in KIT.items():
            for L in NATURAL_FF.values():
                best[(fam, L)] = min((r[c]["area"] * r[c][L] / 1e3, c) for c in cells)
        x1 = {fam: r[f"flintmux_{fam}_1 (shipped)"]["i"] for fam in KIT}
        for c in cands:
            L = NATURAL_FF[c.drive]
            row = r[c.label]
            axd = row["area"] * row[L] / 1e3
            b, bc = best[(c.family, L)]
            out.append(f"| {c.label} | {row['area']:.2f} | x{c.drive} | {L:g} | {row[L]:.1f} | {axd:.2f} | "
                       f"{axd / b:.2f} ({bc}) | {row['i']:.0f} | {row['i'] / x1[c.family]:.2f} |")
        for fam, cells in KIT.items():
            for cell in cells:
                row = r[cell]
                out.append(f"| {cell} | {row['area']:.2f} | kit | 10 / 40 / 160 | "
                           + " / ".join(f"{row[L]:.1f}" for L in NATURAL_FF.values()) + " | "
                           + " / ".join(f"{row['area'] * row[L] / 1e3:.2f}" for L in NATURAL_FF.values())
                           + f" | | {row['i']:.0f} | {row['i'] / x1[fam]:.2f} |")
        out.append("")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.tristate_sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "tristate_sizing.md")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        data = run([c for c in a.corners.split(",") if c], BUILD_BENCH / "tristate_sizing")
    except (FlowError, ValueError) as e:
        print(f"tristate_sizing: error: {e}", file=sys.stderr)
        return 2
    text = markdown(data, time.monotonic() - t0)
    tmp = a.report.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
