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
* A->Y delay: A = ideal ramp, 166.7 ps 0-100 % (= 100 ps 20-80 % slew, the issue-13
  convention), TE_B = 0, load C_L on Y = the natural loads 10 / 40 / 160 fF. 50 %-50 %.
* Goal table: area x mean delay at each cell's natural load (10 fF per unit of drive)
  against the best kit cell of the family there, extracted vs extracted, beside the
  Liberty figure of bench/peer_table.py.
* Z settling: each of ours (and the A-at-Y variant) against the Z check's 50 kOhm pull,
  watched for 40 ns (z_settle), to tell a leak path from capacitance.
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

SLEW_S = 100e-12                    # issue 13: 100 ps input slew (20-80 %)
RAMP_S = SLEW_S / 0.6
NATURAL_FF = {1: 10.0, 2: 20.0, 4: 40.0, 8: 80.0, 16: 160.0}   # 10 fF per unit of drive
LOADS_FF = (10.0, 40.0, 160.0)      # the natural loads of x1, x4, x16
MAIN_LOAD_FF = 10.0
# breakpoints at fractional picoseconds (FLOW_NOTES: "Timestep too small" on round times)
T_RISE, T_FALL = 0.50037e-9, 3.00041e-9
T_DIS, T_AMID, T_EN1, T_DIS2, T_AMID2, T_EN2 = (1.00043e-9, 1.50047e-9, 2.00051e-9,
                                               3.00053e-9, 3.50059e-9, 4.00061e-9)
T_STOP = 5.5e-9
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
## Why the cells that lose do (and what the kit's einvn Liberty really says)

* **The kit's tri-state Liberty is not faster than its netlist; it is indexed by load
  plus its own Z capacitance.** The previous report read the kit einvn tables at the bare
  load and found them 29-39 % faster than the kit's own einvn netlist at 10 fF (other kit
  cells within ~11 %). bench/kit_liberty_check.py checks this with its own deck (ideal
  ramp, 20-80 % slew as the .lib defines it, slew_derate 1, the kit SPICE netlist): the
  bare-load reading does give 0.71 / 0.64 / 0.61 of the netlist for einvn_2/4/8 at 10 fF
  typ. But the kit's einvn/ebufn Z pins carry a capacitance (einvn_2 rise 4.56 fF,
  einvn_8 18.0 fF) and their load index is the template's plus exactly that (einvn_2:
  0.00556 = 0.001 + 0.00456 pF); at the tables' own grid points, simulated with the
  template load on Z, the Liberty is 7-15 % *slower* than the netlist, like sg13g2_inv_2/4
  (7-13 %). OpenSTA adds the driving pin's capacitance to the net (report_dcalc:
  total_output_net_capacitance = set_load + C(Z)), so read as STA reads it the kit's
  einvn Liberty is 0.94-1.08 of its netlist at 10 and 40 fF, typ and slow. Reading at the
  bare load put einvn_8 below its first index (19 fF) and extrapolated. bench/peer_table.py
  now reads every table at load + the driver pin's own capacitance (ours carry none, so our
  figures do not move; tests/test_sta_reading.py checks it against OpenSTA itself). The
  goal is unchanged; the kit figure is now what a user's STA computes. The table "Kit
  Liberty against the kit netlist" above shows both readings.
* **tbuf_16 (meets, moonshot).** Redrawn as NAND/NOR pre-drivers and an unstacked output
  pair (flintmux/layout/generators/tbufnn.py): PG = NAND(A, TE) gates the output PMOS, NG =
  NOR(A, TE_B) the output NMOS, 8 output fingers of 0.86 / 1.20 um, 2-finger pre-drivers
  and enable inverter on one diffusion, 21 sites (38.1 um2, was 83.5). No stack at Y: half
  the output width for the drive, and Y in high impedance sees only the 8 output drains: the
  floating Y crosses 20 % / 80 % in 1.6-1.7 ns against the Z check's 1.9 ns (`Z settling`;
  the old x16 took 1.45-1.79 ns). Liberty 0.75 typ / 0.73 slow of sg13g2_ebufn_4 at 160 fF
  (schematic 0.69 / 0.66, reports/tristate_sizing.md; the extracted cell is 7-10 % slower
  from wiring: three Metal2 tracks and the PG/NG poly bars), 14.8x the drive of tbuf_1 as
  widened below (17.1x the old one). C(A) is
  1.06 fF per unit of drive against ebufn_8's 0.72 (A drives two NAND and two NOR gates of
  0.86 / 1.20 um; 22 % less than the old tbuf_16 in this bench). Paid for: enable and
  disable go through two stages (inverter, then NAND / NOR) instead of one, disable 88 ps
  typ instead of 34, enable 154 / 137 ps instead of 47 / 96; leakage fell from 1523 to 838 pW.
