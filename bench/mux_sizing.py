"""Schematic-level sizing sweep for the x2 / x4 muxes (issue 13), run before drawing.

    python -m bench.mux_sizing [--corners typ,slow] [--report reports/mux_sizing.md]

Each variant is a netlist written here from its sizes (no parasitics), simulated beside
the kit's sg13g2_mux2_1 / _2 schematics in one ngspice process per corner (the kit's
Liberty follows its schematic within +-2 %, FLOW_NOTES). Figures as bench.peer_table
counts them: A0->X mean of rise and fall delay at 100 ps input slew (20-80 %) and the
natural load (10 fF x drive), area x delay against the best kit cell at that load;
also A0->X at 40 fF (the order within a family), S->X (X follows S) at the natural load,
and C(A0), C(S) by the charge method.

Variants
--------
tg  A0/A1 -> TG pair -> n -> inverter 1 (k1 fingers wn1/wp1) -> nb -> output inverter
    (nf fingers of 0.74/1.12, the x1's output finger: output current scales with nf);
    select inverter and TG as in flintmux_mux2tg_1. Area: sites of the layout plan of
    flintmux.layout.generators.mux2tg (generator's own ``sites``), so the sweep and the drawing
    agree.
ti  clocked-inverter mux (the kit's mux2 topology): select inverter, two clocked inverters
    with the data input next to n (stacks sn/sp), output inverter nf fingers. Area: the
    kit's own mux2 footprint plus one site per output finger beyond two (the kit mux2_1 and
    mux2_2 are 10 and 11 sites), an optimistic bound for a compact drawing.
tir the same with the data gate at the rail side and the select gate next to n, the order
    flintmux.layout.generators.mux2ti draws in one strip; area from its ``sites``.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import (BUILD_BENCH, corner_header, kit_area, kit_subckt,  # noqa: E402
                               parse_values, run_ngspice, write_kit_cells)
from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import CORNERS  # noqa: E402

SLEW_S = 100e-12
RAMP_S = SLEW_S / 0.6
T_RISE, T_FALL, T_STOP = 0.50037e-9, 2.30041e-9, 4.2e-9
SITE_AREA = 0.48 * 3.78
OUT_FINGER = (0.74, 1.12)
TG_X1 = (0.64, 0.88)
SEL = (0.64, 0.88)
LOADS = (10.0, 20.0, 40.0)


@dataclass(frozen=True)
class Variant:
    style: str            # "tg" | "ti"
    nf: int               # output fingers = drive
    w1: tuple = (0.74, 1.12)   # tg: inverter-1 finger width (n, p)
    k1: int = 1           # tg: inverter-1 fingers
    tg: tuple = TG_X1     # tg: TG widths; ti: clocked-inverter stack widths
    out: tuple = OUT_FINGER

    @property
    def name(self) -> str:
        if self.style == "tg":
            return (f"tg{self.nf}_i{self.k1}x{self.w1[0]:.2f}/{self.w1[1]:.2f}"
                    f"_tg{self.tg[0]:.2f}/{self.tg[1]:.2f}_o{self.out[0]:.2f}/{self.out[1]:.2f}")
        return f"{self.style}{self.nf}_st{self.tg[0]:.2f}/{self.tg[1]:.2f}_o{self.out[0]:.2f}/{self.out[1]:.2f}"

    @property
    def sub(self) -> str:
        return "v_" + "".join(ch if ch.isalnum() else "_" for ch in self.name)

    def sites(self) -> int:
        if self.style == "tg":
            from flintmux.layout.generators.mux2tg import sites
            return sites(nf=self.nf, k1=self.k1)
        if self.style == "tir":
            from flintmux.layout.generators.mux2ti import sites
            return sites(nf=self.nf)
        return 10 + max(0, self.nf - 1) if self.nf <= 2 else 11 + (self.nf - 2)

    @property
    def area(self) -> float:
        return self.sites() * SITE_AREA

    def netlist(self) -> str:
        def m(name, d, g, s, b, typ, w, nfing=1):
            return (f"X{name} {d} {g} {s} {b} sg13_lv_{typ} w={w * nfing:.2f}u l=0.13u "
                    f"ng={nfing}")
        on, op = self.out
        L = [f".subckt {self.sub} A0 A1 S X VDD VSS",
             m("n0", "SB", "S", "VSS", "VSS", "nmos", SEL[0]), m("p0", "SB", "S", "VDD", "VDD", "pmos", SEL[1])]
        if self.style == "tg":
            tn, tp = self.tg
            L += [m("n1", "n", "SB", "A0", "VSS", "nmos", tn), m("p1", "n", "S", "A0", "VDD", "pmos", tp),
                  m("n2", "n", "S", "A1", "VSS", "nmos", tn), m("p2", "n", "SB", "A1", "VDD", "pmos", tp),
                  m("n3", "nb", "n", "VSS", "VSS", "nmos", self.w1[0], self.k1),
                  m("p3", "nb", "n", "VDD", "VDD", "pmos", self.w1[1], self.k1),
                  m("n4", "X", "nb", "VSS", "VSS", "nmos", on, self.nf),
                  m("p4", "X", "nb", "VDD", "VDD", "pmos", op, self.nf)]
        elif self.style == "tir":
            # data gate at the rail side, select gate next to n (one strip, split select gates)
            sn, sp = self.tg
            L += [m("p1", "p0", "A0", "VDD", "VDD", "pmos", sp), m("p2", "n", "S", "p0", "VDD", "pmos", sp),
                  m("n1", "n0", "A0", "VSS", "VSS", "nmos", sn), m("n2", "n", "SB", "n0", "VSS", "nmos", sn),
                  m("p3", "p1", "A1", "VDD", "VDD", "pmos", sp), m("p4", "n", "SB", "p1", "VDD", "pmos", sp),
                  m("n3", "n1", "A1", "VSS", "VSS", "nmos", sn), m("n4", "n", "S", "n1", "VSS", "nmos", sn),
                  m("n5", "X", "n", "VSS", "VSS", "nmos", on, self.nf),
                  m("p5", "X", "n", "VDD", "VDD", "pmos", op, self.nf)]
        else:
            sn, sp = self.tg
            L += [m("p1", "p0", "S", "VDD", "VDD", "pmos", sp), m("p2", "n", "A0", "p0", "VDD", "pmos", sp),
                  m("n1", "n0", "SB", "VSS", "VSS", "nmos", sn), m("n2", "n", "A0", "n0", "VSS", "nmos", sn),
                  m("p3", "p1", "SB", "VDD", "VDD", "pmos", sp), m("p4", "n", "A1", "p1", "VDD", "pmos", sp),
                  m("n3", "n1", "S", "VSS", "VSS", "nmos", sn), m("n4", "n", "A1", "n1", "VSS", "nmos", sn),
                  m("n5", "X", "n", "VSS", "VSS", "nmos", on, self.nf),
                  m("p5", "X", "n", "VDD", "VDD", "pmos", op, self.nf)]
        return "\n".join(L + [".ends", ""])


def variants() -> list[Variant]:
    v = []
    for nf in (2, 4):
        for k1 in (1, 2):
            for w1 in ((0.64, 0.88), (0.74, 1.12)):
                for tg in ((0.64, 0.88), (0.50, 0.70)):
                    v.append(Variant("tg", nf, w1, k1, tg))
    v.append(Variant("tg", 1, (0.74, 1.12), 1, TG_X1))          # = flintmux_mux2tg_1's CDL
    # x4 output finger: a lighter nb load against a weaker finger (current within 15 % of 4 x1)
    for out in ((0.74, 1.00), (0.68, 1.12), (0.66, 1.00)):
        for w1 in ((0.74, 1.12), (0.64, 1.12)):
            v.append(Variant("tg", 4, w1, 1, TG_X1, out))
    for nf in (1, 2, 4):
        for st in ((0.64, 0.90), (0.74, 1.00), (0.84, 1.12)):
            v.append(Variant("ti", nf, tg=st))
        for st in ((0.60, 0.90), (0.64, 0.88), (0.74, 1.00)):    # 0.60 / 0.90: what the strip gap holds
            v.append(Variant("tir", nf, tg=st))
    # the drawn clocked-inverter mux (stacks 0.64 / 0.88, the most its strip gap allows):
    # output finger against the load on n
    for nf in (1, 2):
        for out in ((0.64, 0.96), (0.70, 1.04), (0.80, 1.20), (0.64, 1.12)):
            v.append(Variant("tir", nf, tg=(0.64, 0.88), out=out))
        # the same width budget in the gap (wn + wp), moved towards the PMOS stack (n rising
        # is the slower edge), with the output finger rebalanced
        for st in ((0.56, 0.96), (0.52, 1.00), (0.60, 0.92)):
            for out in ((0.74, 1.12), (0.84, 1.12)):
                v.append(Variant("tir", nf, tg=st, out=out))
    return v


KIT = ("sg13g2_mux2_1", "sg13g2_mux2_2")


def _pwl(vdd: float) -> str:
    return (f"PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP_S:.6e} {vdd:g} {T_FALL:.6e} {vdd:g} "
            f"{T_FALL + RAMP_S:.6e} 0)")


def run(corner: str, vs: list[Variant], workdir: Path) -> dict:
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    half = vdd / 2
    workdir.mkdir(parents=True, exist_ok=True)
    kf = write_kit_cells(list(KIT), workdir)
    vf = workdir / "variants.spice"
    vf.write_text("".join(v.netlist() for v in vs))
    subj = [(v.name, v.sub, v.nf) for v in vs] + [(k, k, int(k[-1])) for k in KIT]
    lines = corner_header(corner, [kf, vf]) + [f"Vr r 0 {_pwl(vdd)}"]
    meas = []
    kit_ports = {k: kit_subckt(k).split("\n")[0].split()[2:] for k in KIT}

    def inst(sub, name, nodes):
        ports = kit_ports.get(sub, ["A0", "A1", "S", "X", "VDD", "VSS"])
        return f"X{name} {' '.join(nodes[p] for p in ports)} {sub}"
    loads = lambda d: LOADS  # noqa: E731
    for i, (label, sub, d) in enumerate(subj):
        for L in loads(d):
            o = f"a{i}_{int(L)}"
            lines += [inst(sub, o, {"A0": "r", "A1": "0", "S": "0", "X": o, "VDD": "vdd", "VSS": "0"}),
                      f"C{o} {o} 0 {L}f"]
            meas += [f"meas tran dr_{o} TRIG v(r) VAL={half:g} RISE=1 TARG v({o}) VAL={half:g} RISE=1",
                     f"meas tran df_{o} TRIG v(r) VAL={half:g} FALL=1 TARG v({o}) VAL={half:g} FALL=1"]
        o = f"s{i}"
        lines += [inst(sub, o, {"A0": "0", "A1": "vdd", "S": "r", "X": o, "VDD": "vdd", "VSS": "0"}),
                  f"C{o} {o} 0 {10.0 * d}f"]
        meas += [f"meas tran dr_{o} TRIG v(r) VAL={half:g} RISE=1 TARG v({o}) VAL={half:g} RISE=1",
                 f"meas tran df_{o} TRIG v(r) VAL={half:g} FALL=1 TARG v({o}) VAL={half:g} FALL=1"]
        for pin, side in (("A0", {"A1": "0", "S": "0"}), ("S", {"A0": "0", "A1": "vdd"})):
            n = f"c{i}{pin.lower()}"
            nodes = {pin: f"in_{n}", "X": f"o_{n}", "VDD": "vdd", "VSS": "0", **side}
            lines += [f"V{n} in_{n} 0 {_pwl(vdd)}", inst(sub, n, nodes), f"C{n} o_{n} 0 {10.0 * d}f"]
            meas += [f"meas tran qr_{n} INTEG i(V{n}) FROM={T_RISE - 10e-12:.6e} TO={T_RISE + 1.5e-9:.6e}",
                     f"meas tran qf_{n} INTEG i(V{n}) FROM={T_FALL - 10e-12:.6e} TO={T_FALL + 1.5e-9:.6e}"]
    lines += [".control", "set noaskquit", f"tran 5e-12 {T_STOP:.6e} 0 5e-12"] + meas + \
             ["quit", ".endc", ".end"]
    out = run_ngspice("\n".join(lines) + "\n", workdir, f"sizing_{corner}")
    val = parse_values(out)
    res = {}
    for i, (label, sub, d) in enumerate(subj):
        def mean(o):
            try:
                return 0.5 * (val[f"dr_{o}"] + val[f"df_{o}"]) * 1e12
            except KeyError:
                raise FlowError(f"{label} {corner}: measurement {o} missing (see {workdir})") from None
        r = {"drive": d, "nat": mean(f"a{i}_{int(10 * d)}"), "top": mean(f"a{i}_40"),
             "s": mean(f"s{i}"), **{L: mean(f"a{i}_{int(L)}") for L in LOADS}}
        for pin in ("a0", "s"):
            n = f"c{i}{pin}"
            r[f"c{pin}"] = 0.5 * (-val[f"qr_{n}"] + val[f"qf_{n}"]) / vdd * 1e15
        res[label] = r
    return res


def report(results: dict[str, dict], vs: list[Variant]) -> str:
    out = ["# Mux sizing sweep (schematic level, before drawing)", "",
           "Generated by `python -m bench.mux_sizing` (definitions in its docstring). Schematic netlists, "
           "no parasitics, beside the kit's schematics in the same run. Delay = A0->X mean of rise and "
           "fall at 100 ps slew; natural load 10 fF x drive; ratio = area x delay / the best kit "
           "mux2 at that load (schematic, like the kit Liberty). C by the charge method (fF).", ""]
    area = {v.name: v.area for v in vs} | {k: kit_area(k) for k in KIT}
    sites = {v.name: v.sites() for v in vs} | {k: round(kit_area(k) / SITE_AREA) for k in KIT}
    for corner, res in results.items():
        out += [f"## {corner}", "", "| variant | sites | load fF | A0->X ps | ratio | A0->X at 40 fF | "
                "S->X ps | C(A0) | C(S) |", "|---|---|---|---|---|---|---|---|---|"]
        for label, r in res.items():
            L = 10 * r["drive"]
            best = min(area[k] * res[k][L] for k in KIT)
            ratio = area[label] * r["nat"] / best
            out.append(f"| {label} | {sites[label]} | {L:.0f} | {r['nat']:.1f} | {ratio:.2f} | "
                       f"{r['top']:.1f} | {r['s']:.1f} | {r['ca0']:.2f} | {r['cs']:.2f} |")
        out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.mux_sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "mux_sizing.md")
    a = ap.parse_args(argv)
    vs = variants()
    t = time.monotonic()
    try:
        res = {c: run(c, vs, BUILD_BENCH / "sizing" / c) for c in a.corners.split(",")}
    except FlowError as exc:
        print(f"mux_sizing: error: {exc}", file=sys.stderr)
        return 2
    text = report(res, vs) + f"\nRuntime: {time.monotonic() - t:.0f} s.\n"
    a.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
