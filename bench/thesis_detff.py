"""The thesis's dual-edge-triggered flip-flop bench (its section 4.6.7, Figure 4.28),
reproduced for our serialising muxes and for a kit-cell serialiser.

What the thesis says (refs/000_..., 4.6.7 and the C-element bench in 4.2.1): "The
flip-flop inputs were passed through inverters and the flip-flop Q output was loaded
with an inverter as well in order to reproduce a realistic operating environment";
same clock and data for every circuit; 0.9 V. Static leakage (4.2 text for its
Table 4.1): "the static leakage current when the inputs are stable ... averaged for
all possible input combinations, and measured with the circuit at rest". The clock
frequency and the data pattern exist only in its Figure 4.29, which is not in the
text, so they are our choice (below).

Bench (per subject, one ngspice process per corner with every subject in it)
---------------------------------------------------------------------------
* D0, D1, CK: ideal PWL sources (50 ps 0-100 % ramps, fractional-ps offsets so no
  breakpoints coincide) -> kit sg13g2_inv_1 each -> the subject's pins. The sources
  carry the complement of the wanted pin signal.
* Y -> input of a kit sg13g2_inv_1 (its output open). Nothing else on Y.
* The subject has its own supply source (VDD_<subject>); drivers and load share
  another. Currents below are the subject's supply only.
* Clock: 500 MHz (1 Gb/s on Y; half-period 1 ns). Chosen for 1.2 V sg13_lv so that
  every subject settles each bit inside its half-period at slow, i.e. the bench measures
  the cells rather than stressing them (the thesis's 0.9 V clock is not given in its
  text). ``--freqs 500e6,1e9`` adds 1 GHz, where our cells lose bits at slow.
* Data: the serial stream STREAM (Y order: D0 of period k, then D1 of period k);
  D0 changes a quarter period after CK rises (its latch is opaque then), D1 a quarter
  period after CK falls. STREAM holds every 2-bit transition (0->0, 0->1, 1->0, 1->1)
  at a rising edge and at a falling edge (checked at import). WARMUP periods first.
* Then the rest phase for leakage: the 16 static states (CK, D0, D1, and the value
  held by the opaque latch), each prepared by clocking the held value in, then
  held HOLD_S; leakage = mean supply current over the last half of each hold.
* Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.

Measurements
------------
* average current: mean subject supply current over the measured periods.
* static leakage: mean over the 16 rest states (also per-state min/max in the JSON).
* clock-to-output delay: 50 % of CK at the subject pin -> 50 % of Y, for every CK
  edge at which Y changes; mean per edge kind (CK rise -> Y = D0, CK fall -> Y = D1)
  and both together (the thesis's one "Clk-to-Q delay" column).
* average rise/fall time of Y: 10-90 % (main table) and 20-80 % (detail), mean of
  all Y rises and falls in the measured periods.

Subjects: flintmux_sermux_1/_2 (built + Magic-extracted), kit serialiser
(``kitser``: CK -> sg13g2_inv_1 -> GATE of sg13g2_dlhq_1 on D0, transparent while
CK=0; sg13g2_dlhq_1 GATE=CK on D1, transparent while CK=1; sg13g2_mux2_1 S=CK,
A1 = D0 latch, A0 = D1 latch) from the kit schematic netlist, and the same from the
kit cells Magic-extracted from the kit GDS (``kitser (ext)``).

  python -m bench.thesis_detff [--cells flintmux_sermux_1,...] [--corners typ,slow] [--no-kit]
                               [--freqs 500e6,1e9] [--cdl flintmux_sermux_1] [--report reports/thesis_detff.md]
  python -m bench.thesis_detff --stages [--corners typ,slow]   (node-by-node CK->Y, schematics)
Reports keep the hand-written text below their analysis marker when regenerated.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.mux_compare import (BUILD_BENCH, KIT_GDS, Subject, corner_header, gds_area, instance,  # noqa: E402
                               kit_area, kit_subckt, need, parse_values, run_ngspice, write_report)
from flintmux import usable_cpus  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import CORNERS, rewrite_spice  # noqa: E402

WORK = BUILD_BENCH / "detff"
FREQ = 500e6
RAMP_S = 50e-12
T0_S = 0.30013e-9            # first CK rise at the source
WARMUP = 2                   # clock periods before the measured ones
STREAM = [0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1]
HOLD_S = 20e-6               # each rest state: floating stack nodes settle through leakage (us)
PREP_S = 2e-9                # each preparation step of the rest phase
TMAX_S = 5e-12               # max step of the active decks (2 ps gives the same figures to 0.5 ps)
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_mux2_1")
KITSER_NETS = [  # (instance, cell, {pin: net}) -- ports joined by name (extracted cells reorder them)
    ("Xckb", "sg13g2_inv_1", {"A": "CK", "Y": "ckb"}),
    ("Xl0", "sg13g2_dlhq_1", {"D": "D0", "GATE": "ckb", "Q": "q0"}),   # transparent while CK=0
    ("Xl1", "sg13g2_dlhq_1", {"D": "D1", "GATE": "CK", "Q": "q1"}),    # transparent while CK=1
    ("Xmux", "sg13g2_mux2_1", {"A0": "q1", "A1": "q0", "S": "CK", "X": "Y"}),  # CK=1 -> D0 latch
]

# thesis Table 4.4 (0.9 V, its own 0.13 um-class process): context only, never a pass mark
THESIS_T44 = [
    ("High V_TH", "62.2 uA", "1.96 nA", "140.3 ps", "367.1 ps"),
    ("Low V_TH", "75.3 uA", "4.40 nA", "71.6 ps", "220.0 ps"),
    ("MTCMOS", "65.6 uA", "116.2 nA", "122.8 ps", "417.3 ps"),
    ("SCCMOS", "57.6 uA", "2.52 nA", "120.8 ps", "365.7 ps"),
    ("MISCCMOS", "80.1 uA", "2.42 nA", "115.9 ps", "302.7 ps"),
]


def _coverage(stream) -> set:
    cov = set()
    for k in range(1, len(stream)):
        cov.add(("rise" if k % 2 == 0 else "fall", stream[k - 1], stream[k]))
    return cov


assert len(STREAM) % 2 == 0 and len(_coverage(STREAM)) == 8, "STREAM must hold every transition at both edges"


# --------------------------------------------------------------- stimulus ----
@dataclass
class Stimulus:
    ck: list          # [(t, level 0/1)] wanted at the subject pins (sources carry the complement)
    d0: list
    d1: list
    t_meas: tuple     # (start, end) of the measured periods
    ck_edges: list    # [(t_source, 'rise'|'fall', expected Y)] in the measured window
    rest: list        # [(t0, t1, state dict)] averaging windows of the rest states
    tstop: float
    hold: float = 0.0


def stimulus(freq: float = FREQ) -> Stimulus:
    T = 1.0 / freq
    n_per = WARMUP + len(STREAM) // 2
    # stream bit for period p: D0 = s[2p'], D1 = s[2p'+1], warm-up periods use the stream's tail
    def bit(p, which):
        q = (p - WARMUP) % (len(STREAM) // 2)
        return STREAM[2 * q + which]
    ck, d0, d1 = [(0.0, 0)], [(0.0, bit(0, 0))], [(0.0, bit(0, 1))]
    edges = []
    for p in range(n_per):
        tr = T0_S + p * T
        ck += [(tr, 1), (tr + T / 2, 0)]
        if p >= WARMUP:
            edges += [(tr, "rise", bit(p, 0)), (tr + T / 2, "fall", bit(p, 1))]
        # D0 for period p+1 changes T/4 after this rise; D1 for p+1 T/4 after this fall
        if p + 1 < n_per:
            d0.append((tr + T / 4, bit(p + 1, 0)))
            d1.append((tr + 3 * T / 4, bit(p + 1, 1)))
    t_meas = (T0_S + WARMUP * T, T0_S + n_per * T)
    return Stimulus(ck, d0, d1, t_meas, edges, [], T0_S + n_per * T + 0.1e-9)


def rest_stimulus(hold: float | None = None) -> Stimulus:
    """The 16 static states (CK, D0, D1, value held by the opaque latch), each prepared by
    clocking the held value in (PREP_S steps) and then held `hold`; averaging over its last 10 %."""
    hold = HOLD_S if hold is None else hold
    t = 1e-9
    ck, d0, d1 = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    cur = {"CK": 0, "D0": 0, "D1": 0}
    rest = []

    def setv(**kw):
        nonlocal t
        for k, v in kw.items():
            if cur[k] != v:
                {"CK": ck, "D0": d0, "D1": d1}[k].append((t, v))
                cur[k] = v
        t += PREP_S
    for held_ck in (1, 0):            # CK=1: the D0 latch holds; CK=0: the D1 latch holds
        for q in (0, 1):
            if held_ck == 1:
                setv(CK=0, D0=q)
                setv(CK=1)
            else:
                setv(CK=1, D1=q)
                setv(CK=0)
            for a in (0, 1):
                for b in (0, 1):
                    setv(D0=a, D1=b)
                    t += hold - PREP_S
                    rest.append((t - 0.1 * hold, t - 1e-12, dict(CK=held_ck, D0=a, D1=b, held=q)))
    return Stimulus(ck, d0, d1, (0.0, 0.0), [], rest, t + 1e-9, hold)


def source_pwl(events, vdd: float, skew: float) -> str:
    """Complemented levels (the kit inverter restores them), ramps of RAMP_S."""
    lvl = lambda b: (1 - b) * vdd
    pts = [(0.0, lvl(events[0][1]))]
    prev = events[0][1]
    for t, b in events[1:]:
        if b == prev:
            continue
        pts += [(t + skew, lvl(prev)), (t + skew + RAMP_S, lvl(b))]
        prev = b
    return "PWL(" + " ".join(f"{a:.12e} {v:.4g}" for a, v in pts) + ")"


# --------------------------------------------------------------- subjects ----
def our_subject(name: str, outdir: Path) -> Subject:
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import get
    from flintmux.verify.kit import extract
    gds = build_cell(get(name), outdir / name / "gds")
    net = extract(name, gds, outdir / name / "ext")
    w, h = gds_area(gds, name)
    ready = outdir / name / f"{name}_sim.spice"
    ready.write_text(rewrite_spice(net.read_text())[0])
    return Subject(name, name, ready, w * h, "ours")


def kit_files(outdir: Path, extracted: bool) -> Path:
    """Kit cells (schematic or Magic-extracted from the kit GDS, suffixed _ext) into build/."""
    outdir.mkdir(parents=True, exist_ok=True)
    if not extracted:
        p = outdir / "kit_cells_sch.spice"
        text = need(Path(str(KIT_GDS).replace("gds/sg13g2_stdcell.gds", "spice/sg13g2_stdcell.spice")),
                    "kit netlist").read_text()
        p.write_text("* copied at run time from the kit netlist\n" + "".join(kit_subckt(c, text) for c in KIT_CELLS))
        return p
    from flintmux.verify.kit import extract
    body = ["* kit cells Magic-extracted from the kit GDS at run time, renamed <cell>_ext"]
    for c in KIT_CELLS:
        net = extract(c, need(KIT_GDS, "kit GDS"), outdir / "kitext" / c)
        body.append(re.sub(rf"^(\.subckt|\.ends)\s+{c}\b", rf"\1 {c}_ext",
                           rewrite_spice(net.read_text())[0], flags=re.M | re.I))
    p = outdir / "kit_cells_ext.spice"
    p.write_text("\n".join(body))
    return p


def kit_serialiser(outdir: Path, extracted: bool) -> tuple[Subject, Path]:
    cells = kit_files(outdir, extracted)
    name = "kitser_ext" if extracted else "kitser"
    from flintmux.verify.funcsim import subckt_ports
    text = cells.read_text()
    sfx = "_ext" if extracted else ""
    body = [f"* kit-cell half-rate serialiser: sg13g2_inv_1 on CK, 2 x sg13g2_dlhq_1 (transparent while",
            f"* GATE=1; D0 latch GATE=!CK, D1 latch GATE=CK), sg13g2_mux2_1 S=CK (CK=1 -> D0 latch)",
            f".subckt {name} D0 D1 CK Y VDD VSS"]
    for inst, cell, conn in KITSER_NETS:
        conn = {**conn, "VDD": "VDD", "VSS": "VSS"}
        ports = subckt_ports(text, cell + sfx)
        body.append(f"{inst} {' '.join(conn[p.upper()] for p in ports)} {cell}{sfx}")
    body.append(f".ends {name}")
    p = outdir / f"{name}.spice"
    p.write_text("\n".join(body) + "\n")
    area = kit_area("sg13g2_inv_1") + 2 * kit_area("sg13g2_dlhq_1") + kit_area("sg13g2_mux2_1")
    label = "kit dlhq_1 x2 + mux2_1 + inv_1" + (" (ext)" if extracted else " (sch)")
    return Subject(label, name, p, area, "kit-ext" if extracted else "kit-sch"), cells


# --------------------------------------------------------------- deck + run ---
def tag(i: int) -> str:
    return f"s{i}"


def deck(subjects: list[Subject], extra_includes: list[Path], corner: str, st: Stimulus,
         rest: bool = False) -> str:
    """Active deck (tmax TMAX_S, waveforms, average current) or rest deck (gear, free step,
    one leakage average per rest state)."""
    vdd = float(CORNERS[corner]["vdd"])
    lines = corner_header(corner, extra_includes + [s.spice for s in subjects])
    if rest:
        lines.append(".option method=gear")
    lines += [f"Vs_ck s_ck 0 {source_pwl(st.ck, vdd, 0.37e-12)}",
              f"Vs_d0 s_d0 0 {source_pwl(st.d0, vdd, 0.53e-12)}",
              f"Vs_d1 s_d1 0 {source_pwl(st.d1, vdd, 0.71e-12)}"]
    cache: dict = {}
    meas = []
    for i, s in enumerate(subjects):
        t = tag(i)
        drv = "sg13g2_inv_1"
        lines += [f"Vdd_{t} vdd_{t} 0 {vdd}"]
        for p in ("ck", "d0", "d1"):
            lines.append(f"Xdrv_{t}_{p} {p}_{t} s_{p} vdd 0 {drv}")
        lines.append(instance(s, f"dut_{t}", {"D0": f"d0_{t}", "D1": f"d1_{t}", "CK": f"ck_{t}",
                                              "Y": f"y_{t}", "VDD": f"vdd_{t}", "VSS": "0"}, cache))
        lines.append(f"Xload_{t} yl_{t} y_{t} vdd 0 {drv}")
        if not rest:
            meas.append(f"meas tran iavg_{t} AVG i(Vdd_{t}) FROM={st.t_meas[0]:.6e} TO={st.t_meas[1]:.6e}")
        for k, (a, b, _) in enumerate(st.rest):
            meas.append(f"meas tran leak_{t}_{k} AVG i(Vdd_{t}) FROM={a:.12e} TO={b:.12e}")
            meas.append(f"meas tran yrest_{t}_{k} FIND v(y_{t}) AT={b:.12e}")
    vecs = " ".join(f"v(ck_{tag(i)}) v(y_{tag(i)})" for i in range(len(subjects)))
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    if rest:
        ctl += [f"tran 1n {st.tstop:.6e} 0 {st.hold / 50:.3e}", *meas]
    else:
        ctl += [f"tran {TMAX_S:.3e} {st.tstop:.6e} 0 {TMAX_S:.3e}", *meas, f"wrdata wave_{corner}.txt {vecs}"]
    lines += ctl + ["rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level):
    s = v - level
    idx = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    idx = idx[(s[idx] != 0) | (s[idx + 1] != 0)]
    frac = s[idx] / (s[idx] - s[idx + 1])
    tc = t[idx] + frac * (t[idx + 1] - t[idx])
    return tc, np.where(s[idx + 1] > s[idx], 1, -1)


def transitions(t, v, lo, hi, t0, t1):
    """Mean rise and fall times (lo -> hi fraction crossing) of v within [t0, t1]."""
    vmax = v.max()
    tl, dl = crossings(t, v, lo * vmax)
    th, dh = crossings(t, v, hi * vmax)
    rises, falls = [], []
    for ta, d in zip(tl, dl):
        if not (t0 <= ta <= t1):
            continue
        if d > 0:
            nxt = th[(th > ta) & (dh > 0)]
            if len(nxt):
                rises.append(nxt[0] - ta)
    for ta, d in zip(th, dh):
        if not (t0 <= ta <= t1):
            continue
        if d < 0:
            nxt = tl[(tl > ta) & (dl < 0)]
            if len(nxt):
                falls.append(nxt[0] - ta)
    return rises, falls


def analyse(wave: Path, subjects, corner: str, st: Stimulus, rs: Stimulus, vals: dict) -> dict:
    vdd = float(CORNERS[corner]["vdd"])
    data = np.loadtxt(wave, skiprows=1)
    t = data[:, 0]
    res = {}
    T_half = (st.ck_edges[1][0] - st.ck_edges[0][0])
    for i, s in enumerate(subjects):
        ck, y = data[:, 1 + 2 * i], data[:, 2 + 2 * i]
        tck, dck = crossings(t, ck, vdd / 2)
        ty, dy = crossings(t, y, vdd / 2)
        d = {"rise": [], "fall": []}
        wrong = 0
        prev_y = None
        for te, kind, want in st.ck_edges:
            # the CK pin crossing for this source edge: first one after it of the right direction
            sel = tck[(tck > te) & (dck == (1 if kind == "rise" else -1))]
            if not len(sel):
                raise FlowError(f"{s.label} {corner}: no CK pin edge after {te:.3e}")
            tc = sel[0]
            # Y level a moment before the next CK edge (its bit) and its crossing after this edge
            tsamp = tc + 0.9 * T_half
            yv = np.interp(tsamp, t, y)
            got = int(yv > vdd / 2)
            if got != want:
                wrong += 1
            if prev_y is not None and prev_y != want:
                yc = ty[(ty > tc) & (ty < tc + T_half)]
                if len(yc):
                    d[kind].append(yc[0] - tc)
            prev_y = want
        r90, f90 = transitions(t, y, 0.1, 0.9, *st.t_meas)
        ckr, ckf = transitions(t, ck, 0.2, 0.8, *st.t_meas)
        r80, f80 = transitions(t, y, 0.2, 0.8, *st.t_meas)
        leaks = [-vals[f"leak_{tag(i)}_{k}"] for k in range(len(rs.rest))]
        # the rest states must also be logically right: Y = held D0 (CK=1) or held D1 (CK=0)
        rest_wrong = sum(int(vals[f"yrest_{tag(i)}_{k}"] > vdd / 2) != rs.rest[k][2]["held"]
                         for k in range(len(rs.rest)))
        mean = lambda x: float(np.mean(x)) if len(x) else float("nan")
        res[s.label] = dict(
            kind=s.kind, area=s.area, corner=corner, vdd=vdd, wrong_bits=wrong, n_bits=len(st.ck_edges),
            i_avg_ua=-vals[f"iavg_{tag(i)}"] * 1e6,
            leak_na=mean(leaks) * 1e9, leak_min_na=min(leaks) * 1e9, leak_max_na=max(leaks) * 1e9,
            leak_states=[dict(**rs.rest[k][2], na=leaks[k] * 1e9) for k in range(len(leaks))],
            rest_wrong=rest_wrong,
            ck2y_rise_ps=mean(d["rise"]) * 1e12, ck2y_fall_ps=mean(d["fall"]) * 1e12,
            ck2y_ps=mean(d["rise"] + d["fall"]) * 1e12,
            ck2y_rise_max_ps=max(d["rise"]) * 1e12 if d["rise"] else float("nan"),
            ck2y_fall_max_ps=max(d["fall"]) * 1e12 if d["fall"] else float("nan"),
            n_delay=(len(d["rise"]), len(d["fall"])),
            tr90_ps=mean(r90) * 1e12, tf90_ps=mean(f90) * 1e12, trf90_ps=mean(r90 + f90) * 1e12,
            ck_slew_ps=(mean(ckr) * 1e12, mean(ckf) * 1e12),
            tr80_ps=mean(r80) * 1e12, tf80_ps=mean(f80) * 1e12, trf80_ps=mean(r80 + f80) * 1e12)
    return res


def cdl_subject(name: str, outdir: Path) -> Subject:
    """Our hand-written CDL (the LVS reference, no parasitics): topology without layout."""
    from flintmux.layout.library import get
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / f"{name}_cdl.spice"
    text = rewrite_spice(get(name).cdl.read_text())[0]
    p.write_text(re.sub(rf"^(\.subckt)\s+{name}\b", rf"\1 {name}_cdl", text, flags=re.M | re.I))
    return Subject(f"{name} (cdl)", f"{name}_cdl", p, float("nan"), "cdl")


def run(cells, corners, kit=True, kit_ext=True, freqs=(FREQ,), workdir: Path = WORK,
        hold: float | None = None, cdl: tuple = ()) -> dict:
    """Every subject in one active deck per corner and clock, one rest deck per corner;
    the decks run in parallel (one ngspice each)."""
    from concurrent.futures import ThreadPoolExecutor
    t_all = time.monotonic()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    subjects = [our_subject(c, workdir / "ours") for c in cells]
    subjects += [cdl_subject(c, workdir / "cdl") for c in cdl]
    inc = [kit_files(workdir, extracted=False)]     # sg13g2_inv_1 for drivers and load
    if kit:
        subjects.append(kit_serialiser(workdir, extracted=False)[0])
    if kit_ext:
        s, f = kit_serialiser(workdir, extracted=True)
        subjects.append(s)
        inc.append(f)
    rs = rest_stimulus(hold)
    stims = {f: stimulus(f) for f in freqs}
    out = {"freqs": list(freqs), "hold_s": rs.hold, "results": {}, "seconds": {}}

    def job(args):
        corner, f = args          # f None = rest deck
        t0 = time.monotonic()
        wd = workdir / corner
        name = f"detff_{corner}_" + ("rest" if f is None else f"{f / 1e6:g}MHz")
        text = deck(subjects, inc, corner, rs if f is None else stims[f], rest=f is None)
        if f is not None:
            text = text.replace(f"wrdata wave_{corner}.txt", f"wrdata {name}.txt")
        log = run_ngspice(text, wd, name)
        return args, parse_values(log), time.monotonic() - t0, wd / f"{name}.txt"
    jobs = [(c, None) for c in corners] + [(c, f) for f in freqs for c in corners]
    with ThreadPoolExecutor(max_workers=min(len(jobs), usable_cpus())) as ex:
        done = {k: (v, dt, w) for k, v, dt, w in ex.map(job, jobs)}
    for f in freqs:
        out["results"][f"{f:g}"] = {}
        for corner in corners:
            vals, dt, wave = done[(corner, f)]
            vals = {**vals, **done[(corner, None)][0]}
            out["results"][f"{f:g}"][corner] = analyse(wave, subjects, corner, stims[f], rs, vals)
            out["seconds"][f"{corner} {f / 1e6:g} MHz"] = dt
    for corner in corners:
        out["seconds"][f"{corner} rest"] = done[(corner, None)][1]
    out["seconds"]["total"] = time.monotonic() - t_all
    out["order"] = [s.label for s in subjects]
    (workdir / "results.json").write_text(json.dumps(out, indent=1, default=str))
    return out


# --------------------------------------------------------------- stage probe --
PROBE = {  # subject -> internal nodes (instance-relative) along CK -> Y, in path order
    "flintmux_sermux_1 (cdl)": ["ckb", "ckd", "yn"],
    "kit dlhq_1 x2 + mux2_1 + inv_1 (sch)": ["xmux.sb", "xmux.net6"],
}


def stages(corner: str = "typ", freq: float = FREQ, workdir: Path = WORK / "stages") -> dict:
    """Where the CK->Y delay goes: our hand-written CDL of flintmux_sermux_1 (no parasitics)
    beside the kit serialiser (schematic), in the same bench. For each
    measured CK edge where Y changes: 50 % time of every probed node after the CK pin's 50 %."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cdl = cdl_subject("flintmux_sermux_1", workdir)
    kit, kf = kit_serialiser(workdir, extracted=False)
    subjects = [cdl, kit]
    st = stimulus(freq)
    vdd = float(CORNERS[corner]["vdd"])
    text = deck(subjects, [kf], corner, st)
    probes = []
    for i, s in enumerate(subjects):
        for n in PROBE[s.label]:
            probes.append(f"v(xdut_{tag(i)}.{n})")
    text = re.sub(rf"^(wrdata wave_{corner}\.txt .*)$", lambda m: m.group(1) + " " + " ".join(probes),
                  text, flags=re.M)
    run_ngspice(text, workdir, f"stages_{corner}")
    data = np.loadtxt(workdir / f"wave_{corner}.txt", skiprows=1)
    t = data[:, 0]
    col = 1 + 2 * len(subjects)
    out = {}
    T_half = st.ck_edges[1][0] - st.ck_edges[0][0]
    for i, s in enumerate(subjects):
        ck, y = data[:, 1 + 2 * i], data[:, 2 + 2 * i]
        tck, dck = crossings(t, ck, vdd / 2)
        nodes = {n: data[:, col + k] for k, n in enumerate(PROBE[s.label])}
        col += len(nodes)
        acc = {"rise": {}, "fall": {}}
        prev = None
        for te, kind, want in st.ck_edges:
            tc = tck[(tck > te) & (dck == (1 if kind == "rise" else -1))][0]
            if prev is not None and prev != want:
                for n, v in list(nodes.items()) + [("Y", y)]:
                    tn, _ = crossings(t, v, vdd / 2)
                    tn = tn[(tn > tc - 0.2 * T_half) & (tn < tc + T_half)]
                    if len(tn):
                        acc[kind].setdefault(n, []).append((tn[0] - tc) * 1e12)
            prev = want
        out[s.label] = {k: {n: float(np.mean(v)) for n, v in d.items()} for k, d in acc.items()}
    return out


