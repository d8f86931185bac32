"""Schematic sizing sweep for the fixed delay chains (flintmux_dly2_1 / dly4_1 / dly8_1).

The thesis's delay element (section 4.7): an even chain of inverters whose delay is set
by sizing and device choice. Here the device choice is the channel length of sg13_lv
devices (one threshold flavour at 1.2 V): a self-loaded inverter's delay grows roughly as
L^2 (current ~ W/L into a gate load ~ W*L) while its area grows as L and its switched
charge as W*L, so long, narrow inner stages buy delay per area and per energy.

Chain: stage 0 (input) .. stage N-2 (inner, long L) and stage N-1, the output inverter
with the kit's x1 output sizes (0.74/1.12 um, L 0.13 um: the same drive as
sg13g2_dlygate4sd*_1 and buf_1).

Bench (one ngspice process per corner, every subject in it, each on its own VDD source)
-----------------------------------------------------------------------------------
* input: 0-100 % ramp of 83.3 ps (= 50 ps 20-80 %, the kit Liberty's slew), rising at
  T_RISE, falling at T_FALL; load 10 fF on X.
* delay = 50 % in -> 50 % X, mean of rise and fall; output transition 20-80 %.
* switching energy per transition = (VDD x charge drawn from the cell's VDD over one
  full cycle - C_L x VDD^2) / 2: the cell's own energy, the load's share taken out.
* leakage: DC operating point, mean of input 0 and input 1.
* area: ours from the row arithmetic the generator uses (area_um2, the same rules),
  kit from SIZE in sg13g2_stdcell.lef. Kit subjects: sg13g2_dlygate4sd1_1/sd2_1/sd3_1
  schematic netlists copied from the kit at run time.
* corners: typ (mos_tt 1.20 V 25 C), slow (mos_ss 1.08 V 125 C), fast (mos_ff 1.32 V -40 C).

Command line:
  python -m bench.delay_sizing                 sweep, print the table, pick per stage count
  python -m bench.delay_sizing --report reports/delay_sizing.md
Device areas/perimeters follow the kit schematic convention (0.34 um of diffusion each side).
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

from bench.mux_compare import (BUILD_BENCH, NGSPICE_DIR, RAMP_S, kit_area, need,  # noqa: E402
                               parse_values, run_ngspice, write_kit_cells)
from flintmux.conditions import CORNERS as KIT_CORNERS, SHORT  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402

KIT_DLY = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
LOAD_FF = 10.0
T_RISE = 0.50037e-9
T_FALL = 6.50041e-9
T_STOP = 12.5e-9
TMAX_S = 10e-12
L_MIN = 0.13
OUT_STAGE = (0.74, 1.12, L_MIN)          # kit x1 output inverter sizes
DIFF_LEN = 0.34                          # kit schematic: ad = w x 0.34 um
CORNER_ORDER = ("typ", "slow", "fast")


# ------------------------------------------------------------- geometry -------
def area_um2(stages: list[tuple[float, float, float]]) -> float:
    """Cell area from the generator's row arithmetic (generators/dly.py stage_x, the rules
    only, nothing drawn): stages in pairs sharing a rail column, pairs a diffusion gap apart."""
    from flintmux.layout.generators.dly import stage_x
    from flintmux.layout.tech import RULES as R
    from flintmux.layout.template import row
    r = row()
    span = stage_x(stages)[1]
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    return round(sites * r.site_width * r.height, 4)


# ------------------------------------------------------------- subjects -------
@dataclass
class Chain:
    label: str
    stages: list[tuple[float, float, float]]     # (wn, wp, L) per stage, um

    @property
    def cell(self) -> str:
        return re.sub(r"\W", "_", self.label).lower()


def chain_subckt(ch: Chain) -> str:
    """Inverter chain A -> X (ports X A VDD VSS like the kit's dlygates), X-device form."""
    n = len(ch.stages)
    nets = ["A"] + [f"n{i}" for i in range(1, n)] + ["X"]
    o = [f".subckt {ch.cell} X A VDD VSS"]
    for i, (wn, wp, l) in enumerate(ch.stages):
        a, y = nets[i], nets[i + 1]
        for kind, w, rail in (("p", wp, "VDD"), ("n", wn, "VSS")):
            ad = w * DIFF_LEN * 1e-12
            pd = 2 * (w + DIFF_LEN) * 1e-6
            o.append(f"XM{kind}{i} {y} {a} {rail} {rail} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng=1 "
                     f"ad={ad:.4e} as={ad:.4e} pd={pd:.4e} ps={pd:.4e} m=1")
    o.append(".ends")
    return "\n".join(o) + "\n"


def sweep_chains() -> list[Chain]:
    """The sizing grid: inner length, inner widths, first stage short or long, N in 2/4/8."""
    out = []
    grid = list(itertools.product((2, 4, 8), (0.5, 0.75, 1.0, 1.5),
                                  ((0.30, 0.45), (0.30, 0.60), (0.30, 0.75)), ("long",)))
    # a short (L-min) first stage: smaller input capacitance, at some delay per area
    grid += list(itertools.product((4, 8), (1.0,), ((0.30, 0.60), (0.30, 0.75)), ("short",)))
    # the 8-chain must settle inside the functional check's 2 ns slot at the slow corner
    grid += list(itertools.product((8,), (0.4, 0.45, 0.47), ((0.30, 0.45), (0.30, 0.60)), ("long",)))
    # a 4-chain between the 2- and 8-chains in delay, with margin over the kit per area
    grid += list(itertools.product((4,), (0.6,), ((0.30, 0.45), (0.30, 0.60)), ("long",)))
    # a short first stage keeps the input capacitance near the kit's (~1.5 fF instead of 5-12)
    grid += list(itertools.product((4,), (0.6, 0.75, 0.9), ((0.30, 0.60),), ("short",)))
    grid += list(itertools.product((8,), (0.4, 0.45, 0.5), ((0.30, 0.60),), ("short",)))
    for n, l, (wn, wp), first in grid:
        inner = (wn, wp, l)
        st = [inner] * (n - 1) + [OUT_STAGE]
        if first == "short":
            st[0] = (wn, wp, L_MIN)
        out.append(Chain(f"n{n}_l{l:g}_w{wn:g}_{wp:g}_{first}", st))
    return out


# ------------------------------------------------------------- the bench ------
def deck(subjects: list[tuple[str, str]], includes: list[Path], corner: str, extra: str = "") -> str:
    """One transient + one operating point for every (tag, subckt) subject (ports X A VDD VSS
    in any order the subckt names them); ``extra`` = subckt text written into the deck."""
    from bench.mux_compare import instance
    c = KIT_CORNERS[SHORT[corner]]
    vdd = float(c["vdd"])
    half, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines = [f"* delay chains, corner {corner}",
             f".lib '{need(NGSPICE_DIR / 'models/cornerMOSlv.lib', 'cornerMOSlv.lib')}' {c['lib']}"]
    lines += [f".include '{p}'" for p in dict.fromkeys(includes)] + [extra]
    lines += [f".temp {c['temp']}", ".option noacct",
              f"Vr r 0 PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP_S:.6e} {vdd:g} "
              f"{T_FALL:.6e} {vdd:g} {T_FALL + RAMP_S:.6e} 0)"]
    meas, leaks = [], []
    for t, cell, path in subjects:
        def inst(name, a, out, vd):
            from bench.mux_compare import Subject
            if path is None:                  # a sweep chain: chain_subckt's port order
                return f"X{name} {out} {a} {vd} 0 {cell}"
            return instance(Subject(cell, cell, path, 0.0, ""), name,
                            {"A": a, "X": out, "VDD": vd, "VSS": "0"}, cache)
        lines += [f"Vd{t} vd{t} 0 {vdd}", inst(t, "r", f"o{t}", f"vd{t}"), f"C{t} o{t} 0 {LOAD_FF}f"]
        for e in ("RISE", "FALL"):
            w = e[0].lower()
            meas.append(f"meas tran d{w}_{t} TRIG v(r) VAL={half:g} {e}=1 TARG v(o{t}) VAL={half:g} {e}=1")
            a, b = (lo, hi) if e == "RISE" else (hi, lo)
            meas.append(f"meas tran t{w}_{t} TRIG v(o{t}) VAL={a:g} {e}=1 TARG v(o{t}) VAL={b:g} {e}=1")
        meas.append(f"meas tran q_{t} INTEG i(Vd{t}) FROM={T_RISE - 0.1e-9:.6e} TO={T_STOP:.6e}")
        for s in (0, 1):
            n = f"l{s}{t}"
            lines += [f"Vd{n} vd{n} 0 {vdd}", inst(n, f"vd{n}" if s else "0", f"o{n}", f"vd{n}")]
            leaks.append(n)
    lines += [".control", "set noaskquit", "set num_threads=1", "op"] + [f"print i(Vd{n})" for n in leaks]
    lines += [f"tran {TMAX_S:.3e} {T_STOP:.6e} 0 {TMAX_S:.6e}"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


cache: dict = {}


def measure(subjects: list[tuple[str, str, Path]], corners, workdir: Path, extra: str = "") -> dict:
    """{corner: {tag: {dr, df, tr, tf (ps), delay_ps, e_fj, leak_pw}}}; a missing edge is NaN."""
    workdir = Path(workdir).resolve()
    out = {}
    for corner in corners:
        vdd = float(KIT_CORNERS[SHORT[corner]]["vdd"])
        v = parse_values(run_ngspice(deck(subjects, [p for _, _, p in subjects if p], corner, extra),
                                     workdir / corner, f"dly_{corner}"))
        res = {}
        for t, _, _ in subjects:
            try:
                q = -v[f"q_{t}"]
                lk = [-v[f"i(vdl{s}{t})"] for s in (0, 1)]
            except KeyError as e:
                raise FlowError(f"{t} {corner}: measurement {e} missing (see {workdir / corner})") from None
            # an edge that does not arrive within the half period (too slow a chain): NaN
            r = {q_: v.get(f"{q_}_{t}", math.nan) * 1e12 for q_ in ("dr", "df", "tr", "tf")}
            r["delay_ps"] = 0.5 * (r["dr"] + r["df"])
            r["e_fj"] = 0.5 * (q * vdd - LOAD_FF * 1e-15 * vdd ** 2) * 1e15
            r["leak_pw"] = 0.5 * sum(lk) * vdd * 1e12
            res[t] = r
        out[corner] = res
    return out


def run(chains: list[Chain], corners=CORNER_ORDER, workdir: Path = BUILD_BENCH / "delay_sizing") -> dict:
    """{corner: {label: figures}} for the sweep chains and the kit dlygates (by name)."""
    workdir = Path(workdir).resolve()
    kf = write_kit_cells(KIT_DLY, workdir)
    subj = [(k, k, kf) for k in KIT_DLY] + [(ch.cell, ch.cell, None) for ch in chains]
    m = measure(subj, corners, workdir, extra="".join(chain_subckt(ch) for ch in chains))
    lab = {ch.cell: ch.label for ch in chains}
    return {c: {lab.get(t, t): r for t, r in res.items()} for c, res in m.items()}


def fmt(x: float, nd: int = 0) -> str:
    return "-" if math.isnan(x) else f"{x:.{nd}f}"


def figures(res: dict, area: float) -> dict:
    return {"area": area, "ps_per_um2": res["delay_ps"] / area, "ps_per_fj": res["delay_ps"] / res["e_fj"]}


def markdown(chains: list[Chain], out: dict, seconds: float) -> str:
    typ, slow = out["typ"], out.get("slow", {})
    rows = [(k, kit_area(k)) for k in KIT_DLY] + [(ch.label, area_um2(ch.stages)) for ch in chains]
    o = ["# Delay chain sizing sweep (schematic)", "",
         f"Generated by `python -m bench.delay_sizing` (bench in its docstring). Schematic netlists, "
         f"50 ps input slew, {LOAD_FF:g} fF load. Energy = the cell's own switching energy per "
         f"transition (load's C V^2 removed). Label: n<stages>_l<inner L um>_w<wn>_<wp>_<first stage "
         f"short (L 0.13) or long>. Runtime {seconds:.0f} s.", "",
         "| subject | area um2 | typ delay ps (r/f) | typ ps/um2 | typ fJ | typ ps/fJ | typ leak pW | "
         "slow delay ps | slow ps/um2 | slow ps/fJ | X tr/tf typ ps |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for lab, a in rows:
        t = typ[lab]
        s = slow.get(lab)
        ft = figures(t, a)
        fs = figures(s, a) if s else None
        o.append(f"| {lab} | {a:.2f} | {fmt(t['delay_ps'])} ({fmt(t['dr'])}/{fmt(t['df'])}) | "
                 f"{fmt(ft['ps_per_um2'], 1)} | {t['e_fj']:.2f} | {fmt(ft['ps_per_fj'])} | {t['leak_pw']:.0f} | "
                 + (f"{fmt(s['delay_ps'])} | {fmt(fs['ps_per_um2'], 1)} | {fmt(fs['ps_per_fj'])} | "
                    if s else "- | - | - | ")
                 + f"{fmt(t['tr'])}/{fmt(t['tf'])} |")
    return "\n".join(o) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.delay_sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report", type=Path, default=None)
    a = ap.parse_args(argv)
    try:
        t0 = time.monotonic()
        chains = sweep_chains()
        out = run(chains, [c.strip() for c in a.corners.split(",") if c.strip()])
        md = markdown(chains, out, time.monotonic() - t0)
        print(md)
        if a.report:
            a.report.parent.mkdir(parents=True, exist_ok=True)
            a.report.write_text(md)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
