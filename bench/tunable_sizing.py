"""Schematic sizing sweep for the current-starved tunable delay and its bias (issue 16, part 2).

Not a cell yet: this bench sizes the topology before anything is drawn.

Topology (all sg13_lv at 1.2 V):
* bias: VCTRL on the gate of an NMOS (wb x lb) whose drain current flows out of a
  diode-connected PMOS (VBP); a PMOS mirror (same size) sources that current into a
  diode-connected NMOS (VBN). VBN rises and VBP falls with VCTRL.
* delay: ``n`` current-starved inverters (inverter wn/wp at L 0.13 um, a starving NMOS
  gated by VBN under it and a starving PMOS gated by VBP over it, both ws x ls), then a
  plain output inverter with the kit's x1 sizes (0.74/1.12 um) so the edge leaving the cell
  is sharp whatever the control. n even + the output inverter = an inverting chain; the
  bench uses odd n so X follows A.

Figures per sizing and corner: delay A->X (50 %-50 %, 50 ps input slew, 10 fF, mean of
rise and fall) at VCTRL = 0.40 .. 1.20 V; tuning ratio = delay(min control) / delay(max
control); monotonic = the delay falls at every control step. The goal from the issue: at
every corner the tuning ratio covers the fixed chains' slow/fast delay spread, read from
reports/delay_vs_kit.md (extracted dly2_1/dly4_1/dly8_1: slow delay / fast delay).

  python -m bench.tunable_sizing [--report reports/tunable_sizing.md]
  python -m bench.tunable_sizing --final [--report reports/tunable_final.md]

``--final`` (the second round, before drawing): the candidates that can be drawn with the
row blocks (starving devices as wide as the inverter's, in one diffusion strip with it, as
the clocked-inverter block draws them), swept over the control as a fraction of VDD,
k = VCTRL / VDD = 0.35 .. 1.00 in 0.05 steps, with the bias cell's DC figures at each k:
VBN, VBP, the bias cell's supply current, and the current a starving NMOS / PMOS of the
drawn size carries at VBN / VBP with VDD/2 across it (the mirrored stage current).
"""
from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import BUILD_BENCH, NGSPICE_DIR, RAMP_S, need, parse_values, run_ngspice  # noqa: E402
from flintmux.conditions import CORNERS as KIT_CORNERS, SHORT  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402

LOAD_FF = 10.0
VCTRL = (0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20)
CORNERS = ("typ", "slow", "fast")
T_RISE, T_FALL, T_STOP, TMAX = 0.50037e-9, 10.50041e-9, 20.5e-9, 10e-12
OUT = (0.74, 1.12)


@dataclass(frozen=True)
class Sizing:
    n: int            # starved stages (odd: X follows A through the output inverter)
    wn: float         # inverter NMOS / PMOS width (L 0.13)
    wp: float
    ws: float         # starving devices' width (both) and length
    ls: float
    wb: float         # bias input NMOS (and mirrors) width and length
    lb: float
    wd: float | None = None   # diode NMOS / mirror width and length (PMOS 2 x wd); None: wb, lb
    ld: float | None = None

    @property
    def label(self) -> str:
        d = "" if self.wd is None else f"_d{self.wd:g}x{self.ld:g}"
        return f"n{self.n}_s{self.ws:g}x{self.ls:g}_b{self.wb:g}x{self.lb:g}{d}"


def dev(name, d, g, s, b, kind, w, l):
    ad = w * 0.34e-12
    pd = 2 * (w + 0.34) * 1e-6
    return (f"XM{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng=1 "
            f"ad={ad:.4e} as={ad:.4e} pd={pd:.4e} ps={pd:.4e} m=1")