* **tinv_1 (meets).** Redrawn in 5 sites (9.07 um2, was 6 sites) with the same devices
  (one 0.64 / 0.90 um stack and enable inverter, the CDL unchanged): the gate contacts of
  the enable inverter (TE_B) and of the split enable gate (TE) are pads abutting their
  gates over the rail column, which carries no Metal1 between the strips, so three of the
  five column gaps drop from the pin-bar clearance (0.39 um) to the contact-to-gate
  minimum (0.255 um) or Gat.a + Gat.b, and the TE_B pin becomes a bar along the upper
  contact track (flintmux/layout/generators/tinv.py). The delay at 10 fF is unchanged
  (Liberty 122.5 / 176.6 ps), so area x delay falls with the area: 0.95 typ / 0.97 slow of
  einvn_2 (was 1.14 / 1.16). The x1 stays half the kit's smallest einvn_2: a stronger x1
  gives the same area x delay (bench/tristate_sizing.py) and would force x4 and x16 up to
  keep the drive names.
* **tbuf_1 (meets).** Widened to 0.86 / 1.20 um (was 0.74 / 1.04) in the same 9 sites:
  schematic 0.96 / 1.00 of ebufn_2, Liberty 0.94 typ / 0.97 slow (was 1.01 / 1.04). The
  17 % more current is what held it back before: tbuf_4 now carries 4x that (below).
  C(A) rose with the pre-inverter (4.6 fF).
