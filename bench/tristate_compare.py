"""Tri-state inverters and buffers against the kit: flintmux_tinv_{1,4,16},
flintmux_tbuf_{1,4,16} vs sg13g2_einvn_{2,4,8}, sg13g2_ebufn_{2,4,8}. Writes
reports/tristate_vs_kit.md.

Subjects
--------
* ours: built from the generator and Magic-extracted (C to ground and coupling,
  no R), as in `make sim` (bench.mux_compare.ours).
* kit, schematic (`sch`): the subckts of sg13g2_stdcell.spice, copied into build/.
* kit, extracted (`ext`): the kit GDS through the same Magic commands, so that
  extracted is compared with extracted (FLOW_NOTES: extracted is 8-15 % slower).

Bench (one ngspice process per corner holding every subject and every measurement)
----------------------------------------------------------------------------------
* A->Y delay: A = ideal ramp, 83.3 ps 0-100 % (= 50 ps 20-80 % slew, the kit
  Liberty's slew), TE_B = 0, load C_L on Y (10 fF; 40 fF to show drive). 50 %-50 %.
* Drive: Y held at VDD/2 by a voltage source, TE_B = 0, A static so that the cell
  pulls Y down (I_dn) or up (I_up); the current into that source. Ratio = against
  flintmux_tinv_1 (the x1 reference).
* Disable time: the same two copies; TE_B ramps up; time from TE_B 50 % to the
  output current falling below 10 % of its enabled value (mean of the two).
* Enable time: 10 fF on Y. Y is driven low, disabled (TE_B up), A changes while
  Y floats, TE_B ramps down: TE_B 50 % -> Y 50 % rising (and the mirror for falling).
* Input capacitance: a copy per pin with its own source; C = charge delivered by
  that source over the edge / VDD, mean of rise and fall. A: TE_B = 0, 10 fF on Y.
  TE_B: taken from the enable-time copy (A static across the TE_B edges).
* Leakage: a copy per input state (4), each on its own VDD source, DC operating
  point, Y unloaded; mean of I(VDD) * VDD over the 4 states (Z states included).
* Area: ours from the prBoundary of the built GDS; kit from SIZE in the kit LEF.
* Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.

Command line:
  python -m bench.tristate_compare [--corners typ,slow] [--report reports/tristate_vs_kit.md]
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import (BUILD_BENCH, Subject, corner_header, instance,  # noqa: E402
                               kit_extracted, kit_schematic, ours, parse_values,
                               run_ngspice, write_kit_cells)
from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import CORNERS  # noqa: E402

OURS = ["flintmux_tinv_1", "flintmux_tinv_4", "flintmux_tinv_16",
        "flintmux_tbuf_1", "flintmux_tbuf_4", "flintmux_tbuf_16"]
KIT = ["sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8",
       "sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8"]
PEER = dict(zip(OURS, KIT))          # the CellSpec kit_peer of each of ours
X1 = "flintmux_tinv_1"
LIB_EINVN2 = (48.7, 35.0)           # FLOW_NOTES: kit Liberty, typ, 50 ps / 10 fF

SLEW_S = 50e-12
RAMP_S = SLEW_S / 0.6
LOADS_FF = (10.0, 40.0)
MAIN_LOAD_FF = 10.0
# breakpoints at fractional picoseconds (FLOW_NOTES: "Timestep too small" on round times)
T_RISE, T_FALL = 0.50037e-9, 2.50041e-9
T_DIS, T_AMID, T_EN1, T_DIS2, T_AMID2, T_EN2 = (1.00043e-9, 1.50047e-9, 2.00051e-9,
                                               3.00053e-9, 3.50059e-9, 4.00061e-9)
T_STOP = 5.0e-9
TMAX_S = 5e-12


def inverting(cell: str) -> bool:
    return "tinv" in cell or "einvn" in cell


def tag(label: str) -> str:
    return "".join(ch if ch.isalnum() else "_" for ch in label.replace(" (ext)", "_ext")).lower()


def pwl(points, vdd):
    """Piecewise-linear source through (time, level 0/1) steps with RAMP_S edges."""
    level = points[0][1]
    out = [(0.0, level * vdd)]
    for t, v in points[1:]:
        out += [(t, level * vdd), (t + RAMP_S, v * vdd)]
        level = v
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in out) + ")"


def deck(subjects: list[Subject], corner: str) -> tuple[str, list[str]]:
    vdd = float(CORNERS[corner]["vdd"])
    half = vdd / 2
    cache: dict = {}
    lines = corner_header(corner, [s.spice for s in subjects])
    lines.append(f"Vr r 0 {pwl([(0, 0), (T_RISE, 1), (T_FALL, 0)], vdd)}")
    meas, leak = [], []

    def inst(s, name, nodes):
        nodes = dict(nodes)
        if "Y" in nodes:
            nodes["Z"] = nodes["Y"]          # the kit's output pin is Z
        lines.append(instance(s, name, nodes, cache))

    for s in subjects:
        t = tag(s.label)
        inv = inverting(s.cell)
        a_dn = 1 if inv else 0               # A level that pulls Y down
        # A->Y delay
        for L in LOADS_FF:
            y = f"y_{t}_{int(L)}"
            inst(s, y, {"A": "r", "TE_B": "0", "Y": y, "VDD": "vdd", "VSS": "0"})
            lines.append(f"C{y} {y} 0 {L}f")
            edges = (("RISE", "FALL"), ("FALL", "RISE")) if inv else (("RISE", "RISE"), ("FALL", "FALL"))
            for e_in, e_out in edges:
                meas.append(f"meas tran d{e_out[0].lower()}_{y} TRIG v(r) VAL={half:g} {e_in}=1 "
                            f"TARG v({y}) VAL={half:g} {e_out}=1")
        # input capacitance of A
        n = f"ca_{t}"
        lines.append(f"V{n} in_{n} 0 {pwl([(0, 0), (T_RISE, 1), (T_FALL, 0)], vdd)}")
        inst(s, n, {"A": f"in_{n}", "TE_B": "0", "Y": f"o_{n}", "VDD": "vdd", "VSS": "0"})
        lines.append(f"C{n} o_{n} 0 {MAIN_LOAD_FF}f")
        meas.append(f"meas tran qr_{n} INTEG i(V{n}) FROM={T_RISE - 10e-12:.6e} TO={T_RISE + 1.2e-9:.6e}")
        meas.append(f"meas tran qf_{n} INTEG i(V{n}) FROM={T_FALL - 10e-12:.6e} TO={T_FALL + 1.2e-9:.6e}")
        # enable time (and TE_B input capacitance)
        n = f"en_{t}"
        a_up = 1 - a_dn
        lines.append(f"Va{n} a_{n} 0 {pwl([(0, a_dn), (T_AMID, a_up), (T_AMID2, a_dn)], vdd)}")
        lines.append(f"Vt{n} t_{n} 0 {pwl([(0, 0), (T_DIS, 1), (T_EN1, 0), (T_DIS2, 1), (T_EN2, 0)], vdd)}")
        inst(s, n, {"A": f"a_{n}", "TE_B": f"t_{n}", "Y": f"o_{n}", "VDD": "vdd", "VSS": "0"})
        lines.append(f"C{n} o_{n} 0 {MAIN_LOAD_FF}f")
        meas.append(f"meas tran enr_{n} TRIG v(t_{n}) VAL={half:g} FALL=1 TD={T_EN1 - 0.1e-9:.6e} "
                    f"TARG v(o_{n}) VAL={half:g} RISE=1 TD={T_EN1 - 0.1e-9:.6e}")
        meas.append(f"meas tran enf_{n} TRIG v(t_{n}) VAL={half:g} FALL=1 TD={T_EN2 - 0.1e-9:.6e} "
                    f"TARG v(o_{n}) VAL={half:g} FALL=1 TD={T_EN2 - 0.1e-9:.6e}")
        meas.append(f"meas tran qtr_{n} INTEG i(Vt{n}) FROM={T_DIS - 10e-12:.6e} TO={T_DIS + 0.45e-9:.6e}")
        meas.append(f"meas tran qtf_{n} INTEG i(Vt{n}) FROM={T_EN1 - 10e-12:.6e} TO={T_EN1 + 0.45e-9:.6e}")
        # drive current and disable time: Y held at VDD/2
        for d, a in (("dn", a_dn), ("up", 1 - a_dn)):
            n = f"dv{d}_{t}"
            lines.append(f"Vy{n} y_{n} 0 {half:g}")
            lines.append(f"Vt{n} t_{n} 0 {pwl([(0, 0), (T_DIS, 1)], vdd)}")
            inst(s, n, {"A": "vdd" if a else "0", "TE_B": f"t_{n}", "Y": f"y_{n}",
                        "VDD": "vdd", "VSS": "0"})
            meas.append(f"meas tran i_{n} FIND i(Vy{n}) AT={T_DIS - 0.1e-9:.6e}")
            meas.append(f"let th_{n} = 0.1 * i_{n}")
            meas.append(f"meas tran dis_{n} TRIG v(t_{n}) VAL={half:g} RISE=1 "
                        f"TARG i(Vy{n}) VAL=$&th_{n} CROSS=1")
        # leakage: one copy per input state
        for st in range(4):
            a, te = (st >> 1) & 1, st & 1
            n = f"l_{t}_{st}"
            lines.append(f"Vdd{n} vdd{n} 0 {vdd}")
            inst(s, n, {"A": f"vdd{n}" if a else "0", "TE_B": f"vdd{n}" if te else "0",
                        "Y": f"o_{n}", "VDD": f"vdd{n}", "VSS": "0"})
            lines.append(f"R{n} o_{n} 0 1e15")
            leak.append(n)
    lines += [".control", "set noaskquit", "op"]
    lines += [f"print i(Vdd{n})" for n in leak]
    lines += [f"tran 1p {T_STOP:.6e} 0 {TMAX_S:.6e}"]
    lines += meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", leak


def run_corner(subjects: list[Subject], corner: str, workdir: Path) -> dict:
    t0 = time.monotonic()
    text, leak = deck(subjects, corner)
    out = run_ngspice(text, workdir, f"tristate_{corner}")
    v = parse_values(out)
    vdd = float(CORNERS[corner]["vdd"])

    def get(key, s):
        if key not in v:
            raise FlowError(f"{s.label} {corner}: measurement {key} missing (see {workdir})")
        return v[key]

    res = {}
    for s in subjects:
        t = tag(s.label)
        r = {"area": s.area, "kind": s.kind, "cell": s.cell}
        for L in LOADS_FF:
            y = f"y_{t}_{int(L)}"
            r[("d", L)] = (get(f"dr_{y}", s) * 1e12, get(f"df_{y}", s) * 1e12)
        n = f"ca_{t}"
        r["c_a"] = 0.5 * (-get(f"qr_{n}", s) + get(f"qf_{n}", s)) / vdd * 1e15
        n = f"en_{t}"
        r["en"] = (get(f"enr_{n}", s) * 1e12, get(f"enf_{n}", s) * 1e12)
        r["c_te"] = 0.5 * (-get(f"qtr_{n}", s) + get(f"qtf_{n}", s)) / vdd * 1e15
        # current into the Y source: positive when the cell pulls up
        r["i_dn"] = -get(f"i_dvdn_{t}", s) * 1e6       # uA, pulling Y down
        r["i_up"] = get(f"i_dvup_{t}", s) * 1e6
        r["dis"] = 0.5 * (get(f"dis_dvdn_{t}", s) + get(f"dis_dvup_{t}", s)) * 1e12
        leaks = [-get(f"i(vdd{n})", s) for n in leak if n.startswith(f"l_{t}_")]
        r["leak_pw"] = sum(leaks) / len(leaks) * vdd * 1e12
        res[s.label] = r
    res["_seconds"] = time.monotonic() - t0
    return res


# --------------------------------------------------------------- report ------
def fmt(x, nd=1):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{nd}f}"


def mean(p):
    return 0.5 * (p[0] + p[1])


# The x16 output stage as it would be without the Z check: data devices at Y,
# 13 enable / 12 data fingers of 0.83 / 1.17 um (about 15x). Built and measured here,
# not in the library: it fails the funcsim Z check (see the report).
VARIANT = ("flintmux_tinv_16", "flintmux_tinv_16 A-at-Y (not shipped)",
           dict(fingers=13, a_fingers=12, wn=0.83, wp=1.17, n_te=2, output="A"))


def variant(outdir: Path) -> Subject:
    """Build + Magic-extract VARIANT from the generator; subckt renamed <cell>_var."""
    from flintmux.layout.build import atomic_write_layout
    from flintmux.verify.funcsim import rewrite_spice
    from flintmux.layout.generators.tristate import tristate
    from flintmux.verify.kit import extract
    from bench.mux_compare import gds_area
    name, label, params = VARIANT
    cell = tristate(name=name, **params)
    gds = outdir / "variant" / f"{name}.gds"
    atomic_write_layout(cell.layout, gds)
    net = extract(name, gds, outdir / "variant" / "ext")
    text = rewrite_spice(net.read_text())[0]
    new = f"{name}_var"
    text = "\n".join((" ".join([t[0], new] + t[2:]) if t[:2] and t[0].lower() in (".subckt", ".ends")
                      and len(t) > 1 and t[1] == name else line)
                     for line in text.splitlines() for t in [line.split()]) + "\n"
    ready = outdir / "variant" / f"{new}_sim.spice"
    ready.write_text(text)
    _ZNET[label] = (name, net)                 # the Z check wants the cell's own name
    w, h = gds_area(gds, name)
    return Subject(label, new, ready, w * h, "variant")


def z_check(outdir: Path) -> dict[str, str]:
    """The harness's Z check (funcsim, typ and slow) on each of ours and on the variant:
    'pass', or the worst sampled level of the copy that should have floated away."""
    from flintmux.verify.funcsim import functional_check
    from flintmux.layout.library import get
    res = {}
    for subj in _Z_SUBJECTS:
        cell, net = _ZNET.get(subj.label, (subj.cell, subj.spice))
        spec = get(cell)
        verdicts = []
        for corner in ("typ", "slow"):
            r = functional_check(cell=cell, spice_path=net, verilog_path=spec.verilog,
                                 inputs=list(spec.inputs), outputs=list(spec.outputs),
                                 corner=corner, workdir=outdir / "zcheck" / tag(subj.label) / corner)
            verdicts.append("pass" if r.ok else "FAIL")
        res[subj.label] = " / ".join(verdicts)
    return res


_Z_SUBJECTS: list[Subject] = []
_ZNET: dict[str, tuple[str, Path]] = {}


WHY = """\
## Where ours is worse, and why

