"""Liberty accuracy in context: each cell driven by a real kit inverter, against its Liberty
evaluated at the pin slew that inverter produces. Writes reports/liberty_in_context.md.

Bench (one ngspice -b deck per corner, every subject in it; 1 ps steps)
-----------------------------------------------------------------------
* A source ramp (83.3 ps 0-100 %, = 50 ps 20-80 %) drives a kit inverter, schematic
  (sg13g2_inv_1 and sg13g2_inv_4 from sg13g2_stdcell.spice, copied at run time); its output is
  the subject's input pin, nothing else on that net. Other inputs static at a sensitizing
  state (tri-state cells enabled). Load C on the output (an ideal capacitor).
* Measured at the pin: 20-80 % slew and 50 % time; at the output: 50 % time. Delay = pin 50 %
  -> output 50 % (the Liberty delay definition), per input edge.
* Liberty: cell_rise / cell_fall of the arc, bilinear at (measured pin slew, C): ours from
  cells/<cell>/<cell>_<corner>.lib (extracted netlists), the kit's from its own Liberty with
  its own schematic netlist as the subject (the reference for what "agrees" means).
* Error = (Liberty - simulated) / simulated; negative = Liberty optimistic.

Subjects: ours (Magic-extracted, as characterized) and kit peers (schematic).

    python -m bench.in_context [--corners typ] [--report reports/liberty_in_context.md]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import (BUILD_BENCH, KIT_REF, corner_header, instance,  # noqa: E402
                               kit_schematic, ours, parse_values, run_ngspice, write_kit_cells)
from flintmux.conditions import CORNERS, SHORT  # noqa: E402
from flintmux.views import libread  # noqa: E402

RAMP_S = 50e-12 / 0.6
T_RISE, T_FALL = 0.30037e-9, 3.30041e-9
T_STOP = 6.5e-9
TMAX_S = 1e-12
DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_4")

# subject -> (input pin, static pins, output, load pF, output follows the pin?)
OURS = {
    "flintmux_tinv_1": ("A", {"TE_B": 0}, "Y", 0.02, False),
    "flintmux_tinv_4": ("A", {"TE_B": 0}, "Y", 0.08, False),
    "flintmux_tinv_16": ("A", {"TE_B": 0}, "Y", 0.32, False),
    "flintmux_tbuf_1": ("A", {"TE_B": 0}, "Y", 0.02, True),
    "flintmux_tbuf_4": ("A", {"TE_B": 0}, "Y", 0.08, True),
    "flintmux_tbuf_16": ("A", {"TE_B": 0}, "Y", 0.32, True),
    "flintmux_mux2ti_1": ("A0", {"A1": 0, "S": 0}, "X", 0.02, True),
    "flintmux_mux2tg_1": ("A0", {"A1": 0, "S": 0}, "X", 0.02, True),
    "flintmux_mux2ti_4": ("A0", {"A1": 0, "S": 0}, "X", 0.08, True),
}
KIT = {
    "sg13g2_einvn_2": ("A", {"TE_B": 0}, "Z", 0.02, False),
    "sg13g2_einvn_8": ("A", {"TE_B": 0}, "Z", 0.32, False),
    "sg13g2_ebufn_8": ("A", {"TE_B": 0}, "Z", 0.32, True),
    "sg13g2_inv_16": ("A", {}, "Y", 0.32, False),
    "sg13g2_mux2_1": ("A0", {"A1": 0, "S": 0}, "X", 0.02, True),
}


def deck(subjects, short: str, kit_file: Path) -> tuple[str, list]:
    vdd = float(CORNERS[SHORT[short]]["vdd"])
    lines = corner_header(short, [kit_file] + [s.spice for s in subjects])
    lines.append(f"Vin src 0 PWL(0 0 {T_RISE:.6g} 0 {T_RISE + RAMP_S:.6g} {vdd} "
                 f"{T_FALL:.6g} {vdd} {T_FALL + RAMP_S:.6g} 0)")
    cache: dict = {}
    meas, rows = [], []
    for s in subjects:
        pin, static, out, load, follows = (OURS | KIT)[s.cell]
        for d in DRIVERS:
            tag = f"{s.cell}_{d[-5:]}".replace("-", "_")
            p, o = f"p_{tag}", f"o_{tag}"
            drv = kit_schematic(d, kit_file)
            lines.append(instance(drv, f"d_{tag}", {"A": "src", "Y": p, "VDD": "vdd", "VSS": "0"}, cache))
            nodes = {pin: p, out: o, "VDD": "vdd", "VSS": "0", "VPWR": "vdd", "VGND": "0"}
            for q, v in static.items():
                nodes[q] = "vdd" if v else "0"
            lines.append(instance(s, f"u_{tag}", nodes, cache))
            lines.append(f"C_{tag} {o} 0 {load}p")
            # the driver inverts: source rise -> pin fall
            for k, (t0, pdir) in enumerate(((T_RISE, "FALL"), (T_FALL, "RISE"))):
                odir = pdir if follows else ("RISE" if pdir == "FALL" else "FALL")
                lo, hi = (0.2 * vdd, 0.8 * vdd) if pdir == "RISE" else (0.8 * vdd, 0.2 * vdd)
                meas += [f".meas tran sl_{tag}_{k} TRIG v({p}) VAL={lo:.4g} TD={t0:.6g} {pdir}=1 "
                         f"TARG v({p}) VAL={hi:.4g} TD={t0:.6g} {pdir}=1",
                         f".meas tran dl_{tag}_{k} TRIG v({p}) VAL={vdd / 2:.4g} TD={t0:.6g} {pdir}=1 "
                         f"TARG v({o}) VAL={vdd / 2:.4g} TD={t0:.6g} {odir}=1"]
                rows.append((s, d, k, "cell_rise" if odir == "RISE" else "cell_fall", tag, load))
    lines += [f".tran {TMAX_S:.3g} {T_STOP:.6g} 0 {TMAX_S:.3g}"] + meas + [".end"]
    return "\n".join(lines) + "\n", rows


def ramp_deck(subjects, short: str, kit_file: Path, slews: dict) -> tuple[str, list]:
    """Pass 2: every subject again, its pin driven by an ideal linear ramp with the 20-80 %
    slew the kit inverter produced in pass 1 (what the characterization applies)."""
    vdd = float(CORNERS[SHORT[short]]["vdd"])
    lines = corner_header(short, [kit_file] + [s.spice for s in subjects])
    cache: dict = {}
    meas = []
    for s in subjects:
        pin, static, out, load, follows = (OURS | KIT)[s.cell]
        for d in DRIVERS:
            for k, (t0, pdir) in enumerate(((T_RISE, "FALL"), (T_FALL, "RISE"))):
                tag = f"{s.cell}_{d[-5:]}_{k}"
                p, o = f"p_{tag}", f"o_{tag}"
                ramp = slews[f"sl_{s.cell}_{d[-5:]}_{k}"] / 0.6
                v0, v1 = (vdd, 0) if pdir == "FALL" else (0, vdd)
                lines.append(f"V_{tag} {p} 0 PWL(0 {v0} {t0:.6g} {v0} {t0 + ramp:.6g} {v1})")
                nodes = {pin: p, out: o, "VDD": "vdd", "VSS": "0", "VPWR": "vdd", "VGND": "0"}
                for q, v in static.items():
                    nodes[q] = "vdd" if v else "0"
                lines.append(instance(s, f"u_{tag}", nodes, cache))
                lines.append(f"C_{tag} {o} 0 {load}p")
                odir = pdir if follows else ("RISE" if pdir == "FALL" else "FALL")
                meas.append(f".meas tran rl_{tag} TRIG v({p}) VAL={vdd / 2:.4g} TD={t0:.6g} {pdir}=1 "
                            f"TARG v({o}) VAL={vdd / 2:.4g} TD={t0:.6g} {odir}=1")
    lines += [f".tran {TMAX_S:.3g} {T_STOP:.6g} 0 {TMAX_S:.3g}"] + meas + [".end"]
    return "\n".join(lines) + "\n", []


LIBERTY_ROOT = ROOT      # where our cells/<cell>/<cell>_<corner>.lib are read (--liberty-root)


def liberty_for(subj, corner: str, root: Path | None = None) -> Path:
    if subj.kind == "ours":
        return (root or LIBERTY_ROOT) / "cells" / subj.cell / f"{subj.cell}_{corner}.lib"
    return KIT_REF / "lib" / f"sg13g2_stdcell_{corner}.lib"


def run(corners, workdir: Path = BUILD_BENCH / "in_context") -> list[dict]:
    kit_cells = sorted(set(KIT) | set(DRIVERS))
    kit_file = write_kit_cells(kit_cells, workdir)
    subjects = [ours(n, workdir / "ours") for n in OURS] + [kit_schematic(c, kit_file) for c in KIT]
    out = []
    for short in corners:
        corner = SHORT[short]
        text, rows = deck(subjects, short, kit_file)
        vals = parse_values(run_ngspice(text, workdir / short, f"ctx_{short}"))
        slews = {k: v for k, v in vals.items() if k.startswith("sl_")}
        text2, _ = ramp_deck(subjects, short, kit_file, slews)
        vals.update(parse_values(run_ngspice(text2, workdir / short, f"ramp_{short}")))
        libs: dict = {}
        for s, d, k, table, tag, load in rows:
            lp = liberty_for(s, corner)
            lib = libs.setdefault(lp, libread.load(lp))
            pin, _, o, _, _ = (OURS | KIT)[s.cell]
            slew = vals[f"sl_{tag}_{k}"] * 1e9
            sim = vals[f"dl_{tag}_{k}"] * 1e9
            tab = libread.delay(lib, s.cell, o, pin, table, slew, load, timing_type="combinational")
            ramp = vals[f"rl_{tag}_{k}"] * 1e9
            out.append(dict(corner=short, cell=s.cell, kind=s.kind, driver=d, arc=table, slew=slew,
                            load=load, sim=sim, ramp=ramp, lib=tab, err=(tab - sim) / sim,
                            shape=ramp / sim - 1, table=tab / ramp - 1))
    return out


REPORT = ROOT / "reports" / "liberty_in_context.md"
COLUMNS = ("corner", "cell", "driver", "arc", "pin slew ps", "load fF", "simulated ps", "ramp ps", "Liberty ps",
           "error %", "shape %", "table %")


def read_report(path: Path = REPORT) -> tuple[list[dict], list[str]]:
    """The committed report's table, in run()'s units (ns, pF, fractions), and its summary lines."""
    rows, lines = [], path.read_text().splitlines()
    head = "| " + " | ".join(COLUMNS) + " |"
    if head not in lines:
        raise ValueError(f"{path}: no table with the header {head!r}")
    for ln in lines[lines.index(head) + 2:]:
        if not ln.startswith("|"):
            break
        c = dict(zip(COLUMNS, (x.strip() for x in ln.strip("|").split("|"))))
        rows.append(dict(corner=c["corner"], cell=c["cell"], kind="ours" if c["cell"] in OURS else "kit-sch",
                         driver="sg13g2_" + c["driver"], arc=c["arc"], slew=float(c["pin slew ps"]) / 1e3,
                         load=float(c["load fF"]) / 1e3, sim=float(c["simulated ps"]) / 1e3,
                         ramp=float(c["ramp ps"]) / 1e3, lib=float(c["Liberty ps"]) / 1e3,
                         err=float(c["error %"]) / 100, shape=float(c["shape %"]) / 100,
                         table=float(c["table %"]) / 100))
    return rows, [ln for ln in lines if ln.startswith("- ")]


def stale(path: Path = REPORT, liberty_root: Path | None = None) -> list[str]:
    """Where the committed report no longer holds without re-running its simulations: its Liberty
    column against the Liberty committed now (read at the row's pin slew and load, as run() does),
    each error against its own Liberty and simulated columns, and its summary lines against its
    table. Cheap (no ngspice): tests/test_figures.py runs it in `make check`."""
    rows, lines = read_report(path)
    bad, libs = [], {}
    for r in rows:
        pin, _, out, load, _ = (OURS | KIT)[r["cell"]]
        lp = liberty_for(SimpleNamespace(**r), SHORT[r["corner"]], liberty_root)
        lib = libs.setdefault(lp, libread.load(lp))
        now = libread.delay(lib, r["cell"], out, pin, r["arc"], r["slew"], load, timing_type="combinational")
        what = f"{r['corner']} {r['cell']} behind {r['driver']} {r['arc']}"
        if abs(now - r["lib"]) * 1e3 > 0.1 or abs(r["load"] - load) > 1e-9:
            bad.append(f"{what}: the report's Liberty {r['lib'] * 1e3:.1f} ps at {r['load'] * 1e3:.0f} fF, "
                       f"{lp} reads {now * 1e3:.1f} ps at {load * 1e3:.0f} fF now")
        # the printed columns are rounded to 0.1 ps: the error they imply is that close
        tol = 0.0005 + 0.00005 / r["sim"] * (1 + r["lib"] / r["sim"]) + 1e-9
        if abs((r["lib"] - r["sim"]) / r["sim"] - r["err"]) > tol:
            bad.append(f"{what}: error {r['err'] * 100:+.1f} % is not (Liberty - simulated) / simulated")
    want = summary(rows)
    if want != lines[:len(want)]:
        bad.append(f"summary lines {lines[:len(want)]} do not follow from the table: {want}")
    return bad


def summary(res: list[dict]) -> list[str]:
    """The report's summary lines (the README and reports/unmet.toml quote them). Reads only
    err, shape and table, so the same lines follow from the report's own rounded columns."""
    L = []
    for kind in ("ours", "kit-sch"):
        sel = [r for r in res if r["kind"] == kind]
        if sel:
            lo, hi = min(r["err"] for r in sel), max(r["err"] for r in sel)
            L.append(f"- {'ours' if kind == 'ours' else 'kit'}: error {lo * 100:+.1f} % .. {hi * 100:+.1f} %")
    x16 = [r for r in res if r["kind"] == "ours" and r["cell"].endswith("_16")]
    if x16:
        L.append(f"- x16 cells: worst |error| {max(abs(r['err']) for r in x16) * 100:.1f} % (goal <= 5 %)")
        sh, tb = [r["shape"] for r in x16], [r["table"] for r in x16]
        L.append(f"- x16 cells, split: waveform shape {min(sh) * 100:+.1f} .. {max(sh) * 100:+.1f} %, "
                 f"table interpolation {min(tb) * 100:+.1f} .. {max(tb) * 100:+.1f} %")
    return L


def markdown(res: list[dict], seconds: float) -> str:
    L = ["# Liberty in context: cells driven by a real kit inverter",
         "",
         "Generated by `python -m bench.in_context` (bench description in its docstring). Each subject's",
         "input is driven by a kit inverter (schematic), itself driven by a 50 ps ramp; the Liberty delay",
         "is read at the pin slew that inverter produced (20-80 %) and the bench load. Error =",
         "(Liberty - simulated) / simulated: negative = the Liberty is optimistic.",
         "Ours: Magic-extracted netlist against our Liberty; kit: schematic netlist against the kit's",
         "Liberty (the same comparison for the kit's own library).",
         "",
         "Split of the error: `shape` = the same cell behind an ideal linear ramp of the same 20-80 %",
         "slew against the inverter-driven run; `table` = Liberty against that ramp run (ours: the",
         "characterization's active input driver against the ideal ramp, plus the bilinear",
         "interpolation between table points; the kit's: its characterizer against the ramp).",
         "",
         "| " + " | ".join(COLUMNS) + " |",
         "|---" * len(COLUMNS) + "|"]
    for r in res:
        L.append(f"| {r['corner']} | {r['cell']} | {r['driver'].replace('sg13g2_', '')} | {r['arc']} | "
                 f"{r['slew'] * 1e3:.1f} | {r['load'] * 1e3:.0f} | {r['sim'] * 1e3:.1f} | {r['ramp'] * 1e3:.1f} | "
                 f"{r['lib'] * 1e3:.1f} | {r['err'] * 100:+.1f} | {r['shape'] * 100:+.1f} | "
                 f"{r['table'] * 100:+.1f} |")
    L += [""] + summary(res) + ["",
          "Reading: an ideal ramp with the same 20-80 % slew is faster than the inverter's real",
          "waveform (slower tails, and the x16 input's own Miller charge bends it: the `shape`",
          "column). Our Liberty no longer assumes that ramp: since issue 15 the characterization",
          "drives each switching pin through an active driver, the kit's own convention (its",
          "ReleaseNotes: 'buf_1' active driver for all input pins): the output stage of",
          "sg13g2_buf_1, scaled so that its slew into the pin's capacitance is the index slew",
          "(flintmux.char, DRIVER_CELL). The table column therefore now carries the shape too",
          "(positive: the Liberty above the ideal-ramp run), and the error column is what is left.",
          "The kit's own x8/x16 cells show the ideal-ramp pattern on this bench with the kit's",
          "tables; the kit's Liberty comes from a commercial characterizer, ours from flintmux.char."]
    L += ["", f"Bench wall time: {seconds:.0f} s.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.in_context", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ", help="comma-separated: typ,slow,fast")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "liberty_in_context.md")
    ap.add_argument("--liberty-root", type=Path, default=ROOT,
                    help="root of our cells/<cell>/<cell>_<corner>.lib (default: the repository; e.g. "
                         "build/views after python -m flintmux.char, to judge a new characterization)")
    a = ap.parse_args(argv)
    global LIBERTY_ROOT
    LIBERTY_ROOT = a.liberty_root.resolve()
    t = time.monotonic()
    res = run(a.corners.split(","))
    md = markdown(res, time.monotonic() - t)
    a.report.write_text(md)
    print(md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
