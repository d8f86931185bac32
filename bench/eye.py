"""PRBS7 eye bench for a half-rate 2:1 serialiser (pins D0, D1, CK, Y, VDD, VSS).

Serialiser under test (flintmux_sermux_* or the kit reference below):
while CK=1, Y = D0 captured at the CK rising edge; while CK=0, Y = D1 captured
at the falling edge.  Bit rate = 2 x clock frequency, UI = half a clock period.

Stimulus (one ngspice process per serialiser x corner x rate)
------------------------------------------------------------
* Bit stream: the committed PRBS7 period (tests/cases/prbs7.txt) repeated.
  ``WARMUP`` bits (the tail of the pattern, so the stream stays cyclic) come
  first and are not measured, then ``periods`` x 127 measured bits, then a few
  tail bits so the last measured bits reach Y.  127 is odd, so with two periods
  every pattern bit passes once through D0 and once through D1.
* Ideal source grid: slot k starts at t_k = T0 + k*UI.  CK (source) rises at
  t_k for even k and falls at t_k for odd k.  Stream bit k (even k) is on D0,
  odd k on D1.  Each data source changes half a UI after the CK edge that
  closes its latch (mid-way through its opaque half-period), so at the source
  the data is stable UI/2 after and 1.5 UI before its capturing edge.
* Sources are PWL with ``RAMP_S`` 0-100 % ramps; fractional-picosecond offsets
  per source keep breakpoints from coinciding (FLOW_NOTES: "Timestep too small").
* Drivers (kit sg13g2_stdcell, schematic netlists), two inversions each:
  data: PWL -> sg13g2_inv_1 -> sg13g2_inv_2 -> D0 / D1;
  clock: PWL -> sg13g2_inv_2 -> sg13g2_inv_4 -> CK.
  (sg13g2_buf_2 -> sg13g2_buf_4 was tried for the clock: at slow it cannot
  pass a 6 GHz clock, the pin stops toggling, so the bench measured the driver.)
* Load on Y: 10 fF to ground plus the input of a kit sg13g2_inv_2 (its output open).
* Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C (flintmux.verify.funcsim.CORNERS).

Measurements (all at the VDD/2 crossing of Y, from ``wrdata`` of v(y), v(ck), v(d0), v(d1))
----------------------------------------------------------------------------------------
* Sampling latency tau: Y is sampled at t_k + tau for every measured bit k,
  tau on a UI/64 grid over [0, 6 UI).  Vertical opening
  h(tau) = min(Y | bit=1) - max(Y | bit=0).  tau_best = argmax h.
* eye height = h(tau_best) (V; negative means at least one wrong bit).
* eye width = length of the contiguous run of tau around tau_best in which every
  one is above 0.55 VDD and every zero below 0.45 VDD (VDD/2 +- 5 % VDD);
  tau_c = centre of that run (tau_best if the eye is shut).
* crossings: each Y crossing is assigned to the slot boundary
  k = round((t - T0 - (tau_c - UI/2)) / UI); its offset o = t - t_k.
  DDJ = peak-to-peak of o after removing the mean (all deterministic jitter:
  pattern, rise/fall and D0/D1 effects together).
* DCD (rise/fall) = mean(high-pulse excess) - mean(low-pulse excess), where a
  pulse between consecutive crossings spanning n slots has excess = width - n UI.
* DCD (slot) = mean D0-slot width - mean D1-slot width
  = 2 * (mean o over odd boundaries - mean o over even boundaries)
  (a D0 slot runs from an even boundary to the next odd one).
* CK->Y delay per crossing = t - (CK-pin crossing that opens slot k); the j-th
  CK-pin crossing belongs to source edge j.  mismatch = mean delay of D0 slots
  (even k, CK rising) - mean delay of D1 slots (odd k, CK falling).
* Also: duty cycle of CK at the pin, and the smallest pin-level distance between
  a data change and its capturing CK edge (ideal UI/2), to show the stimulus is sane
  (stimulus_problems: that distance above PIN_MARGIN_UI = 0.35 UI, the duty strictly
  between 0.45 and 0.55, DUTY_BAND).

Kit reference serialisers (written into build/ at run time from the kit spice):
  kitref_sermux:        CK -> sg13g2_inv_1 -> GATE of sg13g2_dlhq_1 (D0 latch, transparent
                        while CK=0); sg13g2_dlhq_1 with GATE=CK (D1 latch, transparent
                        while CK=1); sg13g2_mux2_1 X=Y, S=CK, A1=D0 latch, A0=D1 latch.
  kitref_sermux_ebufn:  the same, mux2_1 output through sg13g2_ebufn_2 (TE_B=VSS) to Y.

Command line:
  python -m bench.eye --kitref --rates 2,4,6,8,10,12 --corners typ,slow [-j 2] [--report reports/eye.md]
  python -m bench.eye --cell flintmux_sermux_1 ...    (built, Magic-extracted, then measured)
  python -m bench.eye --spice X.spice --subckt NAME ...
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flintmux import usable_cpus
from flintmux.char import prbs
from flintmux.errors import FlowError
from flintmux.verify.funcsim import CORNERS, PDK_NAME, rewrite_spice, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
BUILD_EYE = ROOT / "build" / "eye"


def _pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


KIT = _pdk_root() / PDK_NAME
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_DIR = KIT / "libs.tech/ngspice"

PINS = ("D0", "D1", "CK", "Y", "VDD", "VSS")
WARMUP = 8            # unmeasured bits before the measured periods (even: keeps D0 = even pattern bits in period 1)
TAIL = 8              # bits after the measured ones (latency up to TAU_SPAN_UI)
T0_S = 0.4e-9         # first CK rising edge at the source
RAMP_S = 25e-12       # PWL 0-100 % ramp of every source
TMAX_S = 10e-12       # max time step (crossings to ~0.5 ps of a 2 ps-step run, with cubic interpolation)
LOAD_F = 10e-15
LOAD_TEXT = "10 fF + kit sg13g2_inv_2 input"
DATA_DRIVER = ("sg13g2_inv_1", "sg13g2_inv_2")     # two inversions: pin polarity = source polarity
CLOCK_DRIVER = ("sg13g2_inv_2", "sg13g2_inv_4")
LOAD_CELL = "sg13g2_inv_2"
MARGIN_FRAC = 0.05    # eye width: ones > (0.5+m) VDD, zeros < (0.5-m) VDD
TAU_STEPS_PER_UI = 64
TAU_SPAN_UI = 6
NGSPICE_THREADS = 1
OPEN_UI = 0.7         # max-rate criterion: eye width > 0.7 UI at slow
# the stimulus as designed (stimulus_problems, on every kit reference run of tests/test_eye.py):
# each data pin changes more than PIN_MARGIN_UI from its capturing CK edge (ideal UI/2), and
# CK's duty cycle at the pin lies strictly inside DUTY_BAND
PIN_MARGIN_UI = 0.35
DUTY_BAND = (0.45, 0.55)
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4",
             "sg13g2_dlhq_1", "sg13g2_mux2_1", "sg13g2_ebufn_2")
DEFAULT_RATES = (2, 3, 4, 5, 6, 8, 10, 12)

KITREF = {
    "kitref_sermux": """\