# --------------------------------------------------------------- report ------
def f1(x, nd=1):
    return "-" if x != x else f"{x:.{nd}f}"


def _ok(r) -> bool:
    return r["wrong_bits"] == 0 and r["rest_wrong"] == 0


def markdown(out: dict) -> str:
    order, freqs = out["order"], out["freqs"]
    f0 = freqs[0]
    res = out["results"][f"{f0:g}"]
    o = ["# Thesis DETFF bench (Table 4.4 shape) on the serialising muxes", "",
         "Generated by `python -m bench.thesis_detff` (bench and definitions in its docstring). "
         "Subjects: ours Magic-extracted (C, no R) from the generator's GDS; `(cdl)` = our "
         "hand-written CDL, no parasitics (topology alone); the kit-cell serialiser (2 x sg13g2_dlhq_1, "
         "sg13g2_inv_1 on CK, sg13g2_mux2_1 with S = CK) from the kit schematic netlist (sch) and "
         "from the kit GDS extracted with the same Magic commands (ext).", "",
         f"Bench: D0, D1, CK each through a kit sg13g2_inv_1; Y loaded by a kit sg13g2_inv_1; "
         f"CK {f0 / 1e6:g} MHz ({2 * f0 / 1e9:g} Gb/s on Y), a {len(STREAM)}-bit stream "
         f"(every 2-bit transition at both CK edges) after {WARMUP} warm-up periods; data change "
         "a quarter period after the edge that closes their latch. "
         "Average current = subject supply only, over the measured periods. Static leakage = "
         "mean over the 16 rest states (CK, D0, D1 and the value held by the opaque latch), "
         f"each held {out['hold_s'] * 1e6:g} us (floating stack nodes settle through leakage; "
         "2 ns holds gave nA-scale transients, not leakage). "
         "Clk-to-Q = CK pin 50 % -> Y 50 %, mean over the CK edges where Y changes (both edges "
         "together; per edge in the detail). Rise/fall = 10-90 % of Y, mean of its rises and falls. "
         "A subject that loses a bit is marked FAIL and its delays are not given.", ""]
    o += [f"## Table 4.4 shape, CK {f0 / 1e6:g} MHz", "",
          "| circuit | corner | average current | static leakage current | clk-to-Q delay | avg. rise/fall time |",
          "|---|---|---|---|---|---|"]
    for lab in order:
        for c, rc in res.items():
            r = rc[lab]
            d = f"{f1(r['ck2y_ps'])} ps" if _ok(r) else f"FAIL ({r['wrong_bits']} of {r['n_bits']} bits wrong)"
            o.append(f"| {lab} | {c} | {f1(r['i_avg_ua'])} uA | {f1(r['leak_na'], 2)} nA | "
                     f"{d} | {f1(r['trf90_ps']) + ' ps' if _ok(r) else '-'} |")
    o += ["", "Thesis Table 4.4, for context only (0.9 V, the thesis's own process and sizing, "
          "its own unstated clock and pattern; not comparable, never a pass mark):", "",
          "| circuit (thesis, 0.9 V) | average current | static leakage current | clk-to-Q delay | avg. rise/fall time |",
          "|---|---|---|---|---|"]
    o += [f"| {a} | {b} | {c} | {d} | {e} |" for a, b, c, d, e in THESIS_T44]
    for f in freqs:
        rf = out["results"][f"{f:g}"]
        o += ["", f"## Detail, CK {f / 1e6:g} MHz", "",
              "| circuit | corner | area um2 | avg current uA | CK rise -> Y (D0) ps mean / max | "
              "CK fall -> Y (D1) ps mean / max | Y rise / fall 10-90 ps | Y rise / fall 20-80 ps | "
              "CK pin rise / fall 20-80 ps | leakage min / max nA | bits wrong (active, rest) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for lab in order:
            for c, rc in rf.items():
                r = rc[lab]
                ok = _ok(r)
                g = (lambda x: f1(x)) if ok else (lambda x: "-")
                o.append(f"| {lab} | {c} | {f1(r['area'], 2)} | {f1(r['i_avg_ua'])} | "
                         f"{g(r['ck2y_rise_ps'])} / {g(r['ck2y_rise_max_ps'])} | "
                         f"{g(r['ck2y_fall_ps'])} / {g(r['ck2y_fall_max_ps'])} | "
                         f"{g(r['tr90_ps'])} / {g(r['tf90_ps'])} | {g(r['tr80_ps'])} / {g(r['tf80_ps'])} | "
                         f"{f1(r['ck_slew_ps'][0])} / {f1(r['ck_slew_ps'][1])} | "
                         f"{f1(r['leak_min_na'], 2)} / {f1(r['leak_max_na'], 2)} | "
                         f"{r['wrong_bits']} of {r['n_bits']}, {r['rest_wrong']} of 16 |")
    o += ["", "Runtime (wall, decks in parallel): " +
          ", ".join(f"{k} {v:.0f} s" for k, v in out["seconds"].items()) + "."]
    return "\n".join(o) + "\n"


def report_from_json(path: Path = WORK / "results.json") -> str:
    return markdown(json.loads(path.read_text()))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.thesis_detff", description=__doc__.split("\n")[0])
    ap.add_argument("--cells", default="flintmux_sermux_1,flintmux_sermux_2")
    ap.add_argument("--cdl", default="", help="cells to add as hand-written CDL (no parasitics)")
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--no-kit", action="store_true")
    ap.add_argument("--freqs", default=f"{FREQ:g}", help="CK frequencies in Hz; the first fills the main table")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--stages", action="store_true", help="node-by-node CK->Y timing (schematics)")
    a = ap.parse_args(argv)
    split = lambda s: [x.strip() for x in s.split(",") if x.strip()]
    try:
        if a.stages:
            for corner in split(a.corners):
                for lab, d in stages(corner=corner, freq=float(split(a.freqs)[0])).items():
                    for kind, nodes in d.items():
                        print(f"{corner:4s} {lab:40s} CK {kind}: "
                              + " -> ".join(f"{n} {v:.0f}" for n, v in nodes.items()))
            return 0
        out = run(split(a.cells), split(a.corners), kit=not a.no_kit, kit_ext=not a.no_kit,
                  freqs=[float(x) for x in split(a.freqs)], cdl=tuple(split(a.cdl)))
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    md = markdown(out)
    print(md)
    if a.report:
        write_report(a.report, md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
