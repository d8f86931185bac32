"""Characterization: Liberty (NLDM) from our own ngspice runs on Magic-extracted netlists.

    python -m flintmux.char [--corner C ...] [--out DIR] [--jobs N] [CELL ...]

Every cell is taken from its CellSpec (inputs, outputs, function, three_state);
there is no per-cell code. For each cell:

* the GDS is rebuilt from its generator and extracted with Magic (C parasitics,
  flintmux.verify.kit.extract) into build/char/<cell>/;
* the logic is read from CellSpec.function / three_state; every input edge that
  changes an output gives an arc: value -> value is ``combinational``, Z -> value
  ``three_state_enable``, value -> Z ``three_state_disable``;
* ONE ngspice process per cell and corner (``ngspice -p``, driven through a pipe)
  runs every transient of the sweep, changing sources and loads with ``alter``;
  the windows adapt to the measured delays of the previous point, and a point is
  re-run with a doubled window if the output has not settled;
* cells x corners run in parallel processes (as many as this process may use CPUs).

Measurement conventions (the kit's: sg13g2_stdcell_*.lib):

* time ns, capacitance pF, leakage pW, internal energy pJ (1 V x 1 pF), voltage V;
* delay 50 % input pin to 50 % output; transition 20-80 %, slew_derate_from_library 1;
* the switching input pin is driven by an active driver, the kit's convention ("buf_1
  active driver setting for all input pins", sg13g2_stdcell ReleaseNotes): the output stage
  of the kit's sg13g2_buf_1, scaled (device multipliers, see DRIVER_CELL) so that its 20-80 %
  slew into a capacitor of the pin's rise/fall capacitance is the index slew S, its gate a
  linear ramp of S/0.6 (0-100 %); never weaker than the kit's stage itself: a slower slew
  comes from a capacitor on the driver's net (M_MIN). The pin itself then shows the real
  waveform, the cell's own Miller charge included. Setup/hold: data and clock pins each
  through a driver, the offset measured between the pins' 50 % points;
* table axes: input slew x output load, 5 x 5; loads scale with the drive factor
  (CellSpec attribute ``drive`` if present, else the name suffix ``_<n>``);
* enable (Z -> value): output held at the opposite rail by 10 MOhm before the edge;
* disable (value -> Z): the output is held at VDD/2 by a 1 Ohm source, so the driver
  runs at its on-current; the delay is input 50 % to the time the output pin current
  has fallen to 10 % of that (the driver has let go), the transition the time from
  90 % to 10 % of it. Neither depends on the load: measured once per slew and written
  across the load axis;
* input capacitance (measured first: the drivers are calibrated into it): charge drawn
  from an ideal input source (a linear ramp) over an edge / VDD
  (slew index 1, smallest load), max over the other inputs' states (range min..max);
* internal energy of an output edge: (supply charge from the edge's start to the window's
  end, minus the charge into the output pin on a rising output, minus the static current
  x time) x VDD. The static current (the supply's, less the output pin's on a rising
  output) is that of the DC operating point of the state before the edge up to the input
  pin's 50 % crossing, and of the state after it from there, with the transient's own
  sources, loads and pulls (an enable's 10 MOhm hold draws static current too); clocked
  cells take it per state from the leakage transients (a closed latch's operating point
  can be metastable). The window is doubled until the energy read at its end and a
  quarter window earlier agree within 2 % + 0.1 % of C VDD^2; delays and transitions
  keep the window in which the output first settled;
* leakage: DC operating point for every input state, output loads unpulled.

Output (under build/views/, or the repository with --commit):
cells/<cell>/<cell>_<corner>.lib (a one-cell library) and
lib/flintmux_<corner>.lib (every cell that has a per-cell file), byte-identical
for the same source (fixed number format, sorted, no dates). Raw figures go to
build/char/<cell>/<corner>.json.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from flintmux import usable_cpus
from flintmux.errors import FlowError
from flintmux.tools import timeout_for

from flintmux.conditions import CONSTRAINT_SLEWS, CORNERS, LOADS_X1, PDK_NAME, SLEWS
from flintmux.logic import Expr, sdf_cond, when_expr
from flintmux.verify.kit import canonical_netlist

R_ENABLE = 10e6          # ohm, holds a Z output at the opposite rail before enable
R_FORCE = 1.0            # ohm: holds the output at VDD/2 while a driver is disabled
R_NONE = 1e12            # "no pull"
DISABLE_FRAC = 0.10      # disable: output current down to 10 % of its static value
SETTLE_FRAC = 0.02       # an output counts as settled within 2 % VDD of its rail
T0 = 50.37e-12           # first edge; fractional ps keeps breakpoints off round times
# window doublings of a point: the first point of a sweep starts from a 300 ps guess (4 were
# needed before flintmux_dlyt_1's output settled at vctrl min, slow), and its energy may need
# one more for the tail of the edge (see ENERGY_REL)
MAX_RETRY = 8
AVG_FRAC = 0.05          # passive pin energies' static currents: mean over 5 % of a window
# Internal energy of an output edge: read at the window's end and a quarter window earlier;
# settled when the two agree within ENERGY_REL of the energy + ENERGY_FLOOR x C VDD^2 (C the
# point's load), else the window is doubled (a tail current still flowed at its end).
# 2 %: a fifth of the independent check's 10 % (flintmux.verify.libcheck); 0.5 % re-ran half
# the points of flintmux_mux2ti_4 typ (288 transients, 64 s, against 240 and 50 s) and moved
# no energy of it by more than 0.36 %
ENERGY_REL = 0.02
ENERGY_FLOOR = 0.001
# A static input is a PULSE whose levels are equal; its edges (every 10 ns) still set
# breakpoints, and every breakpoint restarts the step control at a tiny step. The long
# leakage transient puts them past its end (STATIC_FAR): with them, 10 us took 24600 steps
# of 0.4 ns. The timing transients keep them: their energy tables were seen to depend on
# the step pattern (up to 0.03 pJ at the fastest slew and largest load of flintmux_tinv_16
# without them, against 0.008 pJ with them, both from a 4x finer run).
STATIC_FAR = 1.0
SIM_OPTIONS = ""
# transient step limit: at most 1/TMAX_DIV of the faster of input ramp and output edge,
# between TMAX_MIN and TMAX_CAP. Measured on flintmux_tbuf_16 (typ) against a run with
# TMAX_DIV 40 and 2 ps steps: delays within 0.3 %, transitions within 1.3 %, 4.6x faster
# (TMAX_DIV 6 was 1.5x faster again but 7.7 % off on one enable transition).
TMAX_DIV = 10.0
# s, step limit of the capacitance transients (a 161 ps ramp, then ~1 ns for the charge to
# settle): was min(ramp, 20 ps) / TMAX_DIV = 2 ps over the whole window
TMAX_MIN = 1e-12
TMAX_CAP = 30e-12
CAP_TMAX = 10e-12

# Active input driver (issue 15): the kit characterized sg13g2_stdcell "with 'buf_1' active
# driver setting for all input pins" (its doc/ReleaseNotes.txt, Rev0.1.0). A switching input
# pin is driven here by the output stage of the kit's sg13g2_buf_1 (its two devices, read from
# the kit's schematic netlist at run time), scaled by a multiplier per device, its gate an
# ideal ramp of the index slew (the stage before it switches as fast as this one). The
# multipliers are calibrated per pin, edge and index slew so that the driver's 20-80 %
# output slew into a plain capacitor equal to the pin's rise (fall) capacitance is the index
# slew: the slew STA computes for a driver loaded by that pin, which is where STA reads our
# table. The pin sees a real driver's waveform and its own Miller charge acting back on it,
# which an ideal ramp ignores (with ideal ramps, before issue 15, the x16 inputs read 6-7 %
# optimistic behind a kit inv_1; how the tables read in context now: reports/liberty_in_context.md).
# Static inputs, pin and output capacitances and leakage keep ideal sources.
DRIVER_CELL = "sg13g2_buf_1"
DRIVER_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVERS = ("a", "b")     # a: the switching pin (data pin of setup/hold); b: the clock there
R_ON = 1e-3              # ohm: a closed switch between a source or driver and a pin
CAL_TOL = 0.002          # driver calibration: output slew within 0.2 % of the index slew
CAL_ITER = 20
# The driver is never weaker than the kit's stage itself (multiplier 1): a slew that the
# stage makes faster into the bare pin comes from a capacitor on its net, (k - 1) x the pin's
# capacitance for k = M_MIN / the larger multiplier calibrated into the bare pin (were the
# pin linear, the same edge: k times the current into k times the charge), and the
# multipliers are calibrated again into pin + net. In a design a slow edge is a kit driver's
# heavy net, not a tiny driver on the pin alone; behind such a tiny driver (issue 29: m ~ 0.02
# at 1.263 ns on a serialiser's CK) the cell's own charge held the pin near its threshold and
# moved its 50 % point, and the setup tables read 55-150 ps optimistic against a kit
# inverter and its net.
M_MIN = 1.0

_POWER = {"vdd", "vpwr", "vcc"}
_GROUND = {"vss", "vgnd", "gnd"}


def output_value(spec, out: str, vec: dict[str, int]) -> str:
    """'0', '1' or 'Z' for output `out` of `spec` under input vector `vec`."""
    ts = spec.three_state.get(out)
    if ts and Expr(ts)(vec):
        return "Z"
    if out not in spec.function:
        raise FlowError(f"{spec.name}: output {out} has no function in its CellSpec")
    return str(Expr(spec.function[out])(vec))


@dataclass
class Arc:
    """One input edge pair that changes an output: `pin` toggles with the others at `side`."""
    out: str
    pin: str
    side: dict                 # the other inputs' values
    kind: str                  # combinational | three_state_enable | three_state_disable
    start: int                 # pin value before the first edge
    # output value with the pin low / high ('0', '1', 'Z')
    lo: str = ""
    hi: str = ""

    @property
    def key(self) -> str:
        s = "".join(f"{p}{v}" for p, v in sorted(self.side.items()))
        return f"{self.kind}:{self.pin}>{self.out}:{s}"


def drive_factor(spec) -> int:
    d = getattr(spec, "drive", None)
    if d:
        return int(d)
    m = re.search(r"_(\d+)$", spec.name)
    return int(m.group(1)) if m else 1


def loads_for(spec) -> tuple[float, ...]:
    d = drive_factor(spec)
    return tuple(round(c * d, 6) for c in LOADS_X1)


def plan_arcs(spec) -> list[Arc]:
    """Every (output, switching input, side state) whose pin edges change the output."""
    if spec.sequential:
        return _plan_sequential(spec)
    ins = list(spec.inputs)
    arcs = []
    for out in spec.outputs:
        for pin in ins:
            others = [p for p in ins if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo = output_value(spec, out, {**side, pin: 0})
                hi = output_value(spec, out, {**side, pin: 1})
                if lo == hi:
                    continue
                if "Z" not in (lo, hi):
                    arcs.append(Arc(out, pin, side, "combinational", 0, lo, hi))
                else:
                    # one arc per direction: enable edge first from the Z state
                    start = 0 if lo == "Z" else 1
                    arcs.append(Arc(out, pin, side, "three_state_enable", start, lo, hi))
                    arcs.append(Arc(out, pin, side, "three_state_disable", 1 - start, lo, hi))
    return arcs


def _plan_sequential(spec):
    """Clock-to-output arcs of a clocked cell (CellSpec.sequential = {"clock": "CK",
    "rise": "D0", "fall": "D1"}): one per launching clock edge, ``rising_edge`` (the
    output takes the "rise" data pin) and ``falling_edge`` ("fall" data pin). `side`
    names the data pin; `start` is the clock level before the launching edge."""
    q = spec.sequential
    ck = q.get("clock")
    if not ck or ck not in spec.inputs or len(spec.outputs) != 1:
        raise FlowError(f"{spec.name}: sequential cells need a clock input and one output "
                        f"(sequential={q}, inputs={spec.inputs}, outputs={spec.outputs})")
    arcs = []
    for edge, kind, start in (("rise", "rising_edge", 0), ("fall", "falling_edge", 1)):
        d = q.get(edge)
        if d:
            if d not in spec.inputs:
                raise FlowError(f"{spec.name}: sequential data pin {d} is not an input")
            arcs.append(Arc(spec.outputs[0], ck, {"data": d}, kind, start))
    if not arcs:
        raise FlowError(f"{spec.name}: sequential={q} names no launching edge (rise/fall)")
    return arcs


# --------------------------------------------------------------- ngspice pipe -
class Ngspice:
    """One interactive ngspice process (``ngspice -p``) fed commands through a pipe."""

    def __init__(self, deck: Path, workdir: Path, log: Path):
        exe = shutil.which("ngspice")
        if not exe:
            raise FlowError("'ngspice' is not installed or not on PATH; install it (see README, make setup)")
        # one thread per ngspice (ngspice's own `num_threads` defaults to 2 OpenMP threads):
        # the parallelism is across processes, and spinning OpenMP threads on shared cores
        # made two processes on 2 cores 25-50x slower
        env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1",
                   OMP_WAIT_POLICY="PASSIVE")
        self.what = f"{workdir.parent.name} {workdir.name}"     # <cell> <corner>
        self.log = log.open("w")
        self.p = subprocess.Popen([exe, "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, cwd=workdir, env=env, bufsize=1,
                                  preexec_fn=_die_with_parent, start_new_session=True)
        self.n = 0
        self.cmd("set num_threads=1", f"source {deck.name}")
        self.ntran = 0

    def cmd(self, *lines: str) -> list[str]:
        self.n += 1
        mark = f"@@done{self.n}"
        t = time.monotonic()
        self.p.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        # a hung ngspice is killed after the limit (flintmux.tools): readline then ends
        limit = timeout_for("ngspice-cmd")
        watchdog = threading.Timer(limit, self._kill)
        watchdog.start()
        try:
            while True:
                line = self.p.stdout.readline()
                if not line:
                    self.log.flush()
                    if not watchdog.is_alive() and time.monotonic() - t >= limit:
                        raise FlowError(f"{self.what}: characterization: ngspice did not finish a command "
                                        f"within {limit:g} s (killed); see {self.log.name}")
                    tail = "".join(out[-5:]).strip().replace("\n", " | ")
                    raise FlowError(f"{self.what}: characterization: ngspice stopped unexpectedly ({tail}); "
                                    f"see {self.log.name}")
                self.log.write(line)
                if line.strip() == mark:
                    self.log.write(f"* {time.monotonic() - t:.3f} s\n")
                    self.log.flush()
                    return out
                out.append(line)
        finally:
            watchdog.cancel()

    def _kill(self):
        """The watchdog's end for a hung ngspice: its whole process group (own session)."""
        try:
            os.killpg(self.p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def meas(self, lines: list[str]) -> dict[str, float]:
        res = {}
        for line in self.cmd(*lines):
            m = re.match(r"^\s*([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", line)
            if m:
                res[m.group(1).lower()] = float(m.group(2))
        return res

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
            self.p.wait(timeout=30)
        except Exception:
            self.p.kill()
        self.log.close()


def avg(name: str, expr: str, t: float, w: float) -> str:
    """A static current for the passive pin energies (pin_caps): the mean of `expr` over the
    last AVG_FRAC of the window before `t` (at least 20 ps), not a sample at `t`. Trapezoidal
    integration rings on capacitor currents once the steps grow: single samples were seen
    15-28 uA off on flintmux_tinv_16 (slow, fastest slew). The output edges' internal energies
    take theirs from DC operating points instead (Characterizer.static_currents): even this
    mean read -4.7e-7 A where the DC static current is -9e-11 A (flintmux_tinv_1 typ, A->Y,
    1.263 ns, 5 fF: the rise energy 11 % low)."""
    d = max(20e-12, AVG_FRAC * w)
    return f"meas tran {name} AVG {expr} FROM={max(1e-12, t - d):.6g} TO={t:.6g}"


def _die_with_parent():
    """ngspice gets SIGTERM when its characterizing process dies (Linux PR_SET_PDEATHSIG)."""
    try:
        import ctypes
        import signal
        ctypes.CDLL("libc.so.6", use_errno=True).prctl(1, signal.SIGTERM)
    except Exception:
        pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_ngspice() -> Path:
    d = pdk_root() / PDK_NAME / "libs.tech/ngspice"
    if not (d / "models/cornerMOSlv.lib").is_file():
        raise FlowError(f"kit ngspice models not found under {d}; set PDK_ROOT")
    return d


def driver_stage(d: str, gate: str, out: str) -> list[str]:
    """The output stage of the kit's DRIVER_CELL as instances XD<d>P / XD<d>N between `gate`
    and `out`, on the drivers' supply vddd (device lines and sizes from the kit netlist)."""
    from flintmux.layout.tech import kit_file
    text = kit_file(DRIVER_SPICE).read_text()
    m = re.search(rf"^\.subckt\s+{DRIVER_CELL}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise FlowError(f"{DRIVER_CELL} not found in {kit_file(DRIVER_SPICE)} (the characterization's input driver)")
    ports = m.group(1).split()
    outp = ports[0]                       # sg13g2_buf_1 X A VDD VSS: the output first
    lines = []
    for ln in m.group(2).strip().splitlines():
        tok = ln.split()
        if len(tok) < 6 or outp not in (tok[1], tok[3]):
            continue
        model = tok[5]
        params = " ".join(t for t in tok[6:] if not t.lower().startswith("m="))
        kind = "P" if "pmos" in model else "N"
        rail = "vddd" if kind == "P" else "0"
        lines.append(f"XD{d}{kind} {out} {gate} {rail} {rail} {model} {params}")
    if sorted(x.split()[0][-1] for x in lines) != ["N", "P"]:
        raise FlowError(f"{DRIVER_CELL} in {kit_file(DRIVER_SPICE)}: expected one nmos and one pmos on {outp}")
    return lines


def _secant(pts: list[tuple[float, float, float, float]], k: int, target: float) -> float:
    """Next multiplier for the driver calibration: secant through the last two points of
    (log m, log slew) (columns k, k+1), a slope of -0.9 while there is one point or the
    secant is flat; a step of at most a factor 10."""
    lt = math.log(target)
    lm, ls = pts[-1][k], pts[-1][k + 1]
    slope = -0.9
    if len(pts) > 1:
        lm0, ls0 = pts[-2][k], pts[-2][k + 1]
        if lm != lm0 and (ls - ls0) / (lm - lm0) < -0.05:
            slope = (ls - ls0) / (lm - lm0)
    step = max(-math.log(10), min(math.log(10), (lt - ls) / slope))
    return math.exp(lm + step)


def subckt_ports(text: str, cell: str) -> list[str]:
    from flintmux.verify.funcsim import subckt_ports as sp
    return sp(text, cell)


# --------------------------------------------------------------- engine -------
class Characterizer:
    """The sweep of one cell at one corner inside one ngspice process."""

    def __init__(self, spec, netlist: Path, corner: str, workdir: Path, point: str | None = None,
                 models: list[str] | None = None):
        """`models`: the deck's model lines in place of the corner's kit section (the Monte
        Carlo bench, flintmux.char.mc, passes the kit's statistical sections here)."""
        from flintmux.verify.funcsim import rewrite_spice
        self.spec, self.corner, self.point = spec, corner, point
        self.models = models
        # analog bias inputs held at DC by the bias cell at the control point (issue 16)
        self.hold = None
        if spec.bias:
            from flintmux.verify.biasdc import hold
            self.hold = hold(spec, corner, point, workdir=workdir / "bias")
        self.c = CORNERS[corner]
        self.vdd = float(self.c["vdd"])
        self.workdir = workdir
        self.slews = SLEWS
        self.loads = loads_for(spec)
        self.drive = drive_factor(spec)
        workdir.mkdir(parents=True, exist_ok=True)
        raw = netlist.read_text()
        self.ports = subckt_ports(raw, spec.name)
        text, _ = rewrite_spice(raw)
        (workdir / "dut.spice").write_text(canonical_netlist(text))
        ngd = kit_ngspice()
        shutil.copyfile(ngd / ".spiceinit", workdir / ".spiceinit")
        self._check_ports()
        self.drivers = DRIVERS if spec.sequential else DRIVERS[:1]
        self.cal: dict = {}              # (pin, slew ns) -> (m_p, m_n, delay s, net F) of the driver
        self.cal_seen: dict = {}         # (c_rise, c_fall, slew) -> (m_p, m_n), calibrated
        self._ops: dict = {}             # (state, pulls) -> static currents (static_currents)
        self.deck = workdir / "char.cir"
        self.deck.write_text(self._deck(ngd))
        self.ntran = 0

    def _check_ports(self):
        pl = {p.lower() for p in self.ports}
        for p in list(self.spec.inputs) + list(self.spec.outputs):
            if p.lower() not in pl:
                raise FlowError(f"{self.spec.name}: pin {p} is not a port of the extracted subckt "
                                f"({' '.join(self.ports)})")
        known = {p.lower() for p in self.spec.inputs + self.spec.outputs} | _POWER | _GROUND
        known |= {p.lower() for p in (self.hold.nodes if self.hold else {})}
        extra = [p for p in self.ports if p.lower() not in known]
        if extra:
            raise FlowError(f"{self.spec.name}: extracted ports {' '.join(extra)} are neither pins nor supplies")

    def _deck(self, ngd: Path) -> str:
        s, c = self.spec, self.c
        conn = []
        held = {p.lower(): n for p, n in (self.hold.nodes if self.hold else {}).items()}
        for p in self.ports:
            pl = p.lower()
            if pl in held:
                conn.append(held[pl])
            elif pl in {i.lower() for i in s.inputs}:
                conn.append(f"in_{pl}")
            elif pl in {o.lower() for o in s.outputs}:
                conn.append(f"pin_{pl}")
            elif pl in _POWER:
                conn.append("vdd")
            else:
                conn.append("0")
        lines = [f"* flintmux.char {s.name} {self.corner}",
                 *(self.models or [f".lib '{ngd / 'models/cornerMOSlv.lib'}' {c['lib']}"]),
                 ".include 'dut.spice'",
                 f".temp {c['temp']:g}",
                 f".option noacct {SIM_OPTIONS}".rstrip(),
                 f"Vdd vdd 0 {self.vdd:g}",
                 # the drivers' own supply: their charge is not the cell's internal energy
                 f"Vddd vddd 0 {self.vdd:g}"] + (self.hold.lines if self.hold else [])
        for d in self.drivers:
            lines += [f"Vd{d} g_{d} 0 PULSE(0 0 1n 100p 100p 1n 10n)", f"Cn{d} drv_{d} 0 1e-18"] \
                + driver_stage(d, f"g_{d}", f"drv_{d}")
        for p in s.inputs:
            pl = p.lower()
            # the ideal source reaches the pin through a switch; so does each driver
            lines += [f"V{pl} src_{pl} 0 PULSE(0 0 1n 100p 100p 1n 10n)",
                      f"Rs{pl} src_{pl} in_{pl} {R_ON:g}"]
            lines += [f"Rd{d}{pl} drv_{d} in_{pl} {R_NONE:g}" for d in self.drivers]
        lines.append(f"X1 {' '.join(conn)} {s.name}")
        for o in s.outputs:
            ol = o.lower()
            lines += [f"Vm{ol} pin_{ol} n_{ol} 0",           # ammeter: + = current out of the pin
                      f"Cl{ol} n_{ol} 0 {self.loads[0]}p",
                      f"Rp{ol} n_{ol} pr_{ol} {R_NONE:g}",
                      f"Vpr{ol} pr_{ol} 0 0"]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    # -- helpers -------------------------------------------------------------
    def _static(self, name: str, v: int, far: bool = False) -> str:
        lv = v * self.vdd
        if far:
            return f"alter @v{name.lower()}[pulse] = [ {lv:g} {lv:g} {STATIC_FAR:g} 1e-10 1e-10 1e-9 2 ]"
        return f"alter @v{name.lower()}[pulse] = [ {lv:g} {lv:g} 1e-9 1e-10 1e-10 1e-9 1e-8 ]"

    def _routing(self) -> list[str]:
        """Every pin back on its ideal source, every driver off."""
        cmds = []
        for p in self.spec.inputs:
            pl = p.lower()
            cmds.append(f"alter rs{pl} = {R_ON:g}")
            cmds += [f"alter rd{d}{pl} = {R_NONE:g}" for d in self.drivers]
        return cmds

    def _drive(self, d: str, pin: str, slew: float, v0: float, v1: float, td: float, ramp: float,
               pw: float, per: float = 1.0) -> list[str]:
        """`pin` from driver `d` (after _routing): its ideal source cut off, the driver joined,
        sized for `slew` (ns) on this pin, its gate the inverted ramp v0 -> v1 (pin levels)."""
        pl = pin.lower()
        mp, mn, _, net = self.cal[(pin, slew)]
        vdd = self.vdd
        return [f"alter rs{pl} = {R_NONE:g}", f"alter rd{d}{pl} = {R_ON:g}",
                f"alter @n.xd{d}p.nsg13_lv_pmos[mult] = {mp:.6g}",
                f"alter @n.xd{d}n.nsg13_lv_nmos[mult] = {mn:.6g}",
                f"alter cn{d} = {max(net, 1e-18):.6g}",
                f"alter @vd{d}[pulse] = [ {vdd - v0:g} {vdd - v1:g} {td:.6g} {ramp:.6g} {ramp:.6g} "
                f"{pw:.6g} {per:.6g} ]"]

    def calibrate(self, caps: dict, slews) -> None:
        """Driver multipliers (p, n) and net capacitor per input pin and slew: the driver stage
        alone into a capacitor of the pin's mean rise (fall) capacitance (+ its net), its gate
        ramp of the slew, makes a 20-80 % rising (falling) output slew within CAL_TOL of the
        slew; a net where the stage would be weaker than M_MIN. A small ngspice of its own
        (two copies of the stage: one loaded for the rise, one for the fall)."""
        vdd = self.vdd
        ngd = kit_ngspice()
        cal = self.workdir / "cal"
        cal.mkdir(exist_ok=True)
        shutil.copyfile(ngd / ".spiceinit", cal / ".spiceinit")
        deck = cal / "cal.cir"
        deck.write_text("\n".join(
            [f"* flintmux.char driver calibration {self.spec.name} {self.corner}",
             f".lib '{ngd / 'models/cornerMOSlv.lib'}' {self.c['lib']}", f".temp {self.c['temp']:g}",
             f".option noacct {SIM_OPTIONS}".rstrip(), f"Vddd vddd 0 {vdd:g}",
             "Vg g 0 PULSE(0 0 1n 100p 100p 1n 10n)"]
            + driver_stage("r", "g", "out_r") + driver_stage("f", "g", "out_f")
            + ["Cr out_r 0 1f", "Cf out_f 0 1f", ".end"]) + "\n")
        ng = Ngspice(deck, cal, cal / "ngspice.log")
        try:
            for pin in self.spec.inputs:
                rows = caps[pin]
                cr = sum(r["c_rise"] for r in rows) / len(rows)
                cf = sum(r["c_fall"] for r in rows) / len(rows)
                for s in sorted(slews):
                    mp, mn, dly = self._cal_one(ng, cr, cf, s, self._cal_guess(cr, cf, s))
                    net = 0.0
                    if max(mp, mn) < M_MIN:
                        k = M_MIN / max(mp, mn)
                        net = (k - 1) * 0.5 * (cr + cf)
                        mp, mn, dly = self._cal_one(ng, cr + net, cf + net, s, (mp * k, mn * k))
                    self.cal[(pin, s)] = (mp, mn, dly, net)
        finally:
            ng.close()

    def _cal_guess(self, cr: float, cf: float, slew: float) -> tuple[float, float]:
        """Starting multipliers from a point already calibrated: the stage, its load and its
        own capacitances scale together (m x k into C x k is the same circuit, k times the
        currents), so m goes with C; across slews m goes with about 1/slew."""
        if not self.cal_seen:
            # typ, measured: m_p 16.3 / m_n 11.7 into 50 fF at 18.6 ps; only a start
            return 0.33e15 * cr * 0.0186 / slew, 0.23e15 * cf * 0.0186 / slew
        (c_r, c_f, s0), (mp, mn) = min(self.cal_seen.items(), key=lambda kv: abs(math.log(kv[0][2] / slew)))
        return mp * cr / c_r * s0 / slew, mn * cf / c_f * s0 / slew

    def _cal_one(self, ng, cr: float, cf: float, slew: float, m0) -> tuple[float, float, float]:
        """Secant in (log m, log slew), rise (p) and fall (n) at once: the pull-up sets the
        rising slew, the pull-down the falling one (each moves the other a little, through
        the crowbar current while the gate ramps)."""
        vdd, target = self.vdd, slew * 1e-9
        ramp = target / 0.6
        pts: list[tuple[float, float, float, float]] = []
        mp, mn = m0
        longer = 1.0                              # window factor, doubled while an edge is cut off
        for _ in range(CAL_ITER):
            w = (3 * ramp + 6 * target + 50e-12) * longer
            t1, t2 = T0, T0 + w                   # gate falls (output rises), then rises
            cmds = [f"alter cr = {cr:.6g}", f"alter cf = {cf:.6g}",
                    f"alter @n.xdrp.nsg13_lv_pmos[mult] = {mp:.6g}", f"alter @n.xdrn.nsg13_lv_nmos[mult] = {mn:.6g}",
                    f"alter @n.xdfp.nsg13_lv_pmos[mult] = {mp:.6g}", f"alter @n.xdfn.nsg13_lv_nmos[mult] = {mn:.6g}",
                    f"alter @vg[pulse] = [ {vdd:g} 0 {t1:.6g} {ramp:.6g} {ramp:.6g} {w - ramp:.6g} 1 ]"]
            tmax = max(TMAX_MIN, target / TMAX_DIV)
            m = [f"meas tran sr TRIG v(out_r) VAL={0.2 * vdd:g} RISE=1 TARG v(out_r) VAL={0.8 * vdd:g} RISE=1",
                 f"meas tran dr TRIG v(g) VAL={0.5 * vdd:g} FALL=1 TARG v(out_r) VAL={0.5 * vdd:g} RISE=1",
                 f"meas tran df TRIG v(g) VAL={0.5 * vdd:g} TD={t2:.6g} RISE=1 "
                 f"TARG v(out_f) VAL={0.5 * vdd:g} TD={t2:.6g} FALL=1",
                 f"meas tran sf TRIG v(out_f) VAL={0.8 * vdd:g} TD={t2:.6g} FALL=1 "
                 f"TARG v(out_f) VAL={0.2 * vdd:g} TD={t2:.6g} FALL=1"]
            r = ng.meas(cmds + [f"tran {tmax:.4g} {t2 + w:.6g} 0 {tmax:.4g}"] + m + ["destroy all"])
            if "sr" not in r or "sf" not in r:
                if longer > 64:
                    raise FlowError(f"{self.spec.name} {self.corner}: driver calibration at slew {slew} ns did "
                                    f"not switch (see {ng.log.name})")
                longer *= 2
                continue
            sr, sf = r["sr"], r["sf"]
            if abs(sr / target - 1) <= CAL_TOL and abs(sf / target - 1) <= CAL_TOL:
                self.cal_seen[(cr, cf, slew)] = (mp, mn)
                # the stage's delay (gate 50 % to output 50 %, the slower edge) sizes the windows
                return mp, mn, max(r.get("dr", 0.0), r.get("df", 0.0))
            pts.append((math.log(mp), math.log(sr), math.log(mn), math.log(sf)))
            mp, mn = _secant(pts, 0, target), _secant(pts, 2, target)
        raise FlowError(f"{self.spec.name} {self.corner}: driver calibration at slew {slew} ns did not converge "
                        f"(rise {sr * 1e9:.4g} ns, fall {sf * 1e9:.4g} ns; see {ng.log.name})")

    def _setup(self, vec: dict, load: float, pull: dict) -> list[str]:
        cmds = self._routing() + [self._static(p, v) for p, v in vec.items()]
        for o in self.spec.outputs:
            ol = o.lower()
            r, rail = pull.get(o, (R_NONE, 0))
            cmds += [f"alter cl{ol} = {load:.6g}p", f"alter rp{ol} = {r:.6g}",
                     f"alter vpr{ol} dc = {rail * self.vdd:g}"]
        return cmds

    def _tran(self, ng: Ngspice, cmds: list[str], tstop: float, tmax: float, meas: list[str]) -> dict:
        self.ntran += 1
        out = ng.meas(cmds + [f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}"] + meas + ["destroy all"])
        return out

    # -- the pieces of the sweep ----------------------------------------------
    def static_currents(self, ng, vec: dict, load: float, pull: dict) -> tuple[float, dict]:
        """(supply current drawn from Vdd, {output: current out of the pin}) in A at the DC
        operating point of input state `vec`, every input on its ideal source, with the
        transient's load and output pulls (a pull's current is static current too). Once per
        state and pulls (a DC point does not depend on the load capacitors)."""
        key = (tuple(sorted(vec.items())), tuple(sorted(pull.items())))
        if key not in self._ops:
            outs = [o.lower() for o in self.spec.outputs]
            r = ng.meas(self._setup(vec, load, pull)
                        + ["op", "let isup = -i(vdd)"] + [f"let iout{o} = i(vm{o})" for o in outs]
                        + ["print isup " + " ".join(f"iout{o}" for o in outs), "destroy all"])
            if "isup" not in r or any(f"iout{o}" not in r for o in outs):
                raise FlowError(f"{self.spec.name} {self.corner}: no operating point at {vec} "
                                f"(see {self.workdir / 'ngspice.log'})")
            self._ops[key] = (r["isup"], {o: r[f"iout{o.lower()}"] for o in self.spec.outputs})
        return self._ops[key]

    def edge_pair(self, ng, arc: Arc, slew: float, load: float, est: dict, energy: bool = True) -> dict:
        """Transient for one (slew, load): the pin toggles twice (combinational) or once (Z arcs).
        `energy`: also the internal energy of each output edge (see _judge); without it (the
        Monte Carlo bench reads delays only) no operating points and no window growth for it."""
        vdd, o, p = self.vdd, arc.out.lower(), arc.pin.lower()
        ramp = slew * 1e-9 / 0.6
        two = arc.kind == "combinational"
        # expected output after each edge
        vals = (arc.lo, arc.hi) if arc.start == 0 else (arc.hi, arc.lo)
        before, after = vals
        pull = {}
        if arc.kind == "three_state_enable":
            pull[arc.out] = (R_ENABLE, 1 - int(after))
        elif arc.kind == "three_state_disable":
            pull[arc.out] = (R_FORCE, 0.5)
        # static currents of the states before and after each edge: the pin's two levels
        static = {}
        if energy and arc.kind != "three_state_disable":
            lv = {lvl: self.static_currents(ng, {**arc.side, arc.pin: lvl}, load, pull) for lvl in (0, 1)}
            static = {k: (lv[b][0], lv[b][1][arc.out], lv[1 - b][0], lv[1 - b][1][arc.out])
                      for k, b in ((1, arc.start), (2, 1 - arc.start))}
        settle = est.get("settle", 300e-12)
        tedge = est.get("tedge", 20e-12)
        tdrv = self.cal[(arc.pin, slew)][2]
        timing = None
        for attempt in range(MAX_RETRY):
            w = ramp + tdrv + settle
            tmax = min(TMAX_CAP, max(TMAX_MIN, tedge / TMAX_DIV))   # gate ramps are exact (breakpoints)
            v0, v1 = arc.start * vdd, (1 - arc.start) * vdd
            t1 = T0
            t2 = t1 + w                     # second edge (combinational only)
            tstop = t2 + w if two else t1 + w
            cmds = self._setup({**arc.side, arc.pin: arc.start}, load, pull)
            cmds += self._drive("a", arc.pin, slew, v0, v1, t1, ramp, w - ramp)
            dir1, dir2 = ("rise", "fall") if arc.start == 0 else ("fall", "rise")
            half, lo20, hi80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
            m = []
            edges = [(1, t1, t2 if two else tstop, dir1, after)]
            if two:
                edges.append((2, t2, tstop, dir2, before))
            for k, ta, tb, din, val in edges:
                if val == "Z":
                    m += [f"meas tran io{k} FIND i(vm{o}) AT={ta:.6g}"]
                else:
                    odir = "rise" if val == "1" else "fall"
                    a, b = (lo20, hi80) if odir == "rise" else (hi80, lo20)
                    m += [f"meas tran d{k} TRIG v(in_{p}) VAL={half:g} TD={ta - 1e-12:.6g} {din.upper()}=1 "
                          f"TARG v(n_{o}) VAL={half:g} TD={ta - 1e-12:.6g} {odir.upper()}=1",
                          f"meas tran t{k} TRIG v(n_{o}) VAL={a:g} TD={ta - 1e-12:.6g} {odir.upper()}=1 "
                          f"TARG v(n_{o}) VAL={b:g} TD={ta - 1e-12:.6g} {odir.upper()}=1",
                          f"meas tran s{k} FIND v(n_{o}) AT={tb - 1e-12:.6g}"]
                    if energy:
                        m += self._energy_meas(k, ta, tb, w, half, din, p, o)
            if arc.kind == "three_state_disable":
                # keep the waveform for the second measurement (threshold known only now)
                r = self._disable(ng, cmds, tstop, tmax, m, p, o, t1, dir1)
            else:
                r = self._tran(ng, cmds, tstop, tmax, m)
            state, res = self._judge(r, edges, w, load, static if energy else None)
            if state != "unsettled" and timing is None:
                timing = {k: v for k, v in res.items() if not k.startswith("e")}
            if state == "ok":
                # timing from the first window in which the output settled (the energy may
                # have needed a longer one)
                return {**res, **timing}
            settle *= 2
        raise FlowError(f"{self.spec.name} {self.corner}: {arc.key} at slew {slew} ns, load {load} pF "
                        f"did not settle after {MAX_RETRY} window doublings (see {self.workdir / 'ngspice.log'})")

    @staticmethod
    def _energy_meas(k: int, ta: float, tb: float, w: float, half: float, din: str, p: str, o: str) -> list[str]:
        """Measurements for the internal energy of output edge k (see _judge): the input pin's
        50 % crossing and the supply / output charges from the edge's start `ta` to the window's
        end and to a quarter window earlier."""
        m = [f"meas tran m{k} WHEN v(in_{p})={half:g} TD={ta - 1e-12:.6g} {din.upper()}=1"]
        for tag, te in (("", tb - 1e-12), ("h", tb - 1e-12 - 0.25 * w)):
            m += [f"meas tran q{tag}{k} INTEG i(vdd) FROM={ta:.6g} TO={te:.6g}",
                  f"meas tran qo{tag}{k} INTEG i(vm{o}) FROM={ta:.6g} TO={te:.6g}"]
        return m

    def _disable(self, ng, cmds, tstop, tmax, m, p, o, t1, din):
        self.ntran += 1
        r = ng.meas(cmds + [f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}"] + m)
        if "io1" in r and abs(r["io1"]) > 0:
            thr = DISABLE_FRAC * r["io1"]
            hi = (1 - DISABLE_FRAC) * r["io1"]
            r.update(ng.meas([f"meas tran dz1 TRIG v(in_{p}) VAL={0.5 * self.vdd:g} TD={t1 - 1e-12:.6g} "
                              f"{din.upper()}=1 TARG i(vm{o}) VAL={thr:.6g} CROSS=LAST",
                              f"meas tran tz1 TRIG i(vm{o}) VAL={hi:.6g} CROSS=LAST "
                              f"TARG i(vm{o}) VAL={thr:.6g} CROSS=LAST",
                              f"meas tran ie1 FIND i(vm{o}) AT={tstop - 1e-12:.6g}"]))
        ng.cmd("destroy all")
        return r

    def _judge(self, r, edges, w, load, static):
        """("unsettled" | "energy" | "ok", results) of one transient. "unsettled": an output has
        not reached its rail (or a disabled driver still drives); "energy": settled, but an
        internal energy still moved over the window's last quarter; both re-run with a doubled
        window. Without `static` (None) no energies.

        Internal energy of output edge k (`static[k]` = (supply, output current) of the DC
        operating point before the edge, then after it): the supply charge from the edge's
        start to the window's end, less the charge into the output on a rising output, less
        the static current (supply, less output on a rising output) of the state before the
        edge up to the input pin's 50 % crossing and of the state after it from there, x VDD."""
        vdd = self.vdd
        res = {}
        state = "ok"
        for k, ta, tb, din, val in edges:
            if val == "Z":
                if any(f"{x}{k}" not in r for x in ("io", "dz", "tz", "ie")) or \
                        abs(r[f"ie{k}"]) > DISABLE_FRAC * abs(r[f"io{k}"]):
                    return "unsettled", None
                res[f"dz{k}"] = r[f"dz{k}"]
                res[f"tz{k}"] = r[f"tz{k}"]
                continue
            need = [f"{x}{k}" for x in ("d", "t", "s")]
            if static is not None:
                need += [f"{x}{k}" for x in ("m", "q", "qo", "qh", "qoh")]
            if any(n not in r for n in need):
                return "unsettled", None
            target = vdd if val == "1" else 0.0
            if abs(r[f"s{k}"] - target) > SETTLE_FRAC * vdd:
                return "unsettled", None
            res[f"d{k}"] = r[f"d{k}"]
            res[f"t{k}"] = r[f"t{k}"]
            if static is None:
                continue
            rising = val == "1"
            isb, iob, isa, ioa = static[k]
            i_b = isb - (iob if rising else 0.0)
            i_a = isa - (ioa if rising else 0.0)
            tm = r[f"m{k}"]

            def energy(te, tag):
                q = -r[f"q{tag}{k}"] - (r[f"qo{tag}{k}"] if rising else 0.0)
                return (q - i_b * (tm - ta) - i_a * (te - tm)) * vdd

            e = energy(tb - 1e-12, "")
            e_h = energy(tb - 1e-12 - 0.25 * w, "h")
            res[f"e{k}"] = e
            if abs(e - e_h) > ENERGY_REL * abs(e) + ENERGY_FLOOR * load * 1e-12 * vdd * vdd:
                state = "energy"
        return state, res

    def sweep_arc(self, ng, arc: Arc) -> dict:
        """5 x 5 tables of one arc: {'d1': [[...]], 't1': ..., 'e1': ..., ('d2', ...)}."""
        tabs: dict[str, list] = {}
        grid: dict[tuple[int, int], dict] = {}
        for i, s in enumerate(self.slews):
            for j, c in enumerate(self.loads):
                if arc.kind == "three_state_disable" and j:
                    r = grid[i, 0]                 # load-independent (output held at VDD/2)
                else:
                    r = self.edge_pair(ng, arc, s, c, self._estimate(grid, i, j))
                grid[i, j] = r
                for k, v in r.items():
                    tabs.setdefault(k, [[None] * len(self.loads) for _ in self.slews])[i][j] = v
        return tabs

    def _estimate(self, grid, i, j):
        """Window and step for point (i, j) from points already measured (a guess: a point
        that has not settled is re-run with a doubled window).

        From the previous slew at the same load when there is one (delay and transition
        only grow with the input slew), else extrapolated along the first row in load."""
        def dt(r):
            d = max([r[k] for k in ("d1", "d2", "dz1") if k in r] or [0.0])
            t = [r[k] for k in ("t1", "t2") if k in r]
            return d, max(t or [0.0]), min(t or [20e-12])
        if i > 0:
            d, t, tmin = dt(grid[i - 1, j])
        elif j > 0:
            c = self.loads
            d1, t1, tmin = dt(grid[0, j - 1])
            if j > 1:
                d0, t0, _ = dt(grid[0, j - 2])
                f = (c[j] - c[j - 1]) / (c[j - 1] - c[j - 2])
                d, t = d1 + max(0.0, d1 - d0) * f, t1 + max(0.0, t1 - t0) * f
            else:
                d, t = d1 * c[j] / c[j - 1], t1 * c[j] / c[j - 1]
        else:
            return {}
        return {"settle": 1.3 * (d + 3.0 * t) + 100e-12, "tedge": max(5e-12, tmin)}

    def pin_caps(self, ng) -> dict:
        """Input capacitance and passive energy per input pin, over the other inputs' states."""
        vdd, s = self.vdd, self.slews[1]
        ramp = s * 1e-9 / 0.6
        res = {}
        for pin in self.spec.inputs:
            p = pin.lower()
            others = [q for q in self.spec.inputs if q != pin]
            rows = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                switching = any(output_value(self.spec, o, {**side, pin: 0}) !=
                                output_value(self.spec, o, {**side, pin: 1}) for o in self.spec.outputs)
                settle = 1e-9
                for _ in range(MAX_RETRY):
                    w = ramp + settle
                    t1, t2 = T0, T0 + w
                    tstop = t2 + w
                    pull = {o: (R_ENABLE, 0) for o in self.spec.outputs}
                    cmds = self._setup(side, self.loads[0], pull)
                    cmds.append(f"alter @v{p}[pulse] = [ 0 {vdd:g} {t1:.6g} {ramp:.6g} {ramp:.6g} "
                                f"{w - ramp:.6g} 1 ]")
                    m = []
                    for k, ta, tb in ((1, t1, t2), (2, t2, tstop)):
                        m += [f"meas tran qi{k} INTEG i(v{p}) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                              f"meas tran q{k} INTEG i(vdd) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                              avg(f"ia{k}", "i(vdd)", ta, w),
                              avg(f"ib{k}", "i(vdd)", tb - 1e-12, w),
                              f"meas tran ii{k} FIND i(v{p}) AT={tb - 1e-12:.6g}"]
                    r = self._tran(ng, cmds, tstop, CAP_TMAX, m)
                    need = [f"{x}{k}" for x in ("qi", "q", "ia", "ib", "ii") for k in (1, 2)]
                    # settled: the input source no longer charges anything (< 1 % of the mean edge current)
                    if all(n in r for n in need) and all(
                            abs(r[f"ii{k}"]) * ramp < 0.01 * abs(r[f"qi{k}"]) + 1e-18 for k in (1, 2)):
                        break
                    settle *= 2
                else:
                    raise FlowError(f"{self.spec.name} {self.corner}: capacitance of {pin} did not settle")
                dt = w - 1e-12
                e = [(-r[f"q{k}"] - 0.5 * (-r[f"ia{k}"] - r[f"ib{k}"]) * dt) * vdd for k in (1, 2)]
                rows.append(dict(side=side, switching=switching,
                                 c_rise=-r["qi1"] / vdd, c_fall=r["qi2"] / vdd, e_rise=e[0], e_fall=e[1]))
            res[pin] = rows
        return res

    def leakage(self, ng) -> list[tuple[dict, float]]:
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.spec.inputs)):
            vec = dict(zip(self.spec.inputs, bits))
            lines = ng.cmd(*self._setup(vec, self.loads[0], {}), "op", "print i(vdd)", "destroy all")
            val = None
            for line in lines:
                m = re.match(r"^\s*i\(vdd\)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", line)
                if m:
                    val = float(m.group(1))
            if val is None:
                raise FlowError(f"{self.spec.name} {self.corner}: no operating point for leakage at {vec}")
            out.append((vec, -val * self.vdd))
        return out

    def output_caps(self, ng) -> dict:
        """Capacitance of each tri-state output while it is disabled (the kit gives one on
        sg13g2_einvn/ebufn Z): the output pin is ramped 0 -> VDD -> 0 through R_FORCE by its
        pull source (slew index 1), for every input state that leaves it in Z; C = charge into
        the pin (ammeter between pin and load, so the load is not counted) / VDD. Turns the
        pull sources into PULSE sources: run it after every other measurement."""
        vdd, s = self.vdd, self.slews[1]
        ramp = s * 1e-9 / 0.6
        res = {}
        for out in self.spec.outputs:
            if out not in self.spec.three_state:
                continue
            o = out.lower()
            rows = []
            for bits in itertools.product((0, 1), repeat=len(self.spec.inputs)):
                vec = dict(zip(self.spec.inputs, bits))
                if output_value(self.spec, out, vec) != "Z":
                    continue
                settle = 1e-9
                for _ in range(MAX_RETRY):
                    w = ramp + settle
                    t1, t2 = T0, T0 + w
                    tstop = t2 + w
                    cmds = self._setup(vec, self.loads[0], {out: (R_FORCE, 0)})
                    cmds.append(f"alter @vpr{o}[pulse] = [ 0 {vdd:g} {t1:.6g} {ramp:.6g} {ramp:.6g} "
                                f"{w - ramp:.6g} 1 ]")
                    m = []
                    for k, ta, tb in ((1, t1, t2), (2, t2, tstop)):
                        m += [f"meas tran qo{k} INTEG i(vm{o}) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                              f"meas tran io{k} FIND i(vm{o}) AT={tb - 1e-12:.6g}"]
                    r = self._tran(ng, cmds, tstop, CAP_TMAX, m)
                    if all(f"{x}{k}" in r for x in ("qo", "io") for k in (1, 2)) and all(
                            abs(r[f"io{k}"]) * ramp < 0.01 * abs(r[f"qo{k}"]) + 1e-18 for k in (1, 2)):
                        break
                    settle *= 2
                else:
                    raise FlowError(f"{self.spec.name} {self.corner}: Z capacitance of {out} did not settle")
                # i(vm) is + out of the pin: charging the pin draws a negative current
                rows.append(dict(state=vec, c_rise=-r["qo1"] / vdd, c_fall=r["qo2"] / vdd))
            res[out] = rows
        return res

    def run(self) -> dict:
        if self.spec.sequential:
            return SeqCharacterizer.run_seq(self)
        t = time.monotonic()
        arcs = plan_arcs(self.spec)
        ng = Ngspice(self.deck, self.workdir, self.workdir / "ngspice.log")
        try:
            # the pin capacitances first: the drivers are calibrated into them
            caps = self.pin_caps(ng)
            self.calibrate(caps, self.slews)
            sweeps = [(a, self.sweep_arc(ng, a)) for a in arcs]
            leak = self.leakage(ng)
            ocaps = self.output_caps(ng)          # last: it turns the output pulls into ramps
        finally:
            ng.close()
        return dict(cell=self.spec.name, corner=self.corner, vdd=self.vdd, temp=self.c["temp"],
                    drive=self.drive, slews=list(self.slews), loads=list(self.loads),
                    arcs=[dict(out=a.out, pin=a.pin, side=a.side, kind=a.kind, start=a.start,
                               lo=a.lo, hi=a.hi, tables=tb) for a, tb in sweeps],
                    caps=caps, out_caps=ocaps, leakage=[dict(state=v, pw=p * 1e12) for v, p in leak],
                    driver=self.driver_record(), ntran=self.ntran, seconds=time.monotonic() - t)

    def driver_record(self) -> dict:
        """The calibrated drivers, for the raw json: {pin: {slew: [m_p, m_n, delay s]}}."""
        out: dict = {}
        for (pin, s), v in sorted(self.cal.items()):
            out.setdefault(pin, {})[f"{s:g}"] = list(v)
        return dict(cell=DRIVER_CELL, stage="output", per_pin=out)


# --------------------------------------------------------------- sequential ---
LEAK_SETTLE = 10e-6      # s, leakage read this long after the last clock edge
# s, step limit while the leakage settles (no edges there). The leakage transient integrates
# with Gear (BDF2): trapezoidal integration rings on capacitor currents once the steps grow
# past the circuit's time constants, and the supply current it reads is then off by orders of
# magnitude; with the old 10 ns static-input breakpoints the steps never grew (0.4 ns, 27 s a
# state). Gear at 20 ns steps: every state of flintmux_sermux_1 (typ) within 0.02 % of the
# trapezoidal 0.4 ns run, 0.25 s a state.
LEAK_TMAX = 20e-9
PUSHOUT = 0.10           # setup/hold: clock-to-output may push out by at most 10 %
BISECT_RES = 2e-12       # s, resolution of the setup/hold search
SLOPE0 = -2e10           # 1/s, first guess of d ln(pushout) / d offset (sermux_1 typ: -2e10)
# s, step limit of the setup/hold transients (edges are breakpoints). Measured on
# flintmux_sermux_1 (typ, all 72 points, with the windows sized per offset): at most
# 7.3 ps (2.3 % of that point's 315 ps, at slow data edges) from a 5 ps run, 2.6x
# faster in all; 50 ps moved a fast-edge point by 8 ps (6 %).
CONSTRAINT_TMAX = 20e-12


def _predict(tab, i: int, j: int) -> float | None:
    """Bracket seed for constraint point (i, j) from the points already found: the
    neighbour's value plus the slope seen one row (or column) back, else the neighbour."""
    if i and j:
        return tab[i - 1][j] + tab[i][j - 1] - tab[i - 1][j - 1]
    if j:
        return tab[i][j - 1]
    if i:
        return tab[i - 1][0]
    return None


class SeqCharacterizer:
    """Sweeps of a clocked cell (CellSpec.sequential), inside the Characterizer's ngspice.

    Clock-to-output (``rising_edge`` launches the "rise" data pin, ``falling_edge`` the
    "fall" one), over clock slew x output load (5 x 5, the combinational axes): one
    transient per data value a; the data pins are static (rise pin = !a, fall pin = a);
    the clock makes a preamble edge (launching !a or a, so the output starts at the other
    value), then the measured falling edge (output -> a) and rising edge (output -> !a).
    Delay clock 50 % -> output 50 %, transition 20-80 %, energy as for combinational arcs
    (Characterizer._judge), the static currents from the leakage transients (leakage).

    Setup and hold (``setup_rising``/``hold_rising`` for the rise pin, ``_falling`` for
    the fall pin; rise_constraint / fall_constraint = data pin rising / falling), over
    data slew x clock slew (CONSTRAINT_SLEWS, 3 x 3), at the smallest load. Definition:
    the data edge is placed at offset x from the clock edge (50 % to 50 %; setup: data
    x before the clock, hold: data x after it), the other data pin holds the opposite of
    the value that must be captured so the output switches at the clock edge.
    A point passes when the output reaches the captured value (new data for setup, old
    data for hold) with a clock-to-output delay at most 10 % above its value with the
    data far from the edge, and is still settled there (2 % VDD) at the end. The
    constraint is the smallest passing x, found by bisection to 2 ps (one transient per
    step, same ngspice process), the bracket seeded from the neighbouring table point.
    """

    @staticmethod
    def run_seq(ch) -> dict:
        return SeqCharacterizer(ch).run()

    def __init__(self, ch):
        self.ch, self.spec, self.vdd = ch, ch.spec, ch.vdd
        q = self.spec.sequential
        self.ck = q["clock"]
        self.out = self.spec.outputs[0]
        self.data = {e: q.get(e) for e in ("rise", "fall") if q.get(e)}
        self.static = None       # {input state: (supply, output current) A}, from leakage()

    # -- one transient ---------------------------------------------------------
    def _sources(self, levels: dict, pulses: dict, far: bool = False) -> list[str]:
        """Static levels for every input, then PULSE overrides {pin: (v1, v2, td, tr, pw[, per])}.
        `far`: the static inputs' edges past the end (see STATIC_FAR), and the idle drivers'
        gates too: held at 0 as the deck starts them, but their deck pulse (10 ns period) set a
        breakpoint every 10 ns of the 10 us leakage settle (flintmux_sermux_1 typ: 18 s a state
        with them, issue 29's CI-time review)."""
        cmds = self.ch._routing() + [self.ch._static(p, levels.get(p, 0), far) for p in self.spec.inputs]
        if far:
            cmds += [f"alter @vd{d}[pulse] = [ 0 0 {STATIC_FAR:g} 1e-10 1e-10 1e-9 2 ]" for d in self.ch.drivers]
        for p, (v1, v2, td, tr, pw, *per) in pulses.items():
            cmds.append(f"alter @v{p.lower()}[pulse] = [ {v1:g} {v2:g} {td:.6g} {tr:.6g} {tr:.6g} "
                        f"{pw:.6g} {per[0] if per else 1:.6g} ]")
        return cmds

    def _loads(self, load: float) -> list[str]:
        o = self.out.lower()
        return [f"alter cl{o} = {load:.6g}p", f"alter rp{o} = {R_NONE:.6g}", f"alter vpr{o} dc = 0"]

    # -- clock to output -------------------------------------------------------
    def clk_q(self, ng, a: int, slew: float, load: float, est: dict, energy: bool = True) -> dict:
        """Output after the falling clock edge -> a (k=1), after the rising edge -> !a (k=2).
        `energy`: also each edge's internal energy (Characterizer._judge), its static currents
        from the leakage transients (self.static, see leakage: run it first), not from DC
        operating points."""
        vdd, o, c = self.vdd, self.out.lower(), self.ck.lower()
        ramp = slew * 1e-9 / 0.6
        levels = {self.data["rise"]: 1 - a, self.data["fall"]: a} if len(self.data) == 2 else {}
        settle, tedge = est.get("settle", 400e-12), est.get("tedge", 20e-12)
        half = 0.5 * vdd
        tdrv = self.ch.cal[(self.ck, slew)][2]
        static = None
        if energy:
            if self.static is None:
                raise FlowError(f"{self.spec.name} {self.ch.corner}: clock-to-output energies need the "
                                "leakage transients first (SeqCharacterizer.leakage)")
            st = {lvl: self.static[self._state({**levels, self.ck: lvl})] for lvl in (0, 1)}
            # k=1: the falling clock edge (clock 1 before it), k=2: the rising one
            static = {1: (*st[1], *st[0]), 2: (*st[0], *st[1])}
        timing = None
        for _ in range(MAX_RETRY):
            w = ramp + tdrv + settle
            tmax = min(TMAX_CAP, max(TMAX_MIN, tedge / TMAX_DIV))
            t1, t2 = T0 + w, T0 + 2 * w          # measured falling, rising clock edge
            tstop = T0 + 3 * w
            cmds = self._loads(load) + self._sources(levels, {})
            cmds += self.ch._drive("a", self.ck, slew, 0, vdd, T0, ramp, w - ramp, 2 * w)
            edges = [(1, t1, t2, "fall", str(a)), (2, t2, tstop, "rise", str(1 - a))]
            m = []
            for k, ta, tb, din, val in edges:
                odir = "RISE" if val == "1" else "FALL"
                lo, hi = (0.2 * vdd, 0.8 * vdd) if val == "1" else (0.8 * vdd, 0.2 * vdd)
                m += [f"meas tran d{k} TRIG v(in_{c}) VAL={half:g} TD={ta - 1e-12:.6g} {din.upper()}=1 "
                      f"TARG v(n_{o}) VAL={half:g} TD={ta - 1e-12:.6g} {odir}=1",
                      f"meas tran t{k} TRIG v(n_{o}) VAL={lo:g} TD={ta - 1e-12:.6g} {odir}=1 "
                      f"TARG v(n_{o}) VAL={hi:g} TD={ta - 1e-12:.6g} {odir}=1",
                      f"meas tran s{k} FIND v(n_{o}) AT={tb - 1e-12:.6g}"]
                if energy:
                    m += self.ch._energy_meas(k, ta, tb, w, half, din, c, o)
            r = self.ch._tran(ng, cmds, tstop, tmax, m)
            state, res = self.ch._judge(r, edges, w, load, static)
            if state != "unsettled" and timing is None:
                timing = {k: v for k, v in res.items() if not k.startswith("e")}
            if state == "ok":
                return {**res, **timing}
            settle *= 2
        raise FlowError(f"{self.spec.name} {self.ch.corner}: {self.ck}->{self.out} (data {a}) at slew {slew} ns, "
                        f"load {load} pF did not settle (see {self.ch.workdir / 'ngspice.log'})")

    def _state(self, levels: dict) -> tuple:
        """An input state as leakage() keys it: every input's level (0 unless given)."""
        return tuple((p, levels.get(p, 0)) for p in self.spec.inputs)

    def sweep_clk_q(self, ng) -> dict:
        """{'rising_edge': {'cell_rise': 5x5 s, 'rise_transition', 'rise_power' (J), ...}, 'falling_edge': ...}"""
        slews, loads = self.ch.slews, self.ch.loads
        tabs = {"rising_edge": {}, "falling_edge": {}}
        grid = {}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                est = self.ch._estimate(grid, i, j)
                pt = {}
                for a in (0, 1):
                    r = self.clk_q(ng, a, s, c, est)
                    # k=1: falling clock edge, output -> a; k=2: rising edge, output -> !a
                    for k, kind, val in ((1, "falling_edge", a), (2, "rising_edge", 1 - a)):
                        tag = "rise" if val else "fall"
                        for name, key in ((f"cell_{tag}", "d"), (f"{tag}_transition", "t"), (f"{tag}_power", "e")):
                            tabs[kind].setdefault(name, [[None] * len(loads) for _ in slews])[i][j] = r[f"{key}{k}"]
                        pt.setdefault("d", []).append(r[f"d{k}"])
                        pt.setdefault("t", []).append(r[f"t{k}"])
                grid[i, j] = {"d1": max(pt["d"]), "t1": max(pt["t"]), "t2": min(pt["t"])}
        return {k: v for k, v in tabs.items() if (k == "rising_edge") == ("rise" in self.data) or
                (k == "falling_edge" and "fall" in self.data)}

    # -- setup / hold ------------------------------------------------------------
    def _try(self, ng, kind, edge, dd, x, dslew, cslew, dref=None):
        """One transient at offset x (s). Returns (delay or None, settled-at-captured).
        The window is sized for this x: the data edge lies `before` s ahead of the clock edge."""
        vdd, o, c = self.vdd, self.out.lower(), self.ck.lower()
        pin = self.data[edge]
        other = self.data.get("fall" if edge == "rise" else "rise")
        rd, rc = dslew * 1e-9 / 0.6, cslew * 1e-9 / 0.6
        new = 1 if dd == "rise" else 0
        cap = new if kind == "setup" else 1 - new
        before = x if kind == "setup" else -x
        # clock: level before the preamble edge is the level after the measured edge
        c0 = vdd if edge == "rise" else 0.0
        # the drivers' delays (gate 50 % to pin 50 %, as calibrated into the pin capacitance)
        # place the gate edges so that x is close to the offset at the pins; the offset at the
        # pins itself is measured and returned with the result (self.at_pins)
        tdc, tdd = self.ch.cal[(self.ck, cslew)][2], self.ch.cal[(pin, dslew)][2]
        early = max(0.0, before) + rd + max(0.0, tdd - tdc)
        pw = early + 2 * rc + tdc + 400e-12             # preamble output settles before the data edge
        t50 = T0 + rc + pw + rc / 2                     # measured clock edge (gate), 50 %
        td = t50 + tdc - tdd + (-x if kind == "setup" else x) - rd / 2
        late = max(0.0, -before) + rd
        tstop = t50 + rc + late + tdc + tdd + 3 * (dref or 200e-12) + 300e-12
        tmax = CONSTRAINT_TMAX
        levels = {other: 1 - cap} if other else {}
        cmds = self._loads(self.ch.loads[0]) + self._sources({**levels, self.ck: int(c0 > 0), pin: 1 - new}, {})
        cmds += self.ch._drive("b", self.ck, cslew, c0, vdd - c0, T0, rc, pw)
        cmds += self.ch._drive("a", pin, dslew, (1 - new) * vdd, new * vdd, td, rd, 1.0)
        odir = "RISE" if cap else "FALL"
        ddir = "RISE" if new else "FALL"
        m = [f"meas tran d1 TRIG v(in_{c}) VAL={0.5 * vdd:g} TD={t50 - rc:.6g} {edge.upper()}=1 "
             f"TARG v(n_{o}) VAL={0.5 * vdd:g} TD={t50 - rc:.6g} {odir}=1",
             f"meas tran s1 FIND v(n_{o}) AT={tstop - 1e-12:.6g}",
             f"meas tran tc1 WHEN v(in_{c})={0.5 * vdd:g} TD={t50 - rc:.6g} {edge.upper()}=1",
             f"meas tran tp1 WHEN v(in_{pin.lower()})={0.5 * vdd:g} {ddir}=1"]
        r = self.ch._tran(ng, cmds, tstop, tmax, m)
        ok_end = "s1" in r and abs(r["s1"] - cap * vdd) <= SETTLE_FRAC * vdd
        if "tc1" not in r or "tp1" not in r:
            raise FlowError(f"{self.spec.name} {self.ch.corner}: {kind} {pin} ({dd}): a pin did not switch at "
                            f"offset {x * 1e12:.1f} ps (see {self.ch.workdir / 'ngspice.log'})")
        self.at_pins = r["tc1"] - r["tp1"] if kind == "setup" else r["tp1"] - r["tc1"]
        return r.get("d1"), ok_end

    def reference(self, ng, kind, edge, dd, cslew) -> float:
        """Clock-to-output delay (s) with the data edge far from the clock edge: the same for
        every data slew, so measured once per clock slew, at the offset of the slowest data
        edge (600 ps clear of both ramps)."""
        rc = cslew * 1e-9 / 0.6
        far = 600e-12 + max(CONSTRAINT_SLEWS) * 1e-9 / 0.6 + rc
        d_ref, end_ok = self._try(ng, kind, edge, dd, far, CONSTRAINT_SLEWS[0], cslew)
        if d_ref is None or not end_ok:
            raise FlowError(f"{self.spec.name} {self.ch.corner}: {kind} {self.data[edge]} ({dd}) does not capture "
                            f"with {far * 1e9:.3f} ns margin (see {self.ch.workdir / 'ngspice.log'})")
        return d_ref

    def constraint(self, ng, kind, edge, dd, dslew, cslew, d_ref, guess=None, slope_key=None) -> float:
        """Smallest passing offset x (s), to BISECT_RES (see the class docstring), as
        (offset of the source edges, offset at the pins): the search runs on the first (the
        neighbours' guesses are in it), the table takes the second.

        The search reads the delay of every trial, not only pass/fail: near the limit the
        log of the pushout, ln(d / d_ref - 1), is close to linear in x (flintmux_sermux_1,
        typ: slope -0.018 .. -0.025 /ps over 120 ps), so the offset where it reaches
        ln(PUSHOUT) is predicted from the two captured trials nearest to it (one trial: the
        slope last found at the same clock slew, `slope_key`), and the bracket is closed by trials RES/2 either side
        of the prediction. A prediction outside the bracket falls back to bisection."""
        rd, rc = dslew * 1e-9 / 0.6, cslew * 1e-9 / 0.6
        far = 600e-12 + rd + rc
        target = math.log(PUSHOUT)
        lo = hi = None                   # largest failing, smallest passing offset
        pts: list[tuple[float, float]] = []   # (x, ln pushout) of captured trials
        res = BISECT_RES

        pins: dict[float, float] = {}       # offset of the sources -> offset at the pins

        def trial(x):
            nonlocal lo, hi
            d, ok = self._try(ng, kind, edge, dd, x, dslew, cslew, d_ref)
            pins[x] = self.at_pins
            if d is not None and ok:
                p = d / d_ref - 1
                if p > 1e-3:
                    pts.append((x, math.log(p)))
            if d is not None and ok and d <= (1 + PUSHOUT) * d_ref:
                hi = x if hi is None else min(hi, x)
            else:
                lo = x if lo is None else max(lo, x)

        def predict():
            if len(pts) >= 2:
                near = sorted(pts, key=lambda q: abs(q[1] - target))[:2]
                (x1, y1), (x2, y2) = near
                if x1 != x2 and (y2 - y1) / (x2 - x1) < 0:
                    self._slopes[slope_key] = (y2 - y1) / (x2 - x1)
                    return x1 + (target - y1) / self._slopes[slope_key]
            if pts:
                x1, y1 = min(pts, key=lambda q: abs(q[1] - target))
                return x1 + (target - y1) / self._slopes.get(slope_key, SLOPE0)
            return None

        x = guess if guess is not None else 0.0
        step = 4 * res
        for _ in range(40):
            trial(x)
            if lo is not None and hi is not None and hi - lo <= res:
                return hi, pins[hi]
            if hi is not None and hi < -far:
                raise FlowError(f"{self.spec.name} {self.ch.corner}: {kind} {self.data[edge]} ({dd}) at slews "
                                f"{dslew}/{cslew} ns: passes even {far * 1e9:.3f} ns on the wrong side")
            if lo is not None and lo > far:
                raise FlowError(f"{self.spec.name} {self.ch.corner}: {kind} {self.data[edge]} ({dd}) at slews "
                                f"{dslew}/{cslew} ns: no passing offset up to {far * 1e9:.3f} ns")
            xp = predict()
            if hi is None:                       # no pass yet: just past the prediction, else step up
                if xp is not None and xp > lo:
                    x = max(xp + res / 2, lo + res)
                else:
                    x, step = lo + step, 2 * step
            elif lo is None:                     # no fail yet: just short of the prediction, else step down
                if xp is not None and xp < hi:
                    x = min(xp - res / 2, hi - res)
                else:
                    x, step = hi - step, 2 * step
            else:
                if xp is None or not (lo < xp < hi) or hi - lo <= 2 * res:
                    x = 0.5 * (lo + hi)
                elif hi - xp > xp - lo:          # expect a pass just above the prediction
                    x = xp + res / 2
                else:                            # expect a fail just below it
                    x = xp - res / 2
        raise FlowError(f"{self.spec.name} {self.ch.corner}: {kind} {self.data[edge]} ({dd}) at slews "
                        f"{dslew}/{cslew} ns: the search did not converge (40 trials)")

    def sweep_constraints(self, ng) -> dict:
        """{'setup_rising': {'rise_constraint': 3x3 s, 'fall_constraint': ...}, ...} keyed by timing_type."""
        out, first, prior = {}, {}, {}
        for edge in sorted(self.data):
            for kind in ("setup", "hold"):
                tt = f"{kind}_{'rising' if edge == 'rise' else 'falling'}"
                for dd in ("rise", "fall"):
                    tab = [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
                    at_pins = [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
                    refs = {cs: self.reference(ng, kind, edge, dd, cs) for cs in CONSTRAINT_SLEWS}
                    self._slopes = {}
                    # the same kind and data edge at the other clock edge (the other latch), if
                    # done: a serialiser's two latches are alike, and the tables are close to
                    # a row term plus a column term, so its steps along each axis seed the
                    # first row and column (which the neighbours alone guess worst: 6-10
                    # trials a point against 3 inside the table)
                    pt = prior.get((kind, dd))
                    for i, ds in enumerate(CONSTRAINT_SLEWS):
                        for j, cs in enumerate(CONSTRAINT_SLEWS):
                            if i or j:
                                guess = _predict(tab, i, j)
                                if pt is not None and j == 0:
                                    guess += pt[i][0] - pt[i - 1][0]
                                elif pt is not None and i == 0:      # the first row: its column steps
                                    guess += pt[0][j] - pt[0][j - 1]
                            elif pt is not None:
                                guess = pt[0][0]
                            else:                # the other data edge's table, if done
                                guess = first.get(kind)
                            tab[i][j], at_pins[i][j] = self.constraint(ng, kind, edge, dd, ds, cs, refs[cs],
                                                                       guess, j)
                    first[kind] = tab[0][0]
                    prior[(kind, dd)] = tab
                    out.setdefault(tt, {})[f"{dd}_constraint"] = at_pins
        return out

    # -- pins, leakage ---------------------------------------------------------
    def pin_caps(self, ng) -> dict:
        """Charge drawn by each input over an edge (slew index 1) / VDD, over the other inputs'
        static states (latch states from the DC operating point)."""
        vdd, s = self.vdd, self.ch.slews[1]
        ramp = s * 1e-9 / 0.6
        res = {}
        for pin in self.spec.inputs:
            p = pin.lower()
            others = [q for q in self.spec.inputs if q != pin]
            rows = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                settle = 1e-9
                for _ in range(MAX_RETRY):
                    w = ramp + settle
                    t1, t2 = T0, T0 + w
                    tstop = t2 + w
                    cmds = self._loads(self.ch.loads[0]) + self._sources(side, {pin: (0, vdd, t1, ramp, w - ramp)})
                    m = []
                    for k, ta, tb in ((1, t1, t2), (2, t2, tstop)):
                        m += [f"meas tran qi{k} INTEG i(v{p}) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                              f"meas tran ii{k} FIND i(v{p}) AT={tb - 1e-12:.6g}"]
                    r = self.ch._tran(ng, cmds, tstop, CAP_TMAX, m)
                    need = [f"{x}{k}" for x in ("qi", "ii") for k in (1, 2)]
                    if all(n in r for n in need) and all(
                            abs(r[f"ii{k}"]) * ramp < 0.01 * abs(r[f"qi{k}"]) + 1e-18 for k in (1, 2)):
                        break
                    settle *= 2
                else:
                    raise FlowError(f"{self.spec.name} {self.ch.corner}: capacitance of {pin} did not settle")
                rows.append(dict(side=side, switching=True, c_rise=-r["qi1"] / vdd, c_fall=r["qi2"] / vdd))
            res[pin] = rows
        return res

    def leakage(self, ng) -> list[tuple[dict, float]]:
        """Static power per input state. Not a DC operating point: with the clock static one
        latch is closed, and the operating point of a closed latch can be its metastable
        (crowbar) one. The clock first makes one full cycle (both latches load their data),
        then the supply current is read 10 us after the last edge (the floating nodes of the
        clocked-inverter stacks discharge by subthreshold current: 3 ns after the edge the
        current is still ~50x the static one, 1 us ~15 % above, 10 us within ~1 % of the
        operating point of a non-metastable state). The supply and output currents per state
        are kept in self.static: the static currents of the clock-to-output energies (clk_q)."""
        out = []
        vdd, o = self.vdd, self.out.lower()
        self.static = {}
        for bits in itertools.product((0, 1), repeat=len(self.spec.inputs)):
            vec = dict(zip(self.spec.inputs, bits))
            c0 = vec[self.ck] * vdd
            ramp, pw = 20e-12, 1e-9
            tstop = T0 + 2 * ramp + pw + LEAK_SETTLE + 20e-9
            cmds = self._loads(self.ch.loads[0]) + self._sources(vec, {self.ck: (c0, vdd - c0, T0, ramp, pw)}, far=True)
            ng.cmd("option method=gear")
            try:
                r = self.ch._tran(ng, cmds, tstop, LEAK_TMAX, [f"meas tran il FIND i(vdd) AT={tstop - 20e-9:.6g}",
                                                               f"meas tran io FIND i(vm{o}) AT={tstop - 20e-9:.6g}"])
            finally:
                ng.cmd("option method=trap")
            if "il" not in r or "io" not in r:
                raise FlowError(f"{self.spec.name} {self.ch.corner}: no leakage current at {vec}")
            out.append((vec, -r["il"] * vdd))
            self.static[self._state(vec)] = (-r["il"], r["io"])
        return out

    def run(self) -> dict:
        ch = self.ch
        t = time.monotonic()
        ng = Ngspice(ch.deck, ch.workdir, ch.workdir / "ngspice.log")
        try:
            # the pin capacitances first: the drivers are calibrated into them
            caps = self.pin_caps(ng)
            ch.calibrate(caps, ch.slews)
            # the leakage before clk_q: its per-state currents are the energies' static currents
            leak = self.leakage(ng)
            clkq = self.sweep_clk_q(ng)
            cons = self.sweep_constraints(ng)
        finally:
            ng.close()
        return dict(cell=self.spec.name, corner=ch.corner, vdd=ch.vdd, temp=ch.c["temp"],
                    drive=ch.drive, slews=list(ch.slews), loads=list(ch.loads),
                    sequential=dict(self.spec.sequential), clk_q=clkq, constraints=cons,
                    constraint_slews=list(CONSTRAINT_SLEWS), arcs=[],
                    caps=caps, leakage=[dict(state=v, pw=p * 1e12) for v, p in leak],
                    driver=ch.driver_record(), ntran=ch.ntran, seconds=time.monotonic() - t)


# --------------------------------------------------------------- top level ----
def char_root() -> Path:
    from flintmux.layout.build import BUILD
    return BUILD / "char"


def prepare(spec, root: Path | None = None) -> Path:
    """Rebuild the GDS and extract it with Magic into <root>/<cell>/ (default build/char/: own
    folder per cell, no races; another bench passes its own root so it never races the
    characterization that make check runs in the background)."""
    from flintmux.layout.build import build_cell
    from flintmux.verify.kit import extract
    d = (root or char_root()) / spec.name
    gds = build_cell(spec, d / "gds")
    return extract(spec.name, gds, d / "ext")


def cell_area(spec) -> float:
    import klayout.db as db
    from flintmux.layout.tech import LAYERS
    gds = char_root() / spec.name / "gds" / f"{spec.name}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(spec.name).bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if box.empty():
        box = ly.cell(spec.name).bbox()
    return round(box.width() * ly.dbu, 4) * round(box.height() * ly.dbu, 4)


def _job(name: str, netlist: str, corner: str, point: str | None = None) -> dict:
    from flintmux.layout.library import get
    spec = get(name)
    ch = Characterizer(spec, Path(netlist), corner, char_root() / name / (corner + (f"_{point}" if point else "")),
                       point)
    return ch.run()


def points(spec) -> list[str | None]:
    """The control points a cell is characterized at: None (the nominal one, the per-corner
    Liberty) and, for a cell with bias inputs, every other named point (its own file)."""
    if not spec.bias or spec.bias.cell == spec.name:
        return [None]
    return [None] + [p for p, _ in spec.bias.points if p != spec.bias.nominal]


def characterize(specs, corners, out_root: Path, jobs: int | None = None, quiet=False) -> dict:
    """Characterize `specs` at `corners`; write per-cell and library .lib files under out_root."""
    from flintmux.views import liberty
    t_all = time.monotonic()
    nets, areas = {}, {}
    for s in specs:
        t = time.monotonic()
        nets[s.name] = prepare(s)
        areas[s.name] = cell_area(s)
        plan_arcs(s)          # fail early on a bad function / sequential spec
        if not quiet:
            print(f"[char]  {s.name:24s} {'extract':16s} ({time.monotonic() - t:.1f}s)", flush=True)
    jobs = jobs or usable_cpus()
    results, times = {}, {}
    # the longest jobs first (the clocked cells' setup/hold searches take ~5x a combinational
    # cell), so the short ones fill the workers at the end instead of one long job trailing
    todo = [(s.name, c, p) for s in sorted(specs, key=lambda s: not s.sequential) for c in corners
            for p in points(s)]
    # workers (and through them their ngspice) end with this process, e.g. when a test run stops
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(todo))), initializer=_die_with_parent) as ex:
        futs = {ex.submit(_job, n, str(nets[n]), c, p): (n, c, p) for n, c, p in todo}
        for f in as_completed(futs):
            n, c, p = futs[f]
            r = f.result()
            results[(n, c, p or "")] = r
            times[(n, c) if p is None else (n, f"{c}_{p}")] = r["seconds"]
            tag = c + (f"_{p}" if p else "")
            (char_root() / n / f"{tag}.json").write_text(json.dumps(r, indent=1, sort_keys=True))
            if not quiet:
                print(f"[char]  {n:24s} {tag:16s} {r['ntran']:4d} transients ({r['seconds']:.1f}s)", flush=True)
    from flintmux.layout.library import get
    for (n, c, p), r in sorted(results.items()):
        path = liberty.cell_lib_path(out_root, n, c, p or None)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.cell_library(get(n), r, areas[n], p or None))
    for c in corners:
        lib = liberty.assemble(out_root, c)
        if not quiet:
            print(f"[char]  library {lib.relative_to(out_root)}", flush=True)
    wall = time.monotonic() - t_all
    if not quiet:
        print(f"[char]  {len(specs)} cells x {len(corners)} corners on {jobs} processes: {wall:.1f}s wall", flush=True)
    return dict(results=results, times=times, wall=wall)


def main(argv=None) -> int:
    from flintmux.layout.library import select
    from flintmux.layout.template import ROOT
    ap = argparse.ArgumentParser(prog="python -m flintmux.char", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS),
                    help="corner (repeatable; default all three)")
    ap.add_argument("--out", type=Path, default=None,
                    help="root for cells/ and lib/ (default: build/views; the repo only with --commit)")
    ap.add_argument("--commit", action="store_true",
                    help="write the committed cells/*/*.lib and lib/*.lib (a deliberate view update)")
    ap.add_argument("--jobs", type=int, default=None, help="parallel processes (default: usable CPUs)")
    a = ap.parse_args(argv)
    try:
        corners = a.corner or list(CORNERS)
        specs = select(a.cells)
        from flintmux.layout.build import VIEWS
        out = ROOT if a.commit else (a.out or VIEWS)
        characterize(specs, corners, out.resolve(), a.jobs)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