* kit reference half-rate serialiser: two sg13g2_dlhq_1 latches + sg13g2_mux2_1
* D0 latch transparent while CK=0 (GATE = !CK via sg13g2_inv_1), D1 latch while CK=1;
* mux S=CK: CK=1 -> A1 = D0 latch, CK=0 -> A0 = D1 latch
.subckt kitref_sermux D0 D1 CK Y VDD VSS
Xckb ckb CK VDD VSS sg13g2_inv_1
Xl0 q0 D0 ckb VDD VSS sg13g2_dlhq_1
Xl1 q1 D1 CK VDD VSS sg13g2_dlhq_1
Xmux Y q1 q0 CK VDD VSS sg13g2_mux2_1
.ends kitref_sermux
""",
    "kitref_sermux_ebufn": """\
* kit reference half-rate serialiser with the kit tri-state buffer as output stage:
* as kitref_sermux, then sg13g2_ebufn_2 (TE_B tied to VSS, always driving) to Y
.subckt kitref_sermux_ebufn D0 D1 CK Y VDD VSS
Xckb ckb CK VDD VSS sg13g2_inv_1
Xl0 q0 D0 ckb VDD VSS sg13g2_dlhq_1
Xl1 q1 D1 CK VDD VSS sg13g2_dlhq_1
Xmux xm q1 q0 CK VDD VSS sg13g2_mux2_1
Xout Y xm VSS VDD VSS sg13g2_ebufn_2
.ends kitref_sermux_ebufn
""",
}


# ------------------------------------------------------------------ inputs ----
@dataclass(frozen=True)
class Serialiser:
    name: str           # label in tables and file names
    spice: Path         # file holding .subckt <cell>
    cell: str
    pins: dict = field(default_factory=lambda: {p: p for p in PINS})   # bench pin -> subckt port


def kit_subckt(cell: str, text: str | None = None) -> str:
    text = KIT_SPICE.read_text() if text is None else text
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n", text, re.S | re.M | re.I)
    if not m:
        raise FlowError(f"{cell} not found in {KIT_SPICE}")
    return m.group(0)


def write_kit_cells(outdir: Path) -> Path:
    """The kit subckts the bench and the kit reference use, copied at run time (never committed)."""
    if not KIT_SPICE.is_file():
        raise FlowError(f"kit standard-cell netlist missing: {KIT_SPICE} (set PDK_ROOT)")
    text = KIT_SPICE.read_text()
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / "kit_cells.spice"
    body = "* copied at run time from " + str(KIT_SPICE) + "\n" + "".join(kit_subckt(c, text) for c in KIT_CELLS)
    if not p.is_file() or p.read_text() != body:
        p.write_text(body)
    return p


def kitref(name: str = "kitref_sermux", outdir: Path = BUILD_EYE / "kitref") -> Serialiser:
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / f"{name}.spice"
    p.write_text(KITREF[name])
    return Serialiser(name, p, name)


def from_library(name: str, outdir: Path = BUILD_EYE / "ext") -> Serialiser:
    """Build one of our cells, extract it with Magic, return it as a bench subject."""
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import get
    from flintmux.verify.kit import extract
    spec = get(name)
    net = extract(name, build_cell(spec), outdir / name)
    return Serialiser(name, net, name)


def _instance(ser: Serialiser, nodes: dict[str, str]) -> str:
    raw = ser.spice.read_text()
    ports = subckt_ports(raw, ser.cell)
    inv = {v.lower(): k for k, v in ser.pins.items()}
    conn = []
    for p in ports:
        k = inv.get(p.lower())
        if k is None:
            raise FlowError(f"port {p} of .subckt {ser.cell} ({ser.spice}) is not one of the bench pins "
                            f"{', '.join(ser.pins.values())}")
        conn.append(nodes[k])
    missing = {k for k in ser.pins} - {inv[p.lower()] for p in ports}
    if missing:
        raise FlowError(f".subckt {ser.cell} lacks pins {', '.join(sorted(missing))} (ports: {' '.join(ports)})")
    return f"Xdut {' '.join(conn)} {ser.cell}"


# ------------------------------------------------------------------ deck ------
def stream_bits(periods: int, pattern: list[int] | None = None) -> tuple[list[int], int, int]:
    """(bits, first measured index, end of measured range)."""
    pat = prbs.load() if pattern is None else pattern
    n = len(pat)
    total = WARMUP + periods * n + TAIL
    bits = [pat[(i - WARMUP) % n] for i in range(total)]
    return bits, WARMUP, WARMUP + periods * n


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.5g}" for t, v in points)


def _data_pwl(bits: list[int], parity: int, ui: float, vdd: float, skew: float) -> str:
    # bit k (k % 2 == parity) is held from t_{k-2}+UI/2 to t_k+UI/2 (changes mid-way of the opaque phase)
    ks = list(range(parity, len(bits), 2))
    pts = [(0.0, bits[ks[0]] * vdd)]
    for a, b in zip(ks, ks[1:]):
        if bits[a] == bits[b]:
            continue
        t = T0_S + a * ui + ui / 2 + skew
        pts += [(t, bits[a] * vdd), (t + RAMP_S, bits[b] * vdd)]
    return _pwl(pts)


def _clock_pwl(n_edges: int, ui: float, vdd: float, skew: float) -> str:
    pts = [(0.0, 0.0)]
    for k in range(n_edges):
        lo, hi = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        t = T0_S + k * ui + skew
        pts += [(t, lo), (t + RAMP_S, hi)]
    return _pwl(pts)


def build_deck(ser: Serialiser, corner: str, rate_gbps: float, workdir: Path, periods: int = 2,
               load_f: float = LOAD_F) -> tuple[Path, dict]:
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    ui = 1e-9 / rate_gbps
    bits, k0, k1 = stream_bits(periods)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = NGSPICE_DIR / ".spiceinit"
    lib = NGSPICE_DIR / "models/cornerMOSlv.lib"
    for f in (spiceinit, lib):
        if not f.is_file():
            raise FlowError(f"kit file missing: {f} (set PDK_ROOT)")
    # the kit's .spiceinit, plus one line: ngspice's device-load threads busy-wait, so two
    # processes with two threads each on two cores run ~100x slower; one thread per process
    # and one process per core instead (sweep -j)
    (workdir / ".spiceinit").write_text(spiceinit.read_text() + f"\nset num_threads={NGSPICE_THREADS}\n")
    kitcells = write_kit_cells(BUILD_EYE / "kit")
    dut = workdir / f"{ser.cell}_dut.spice"
    dut.write_text(rewrite_spice(ser.spice.read_text())[0])
    tstop = T0_S + len(bits) * ui
    tmax = min(TMAX_S, ui / 16)
    # the serialiser has its own supply source, so its energy is measured alone
    nodes = dict(D0="d0", D1="d1", CK="ck", Y="y", VDD="vdd_dut", VSS="0")
    d0a, d0b = DATA_DRIVER
    c0, c1 = CLOCK_DRIVER
    deck = [
        f"* eye bench: {ser.name} ({ser.cell} from {ser.spice}) corner={corner} rate={rate_gbps:g} Gb/s",
        f".lib '{lib}' {c['lib']}",
        f".include '{kitcells}'",
        f".include '{dut}'",
        f".temp {c['temp']}",
        ".option noacct",
        f"Vdd vdd 0 {vdd}",
        f"Vdut vdd_dut 0 {vdd}",
        # sources: fractional-ps skews so no two breakpoints coincide
        f"Vs_ck s_ck 0 PWL({_clock_pwl(len(bits), ui, vdd, 0.37e-12)})",
        f"Vs_d0 s_d0 0 PWL({_data_pwl(bits, 0, ui, vdd, 0.53e-12)})",
        f"Vs_d1 s_d1 0 PWL({_data_pwl(bits, 1, ui, vdd, 0.71e-12)})",
        f"Xck1 b_ck s_ck vdd 0 {c0}",
        f"Xck2 ck b_ck vdd 0 {c1}",
        f"Xd01 b_d0 s_d0 vdd 0 {d0a}",
        f"Xd02 d0 b_d0 vdd 0 {d0b}",
        f"Xd11 b_d1 s_d1 vdd 0 {d0a}",
        f"Xd12 d1 b_d1 vdd 0 {d0b}",
        _instance(ser, nodes),
        f"Cload y 0 {load_f:g}",
        f"Xload yl y vdd 0 {LOAD_CELL}",
        f".tran {tmax / 5:.4e} {tstop:.6e} 0 {tmax:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt v(y) v(ck) v(d0) v(d1) i(vdut)",
        "quit",
        ".endc",
        ".end",
    ]
    deck_path = workdir / "eye.cir"
    deck_path.write_text("\n".join(deck) + "\n")
    meta = dict(vdd=vdd, ui=ui, bits=bits, k0=k0, k1=k1, tstop=tstop, load_f=load_f)
    return deck_path, meta


# ------------------------------------------------------------------ analysis --
def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times of level crossings and their direction (+1 rising).

    Cubic through the two samples either side of each crossing (falls back to
    linear where the cubic root leaves the bracketing interval)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    tc = t0 + (t1 - t0) * (-s0) / (s1 - s0)
    n = len(t)
    for j, i in enumerate(idx):
        if i < 1 or i + 2 >= n:
            continue
        tt = t[i - 1:i + 3] - t0[j]
        sc = (t1[j] - t0[j]) or 1.0
        c = np.polyfit(tt / sc, s[i - 1:i + 3], 3)
        r = np.roots(c)
        r = r[(abs(r.imag) < 1e-9) & (r.real >= 0) & (r.real <= 1)].real
        if len(r) == 1:
            tc[j] = t0[j] + r[0] * sc
    return tc, np.where(s1 > s0, 1, -1)


@dataclass
class EyeResult:
    name: str
    corner: str
    rate_gbps: float
    ui_ps: float
    vdd: float
    eye_height_v: float
    eye_width_ps: float
    tau_ps: float
    ddj_ps: float
    dcd_rf_ps: float
    dcd_slot_ps: float
    mismatch_ps: float
    delay_d0_ps: float
    delay_d1_ps: float
    ck_duty: float
    pin_margin_ps: float
    bit_errors: int
    extra_crossings: int
    n_bits: int
    sim_s: float
    note: str = ""
    png: Path | None = None
    load_ff: float = LOAD_F * 1e15
    energy_fj_per_bit: float = math.nan    # serialiser supply only, over the measured bits

    @property
    def eye_width_ui(self) -> float:
        return self.eye_width_ps / self.ui_ps

    @property
    def open(self) -> bool:
        return self.eye_width_ui > OPEN_UI

    def line(self) -> str:
        return (f"{self.name:22s} {self.corner:4s} {self.rate_gbps:5.1f} Gb/s  "
                f"H {self.eye_height_v * 1e3:6.0f} mV  W {self.eye_width_ps:6.1f} ps ({self.eye_width_ui:4.2f} UI)  "
                f"DDJ {self.ddj_ps:5.1f}  DCDrf {self.dcd_rf_ps:+6.1f}  DCDslot {self.dcd_slot_ps:+6.1f}  "
                f"mism {self.mismatch_ps:+6.1f} ps  tD0 {self.delay_d0_ps:5.1f} tD1 {self.delay_d1_ps:5.1f}  "
                f"{self.energy_fj_per_bit:5.1f} fJ/b  load {self.load_ff:g} fF  "
                f"err {self.bit_errors}  xtra {self.extra_crossings}  ({self.sim_s:.1f}s){'  ' + self.note if self.note else ''}")


def analyse(t, y, ck, d0, d1, meta, name, corner, rate) -> tuple[EyeResult, dict]:
    vdd, ui = meta["vdd"], meta["ui"]
    bits = np.array(meta["bits"])
    k0, k1 = meta["k0"], meta["k1"]
    ks = np.arange(k0, k1)
    tk = T0_S + ks * ui
    want = bits[k0:k1]
    taus = np.arange(TAU_STEPS_PER_UI * TAU_SPAN_UI) * ui / TAU_STEPS_PER_UI
    samp = np.interp(tk[None, :] + taus[:, None], t, y)          # [tau, bit]
    ones, zeros = want == 1, want == 0
    min1 = samp[:, ones].min(axis=1)
    max0 = samp[:, zeros].max(axis=1)
    h = min1 - max0
    ib = int(np.argmax(h))
    good = (min1 > (0.5 + MARGIN_FRAC) * vdd) & (max0 < (0.5 - MARGIN_FRAC) * vdd)
    width = 0
    tau = taus[ib]
    if good[ib]:
        a = b = ib
        while a > 0 and good[a - 1]:
            a -= 1
        while b < len(good) - 1 and good[b + 1]:
            b += 1
        width = b - a + 1
        tau = (taus[a] + taus[b]) / 2      # centre of the open window
    width_s = width * ui / TAU_STEPS_PER_UI
    errors = int(np.sum((samp[ib] > vdd / 2).astype(int) != want))

    # crossings of Y assigned to slot boundaries
    tc, dirn = crossings(t, y, vdd / 2)
    kc = np.rint((tc - T0_S - (tau - ui / 2)) / ui).astype(int)
    sel = (kc > k0) & (kc < k1)          # boundary k0 has no measured predecessor
    tc, dirn, kc = tc[sel], dirn[sel], kc[sel]
    exp_dir = bits[kc] - bits[kc - 1]
    okc = exp_dir == dirn
    uniq, counts = np.unique(kc[okc], return_counts=True)
    n_expected = int(np.sum(bits[k0 + 1:k1] != bits[k0:k1 - 1]))
    extra = int((~okc).sum() + (counts - 1).sum() + max(0, n_expected - len(uniq)))
    # one crossing per boundary: the first with the expected direction
    _, first = np.unique(kc[okc], return_index=True)
    tcs, kcs, dcs = tc[okc][first], kc[okc][first], dirn[okc][first]
    off = tcs - (T0_S + kcs * ui)
    ddj = float(np.ptp(off - off.mean())) if len(off) else math.nan
    even = kcs % 2 == 0
    dcd_slot = 2 * (off[~even].mean() - off[even].mean()) if even.any() and (~even).any() else math.nan
    # pulses between consecutive matched crossings
    hi_ex, lo_ex = [], []
    for i in range(len(tcs) - 1):
        n = kcs[i + 1] - kcs[i]
        ex = (tcs[i + 1] - tcs[i]) - n * ui
        (hi_ex if dcs[i] > 0 else lo_ex).append(ex)
    dcd_rf = (np.mean(hi_ex) - np.mean(lo_ex)) if hi_ex and lo_ex else math.nan
    # CK at the pin: j-th crossing <-> source edge j
    ckt, ckd = crossings(t, ck, vdd / 2)
    if len(ckt) < k1 or ckd[0] != 1 or np.any(ckd[:k1] != np.where(np.arange(k1) % 2 == 0, 1, -1)):
        # the clock driver cannot toggle the pin at this rate: nothing of the DUT can be measured
        nan = math.nan
        res = EyeResult(name, corner, rate, ui * 1e12, vdd, float(h[ib]), width_s * 1e12, tau * 1e12,
                        nan, nan, nan, nan, nan, nan, nan, nan, errors, -1, int(k1 - k0), 0.0,
                        note=f"CK pin toggled {len(ckt)} times for {k1} source edges")
        return res, dict(tau=tau, good=good, taus=taus, h=h)
    delay = tcs - ckt[kcs]
    d_d0 = delay[even].mean() if even.any() else math.nan
    d_d1 = delay[~even].mean() if (~even).any() else math.nan
    per = ckt[k0 + 2:k1:2] - ckt[k0:k1 - 2:2]
    highw = ckt[k0 + 1:k1 - 1:2] - ckt[k0:k1 - 2:2]
    duty = float(np.mean(highw[:len(per)] / per))
    # pin-level data-to-capturing-edge distance (ideal UI/2)
    margins = []
    for v, first_edge in ((d0, 0), (d1, 1)):
        dt, _ = crossings(t, v, vdd / 2)
        edges = ckt[k0 + first_edge:k1:2]
        if len(dt):
            j = np.searchsorted(dt, edges)
            before = np.where(j > 0, edges - dt[np.maximum(j - 1, 0)], np.inf)
            after = np.where(j < len(dt), dt[np.minimum(j, len(dt) - 1)] - edges, np.inf)
            margins.append(min(before.min(), after.min()))
    res = EyeResult(name, corner, rate, ui * 1e12, vdd, float(h[ib]), width_s * 1e12, tau * 1e12,
                    ddj * 1e12, dcd_rf * 1e12, dcd_slot * 1e12, (d_d0 - d_d1) * 1e12,
                    d_d0 * 1e12, d_d1 * 1e12, duty, min(margins) * 1e12 if margins else math.nan,
                    errors, extra, int(k1 - k0), 0.0)
    return res, dict(tau=tau, good=good, taus=taus, h=h)


def stimulus_problems(r: EyeResult) -> list[str]:
    """Where a run's stimulus at the pins is not as designed (PIN_MARGIN_UI, DUTY_BAND): one
    line each; a figure that could not be measured (NaN) is a problem too."""
    bad = []
    if not r.pin_margin_ps > PIN_MARGIN_UI * r.ui_ps:
        bad.append(f"D-CK pin margin {r.pin_margin_ps:.1f} ps, not above {PIN_MARGIN_UI:g} UI "
                   f"({PIN_MARGIN_UI * r.ui_ps:.1f} ps)")
    if not DUTY_BAND[0] < r.ck_duty < DUTY_BAND[1]:
        bad.append(f"CK duty {r.ck_duty:.4f}, not strictly between {DUTY_BAND[0]:g} and {DUTY_BAND[1]:g}")
    return bad


def plot_eye(t, y, meta, res: EyeResult, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection
    ui, vdd = meta["ui"], meta["vdd"]
    tau = res.tau_ps * 1e-12
    segs = []
    grid = np.linspace(-ui, ui, 200)
    for k in range(meta["k0"], meta["k1"]):
        c = T0_S + k * ui + tau
        segs.append(np.column_stack([grid / ui, np.interp(c + grid, t, y)]))
    fig, ax = plt.subplots(figsize=(6, 4), dpi=110)
    ax.add_collection(LineCollection(segs, linewidths=0.5, alpha=0.25, colors="tab:blue"))
    ax.axhline(vdd / 2, color="grey", lw=0.6, ls="--")
    w = res.eye_width_ui
    ax.set_xlim(-1, 1)
    ax.set_ylim(-0.1 * vdd, 1.1 * vdd)
    ax.set_xlabel("time from best sampling point / UI")
    ax.set_ylabel("V(Y) / V")
    ax.set_title(f"{res.name} {res.corner} {res.rate_gbps:g} Gb/s: H {res.eye_height_v * 1e3:.0f} mV, "
                 f"W {w:.2f} UI, DDJ {res.ddj_ps:.1f} ps", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def energy_per_bit(t, i_vdd, meta) -> float:
    """fJ per bit: supply energy of the serialiser over the measured bits (ngspice's
    source current is negative when the source delivers)."""
    t0 = T0_S + meta["k0"] * meta["ui"]
    t1 = T0_S + meta["k1"] * meta["ui"]
    m = (t >= t0) & (t <= t1)
    e = -np.trapezoid(i_vdd[m], t[m]) * meta["vdd"]
    return float(e / (meta["k1"] - meta["k0"]) * 1e15)


def run(ser: Serialiser, corner: str, rate_gbps: float, periods: int = 2, png: bool = True,
        workroot: Path = BUILD_EYE / "runs", load_f: float = LOAD_F) -> EyeResult:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; choose from {', '.join(CORNERS)}")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise FlowError("ngspice not on PATH")
    tag = "" if load_f == LOAD_F else f"_{load_f * 1e15:g}fF"
    workdir = workroot / f"{ser.name}_{corner}_{rate_gbps:g}G{tag}"
    if workdir.exists():
        shutil.rmtree(workdir)
    deck, meta = build_deck(ser, corner, rate_gbps, workdir, periods, load_f)
    env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(_pdk_root()))
    t0 = time.monotonic()
    from flintmux.tools import run as run_tool
    log = workdir / "ngspice.log"
    r = run_tool([ngspice, "-b", deck.name], cell=f"{ser.name} {corner} {rate_gbps:g} Gb/s", step="bench",
                 log=log, cwd=workdir, env=env)
    dt = time.monotonic() - t0
    wave = workdir / "wave.txt"
    if not wave.is_file() or wave.stat().st_size == 0:
        text = r.stdout + r.stderr
        err = next((l.strip() for l in text.splitlines()
                    if re.search(r"error|too small|failed|could not", l, re.I)), f"exit code {r.returncode}")
        raise FlowError(f"ngspice eye run {ser.name} {corner} {rate_gbps:g} Gb/s wrote no waveform: {err} (see {log})")
    data = np.loadtxt(wave, skiprows=1)
    t, y, ck, d0, d1 = (data[:, i] for i in range(5))
    if t[-1] < meta["tstop"] * 0.999:
        raise FlowError(f"ngspice stopped at {t[-1]:.3e} s of {meta['tstop']:.3e} s (see {log})")
    res, _ = analyse(t, y, ck, d0, d1, meta, ser.name, corner, rate_gbps)
    res.sim_s = dt
    res.load_ff = load_f * 1e15
    res.energy_fj_per_bit = energy_per_bit(t, data[:, 5], meta)
    if png:
        res.png = plot_eye(t, y, meta, res, BUILD_EYE / f"{ser.name}_{corner}_{rate_gbps:g}G{tag}.png")
    d = {k: (str(v) if isinstance(v, Path) else v) for k, v in res.__dict__.items()}
    (workdir / "result.json").write_text(json.dumps(d, indent=1))
    return res


def load_results(workroot: Path = BUILD_EYE / "runs") -> list[EyeResult]:
    out = []
    for p in sorted(workroot.glob("*/result.json")):
        d = json.loads(p.read_text())
        d["png"] = Path(d["png"]) if d.get("png") else None
        out.append(EyeResult(**d))
    return out


def sweep(sers: list[Serialiser], corners, rates, periods=2, jobs=2, png=True,
          load_f: float = LOAD_F) -> list[EyeResult]:
    todo = [(s, c, r) for s in sers for c in corners for r in rates]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda a: run(*a, periods=periods, png=png, load_f=load_f), todo))


def max_rate(results: list[EyeResult], name: str, corner: str = "slow", load_ff: float | None = None) -> float | None:
    """Highest swept rate at which the eye is open (> OPEN_UI) at `corner`, all lower rates open too."""
    best = None
    load_ff = LOAD_F * 1e15 if load_ff is None else load_ff
    for r in sorted((x for x in results if x.name == name and x.corner == corner
                     and abs(x.load_ff - load_ff) < 1e-6), key=lambda x: x.rate_gbps):
        if not r.open:
            break
        best = r.rate_gbps
    return best


def markdown(results: list[EyeResult], with_load: bool = False) -> str:
    lc = "load fF | " if with_load else ""
    hdr = (f"| serialiser | corner | {lc}Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | "
           "DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | fJ/bit | bit errors |\n"
           "|---|---|" + "---|" * (15 if with_load else 14) + "\n")
    rows = []
    for r in results:
        if r.bit_errors or r.note:      # eye shut: crossing-based figures have no meaning
            jit = " | ".join(["-"] * 6)
            last = f"{r.bit_errors} ({r.note or 'eye shut'})"
        else:
            jit = (f"{r.ddj_ps:.1f} | {r.dcd_rf_ps:+.1f} | {r.dcd_slot_ps:+.1f} | {r.mismatch_ps:+.1f} | "
                   f"{r.delay_d0_ps:.0f}/{r.delay_d1_ps:.0f} | {r.ck_duty:.3f}")
            last = "0"
        ld = f"{r.load_ff:g} | " if with_load else ""
        rows.append(f"| {r.name} | {r.corner} | {ld}{r.rate_gbps:g} | {r.ui_ps:.1f} | "
                    f"{r.eye_height_v * 1e3:.0f} | {r.eye_width_ps:.1f} | {r.eye_width_ui:.2f} | {jit} | "
                    f"{r.pin_margin_ps:.0f} | {r.energy_fj_per_bit:.1f} | {last} |")
    return hdr + "\n".join(rows) + "\n"


def report_tables(res: list[EyeResult]) -> str:
    """Markdown: the results and the max rate per serialiser and corner at the bench load
    (LOAD_F; the layout flintmux.verify.unmet reads), then the same for each other load,
    with a load column."""
    order = {"typ": 0, "slow": 1}
    res = sorted(res, key=lambda r: (r.name, order.get(r.corner, 9), r.rate_gbps))
    out = []
    for ld in sorted({r.load_ff for r in res}, key=lambda v: (abs(v - LOAD_F * 1e15) > 1e-6, v)):
        sub = [r for r in res if r.load_ff == ld]
        other = abs(ld - LOAD_F * 1e15) > 1e-6
        if other:
            out.append(f"### Load {ld:g} fF + kit sg13g2_inv_2\n")
        lc = "load fF | " if other else ""
        lines = [markdown(sub, other), f"| serialiser | corner | {lc}max rate (eye width > {OPEN_UI} UI, "
                 "all lower rates open) |", "|---|---|" + "---|" * (2 if other else 1)]
        for name in dict.fromkeys(r.name for r in sub):
            for c in dict.fromkeys(r.corner for r in sub if r.name == name):
                m = max_rate(sub, name, c, ld)
                lo = min(r.rate_gbps for r in sub if r.name == name and r.corner == c)
                val = f"{m:g} Gb/s" if m is not None else f"below {lo:g} Gb/s"
                lines.append(f"| {name} | {c} | {f'{ld:g} | ' if other else ''}{val} |")
        out.append("\n".join(lines) + "\n")
    return "\n".join(out)


KITREF_PARTS = {   # kit cells and the pin of each that CK drives
    "kitref_sermux": (("sg13g2_inv_1", "A"), ("sg13g2_dlhq_1", "GATE"), ("sg13g2_dlhq_1", None),
                      ("sg13g2_mux2_1", "S")),
    "kitref_sermux_ebufn": (("sg13g2_inv_1", "A"), ("sg13g2_dlhq_1", "GATE"), ("sg13g2_dlhq_1", None),
                            ("sg13g2_mux2_1", "S"), ("sg13g2_ebufn_2", None)),
}


def cost_table(results: list[EyeResult], cells: list[str], rate: float = 4.0, corner: str = "typ") -> str:
    """Markdown: area, CK input capacitance (typ Liberty) and energy per bit (this bench,
    `rate` Gb/s, `corner`) of our serialisers and the kit-built ones."""
    from flintmux.layout.library import get
    from flintmux.layout.template import lef_macro_size
    from flintmux.views import libread as L
    from flintmux.views.datasheet import kit_lib
    kit = kit_lib("typ_1p20V_25C")
    kit_lef = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    e = {r.name: r.energy_fj_per_bit for r in results
         if r.corner == corner and r.rate_gbps == rate and abs(r.load_ff - LOAD_F * 1e15) < 1e-6}
    rows = ["| serialiser | area um2 | CK input cap fF (typ Liberty) | fJ/bit at "
            f"{rate:g} Gb/s {corner} (PRBS7, supply of the serialiser only) |", "|---|---|---|---|"]
    for name in cells:
        spec = get(name)
        w, h = lef_macro_size(spec.folder / f"{name}.lef", name)
        lib = L.load(spec.folder / f"{name}_typ_1p20V_25C.lib")
        cap = L.pin_cap(lib, name, "CK") * 1e3          # Liberty capacitance unit: pF
        rows.append(f"| {name} | {w * h:.2f} | {cap:.2f} | {e.get(name, math.nan):.1f} |")
    for name, parts in KITREF_PARTS.items():
        area = sum(math.prod(lef_macro_size(kit_lef, c)) for c, _ in parts)
        cap = sum(L.pin_cap(kit, c, p) for c, p in parts if p) * 1e3
        rows.append(f"| {name} (kit cells, schematic netlists) | {area:.2f} | {cap:.2f} | "
                    f"{e.get(name, math.nan):.1f} |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.eye", description=__doc__.split("\n")[0])
    ap.add_argument("--kitref", action="store_true", help="both kit reference serialisers")
    ap.add_argument("--cell", action="append", default=[], help="flintmux cell (built + Magic-extracted)")
    ap.add_argument("--spice", type=Path, help="a SPICE file holding the serialiser subckt")
    ap.add_argument("--subckt", help="subckt name in --spice")
    ap.add_argument("--rates", default=",".join(map(str, DEFAULT_RATES)))
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--periods", type=int, default=2)
    ap.add_argument("--load-ff", type=float, default=LOAD_F * 1e15,
                    help="capacitor on Y besides the kit sg13g2_inv_2 input (default %(default)g fF)")
    ap.add_argument("-j", "--jobs", type=int, default=usable_cpus())
    ap.add_argument("--no-png", action="store_true")
    ap.add_argument("--markdown", type=Path, help="also write the table and max rates as markdown here")
    ap.add_argument("--cost", action="store_true",
                    help="with --markdown or --collect: append the area / CK cap / energy table of the "
                         "--cell cells and the kit references (needs their 4 Gb/s typ runs)")
    ap.add_argument("--collect", type=Path, metavar="MD",
                    help="write the tables of every stored run (build/eye/runs/*/result.json) to MD; no simulation")
    a = ap.parse_args(argv)
    if a.collect:
        a.collect.parent.mkdir(parents=True, exist_ok=True)
        res = load_results()
        a.collect.write_text(report_tables(res) + ("\n" + cost_table(res, a.cell) if a.cost else ""))
        print(f"wrote {a.collect}")
        return 0
    sers: list[Serialiser] = []
    try:
        if a.kitref:
            sers += [kitref(n) for n in KITREF]
        sers += [from_library(n) for n in a.cell]
        if a.spice:
            if not a.subckt:
                ap.error("--spice needs --subckt")
            sers.append(Serialiser(a.subckt, a.spice.resolve(), a.subckt))
        if not sers:
            ap.error("nothing to measure: give --kitref, --cell or --spice")
        rates = [float(x) for x in a.rates.split(",") if x]
        corners = [x for x in a.corners.split(",") if x]
        t = time.monotonic()
        res = sweep(sers, corners, rates, a.periods, a.jobs, not a.no_png, a.load_ff * 1e-15)
    except FlowError as e:
        print(f"eye: error: {e}", file=sys.stderr)
        return 2
    for r in res:
        print(r.line())
    for s in sers:
        for c in corners:
            m = max_rate(res, s.name, c, a.load_ff)
            print(f"max rate {s.name} {c}: {m if m is not None else 'none'} Gb/s (eye width > {OPEN_UI} UI)")
    print(f"{len(res)} runs in {time.monotonic() - t:.1f}s; eye PNGs in {BUILD_EYE}")
    if a.markdown:
        a.markdown.parent.mkdir(parents=True, exist_ok=True)
        text = report_tables(res)
        if a.cost:
            text += "\n" + cost_table(res, a.cell)
        a.markdown.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