def subckts(z: Sizing, tag: str) -> str:
    wd, ld = (z.wb, z.lb) if z.wd is None else (z.wd, z.ld)
    o = [f".subckt bias_{tag} VCTRL VBN VBP VDD VSS",
         dev("in", "VBP", "VCTRL", "VSS", "VSS", "n", z.wb, z.lb),
         dev("pd", "VBP", "VBP", "VDD", "VDD", "p", 2 * wd, ld),
         dev("pm", "VBN", "VBP", "VDD", "VDD", "p", 2 * wd, ld),
         dev("nd", "VBN", "VBN", "VSS", "VSS", "n", wd, ld), ".ends",
         f".subckt tdly_{tag} A X VBN VBP VDD VSS"]
    nets = ["A"] + [f"n{i}" for i in range(1, z.n + 1)]
    for i in range(z.n):
        a, y = nets[i], nets[i + 1]
        o += [dev(f"ps{i}", f"sp{i}", "VBP", "VDD", "VDD", "p", 2 * z.ws, z.ls),
              dev(f"p{i}", y, a, f"sp{i}", "VDD", "p", z.wp, 0.13),
              dev(f"n{i}", y, a, f"sn{i}", "VSS", "n", z.wn, 0.13),
              dev(f"ns{i}", f"sn{i}", "VBN", "VSS", "VSS", "n", z.ws, z.ls)]
    o += [dev("po", "X", nets[-1], "VDD", "VDD", "p", OUT[1], 0.13),
          dev("no", "X", nets[-1], "VSS", "VSS", "n", OUT[0], 0.13), ".ends"]
    return "\n".join(o) + "\n"