* **tinv_16 (meets, moonshot): gated output gates.** Redrawn (flintmux/layout/generators/
  tinvtg.py) with an unstacked output pair of 6 fingers whose gates take A through
  transmission gates that the enable opens (PG = A or VDD, NG = A or VSS): one inversion
  from A to Y, no stack, 17 sites (30.8 um2, was 31 sites). Liberty 0.67 typ / 0.64 slow of
  the best kit einvn at 160 fF (was 1.17 / 1.18), 16.3x tinv_1's drive; C(A) 1.47 fF per
  unit of drive (was 3.18; einvn 1.97), since A now drives 6 output fingers through the
  gates instead of 14 stacked data fingers. Y in high impedance sees only the 6 output
  drains, so the Z check passes with the enable-at-Y arrangement's margin (`Z settling`).
  The old arrangement's story (kept for the record): the harness's Z check holds each
  vector 2 ns and needs the floating copy (50 kOhm pull, 5 fF) within 20 % of the rail
  1.9 ns after the edge, an RC limit of about 24 fF at Y in high impedance; the faster
  "A-at-Y" stack put the data drains and a stack node on Y (about 45 fF, crossing only
  ~3.5 ns after the edge, no leak path), so the stacked x16 kept the enable devices at Y
  and paid in intrinsic delay. Paid for now: A drives the output gates through the
  transmission gates, so behind a weak driver the pin waveform has a slow tail that an
  ideal-ramp Liberty does not see: reports/liberty_in_context.md read tinv_16's ideal-ramp
  Liberty (before issue 15) 14-19 % optimistic behind sg13g2_inv_1 and 8-14 % behind inv_4 (the stacked x16: 3-8 %),
  all of it in the waveform-shape part, while the simulated in-context delay itself is no
  worse than the stacked x16's (behind inv_4 198.5 / 172.7 ps against 216.1 / 168.7) and
  the driver sees 23 fF instead of 51. Wider transmission gates do not help: at schematic
  level (bench.in_context's two passes on the gating variants) one to three fingers per
  gate all read -12 .. -18 % behind inv_1 and -6 .. -12 % behind inv_4: the error is the
  input tail against the unstacked output pair's crossover, not the gates' resistance. An
  active pre-driver in the characterization deck (issue 15's lead) is what would fold
  this into the table; issue 15 put one there, and what the tables read in context since
  stands in reports/liberty_in_context.md.
  Enable 108 / 85 ps and disable 93 ps at 10 fF go through the enable inverter and the
  gates (sg13g2_einvn_8: 62 / 111 and 55 ps); leakage 750 pW (einvn_8 544).
* **tbuf_4 (meets).** Redrawn with tbuf_16's NAND/NOR pre-drivers at one finger per device
  and 2 unstacked output fingers (tbufnn.py pre_fingers=1): NAND, enable inverter (two
  fingers: its rail columns join NAND and NOR on one diffusion) and NOR, then the output on
  its own diffusion, 12 sites (21.8 um2, was 13 sites; the column estimate had said 14).
  The pre-driver diffusion has 0.64 um NMOS (wn_pre): with 0.86 um the NAND pulled PG down
  (Y rise) faster than the NOR's series PMOS pulled NG up (Y fall), 92.5 / 109.8 ps in the
  Liberty, and as the tx4 block's clock buffer that skew widened the final clock's duty
  cycle until the gate-level simulation at 5 % above the typ STA limit sampled the shortened
  D1 bits wrong (tests/test_block.py); balanced it reads 107.0 / 106.8 ps and the block is
  back to 3.35 Gb/s typ with no bit errors. Schematic 0.91 / 0.90 of ebufn_2 at 40 fF
  (0.88 / 0.87 unbalanced), Liberty 0.96 typ / 0.95 slow (was 1.09 / 1.07); 3.84x the new
  tbuf_1's drive (Liberty slope). Paid for: C(A) 8.2 fF (was 4.6: A now drives a NAND and
  a NOR gate instead of one pre-inverter), TE_B 12 fF, and enable / disable through two
  stages as tbuf_16.
* **Input capacitance per unit of drive** is above the kit's where our x1 (half the
  kit's x2) carries the fixed enable inverter and pre-inverter, and at the NAND/NOR
  buffers, whose A drives two gates (a NAND's and a NOR's) per output side.
"""


def z_settle(subjects: list[Subject], corner: str, workdir: Path) -> dict:
    """How the floating output of each cell settles against the Z check's 50 kOhm pull:
    the cell drives Y to one rail, TE_B rises at T_DIS, the pull (to the other rail,
    5 fF beside it, as in funcsim) takes Y over. Returns label -> (ps to cross 20 % /
    80 % of VDD towards the pull, V of Y 40 ns later, pulling down; the same pulling up).
    A measurement of the cell, not a change to the check: funcsim is untouched."""
    vdd = float(CORNERS[corner]["vdd"])
    cache: dict = {}
    lines = corner_header(corner, [s.spice for s in subjects])
    lines.append(f"Vt t 0 {pwl([(0, 0), (T_DIS, 1)], vdd)}")
    meas = []
    t_end = T_DIS + 40e-9
    for s in subjects:
        t = tag(s.label)
        inv = inverting(s.cell)
        for d, y_before in (("dn", 1), ("up", 0)):
            n = f"z{d}_{t}"
            a = (1 - y_before) if inv else y_before
            nodes = {"A": "vdd" if a else "0", "TE_B": "t", "Y": f"o_{n}", "Z": f"o_{n}",
                     "VDD": "vdd", "VSS": "0"}
            lines.append(instance(s, n, nodes, cache))
            lines.append(f"R{n} o_{n} {'0' if d == 'dn' else 'vdd'} 50k")
            lines.append(f"C{n} o_{n} 0 5f")
            edge, lvl = ("FALL", 0.2 * vdd) if d == "dn" else ("RISE", 0.8 * vdd)
            meas.append(f"meas tran ts_{n} TRIG v(t) VAL={vdd / 2:g} RISE=1 TARG v(o_{n}) VAL={lvl:g} {edge}=1")
            meas.append(f"meas tran vf_{n} FIND v(o_{n}) AT={t_end:.6e}")
    lines += [".control", "set noaskquit", f"tran 10p {t_end + 1e-12:.6e} 0 50p"] + meas
    lines += ["quit", ".endc", ".end"]
    v = parse_values(run_ngspice("\n".join(lines) + "\n", workdir, f"zsettle_{corner}"))
    out = {}
    for s in subjects:
        t = tag(s.label)
        row = []
        for d in ("dn", "up"):
            n = f"z{d}_{t}"
            ts = v.get(f"ts_{n}")
            row += [None if ts is None else ts * 1e12, v.get(f"vf_{n}")]
        out[s.label] = tuple(row)
    return out


def kit_liberty_delay(cell: str, corner: str, load_ff: float, bare: bool = False) -> float:
    """Kit Liberty mean A->Z delay, ps: as OpenSTA reads it (index = load + the Z pin's own
    capacitance, bench/peer_table.mean_delay), or with bare=True at the bare load."""
    from bench.peer_table import SLEW_NS, kit_lib, mean_delay
    from flintmux.views import libread as L
    lib = L.load(kit_lib(corner))
    if bare:
        return 1000 * sum(L.delay(lib, cell, "Z", "A", k, SLEW_NS, load_ff / 1000.0)
                          for k in ("cell_rise", "cell_fall")) / 2
    return mean_delay(lib, cell, "Z", "A", load_ff / 1000.0)


def markdown(results: dict, order: list[str], seconds: float) -> str:
    from bench.peer_table import figures, verdict as peer_verdict
    corners = [c for c in ("typ", "slow") if c in results]
    typ = results["typ"]
    x1 = {"tinv": typ["flintmux_tinv_1"], "tbuf": typ["flintmux_tbuf_1"]}
    lib_rows = figures(tuple(corners))
    o = ["# Tri-state inverters and buffers vs the kit (sg13g2_einvn_*, sg13g2_ebufn_*)", "",
         "Generated by `python -m bench.tristate_compare` (bench described in its docstring). "
         "Ours: Magic-extracted (C, no R) from the generator's GDS. Kit: the kit's schematic "
         "netlist (`sch`) and the kit GDS extracted with the same Magic commands (`ext`); "
         "the like-with-like comparison is ours against `ext`. Input slew 100 ps (20-80 %), "
         "delays 50 %-50 %. Natural load = 10 fF per unit of drive (x1 10 fF, x4 40 fF, x16 "
         "160 fF; the kit's x2/x4/x8 at 20/40/80 fF). Drive = output current with Y held at "
         f"VDD/2 and the cell enabled. Runtime {seconds:.0f} s.", "",
         "## Goal (issue 13): area x delay at the natural load against the best kit cell of the family", "",
         "`Liberty` = bench/peer_table.py (ours post-layout Liberty, kit's own Liberty, as STA sees "
         "them); `ext` = this bench, ours extracted against the kit extracted, the best kit cell of "
         "the family at the same load. Ratio <= 1.00 meets, <= 0.80 moonshot. Verdict from the "
         "Liberty figure (the goal's definition) at the worse corner; the extracted figure confirms "
         "or contradicts it.", "",
         "| cell | load fF | area um2 | " + " | ".join(
             f"{c} delay ps (Liberty / ext) | {c} ratio Liberty | {c} ratio ext (best kit ext)" for c in corners)
         + " | I / I(x1) | Z check | verdict |",
         "|---|---|---|" + "---|---|---|" * len(corners) + "---|---|---|"]
    z = results.get("zcheck", {})
    for lab in OURS:
        fam = "tinv" if "tinv" in lab else "tbuf"
        d = int(lab.rsplit("_", 1)[1])
        L = NATURAL_FF[d]
        cells = [f"| {lab} | {L:g} | {typ[lab]['area']:.2f}"]
        for c in corners:
            r = results[c]
            lr = next(x for x in lib_rows if x.cell == lab and x.corner == c)
            ours_ext = r[lab]["area"] * mean(r[lab][("d", L)])
            kit_ext = {k: r[f"{k} (ext)"]["area"] * mean(r[f"{k} (ext)"][("d", L)]) for k in KIT if
                       ("einvn" in k) == (fam == "tinv")}
            best = min(kit_ext, key=kit_ext.get)
            cells.append(f"{lr.delay_ps:.1f} / {mean(r[lab][('d', L)]):.1f} | {lr.ratio:.2f} ({lr.best_kit}) | "
                         f"{ours_ext / kit_ext[best]:.2f} ({best})")
        i_rel = mean((typ[lab]["i_dn"], typ[lab]["i_up"])) / mean((x1[fam]["i_dn"], x1[fam]["i_up"]))
        rs = [x for x in lib_rows if x.cell == lab]
        cells.append(f"{i_rel:.2f} | {z.get(lab, '-')} | {peer_verdict(rs)} |")
        o.append(" | ".join(cells))
    o += ["", "Order at the higher drive's load (extracted, typ, mean delay ps): "
          + "; ".join(f"{fam}: " + ", ".join(
              f"x{lo} {mean(typ[f'flintmux_{fam}_{lo}'][('d', NATURAL_FF[hi])]):.1f} > "
              f"x{hi} {mean(typ[f'flintmux_{fam}_{hi}'][('d', NATURAL_FF[hi])]):.1f} at {NATURAL_FF[hi]:g} fF"
              for lo, hi in ((1, 4), (4, 16))) for fam in ("tinv", "tbuf")) + ".", ""]
    # the kit's Liberty against the kit's own netlists
    o += ["## Kit Liberty against the kit netlist (same bench, typ)", "",
          "Mean A->Z delay, ps, 100 ps slew. `Liberty (STA)`: the table read at the load plus the "
          "cell's own Z pin capacitance, as OpenSTA reads it (bench/peer_table.py, tests/"
          "test_sta_reading.py); `Liberty (bare)`: read at the bare load, as the previous report "
          "did. bench/kit_liberty_check.py repeats this with its own deck and at the tables' grid "
          "points.", "",
          "| kit cell | load fF | Liberty (STA) | Liberty (bare) | schematic netlist | extracted layout | "
          "Liberty (STA) / schematic | Liberty (bare) / schematic |",
          "|---|---|---|---|---|---|---|---|"]
    for k in KIT:
        dk = int(k.rsplit("_", 1)[1])
        for L in sorted({MAIN_LOAD_FF, min(LOADS_FF, key=lambda x: abs(x - NATURAL_FF[dk]))}):
            lib = kit_liberty_delay(k, "typ", L)
            bare = kit_liberty_delay(k, "typ", L, bare=True)
            sch, ext = mean(typ[k][("d", L)]), mean(typ[f"{k} (ext)"][("d", L)])
            o.append(f"| {k} | {L:g} | {lib:.1f} | {bare:.1f} | {sch:.1f} | {ext:.1f} | {lib / sch:.2f} | "
                     f"{bare / sch:.2f} |")
    # Z settling
    zs = results.get("zsettle", {})
    if zs:
        o += ["", "## Z settling against the Z check's 50 kOhm pull (5 fF beside it)", "",
              "Time from TE_B 50 % until the floating Y crosses 20 % (pull down) / 80 % (pull up) of "
              "VDD, and Y 40 ns after the edge. The Z check samples at 1.9 ns.", "",
              "| cell | " + " | ".join(f"{c} down ps / V@40ns | {c} up ps / V@40ns" for c in zs) + " |",
              "|---|" + "---|---|" * len(zs)]
        labs = list(next(iter(zs.values())))
        for lab in labs:
            cells = [f"| {lab}"]
            for c in zs:
                td, vd, tu, vu = zs[c][lab]
                cells.append(f"{fmt(td, 0)} / {fmt(vd, 3)} | {fmt(tu, 0)} / {fmt(vu, 3)}")
            o.append(" | ".join(cells) + " |")
    for c in corners:
        r = results[c]
        cname = {"typ": "Typical (mos_tt, 1.20 V, 25 C)", "slow": "Slow (mos_ss, 1.08 V, 125 C)"}[c]
        o += ["", f"## {cname}: every subject", "",
              "| cell | area um2 | drive I_dn / I_up uA | A->Y @10 fF rise / fall ps | @40 fF | @160 fF | "
              "enable rise / fall ps (10 fF) | disable ps | C(A) fF | C(TE_B) fF | leakage pW |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for lab in order:
            x = r[lab]
            o.append(f"| {lab} | {x['area']:.2f} | {fmt(x['i_dn'], 0)} / {fmt(x['i_up'], 0)} | "
                     + " | ".join(f"{fmt(x[('d', L)][0])} / {fmt(x[('d', L)][1])}" for L in LOADS_FF)
                     + f" | {fmt(x['en'][0])} / {fmt(x['en'][1])} | {fmt(x['dis'])} | {fmt(x['c_a'], 2)} | "
                     f"{fmt(x['c_te'], 2)} | {fmt(x['leak_pw'], 0)} |")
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
    zsub = [s for s in subjects if s.kind in ("ours", "variant")]
    results["zsettle"] = {c: z_settle(zsub, c, workdir / c / "zsettle") for c in corners}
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