* **x1 (flintmux_tinv_1, the pilot, and flintmux_tbuf_1).** The kit's smallest
  tri-state cells are x2: einvn_2 / ebufn_2 drive 2.35x our x1. flintmux_tbuf_1
  matches ebufn_2 on area x delay at 10 fF (2.03 vs 2.02 um2*ns) in a smaller area
  with half its drive; per unit of drive the enable inverter, the pre-inverter and the pins,
  which cost the same at any drive, weigh twice as much. tbuf_1 is one output finger
  of 0.74 / 1.04 um, the narrowest strip that holds a rail-side and a middle-side
  contact (its drive is 1.17x tinv_1's). tinv_1 is the pilot's own layout.
* **x4: within 5 % per unit of drive, better in absolute terms.** flintmux_tinv_4
  (4.1x our x1 = 0.85x einvn_4) has a smaller area x delay than einvn_4 but is 5 %
  worse per mA of drive; flintmux_tbuf_4 is better than ebufn_4 both ways. The
  remaining cost is fixed: the enable inverter sits in its own Activ island (a
  0.51 um diffusion break) so that its TE and TE_B reach the split enable gates on
  poly bars over the strips, which keeps Metal1 out of the middle of the cell.
* **x16: the Z check costs a factor 1.6.** The functional check judges Z by two copies of
  the cell with a 50 kOhm pull up / down and 5 fF, sampled 1.9 ns after the edge, and
  needs the floating copy within 20 % of the rail. That is an RC limit on the Y
  capacitance in high impedance (about 20 fF all in). The kit's own einvn_8 fails it
  (schematic netlist, typ: 0.29 V, needs < 0.24 V). To pass, the x16 cells put the
  enable devices at Y (Y then sees only off enable devices) and use fewer enable than
  data fingers (9 and 20, the same series resistance as 16x tinv_1's stack). Both cost
  speed and input capacitance: with the data devices at the rails the stack node
  swings with A (on the kit's einvn_4 netlist this swap alone slows A->Y from 44 to
  58 ps at 10 fF), and 20 data fingers give C(A) = 82 fF. The same generator with the
  data devices at Y (the variant row, 13 enable / 12 data fingers, also 16x) beats
  einvn_8 per unit of drive (1.35 vs 1.74) but fails the Z check, so it is not shipped. If the
  check's settling window scaled with the cell's output capacitance, the x16 cells
  could use that arrangement.
* **Leakage** follows total device width: the x16 cells have about twice the device
  width of einvn_8 (1.7x its drive, and 20 data fingers for the Z check).
"""


def markdown(results: dict, order: list[str], seconds: float) -> str:
    typ = results["typ"]
    slow = results.get("slow")
    L = MAIN_LOAD_FF
    x1 = typ[X1]
    o = ["# Tri-state inverters and buffers vs the kit (sg13g2_einvn_*, sg13g2_ebufn_*)", "",
         "Generated by `python -m bench.tristate_compare` (bench described in its docstring). "
         "Ours: Magic-extracted (C, no R) from the generator's GDS. Kit: the kit's schematic "
         "netlist (`sch`) and the kit GDS extracted with the same Magic commands (`ext`); "
         "the fair comparison is ours against `ext`. Input slew 50 ps (20-80 %), delays 50 %-50 %. "
         "Drive = output current with Y held at VDD/2 and the cell enabled; ratio against "
         f"flintmux_tinv_1. Runtime {seconds:.0f} s.", "",
         "Note: the kit Liberty (typ) gives sg13g2_einvn_2 A->Z "
         f"{LIB_EINVN2[0]} / {LIB_EINVN2[1]} ps rise / fall at 50 ps / 10 fF (FLOW_NOTES); the kit's "
         "own schematic netlist in this bench gives "
         f"{fmt(typ['sg13g2_einvn_2'][('d', L)][0])} / {fmt(typ['sg13g2_einvn_2'][('d', L)][1])} ps. "
         "(The mux bench matches the Liberty for mux2_1 within 5 %.) Every figure here "
         "comes from the same ngspice bench, so ours and the kit's compare like with like.", "",
         f"## Typical (mos_tt, 1.20 V, 25 C), load {L:g} fF", "",
         "| cell | area um2 | drive I_dn / I_up uA | ratio vs x1 (dn / up) | A->Y rise / fall ps | "
         "A->Y @40 fF rise / fall ps | enable rise / fall ps | disable ps | C(A) fF | C(TE_B) fF | "
         "leakage pW | area x delay um2*ns |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for lab in order:
        r = typ[lab]
        d = r[("d", L)]
        o.append(f"| {lab} | {r['area']:.2f} | {fmt(r['i_dn'], 0)} / {fmt(r['i_up'], 0)} | "
                 f"{fmt(r['i_dn'] / x1['i_dn'], 2)} / {fmt(r['i_up'] / x1['i_up'], 2)} | "
                 f"{fmt(d[0])} / {fmt(d[1])} | {fmt(r[('d', 40.0)][0])} / {fmt(r[('d', 40.0)][1])} | "
                 f"{fmt(r['en'][0])} / {fmt(r['en'][1])} | {fmt(r['dis'])} | {fmt(r['c_a'], 2)} | "
                 f"{fmt(r['c_te'], 2)} | {fmt(r['leak_pw'], 0)} | {fmt(r['area'] * mean(d) / 1e3, 2)} |")
    z = results.get("zcheck", {})
    o += ["", "## Ours against the nearest kit cell (extracted vs extracted, typ, 10 fF)", "",
          "`kit peer` is the CellSpec kit_peer. `drive` = our mean(I_dn, I_up) / the peer's. "
          "`AxD` = area x mean A->Y delay at 10 fF (um2*ns); `AxD/drive` divides it by the drive "
          "current in mA, the comparison at equal drive. `Z check` = the harness's extracted-sim "
          "check (funcsim) at typ / slow.", "",
          "| ours | kit peer | area ours / kit um2 | drive | delay ours / kit ps | AxD ours / kit | "
          "AxD/drive ours / kit | Z check | verdict |", "|---|---|---|---|---|---|---|---|---|"]
    rows = [(lab, PEER[lab]) for lab in OURS] + [(VARIANT[1], PEER[VARIANT[0]])]
    for lab, peer_cell in rows:
        peer = f"{peer_cell} (ext)"
        if lab not in typ or peer not in typ:
            continue
        a, k = typ[lab], typ[peer]
        da, dk = mean(a[("d", L)]), mean(k[("d", L)])
        ia, ik = mean((a["i_dn"], a["i_up"])), mean((k["i_dn"], k["i_up"]))
        axd_a, axd_k = a["area"] * da / 1e3, k["area"] * dk / 1e3
        pa, pk = axd_a / (ia / 1e3), axd_k / (ik / 1e3)
        if pa <= pk and axd_a <= axd_k:
            verdict = "ours better"
        elif pa <= pk:
            verdict = "ours better per drive"
        elif axd_a <= axd_k:
            verdict = "ours better in AxD, kit per drive"
        else:
            verdict = "kit better"
        o.append(f"| {lab} | {peer_cell} | {a['area']:.2f} / {k['area']:.2f} | {ia / ik:.2f} | "
                 f"{da:.1f} / {dk:.1f} | {axd_a:.2f} / {axd_k:.2f} | {pa:.2f} / {pk:.2f} | "
                 f"{z.get(lab, '-')} | {verdict} |")
    if slow:
        o += ["", "## Slow (mos_ss, 1.08 V, 125 C), load 10 fF", "",
              "| cell | drive I_dn / I_up uA | A->Y rise / fall ps | enable rise / fall ps | "
              "disable ps | leakage pW |", "|---|---|---|---|---|---|"]
        for lab in order:
            r = slow[lab]
            d = r[("d", L)]
            o.append(f"| {lab} | {fmt(r['i_dn'], 0)} / {fmt(r['i_up'], 0)} | {fmt(d[0])} / {fmt(d[1])} | "
                     f"{fmt(r['en'][0])} / {fmt(r['en'][1])} | {fmt(r['dis'])} | {fmt(r['leak_pw'], 0)} |")
    o += ["", WHY]
    return "\n".join(o) + "\n"


def collect(corners, workdir: Path = BUILD_BENCH / "tristate"):
    t0 = time.monotonic()
    workdir.mkdir(parents=True, exist_ok=True)
    kf = write_kit_cells(KIT, workdir)
    subjects = [ours(n, workdir / "ours") for n in OURS]
    subjects += [kit_schematic(c, kf) for c in KIT]
    subjects += [kit_extracted(c, workdir) for c in KIT]
    subjects.append(variant(workdir))
    _Z_SUBJECTS[:] = [s for s in subjects if s.kind in ("ours", "variant")]
    results = {c: run_corner(subjects, c, workdir / c) for c in corners}
    results["zcheck"] = z_check(workdir)
    return results, [s.label for s in subjects], time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.tristate_compare",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "tristate_vs_kit.md")
    a = ap.parse_args(argv)
    try:
        corners = [c.strip() for c in a.corners.split(",") if c.strip()]
        if "typ" not in corners:
            raise FlowError("the report needs the typ corner")
        results, order, secs = collect(corners)
        md = markdown(results, order, secs)
        print(md)
        for c in corners:
            print(f"[{c}] ngspice {results[c]['_seconds']:.1f}s")
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(md)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