def deck(sizings: list[Sizing], corner: str) -> str:
    c = KIT_CORNERS[SHORT[corner]]
    vdd = float(c["vdd"])
    half = 0.5 * vdd
    lines = [f"* tunable delay sweep, corner {corner}",
             f".lib '{need(NGSPICE_DIR / 'models/cornerMOSlv.lib', 'cornerMOSlv.lib')}' {c['lib']}",
             f".temp {c['temp']}", ".option noacct", f"Vdd vdd 0 {vdd}",
             f"Vr r 0 PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP_S:.6e} {vdd:g} {T_FALL:.6e} {vdd:g} "
             f"{T_FALL + RAMP_S:.6e} 0)"]
    meas = []
    for k, z in enumerate(sizings):
        lines.append(subckts(z, f"z{k}"))
        for j, v in enumerate(VCTRL):
            t = f"z{k}v{j}"
            # the control scales with the supply: the same fraction of VDD at every corner
            lines += [f"Vc{t} c{t} 0 {v / 1.2 * vdd:.4f}",
                      f"Xb{t} c{t} bn{t} bp{t} vdd 0 bias_z{k}",
                      f"Xd{t} r o{t} bn{t} bp{t} vdd 0 tdly_z{k}", f"C{t} o{t} 0 {LOAD_FF}f"]
            for e in ("RISE", "FALL"):
                meas.append(f"meas tran d{e[0].lower()}_{t} TRIG v(r) VAL={half:g} {e}=1 "
                            f"TARG v(o{t}) VAL={half:g} {e}=1")
    lines += [".control", "set noaskquit", "set num_threads=1",
              f"tran {TMAX:.3e} {T_STOP:.6e} 0 {TMAX:.6e}"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(sizings: list[Sizing], corners=CORNERS, workdir: Path = BUILD_BENCH / "tunable") -> dict:
    """{corner: {label: [mean delay ps per VCTRL step]}} (NaN: no edge within 10 ns)."""
    out = {}
    for corner in corners:
        v = parse_values(run_ngspice(deck(sizings, corner), Path(workdir).resolve() / corner, f"tdly_{corner}"))
        out[corner] = {z.label: [0.5 * (v.get(f"dr_z{k}v{j}", math.nan) + v.get(f"df_z{k}v{j}", math.nan)) * 1e12
                                 for j in range(len(VCTRL))] for k, z in enumerate(sizings)}
    return out


def fixed_spread(path: Path = ROOT / "reports" / "delay_vs_kit.md") -> float:
    """Largest slow/fast delay ratio of the fixed chains (extracted), from the kit report."""
    text = path.read_text()
    delays = {}
    for head in ("## Slow", "## Fast"):
        block = text.split(head, 1)[1].split("\n## ", 1)[0]
        for m in re.finditer(r"^\|\s*(flintmux_dly\d_1)\s*\|\s*[\d.]+\s*\|\s*([\d.]+)", block, re.M):
            delays[(m.group(1), head)] = float(m.group(2))
    if not delays:
        raise FlowError(f"{path}: no slow/fast tables; run python -m bench.delay_vs_kit --report {path}")
    cells = {c for c, _ in delays}
    return max(delays[(c, "## Slow")] / delays[(c, "## Fast")] for c in cells)


K_FINE = tuple(round(0.35 + 0.05 * i, 2) for i in range(14))


def final_grid() -> list[Sizing]:
    """Drawable candidates: starving devices as wide as the inverter's (one strip), L 0.13
    (the clocked-inverter block) or a longer starving gate; bias input device variants."""
    return [Sizing(3, 0.3, 0.6, 0.3, 0.13, 1.0, 0.5),
            Sizing(3, 0.3, 0.6, 0.3, 0.13, 0.5, 1.0),
            Sizing(3, 0.3, 0.6, 0.3, 0.26, 1.0, 0.5),
            Sizing(3, 0.3, 0.6, 0.3, 0.5, 1.0, 0.5),
            # diodes and mirror as the starving devices (0.3 / 0.6 um at L 0.13): each stage
            # carries the input device's current, equal for rise and fall
            Sizing(3, 0.3, 0.6, 0.3, 0.13, 0.5, 1.0, 0.3, 0.13),
            Sizing(3, 0.3, 0.6, 0.3, 0.13, 1.0, 1.0, 0.3, 0.13),
            Sizing(3, 0.3, 0.6, 0.3, 0.13, 0.3, 0.5, 0.3, 0.13)]


def final_deck(sizings: list[Sizing], corner: str, ks=K_FINE) -> str:
    """Delay per k (as ``deck``), and per k the bias DC figures in a second analysis."""
    c = KIT_CORNERS[SHORT[corner]]
    vdd = float(c["vdd"])
    half = 0.5 * vdd
    lines = [f"* tunable delay final sweep, corner {corner}",
             f".lib '{need(NGSPICE_DIR / 'models/cornerMOSlv.lib', 'cornerMOSlv.lib')}' {c['lib']}",
             f".temp {c['temp']}", ".option noacct", f"Vdd vdd 0 {vdd}",
             f"Vr r 0 PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP_S:.6e} {vdd:g} {T_FALL:.6e} {vdd:g} "
             f"{T_FALL + RAMP_S:.6e} 0)"]
    meas, dc = [], []
    for k, z in enumerate(sizings):
        lines.append(subckts(z, f"z{k}"))
        for j, kk in enumerate(ks):
            t = f"z{k}v{j}"
            lines += [f"Vc{t} c{t} 0 {kk * vdd:.4f}",
                      # the bias cell on its own supply source: its current is read alone
                      f"Vb{t} vb{t} 0 {vdd}",
                      f"Xb{t} c{t} bn{t} bp{t} vb{t} 0 bias_z{k}",
                      f"Xd{t} r o{t} bn{t} bp{t} vdd 0 tdly_z{k}", f"C{t} o{t} 0 {LOAD_FF}f",
                      # replica starving devices at VDD/2 (bench only: the stage current)
                      f"Vrn{t} rn{t} 0 {half}", f"Vrp{t} rp{t} 0 {half}",
                      dev(f"rn{t}", f"rn{t}", f"bn{t}", "0", "0", "n", z.ws, z.ls),
                      dev(f"rp{t}", f"rp{t}", f"bp{t}", "vdd", "vdd", "p", 2 * z.ws, z.ls)]
            for e in ("RISE", "FALL"):
                meas.append(f"meas tran d{e[0].lower()}_{t} TRIG v(r) VAL={half:g} {e}=1 "
                            f"TARG v(o{t}) VAL={half:g} {e}=1")
            dc += [f"print v(bn{t}) v(bp{t}) i(vb{t}) i(vrn{t}) i(vrp{t})"]
    lines += [".control", "set noaskquit", "set num_threads=1", "op"] + dc + [
              f"tran {TMAX:.3e} {T_STOP:.6e} 0 {TMAX:.6e}"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_final(sizings: list[Sizing], corners=CORNERS, ks=K_FINE,
              workdir: Path = BUILD_BENCH / "tunable_final") -> dict:
    """{corner: {label: {"d": [ps], "vbn": [V], "vbp": [V], "isup": [uA], "in": [uA], "ip": [uA]}}}."""
    out = {}
    for corner in corners:
        v = parse_values(run_ngspice(final_deck(sizings, corner, ks), Path(workdir).resolve() / corner,
                                     f"tfin_{corner}"))
        res = {}
        for k, z in enumerate(sizings):
            r = {key: [] for key in ("d", "vbn", "vbp", "isup", "in", "ip")}
            for j in range(len(ks)):
                t = f"z{k}v{j}"
                r["d"].append(0.5 * (v.get(f"dr_{t}", math.nan) + v.get(f"df_{t}", math.nan)) * 1e12)
                r["vbn"].append(v.get(f"v(bn{t})", math.nan))
                r["vbp"].append(v.get(f"v(bp{t})", math.nan))
                r["isup"].append(-v.get(f"i(vb{t})", math.nan) * 1e6)
                r["in"].append(-v.get(f"i(vrn{t})", math.nan) * 1e6)
                r["ip"].append(v.get(f"i(vrp{t})", math.nan) * 1e6)
            res[z.label] = r
        out[corner] = res
    return out


def final_markdown(sizings, res, spread, seconds, ks=K_FINE) -> str:
    o = ["# Current-starved tunable delay: second sizing round (drawable candidates)", "",
         f"Generated by `python -m bench.tunable_sizing --final` (bench in its docstring). Runtime {seconds:.0f} s. "
         f"Schematic, 50 ps input slew, 10 fF, mean of rise and fall. k = VCTRL / VDD. Goal: at every corner "
         f"the delay falls monotonically with k and the tuning ratio (delay at the lowest k used / at k = 1) "
         f">= {spread:.2f}, the fixed chains' slow/fast spread (reports/delay_vs_kit.md).", ""]
    for z in sizings:
        o += [f"## {z.label}", "",
              "| corner | figure | " + " | ".join(f"{k:.2f}" for k in ks) + " |",
              "|---|---|" + "---|" * len(ks)]
        for c in res:
            r = res[c][z.label]
            for key, name, fmt in (("d", "delay ps", "{:.0f}"), ("vbn", "VBN V", "{:.3f}"),
                                   ("vbp", "VBP V", "{:.3f}"), ("isup", "bias I uA", "{:.2f}"),
                                   ("in", "stage In uA", "{:.2f}"), ("ip", "stage Ip uA", "{:.2f}")):
                o.append(f"| {c} | {name} | " + " | ".join("-" if x != x else fmt.format(x) for x in r[key]) + " |")
        o.append("")
    return "\n".join(o) + "\n"


def grid() -> list[Sizing]:
    return [Sizing(n, 0.3, 0.6, ws, ls, wb, lb)
            for n, (ws, ls), (wb, lb) in itertools.product(
                (3, 5), ((0.3, 0.13), (0.3, 0.5), (0.5, 0.13)), ((0.5, 1.0), (1.0, 0.5)))]


def markdown(sizings: list[Sizing], res: dict, spread: float, seconds: float) -> str:
    o = ["# Current-starved tunable delay: schematic sizing sweep", "",
         f"Generated by `python -m bench.tunable_sizing` (bench in its docstring). Runtime {seconds:.0f} s. "
         f"Goal: tuning ratio >= the fixed chains' slow/fast spread, {spread:.2f} (reports/delay_vs_kit.md), "
         "at every corner, and the delay falling monotonically with VCTRL. VCTRL is given at 1.2 V and "
         "scaled with VDD at the other corners.", "",
         "| sizing | corner | " + " | ".join(f"{v:.1f} V" for v in VCTRL) + " | ratio | monotonic |",
         "|---|---|" + "---|" * (len(VCTRL) + 2)]
    for z in sizings:
        for c in res:
            d = res[c][z.label]
            ok = all(b < a for a, b in zip(d, d[1:]))
            ratio = d[0] / d[-1] if d[0] == d[0] else math.nan
            o.append(f"| {z.label} | {c} | " + " | ".join("-" if x != x else f"{x:.0f}" for x in d)
                     + f" | {ratio:.2f} | {'yes' if ok else 'no'} |")
    return "\n".join(o) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.tunable_sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--final", action="store_true", help="second round: drawable candidates, bias DC")
    ap.add_argument("--only", action="append", help="--final: only this sizing label (repeatable)")
    a = ap.parse_args(argv)
    try:
        t0 = time.monotonic()
        if a.final:
            sz = final_grid() if not a.only else [z for z in final_grid() if z.label in a.only]
            md = final_markdown(sz, run_final(sz), fixed_spread(), time.monotonic() - t0)
            print(md)
            if a.report:
                a.report.write_text(md)
            return 0
        sz = grid()
        res = run(sz)
        md = markdown(sz, res, fixed_spread(), time.monotonic() - t0)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(md)
    if a.report:
        a.report.write_text(md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
