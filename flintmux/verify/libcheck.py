"""Independent check of a Liberty file against the simulated, Magic-extracted cell (issue 24).

    python -m flintmux.verify.libcheck [--jobs N] [--committed] [FILE.lib ...]

The characterizer (flintmux.char) writes the Liberty; this module never imports it. It
reads a one-cell Liberty file, rebuilds and extracts the cell (flintmux.verify.kit.extract),
simulates it in ngspice with decks of its own, and compares what a timer reads, entry by
entry, with the simulation:

* every timing group (combinational, three-state enable and disable, rising/falling edge):
  cell_rise, cell_fall, rise_transition, fall_transition at the grid points POINTS of its
  own axes; an unconditional group against the worst (largest) value over the side states
  that sensitize it, a ``when`` group against its own state; ``timing_sense`` against the
  cell's function;
* every internal_power table at the same points (the mean over the states, as the library
  states it), and each input pin's passive rise/fall energy;
* every setup/hold table (both data edges) at CPOINTS (the slowest clock among them), by bracketing: the data edge placed
  at the table value + the tolerance must be captured, at the value - the tolerance lost;
* every input pin's capacitance, rise_/fall_capacitance and their ranges;
* the cell and per-state leakage.

What the Liberty's numbers mean (its conventions, README "Liberty"), re-implemented here:
delay 50 % in -> 50 % out, transition 20-80 %; the switching input pin driven by the output
stage of the kit's sg13g2_buf_1, its device multipliers calibrated HERE so that its 20-80 %
slew into a capacitor of the pin's mean rise (fall) capacitance, measured HERE, is the index
slew, its gate a linear ramp of slew/0.6, never smaller than the kit's stage (M_MIN): a slower
slew comes from a capacitor on the driver's net, as behind a kit cell in a design; static inputs on ideal sources; a three-state enable
from an output held at the opposite rail by 10 MOhm; a disable: the output held at VDD/2
through 1 Ohm, delay to the time its current has fallen to 10 % (transition 90 -> 10 %);
internal energy = (supply charge - charge into the load on a rising output - static current
x window) x VDD; pin capacitance = charge from an ideal ramp (slew index 1) / VDD, over every
state of the other inputs (mean, range min..max); setup/hold: the smallest data-to-clock
offset (50 % to 50 % at the pins) at which the output takes the captured value with a
clock-to-output delay at most 10 % above its value with the data far away, and stays there.

Tolerance (TOL): each value within REL (10 %, the statement of work's "within 10 %") of the
simulation, or within an absolute floor for values near zero; setup/hold within 10 % or 10 ps.
Simulation windows and step limits are sized from the file's own values, or from the
committed file of the same cell and corner when the file is a copy of it (LibView.with_hints:
a copy then re-simulates only the trials its own values place); a hint only: an output that
has not settled is re-run with a longer window, so a wrong table cannot bend the measurement. Each file: one ngspice process per round of transients (a round re-runs
what had not settled), one for each round of the driver calibration.
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from flintmux.conditions import CORNERS, PDK_NAME
from flintmux.errors import FlowError
from flintmux.logic import Expr
from flintmux.tools import run, timeout_for
from flintmux.verify.kit import canonical_netlist
from flintmux.views import libread

# ---------------------------------------------------------------- tolerances --
REL = 0.10
# absolute floors, in the Liberty's units (ns, pF, pJ, pW); energies: a fraction of the
# point's load energy C VDD^2 (internal energy is a difference of two ~C VDD^2 charges)
TOL = {
    "timing": (REL, 0.001),
    "constraint": (REL, 0.010),
    "capacitance": (REL, 1e-4),
    "energy": (REL, 2e-5),
    "leakage": (REL, 1.0),
}
ENERGY_LOAD_FRAC = 0.01
# grid points (index_1, index_2) of every delay/transition/power table that are simulated:
# both ends of both axes, the middle, and a slow input into a small load (where the crowbar
# current is most of the energy). An entry between them is compared with the regenerated
# library only (tests/test_liberty.py, byte for byte)
POINTS = ((0, 0), (2, 2), (3, 1), (4, 5))
# of every 3 x 3 setup/hold table (data slew, clock slew): both fastest, the middle, and the
# slowest clock (where a weak clock driver once moved the entries 55-150 ps: issue 29)
CPOINTS = ((0, 0), (1, 1), (0, 2))

# ----------------------------------------------------------- the conventions --
DRIVER_CELL = "sg13g2_buf_1"        # kit cell whose output stage drives a switching pin
DRIVER_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
R_ON, R_OFF = 1e-3, 1e12            # ohm: a closed / open switch
R_HOLD_Z = 10e6                     # enable: output held at the opposite rail before the edge
R_MID = 1.0                         # disable: output held at VDD/2
Z_FRAC = 0.10                       # disable: output current down to 10 %
SETTLED = 0.02                      # of VDD
PUSHOUT = 0.10                      # setup/hold: clock-to-output may grow by 10 %
CAL_TOL = 0.002                     # driver slew within 0.2 % of the index slew
# The driver is never weaker than the kit cell whose stage it is (multiplier 1): a slew that
# stage makes faster into the bare pin comes from a net capacitor on the driver's output, as
# in a design, where a slow edge is a kit driver's heavy net and not a tiny driver on the pin
# alone (issue 29: behind a driver scaled down to 1.263 ns into the bare CK pin, the
# serialisers' own charge on CK held the pin near its threshold and moved its 50 % point,
# and setup entries read 55-150 ps optimistic against a kit inverter and its net)
M_MIN = 1.0
T_EDGE = 0.1e-9                     # s: first edge of every transient
ROUNDS = 5                          # window doublings before an item is declared unsettled

WORK = Path("build") / "libcheck"


# ------------------------------------------------------------------- results --
@dataclass
class Entry:
    """One Liberty value against the simulation."""
    place: str
    kind: str              # a TOL key
    lib: float
    sim: float
    floor: float = 0.0     # extra absolute floor from the place (energies)

    @property
    def allowed(self) -> float:
        rel, ab = TOL[self.kind]
        return max(rel * abs(self.sim), ab, self.floor)

    @property
    def ok(self) -> bool:
        return abs(self.lib - self.sim) <= self.allowed

    def __str__(self) -> str:
        return (f"{self.place}: Liberty {self.lib:.5g}, simulated {self.sim:.5g} "
                f"({'ok' if self.ok else 'FAIL'}, allowed +-{self.allowed:.3g})")


@dataclass
class Verdict:
    """One bracket trial verdict (setup/hold) or a structural finding."""
    place: str
    ok: bool
    text: str

    def __str__(self) -> str:
        return f"{self.place}: {self.text} ({'ok' if self.ok else 'FAIL'})"


@dataclass
class Report:
    file: str
    cell: str
    corner: str
    entries: list = field(default_factory=list)
    seconds: float = 0.0
    transients: int = 0

    @property
    def failures(self) -> list:
        return [e for e in self.entries if not e.ok]

    @property
    def ok(self) -> bool:
        return not self.failures

    def summary(self) -> str:
        bad = self.failures
        head = (f"{self.file}: {'PASS' if not bad else 'FAIL'}: {len(self.entries) - len(bad)} of "
                f"{len(self.entries)} entries within tolerance ({self.transients} transients, "
                f"{self.seconds:.0f} s)")
        return "\n".join([head] + [f"  {e}" for e in bad[:20]])


# --------------------------------------------------------------- the library --
@dataclass
class LibView:
    """What the check reads from one one-cell Liberty file."""
    path: Path
    lib: libread.Group
    cell: libread.Group
    corner: str
    point: str | None
    # timing group (by id) -> (view, group) whose tables size the simulation windows in its
    # place: the committed file's, when this one is a copy of it (see with_hints)
    hints: dict = field(default_factory=dict)

    @staticmethod
    def read(path: Path) -> "LibView":
        if not Path(path).is_file():
            raise FlowError(f"{path}: no such Liberty file (a committed one: cells/<cell>/<cell>_<corner>.lib)")
        text = Path(path).read_text(errors="replace")
        lib = libread.parse(text)
        cells = lib.sub("cell")
        if len(cells) != 1:
            raise FlowError(f"{path}: {len(cells)} cells; the check reads one-cell files "
                            "(cells/<cell>/<cell>_<corner>.lib)")
        corner = next((c for c in CORNERS if f"_{c}" in lib.name), None)
        if corner is None:
            raise FlowError(f"{path}: library {lib.name} names no corner of {sorted(CORNERS)}")
        c = CORNERS[corner]
        for attr, want in (("nom_voltage", c["vdd"]), ("nom_temperature", c["temp"])):
            got = float(lib.attrs.get(attr, "nan"))
            if not abs(got - want) < 1e-9:
                raise FlowError(f"{path}: {attr} {got} is not corner {corner}'s {want}")
        m = re.search(r"_vctrl_(\w+)$", lib.name)
        return LibView(Path(path), lib, cells[0], corner, m.group(1) if m else None)

    def table(self, g: libread.Group):
        return libread.table(g, libread.templates(self.lib))

    def timing_groups(self) -> list[tuple[tuple, libread.Group]]:
        """(place key, group) of every timing group, in file order."""
        return [((p.name, g.attrs.get("related_pin"), g.attrs.get("timing_type"), g.attrs.get("when")), g)
                for p in self.cell.sub("pin") for g in p.sub("timing")]

    def with_hints(self) -> "LibView":
        """This view, its simulation windows and step limits sized from the committed file of the
        same cell, corner and point where that exists and is not this file: a copy of a
        committed file (a damaged entry, a case file) then runs the committed file's decks
        wherever its own values do not place a trial, and those come from the result cache;
        the values judged are still this file's. A window is a size only: an output that has
        not settled is re-run with a longer one either way."""
        from flintmux.layout.template import ROOT
        from flintmux.views.liberty import cell_lib_path
        ref = cell_lib_path(ROOT, self.cell.name, self.corner, self.point)
        if not ref.is_file() or ref.resolve() == self.path.resolve():
            return self
        other = LibView.read(ref)
        theirs = {k: (other, g) for k, g in other.timing_groups()}
        self.hints = {id(g): theirs[k] for k, g in self.timing_groups() if k in theirs}
        return self


# ------------------------------------------------------------------- logic ----
def _value(spec, out: str, vec: dict) -> str:
    ts = spec.three_state.get(out)
    if ts and Expr(ts)(vec):
        return "Z"
    return str(Expr(spec.function[out])(vec))


def _states(pins) -> list[dict]:
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def _when(text: str | None, vec: dict) -> bool:
    return True if not text else bool(Expr(text)(vec))


# ------------------------------------------------------------------ ngspice ---
def _kit() -> Path:
    d = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK_NAME / "libs.tech/ngspice"
    if not (d / "models/cornerMOSlv.lib").is_file():
        raise FlowError(f"kit ngspice models not found under {d}; set PDK_ROOT")
    return d


def driver_devices() -> list[tuple[str, str, str]]:
    """(kind P/N, model, W/L parameters) of the devices that drive DRIVER_CELL's output, from
    the kit's own netlist."""
    from flintmux.layout.tech import kit_file
    path = kit_file(DRIVER_SPICE)
    m = re.search(rf"^\.subckt\s+{DRIVER_CELL}\s+(\S+).*?$(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    if not m:
        raise FlowError(f"{DRIVER_CELL} not found in {path}")
    out = []
    for ln in m.group(2).splitlines():
        tok = ln.split()
        if len(tok) > 5 and m.group(1) in (tok[1], tok[3]) and "mos" in tok[5]:
            params = " ".join(t for t in tok[6:] if t.split("=")[0].lower() != "m")    # m: the multiplier
            out.append(("P" if "pmos" in tok[5] else "N", tok[5], params))
    if sorted(k for k, _, _ in out) != ["N", "P"]:
        raise FlowError(f"{DRIVER_CELL} in {path}: expected one nmos and one pmos on its output")
    return out


class Batch:
    """One ngspice -b run: a deck and a .control list of jobs; each job's .meas names carry
    its own prefix, so one output holds them all. A job whose deck head, included netlists
    and commands are the same as an earlier one's (this or another process: build/libcheck/
    cache/) is not simulated again (netlists compared as flintmux.verify.kit.canonical_netlist
    writes them): a Liberty copy that differs in one table re-simulates only
    what that table's windows change."""

    def __init__(self, workdir: Path, head: list[str], what: str, cache: Path | None = None):
        self.workdir, self.head, self.what = workdir, head, what
        self.cache = cache
        h = hashlib.sha256("\n".join(head).encode())
        for m in re.finditer(r"^\.include '([^']+)'", "\n".join(head), re.M):
            f = Path(m.group(1)) if Path(m.group(1)).is_absolute() else workdir / m.group(1)
            h.update(canonical_netlist(f.read_text()).encode())
        self.fingerprint = h.hexdigest()
        self.simulated = 0

    def _key(self, cmds: list[str]) -> str:
        return hashlib.sha256((self.fingerprint + "\n".join(cmds)).encode()).hexdigest()[:32]

    def run(self, jobs: list[tuple[str, list[str]]], tag: str) -> dict[str, dict[str, float]]:
        vals: dict[str, dict[str, float]] = {}
        todo = []
        for prefix, cmds in jobs:
            hit = self.cache / f"{self._key(cmds)}.json" if self.cache else None
            if hit and hit.is_file():
                vals[prefix] = json.loads(hit.read_text())
            else:
                todo.append((prefix, cmds))
        self.simulated += len(todo)
        if not todo:
            return vals
        wd = self.workdir
        deck = wd / f"{tag}.cir"
        lines = list(self.head) + [".control"]
        for prefix, cmds in todo:
            lines += [c.replace("@P_", f"{prefix}_") for c in cmds] + ["destroy all"]
        lines += [".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        env = dict(os.environ, PDK=PDK_NAME, OMP_NUM_THREADS="1")
        r = run(["ngspice", "-b", deck.name], cell=self.what, step="libcheck", log=wd / f"{tag}.log",
                cwd=wd, env=env, timeout=timeout_for("libcheck"))
        got: dict[str, dict[str, float]] = {p: {} for p, _ in todo}
        for m in re.finditer(r"^(j\d+)_(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", r.stdout, re.M):
            got.setdefault(m.group(1), {})[m.group(2).lower()] = float(m.group(3))
        for prefix, cmds in todo:
            vals[prefix] = got[prefix]
            if self.cache:
                self.cache.mkdir(parents=True, exist_ok=True)
                tmp = self.cache / f".{os.getpid()}.{self._key(cmds)}.tmp"
                tmp.write_text(json.dumps(got[prefix]))
                tmp.replace(self.cache / f"{self._key(cmds)}.json")
        return vals


# ----------------------------------------------------------------- the bench --
class Bench:
    """The cell of one Liberty file at its corner, in decks of this module's own."""

    def __init__(self, spec, corner: str, point: str | None, root: Path, tag: str = ""):
        from flintmux.layout.build import build_cell
        from flintmux.verify.funcsim import rewrite_spice, subckt_ports
        from flintmux.verify.kit import extract
        self.spec, self.corner, self.point = spec, corner, point
        c = CORNERS[corner]
        self.vdd, self.temp, self.section = float(c["vdd"]), float(c["temp"]), c["lib"]
        self.wd = root / spec.name / (corner + (f"_{point}" if point else "") + (f".{tag}" if tag else ""))
        self.cache = root / "cache"
        if self.wd.exists():
            shutil.rmtree(self.wd)
        self.wd.mkdir(parents=True)
        # its own GDS and extraction per file: files of one cell are checked in parallel
        gds = build_cell(spec, self.wd / "gds")
        net = extract(spec.name, gds, self.wd / "ext")
        text, _ = rewrite_spice(net.read_text())
        # devices sorted, fingers merged (m=N): the same circuit for the same layout, and
        # simulation time goes with the device count
        (self.wd / "dut.spice").write_text(canonical_netlist(text))
        self.ports = subckt_ports(text, spec.name)
        kit = _kit()
        (self.wd / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
        self.hold = None
        if spec.bias:
            from flintmux.verify.biasdc import hold
            self.hold = hold(spec, corner, point, workdir=self.wd / "bias", tag="lb")
        self.ins = [p for p in spec.inputs]
        self.outs = [o for o in spec.outputs]
        self.batch = Batch(self.wd, self._head(kit), spec.name, self.cache)
        self.transients = 0
        # (pin, slew) -> (m_p, m_n, delay s, net capacitor pF) of the driver
        self.cal: dict[tuple[str, float], tuple[float, float, float, float]] = {}

    # -- the deck ----------------------------------------------------------------
    def _head(self, kit: Path) -> list[str]:
        s = self.spec
        held = {p.lower(): n for p, n in (self.hold.nodes if self.hold else {}).items()}
        conn = []
        for p in self.ports:
            pl = p.lower()
            if pl in held:
                conn.append(held[pl])
            elif p in self.ins:
                conn.append(f"in_{pl}")
            elif p in self.outs:
                conn.append(f"pin_{pl}")
            elif pl in ("vdd", "vpwr"):
                conn.append("vdd")
            elif pl in ("vss", "vgnd", "gnd"):
                conn.append("0")
            else:
                raise FlowError(f"{s.name}: extracted port {p} is neither a pin nor a supply")
        missing = [p for p in self.ins + self.outs if p not in self.ports]
        if missing:
            raise FlowError(f"{s.name}: pins {missing} are not ports of the extracted netlist")
        lines = [f"* flintmux.verify.libcheck {s.name} {self.corner}",
                 f".lib '{kit / 'models/cornerMOSlv.lib'}' {self.section}", ".include 'dut.spice'",
                 f".temp {self.temp:g}", ".option noacct",
                 f"Vdd vdd 0 {self.vdd:g}", f"Vdrv vdrv 0 {self.vdd:g}"]
        lines += self.hold.lines if self.hold else []
        devs = driver_devices()
        for p in self.ins:
            pl = p.lower()
            lines += [f"Vi{pl} si_{pl} 0 PULSE(0 0 1 1n 1n 1n 2)", f"Ri{pl} si_{pl} in_{pl} {R_ON:g}",
                      f"Vg{pl} g_{pl} 0 PWL(0 {self.vdd:g} 1 {self.vdd:g})", f"Rd{pl} d_{pl} in_{pl} {R_OFF:g}",
                      f"Cn{pl} d_{pl} 0 1e-18"]
            for kind, model, params in devs:
                rail = "vdrv" if kind == "P" else "0"
                lines.append(f"XD{kind}{pl} d_{pl} g_{pl} {rail} {rail} {model} {params}")
        lines.append(f"XDUT {' '.join(conn)} {s.name}")
        for o in self.outs:
            ol = o.lower()
            lines += [f"Vm{ol} pin_{ol} n_{ol} 0", f"Cl{ol} n_{ol} 0 1f",
                      f"Rp{ol} n_{ol} pr_{ol} {R_OFF:g}", f"Vp{ol} pr_{ol} 0 PULSE(0 0 1 1n 1n 1n 2)"]
        return lines

    # -- commands ----------------------------------------------------------------
    def _static(self, vec: dict, load: float, pull: dict | None = None) -> list[str]:
        """Every input on its ideal source at its level of `vec`, every driver cut off; each
        output loaded by `load` pF and pulled by {out: (ohm, volts)}."""
        cmds = []
        for p in self.ins:
            pl, v = p.lower(), vec.get(p, 0) * self.vdd
            cmds += [f"alter ri{pl} = {R_ON:g}", f"alter rd{pl} = {R_OFF:g}",
                     f"alter @vi{pl}[pulse] = [ {v:g} {v:g} 1 1n 1n 1n 2 ]"]
        for o in self.outs:
            ol = o.lower()
            r, v = (pull or {}).get(o, (R_OFF, 0.0))
            cmds += [f"alter cl{ol} = {load * 1e-12:.6g}", f"alter rp{ol} = {r:.6g}",
                     f"alter @vp{ol}[pulse] = [ {v:g} {v:g} 1 1n 1n 1n 2 ]"]
        return cmds

    def _drive(self, pin: str, slew: float, edges: list[tuple[float, float]], v0: float) -> list[str]:
        """`pin` from its driver, calibrated for `slew` (ns); `edges` (start s, pin level after)
        from the level v0: the driver's gate is the inverse, in ramps of slew/0.6."""
        pl = pin.lower()
        mp, mn, _, cnet = self.cal[(pin, slew)]
        ramp = slew * 1e-9 / 0.6
        pts = [(0.0, self.vdd - v0)]
        for t, v in edges:
            pts += [(t, pts[-1][1]), (t + ramp, self.vdd - v)]
        pwl = " ".join(f"{t:.6g} {v:g}" for t, v in pts)
        return [f"alter ri{pl} = {R_OFF:g}", f"alter rd{pl} = {R_ON:g}",
                f"alter @n.xdp{pl}.nsg13_lv_pmos[mult] = {mp:.6g}",
                f"alter @n.xdn{pl}.nsg13_lv_nmos[mult] = {mn:.6g}",
                f"alter cn{pl} = {max(cnet * 1e-12, 1e-18):.6g}",
                f"alter @vg{pl}[pwl] = [ {pwl} ]"]

    # -- rounds of jobs ------------------------------------------------------------
    def solve(self, items: list, tag: str, batch: Batch | None = None) -> dict:
        """Run `items` (objects with .key, .build(longer) -> commands, .read(vals) -> result or
        None = not settled) in `batch` (default: the cell's deck); unsettled ones again with
        doubled windows. {key: result}."""
        out, todo, longer = {}, list(items), 1.0
        for k in range(ROUNDS):
            if not todo:
                break
            jobs = []
            for n, it in enumerate(todo):
                jobs.append((f"j{n}", it.build(longer)))
            bt = batch or self.batch
            before = bt.simulated
            vals = bt.run(jobs, f"{tag}{k}")
            self.transients += bt.simulated - before
            nxt = []
            for (pre, _), it in zip(jobs, todo):
                res = it.read(vals.get(pre, {}))
                if res is None:
                    nxt.append(it)
                else:
                    out[it.key] = res
            todo, longer = nxt, longer * 2
        if todo:
            raise FlowError(f"{self.spec.name} {self.corner}: {todo[0].key} did not settle after {ROUNDS} "
                            f"window doublings (see {self.wd})")
        return out


# ---------------------------------------------------------- driver calibration -
class CalItem:
    """The driver stage alone into a capacitor: rising and falling 20-80 % slews and its delay."""

    def __init__(self, b: Bench, key, cr: float, cf: float, slew: float, mp: float, mn: float):
        self.b, self.key, self.cr, self.cf, self.slew, self.mp, self.mn = b, key, cr, cf, slew, mp, mn

    def build(self, longer):
        v, s = self.b.vdd, self.slew * 1e-9
        ramp = s / 0.6
        w = (3 * ramp + 8 * s + 100e-12) * longer
        t1, t2 = T_EDGE, T_EDGE + w
        tmax = max(0.2e-12, s / 50)
        return [f"alter cdr = {self.cr * 1e-12:.6g}", f"alter cdf = {self.cf * 1e-12:.6g}",
                f"alter @n.xdpr.nsg13_lv_pmos[mult] = {self.mp:.6g}", f"alter @n.xdnr.nsg13_lv_nmos[mult] = {self.mn:.6g}",
                f"alter @n.xdpf.nsg13_lv_pmos[mult] = {self.mp:.6g}", f"alter @n.xdnf.nsg13_lv_nmos[mult] = {self.mn:.6g}",
                f"alter @vcal[pwl] = [ 0 {v:g} {t1:.6g} {v:g} {t1 + ramp:.6g} 0 {t2:.6g} 0 {t2 + ramp:.6g} {v:g} ]",
                f"tran {tmax:.4g} {t2 + w:.6g} 0 {tmax:.4g}",
                f"meas tran @P_sr TRIG v(cal_r) VAL={0.2 * v:g} RISE=1 TARG v(cal_r) VAL={0.8 * v:g} RISE=1",
                f"meas tran @P_sf TRIG v(cal_f) VAL={0.8 * v:g} TD={t2:.6g} FALL=1 TARG v(cal_f) VAL={0.2 * v:g} TD={t2:.6g} FALL=1",
                f"meas tran @P_dr TRIG v(gcal) VAL={0.5 * v:g} FALL=1 TARG v(cal_r) VAL={0.5 * v:g} RISE=1",
                f"meas tran @P_df TRIG v(gcal) VAL={0.5 * v:g} TD={t2:.6g} RISE=1 TARG v(cal_f) VAL={0.5 * v:g} TD={t2:.6g} FALL=1",
                f"meas tran @P_er FIND v(cal_r) AT={t2:.6g}", f"meas tran @P_ef FIND v(cal_f) AT={t2 + w - 1e-12:.6g}"]

    def read(self, r):
        if not all(k in r for k in ("sr", "sf", "dr", "df", "er", "ef")):
            return None
        if r["er"] < (1 - SETTLED) * self.b.vdd or r["ef"] > SETTLED * self.b.vdd:
            return None
        return r


_CAL_SEEN: dict = {}       # (corner, model section) -> {slew: (m_p S / C, m_n S / C)} calibrated


def calibrate(b: Bench, need: dict[tuple[str, float], tuple[float, float]]) -> None:
    """Driver for every (pin, slew) of `need` {(pin, slew): (c_rise, c_fall) pF}: multipliers
    that make each edge's 20-80 % slew into a capacitor of the pin's capacitance within
    CAL_TOL of the slew (a Newton step on log slew vs log m). Where the larger of the two is
    below M_MIN, the driver is scaled up by k = M_MIN / that multiplier and its net gets a
    capacitor of (k - 1) x the pin's mean capacitance (the same circuit, k times the current,
    were the pin linear), and the multipliers are calibrated again into pin + net."""
    if not need:
        return
    v = b.vdd
    devs = driver_devices()
    head = [f"* libcheck driver calibration {b.spec.name} {b.corner}",
            f".lib '{_kit() / 'models/cornerMOSlv.lib'}' {b.section}", f".temp {b.temp:g}", ".option noacct",
            f"Vdrv vdrv 0 {v:g}", f"Vcal gcal 0 PWL(0 {v:g} 1 {v:g})", "Cdr cal_r 0 1f", "Cdf cal_f 0 1f"]
    for e in ("r", "f"):
        for kind, model, params in devs:
            rail = "vdrv" if kind == "P" else "0"
            head.append(f"XD{kind}{e} cal_{e} gcal {rail} {rail} {model} {params}")
    cb = Batch(b.wd, head, b.spec.name, b.cache)
    state = {}
    seen = _CAL_SEEN.setdefault((b.corner, b.section), {})
    for (pin, slew), (cr, cf) in need.items():
        # a start: the stage's current goes with its multiplier, its slew with C / m: m S / C
        # from the nearest slew calibrated before at this corner (this or an earlier file)
        near = min(seen, key=lambda s0: abs(math.log(s0 / slew)), default=None)
        kp, kn = seen[near] if near else (6.0, 4.4)
        state[(pin, slew)] = dict(m=[kp * cr / slew, kn * cf / slew], hist=[[], []], c=(cr, cf), net=0.0)
    todo = list(state)
    for it in range(30):
        items = [CalItem(b, key, state[key]["c"][0] + state[key]["net"], state[key]["c"][1] + state[key]["net"],
                         key[1], *state[key]["m"]) for key in todo]
        res = b.solve(items, f"cal{it}_", cb)
        nxt = []
        for key in todo:
            st, r = state[key], res[key]
            target = key[1] * 1e-9
            got = (r["sr"], r["sf"])
            if all(abs(g / target - 1) <= CAL_TOL for g in got):
                if st["net"] == 0.0:
                    seen[key[1]] = (st["m"][0] * key[1] / st["c"][0], st["m"][1] * key[1] / st["c"][1])
                    if max(st["m"]) < M_MIN:
                        k = M_MIN / max(st["m"])
                        st["net"] = (k - 1) * 0.5 * (st["c"][0] + st["c"][1])
                        st["m"] = [m * k for m in st["m"]]
                        st["hist"] = [[], []]
                        nxt.append(key)
                        continue
                b.cal[key] = (st["m"][0], st["m"][1], max(r["dr"], r["df"]), st["net"])
                continue
            for k in (0, 1):
                h = st["hist"][k]
                h.append((math.log(st["m"][k]), math.log(got[k])))
                slope = -0.9
                if len(h) > 1 and h[-1][0] != h[-2][0]:
                    sl = (h[-1][1] - h[-2][1]) / (h[-1][0] - h[-2][0])
                    if sl < -0.05:
                        slope = sl
                step = (math.log(target) - h[-1][1]) / slope
                st["m"][k] = math.exp(h[-1][0] + max(-2.3, min(2.3, step)))
            nxt.append(key)
        todo = nxt
        if not todo:
            return
    raise FlowError(f"{b.spec.name} {b.corner}: driver calibration did not converge for {todo[:3]} (see {b.wd})")

# ------------------------------------------------------------ measurements ----
def _avg(name: str, expr: str, t: float, w: float) -> str:
    """The static part of a current: its mean over the last 5 % of a window (>= 20 ps) before t."""
    d = max(20e-12, 0.05 * w)
    return f"meas tran {name} AVG {expr} FROM={max(1e-12, t - d):.6g} TO={t:.6g}"


class CapItem:
    """Input `pin` ramped up and down by its ideal source (slew index 1 of the file), the other
    inputs at `side`: charge into the pin per edge / VDD, and the supply energy of each edge."""

    def __init__(self, b: Bench, pin: str, side: dict, slew: float, load: float):
        self.b, self.pin, self.side, self.slew, self.load = b, pin, side, slew, load
        self.key = ("cap", pin, tuple(sorted(side.items())))

    def build(self, longer):
        b, v, pl = self.b, self.b.vdd, self.pin.lower()
        ramp = self.slew * 1e-9 / 0.6
        w = ramp + 1e-9 * longer
        t1, t2 = T_EDGE, T_EDGE + w
        self.w, self.ramp = w, ramp
        cmds = b._static(self.side, self.load, {o: (R_HOLD_Z, 0.0) for o in b.outs})
        cmds += [f"alter @vi{pl}[pulse] = [ 0 {v:g} {t1:.6g} {ramp:.6g} {ramp:.6g} {w - ramp:.6g} 1 ]",
                 f"tran {ramp / 20:.4g} {t2 + w:.6g} 0 {ramp / 20:.4g}"]
        for k, ta, tb in ((1, t1, t2), (2, t2, t2 + w)):
            cmds += [f"meas tran @P_qi{k} INTEG i(vi{pl}) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                     f"meas tran @P_q{k} INTEG i(vdd) FROM={ta:.6g} TO={tb - 1e-12:.6g}",
                     _avg(f"@P_ia{k}", "i(vdd)", ta, w), _avg(f"@P_ib{k}", "i(vdd)", tb - 1e-12, w),
                     f"meas tran @P_ii{k} FIND i(vi{pl}) AT={tb - 1e-12:.6g}"]
        return cmds

    def read(self, r):
        need = [f"{x}{k}" for x in ("qi", "q", "ia", "ib", "ii") for k in (1, 2)]
        if any(n not in r for n in need):
            return None
        # settled: the source no longer charges the pin (its current x ramp < 1 % of the charge)
        if any(abs(r[f"ii{k}"]) * self.ramp >= 0.01 * abs(r[f"qi{k}"]) + 1e-18 for k in (1, 2)):
            return None
        v, dt = self.b.vdd, self.w - 1e-12
        e = [(-r[f"q{k}"] + 0.5 * (r[f"ia{k}"] + r[f"ib{k}"]) * dt) * v for k in (1, 2)]
        return dict(c_rise=-r["qi1"] / v * 1e12, c_fall=r["qi2"] / v * 1e12, e_rise=e[0] * 1e12, e_fall=e[1] * 1e12)


class EdgeItem:
    """One arc at one (slew, load): `pin` switching from its driver, the other inputs at `side`.
    kind "comb": the pin rises then falls (two output edges); "en": one edge from the Z state,
    the output held at the opposite rail by R_HOLD_Z; "dis": one edge into Z, the output held at
    VDD/2 by R_MID. Result per output edge: {"rise"/"fall": (delay, transition, energy)} (ns,
    ns, pJ); a disable: {"z0"/"z1": (delay, transition)} by the value it leaves.

    Energy: the supply charge over the edge's window, less the charge into the load on a
    rising output, less the static current: the DC operating point's of the state before the
    edge up to the input's 50 % and of the state after it from there (the same sources and
    pulls, so a pull resistor's current is static too), x VDD. Settled when the energy read a
    quarter window earlier is the same (0.5 %), so the window holds every tail."""

    def __init__(self, b: Bench, out: str, pin: str, side: dict, kind: str, slew: float, load: float,
                 hint: tuple[float, float]):
        self.b, self.out, self.pin, self.side, self.kind = b, out, pin, side, kind
        self.slew, self.load, self.hint = slew, load, hint
        self.key = ("edge", out, pin, tuple(sorted(side.items())), kind, slew, load)
        val = {x: _value(b.spec, out, {**side, pin: x}) for x in (0, 1)}
        if kind == "comb":
            self.start, self.after = 0, [val[1], val[0]]
        else:
            zpin = 0 if val[0] == "Z" else 1          # pin value that makes the output Z
            self.start = zpin if kind == "en" else 1 - zpin
            self.after = [val[1 - self.start]]
            self.before = val[self.start]

    def build(self, longer):
        b, v = self.b, self.b.vdd
        pl, ol = self.pin.lower(), self.out.lower()
        ramp = self.slew * 1e-9 / 0.6
        tdrv = b.cal[(self.pin, self.slew)][2]
        d_hint, t_hint = self.hint
        # long enough for most edges' energy tails at once (a re-run is a whole transient)
        settle = (3.0 * d_hint + 6.0 * t_hint) * 1e-9 + 300e-12
        w = ramp + tdrv + settle * longer
        tmax = min(20e-12, max(0.5e-12, min(t_hint * 1e-9, self.slew * 1e-9) / 10))
        edges = [T_EDGE] + ([T_EDGE + w] if self.kind == "comb" else [])
        tstop = edges[-1] + w
        self.w = w
        pull = {}
        if self.kind == "en":
            pull[self.out] = (R_HOLD_Z, (1 - int(self.after[0])) * v)
        elif self.kind == "dis":
            pull[self.out] = (R_MID, 0.5 * v)
        # static currents of the two pin levels (DC, with this transient's sources and pulls)
        cmds = []
        for lvl in (self.start, 1 - self.start):
            cmds += b._static({**self.side, self.pin: lvl}, self.load, pull)
            cmds += ["op", f"let @P_is{lvl} = -i(vdd)", f"let @P_os{lvl} = i(vm{ol})",
                     f"print @P_is{lvl} @P_os{lvl}"]
        cmds += b._static({**self.side, self.pin: self.start}, self.load, pull)
        levels = [(1 - self.start) * v, self.start * v]
        cmds += b._drive(self.pin, self.slew, [(t, levels[k % 2]) for k, t in enumerate(edges)], self.start * v)
        cmds.append(f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}")
        for k, ta in enumerate(edges, 1):
            tb = (edges[k] if k < len(edges) else tstop) - 1e-12
            th = tb - 0.25 * w
            din = "RISE" if levels[(k - 1) % 2] > 0 else "FALL"
            val = self.after[k - 1]
            if val == "Z":
                cmds += [f"meas tran @P_io{k} FIND i(vm{ol}) AT={ta:.6g}",
                         f"let @P_lo{k} = {Z_FRAC:g} * @P_io{k}", f"let @P_hi{k} = {1 - Z_FRAC:g} * @P_io{k}",
                         f"meas tran @P_d{k} TRIG v(in_{pl}) VAL={0.5 * v:g} TD={ta - 1e-12:.6g} {din}=1 "
                         f"TARG i(vm{ol}) VAL=$&@P_lo{k} CROSS=LAST",
                         f"meas tran @P_t{k} TRIG i(vm{ol}) VAL=$&@P_hi{k} CROSS=LAST "
                         f"TARG i(vm{ol}) VAL=$&@P_lo{k} CROSS=LAST",
                         f"meas tran @P_ie{k} FIND i(vm{ol}) AT={tb:.6g}"]
                continue
            od = "RISE" if val == "1" else "FALL"
            a, c = (0.2 * v, 0.8 * v) if val == "1" else (0.8 * v, 0.2 * v)
            cmds += [f"meas tran @P_d{k} TRIG v(in_{pl}) VAL={0.5 * v:g} TD={ta - 1e-12:.6g} {din}=1 "
                     f"TARG v(n_{ol}) VAL={0.5 * v:g} TD={ta - 1e-12:.6g} {od}=1",
                     f"meas tran @P_t{k} TRIG v(n_{ol}) VAL={a:g} TD={ta - 1e-12:.6g} {od}=1 "
                     f"TARG v(n_{ol}) VAL={c:g} TD={ta - 1e-12:.6g} {od}=1",
                     f"meas tran @P_m{k} WHEN v(in_{pl})={0.5 * v:g} TD={ta - 1e-12:.6g} {din}=1",
                     f"meas tran @P_s{k} FIND v(n_{ol}) AT={tb:.6g}"]
            for tag, te in (("", tb), ("h", th)):
                cmds += [f"meas tran @P_q{tag}{k} INTEG i(vdd) FROM={ta:.6g} TO={te:.6g}",
                         f"meas tran @P_qo{tag}{k} INTEG i(vm{ol}) FROM={ta:.6g} TO={te:.6g}"]
        self.edges, self.tb = edges, [((edges[k] if k < len(edges) else tstop) - 1e-12) for k in range(1, len(edges) + 1)]
        return cmds

    def read(self, r):
        v, res = self.b.vdd, {}
        for k, val in enumerate(self.after, 1):
            if val == "Z":
                if any(f"{x}{k}" not in r for x in ("io", "d", "t", "ie")) or abs(r[f"ie{k}"]) > Z_FRAC * abs(r[f"io{k}"]):
                    return None
                res[f"z{self.before}"] = (r[f"d{k}"] * 1e9, r[f"t{k}"] * 1e9)
                continue
            if any(f"{x}{k}" not in r for x in ("d", "t", "s", "m", "q", "qo", "qh", "qoh")):
                return None
            if any(f"{x}{lvl}" not in r for x in ("is", "os") for lvl in (0, 1)):
                return None
            if abs(r[f"s{k}"] - (v if val == "1" else 0.0)) > SETTLED * v:
                return None
            rising = val == "1"
            lb = self.start if k == 1 else 1 - self.start          # pin level before this edge
            ta, tm, tb = self.edges[k - 1], r[f"m{k}"], self.tb[k - 1]

            def energy(te, tag):
                i_b = r[f"is{lb}"] - (r[f"os{lb}"] if rising else 0.0)
                i_a = r[f"is{1 - lb}"] - (r[f"os{1 - lb}"] if rising else 0.0)
                q = -r[f"q{tag}{k}"] - (r[f"qo{tag}{k}"] if rising else 0.0)
                return (q - i_b * (tm - ta) - i_a * (te - tm)) * v

            e, e_h = energy(tb, ""), energy(tb - 0.25 * self.w, "h")
            floor = 0.1 * ENERGY_LOAD_FRAC * self.load * 1e-12 * v * v
            if abs(e - e_h) > 0.005 * abs(e) + floor:
                return None
            res["rise" if rising else "fall"] = (r[f"d{k}"] * 1e9, r[f"t{k}"] * 1e9, e * 1e12)
        return res


class LeakItem:
    """DC operating point at input state `vec`: supply power (pW)."""

    def __init__(self, b: Bench, vec: dict, load: float):
        self.b, self.vec, self.load = b, vec, load
        self.key = ("leak", tuple(sorted(vec.items())))

    def build(self, longer):
        return self.b._static(self.vec, self.load) + ["op", f"let @P_p = -i(vdd) * {self.b.vdd:g} * 1e12",
                                                      "print @P_p"]

    def read(self, r):
        return r.get("p")


# ------------------------------------------------------------------ the check -
def _sensitizes(spec, out, pin, side, kind) -> bool:
    a, b = (_value(spec, out, {**side, pin: x}) for x in (0, 1))
    if a == b:
        return False
    return ("Z" not in (a, b)) == (kind == "comb")


_KIND = {"combinational": "comb", "three_state_enable": "en", "three_state_disable": "dis"}


def _hint(view: LibView, g, i: int, j: int) -> tuple[float, float]:
    """(delay, transition) at grid point (i, j) from the group's own tables, or the committed
    file's in its place (LibView.with_hints): window sizes only."""
    view, g = view.hints.get(id(g), (view, g))
    d, t = [0.05], [0.02]
    for name, acc in (("cell_rise", d), ("cell_fall", d), ("rise_transition", t), ("fall_transition", t)):
        for tab in g.sub(name):
            _, _, rows = view.table(tab)
            acc.append(abs(rows[i][j]))
    return max(d), max(min(t[1:] or t), 0.005)


def _axes(view: LibView) -> tuple[list[float], list[float]]:
    """(slews ns, loads pF) of the cell's delay tables: the first table's own index_1/index_2
    (loads scale with the drive), else the library's delay template."""
    for _, g in _groups(view):
        for name in ("cell_rise", "cell_fall"):
            for tab in g.sub(name):
                i1, i2, _ = view.table(tab)
                return i1, i2
    for tpl in view.lib.sub("lu_table_template"):
        if tpl.attrs.get("variable_1") == "input_net_transition":
            return libread._floats(" ".join(tpl.complex["index_1"])), libread._floats(" ".join(tpl.complex["index_2"]))
    raise FlowError(f"{view.path}: no delay table template (input_net_transition)")


def check_caps(b: Bench, view: LibView, entries: list) -> dict:
    """Input capacitances and passive energies; returns {pin: (mean c_rise, mean c_fall)}."""
    slews, loads = _axes(view)
    items = [CapItem(b, p, side, slews[1], loads[0])
             for p in b.ins for side in _states([q for q in b.ins if q != p])]
    res = b.solve(items, "cap")
    means = {}
    for p in b.ins:
        rows = [(it, res[it.key]) for it in items if it.pin == p]
        cr = [r["c_rise"] for _, r in rows]
        cf = [r["c_fall"] for _, r in rows]
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        means[p] = (mr, mf)
        g = view.cell.sub("pin", p)
        if not g:
            entries.append(Verdict(f"pin({p})", False, "input pin missing from the Liberty"))
            continue
        g = g[0]
        sims = {"capacitance": (mr + mf) / 2, "rise_capacitance": mr, "fall_capacitance": mf}
        for attr, sim in sims.items():
            if attr not in g.attrs:
                entries.append(Verdict(f"pin({p})/{attr}", False, "missing"))
                continue
            entries.append(Entry(f"pin({p})/{attr}", "capacitance", float(g.attrs[attr]), sim))
        for attr, vals in (("rise_capacitance_range", cr), ("fall_capacitance_range", cf)):
            rng = g.complex.get(attr)
            if not rng or len(rng) != 2:
                entries.append(Verdict(f"pin({p})/{attr}", False, "missing"))
                continue
            for k, sim in enumerate((min(vals), max(vals))):
                entries.append(Entry(f"pin({p})/{attr}[{k}]", "capacitance", float(rng[k]), sim))
        # passive energy: the pin's edges in the states that switch no output
        passive = [] if b.spec.sequential else [r for it, r in rows if not any(_value(b.spec, o, {**it.side, p: 0}) != _value(b.spec, o, {**it.side, p: 1})
                                                  for o in b.outs)]
        pw = [x for x in g.sub("internal_power") if "related_pin" not in x.attrs]
        if passive and not b.spec.sequential:
            if not pw:
                entries.append(Verdict(f"pin({p})/internal_power", False, "passive energy missing"))
            else:
                floor = ENERGY_LOAD_FRAC * mr * b.vdd ** 2
                for name, key in (("rise_power", "e_rise"), ("fall_power", "e_fall")):
                    sim = sum(r[key] for r in passive) / len(passive)
                    tab = pw[0].sub(name)
                    if not tab:
                        entries.append(Verdict(f"pin({p})/internal_power/{name}", False, "missing"))
                        continue
                    entries.append(Entry(f"pin({p})/internal_power/{name}", "energy",
                                         libread._floats(tab[0].complex["values"][0])[0], sim, floor))
    return means


def check_leakage(b: Bench, view: LibView, entries: list, items=None) -> None:
    _, loads = _axes(view)
    items = items or [LeakItem(b, vec, loads[0]) for vec in _states(b.ins)]
    res = b.solve(items, "leak")
    vals = [(it.vec, res[it.key]) for it in items]
    cl = view.cell.attrs.get("cell_leakage_power")
    if cl is None:
        entries.append(Verdict("cell_leakage_power", False, "missing"))
    else:
        entries.append(Entry("cell_leakage_power", "leakage", float(cl), sum(v for _, v in vals) / len(vals)))
    groups = view.cell.sub("leakage_power")
    if b.ins and len(groups) != len(vals):
        entries.append(Verdict("leakage_power", False, f"{len(groups)} groups for {len(vals)} input states"))
    for g in groups:
        w = g.attrs.get("when")
        hit = [v for vec, v in vals if _when(w, vec)]
        if len(hit) != 1:
            entries.append(Verdict(f"leakage_power[{w}]", False, f"when matches {len(hit)} input states"))
            continue
        entries.append(Entry(f"leakage_power[{w}]", "leakage", float(g.attrs["value"]), hit[0]))


def _groups(view: LibView):
    """(output, timing group) of every timing group on an output pin."""
    for pin in view.cell.sub("pin"):
        if pin.attrs.get("direction") == "output":
            for t in pin.sub("timing"):
                yield pin.name, t


def check_arcs(b: Bench, view: LibView, entries: list) -> None:
    spec, v = b.spec, b.vdd
    plan = []            # (out, group, kind, pin, when, sides)
    for out, g in _groups(view):
        tt = g.attrs.get("timing_type", "combinational")
        if tt not in _KIND:
            entries.append(Verdict(f"pin({out})/timing[{tt}]", False, "timing type unknown to a combinational cell"))
            continue
        kind, pin, w = _KIND[tt], g.attrs.get("related_pin"), g.attrs.get("when")
        others = [q for q in b.ins if q != pin]
        if pin not in b.ins:
            entries.append(Verdict(f"pin({out})/timing[{pin}]", False, "related_pin is not an input"))
            continue
        sides = [s for s in _states(others) if _sensitizes(spec, out, pin, s, kind) and _when(w, s)]
        place = f"pin({out})/timing[{pin},{tt}{',' + w if w else ''}]"
        if not sides:
            entries.append(Verdict(place, False, "no input state makes this arc"))
            continue
        # the sense a timer reads: does the output follow the pin?
        if kind == "comb":
            follows = {_value(spec, out, {**s, pin: 1}) == "1" for s in sides}
            want = "non_unate" if len(follows) > 1 else ("positive_unate" if follows.pop() else "negative_unate")
        else:
            zpin = {0 if _value(spec, out, {**s, pin: 0}) == "Z" else 1 for s in sides}
            if len(zpin) > 1:
                want = "non_unate"
            else:
                z = zpin.pop()       # enable edge leaves pin value z: rises if z == 0
                want = "positive_unate" if (z == 0) == (kind == "en") else "negative_unate"
        got = g.attrs.get("timing_sense")
        entries.append(Verdict(f"{place}/timing_sense", got == want, f"Liberty {got}, the function gives {want}"))
        plan.append((out, g, kind, pin, w, sides, place))
    # every arc of the function has its unconditional group
    for out in b.outs:
        for pin in b.ins:
            for kind in ("comb", "en", "dis"):
                others = [q for q in b.ins if q != pin]
                if any(_sensitizes(spec, out, pin, s, kind) for s in _states(others)) and not any(
                        p[0] == out and p[3] == pin and p[2] == kind and p[4] is None for p in plan):
                    entries.append(Verdict(f"pin({out})/timing[{pin},{kind}]", False,
                                           "the function has this arc; the Liberty has no unconditional group"))
    slews, loads = _axes(view)
    items = {}
    for out, g, kind, pin, w, sides, place in plan:
        for i, j in POINTS:
            for s in sides:
                it = EdgeItem(b, out, pin, s, kind, slews[i], loads[j], _hint(view, g, i, j))
                items.setdefault(it.key, it)
    need = {(it.pin, it.slew) for it in items.values()}
    calibrate(b, {k: b.cap_means[k[0]] for k in need})
    res = b.solve(list(items.values()), "arc")

    def sim_of(out, pin, kind, sides, i, j):
        r = [res[("edge", out, pin, tuple(sorted(s.items())), kind, slews[i], loads[j])] for s in sides]
        return r

    for out, g, kind, pin, w, sides, place in plan:
        for i, j in POINTS:
            rs = sim_of(out, pin, kind, sides, i, j)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tabs = g.sub(name)
                edge = "rise" if "rise" in name else "fall"
                k = 0 if name.startswith("cell") else 1
                if kind == "dis":
                    vals = [r[f"z{0 if edge == 'rise' else 1}"][k] for r in rs if f"z{0 if edge == 'rise' else 1}" in r]
                else:
                    vals = [r[edge][k] for r in rs if edge in r]
                if not vals:
                    if tabs:
                        entries.append(Verdict(f"{place}/{name}", False, "table for an edge the cell never makes"))
                    continue
                if not tabs:
                    entries.append(Verdict(f"{place}/{name}", False, "missing"))
                    continue
                i1, i2, rows = view.table(tabs[0])
                if (i1, i2) != (slews, loads):
                    entries.append(Verdict(f"{place}/{name}", False, f"axes {i1} x {i2} differ from the cell's "
                                                                     f"{slews} x {loads}"))
                    continue
                entries.append(Entry(f"{place}/{name}[{i}][{j}]", "timing", rows[i][j], max(vals)))
    # internal power per related pin (and when): the mean energy over the states it stands for
    for outpin in view.cell.sub("pin"):
        if outpin.attrs.get("direction") != "output":
            continue
        out = outpin.name
        for g in outpin.sub("internal_power"):
            pin, w = g.attrs.get("related_pin"), g.attrs.get("when")
            place = f"pin({out})/internal_power[{pin}{',' + w if w else ''}]"
            others = [q for q in b.ins if q != pin]
            kind = "comb" if any(_sensitizes(spec, out, pin, s, "comb") for s in _states(others)) else "en"
            sides = [s for s in _states(others) if _sensitizes(spec, out, pin, s, kind) and _when(w, s)]
            if not sides:
                entries.append(Verdict(place, False, "no input state switches the output from this pin"))
                continue
            for i, j in POINTS:
                try:
                    rs = sim_of(out, pin, kind, sides, i, j)
                except KeyError:
                    entries.append(Verdict(place, False, "no timing group of this pin to simulate with"))
                    break
                floor = ENERGY_LOAD_FRAC * loads[j] * v ** 2
                for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                    vals = [r[edge][2] for r in rs if edge in r]
                    tabs = g.sub(name)
                    if not vals or not tabs:
                        if bool(vals) != bool(tabs):
                            entries.append(Verdict(f"{place}/{name}", False, "missing" if vals else "no such edge"))
                        continue
                    i1, i2, rows = view.table(tabs[0])
                    if (i1, i2) != (slews, loads):
                        entries.append(Verdict(f"{place}/{name}", False, "axes differ from the delay tables'"))
                        continue
                    entries.append(Entry(f"{place}/{name}[{i}][{j}]", "energy", rows[i][j], sum(vals) / len(vals), floor))


def _tag(path: Path) -> str:
    """A work folder name per file: files of one cell and corner are checked side by side."""
    return hashlib.sha256(str(Path(path).resolve()).encode()).hexdigest()[:8]


def check_file(path: Path, root: Path | None = None) -> Report:
    """Every entry of the one-cell Liberty file `path` against this module's simulation of the
    cell (see the module docstring). Raises FlowError when the file or the cell is unusable."""
    from flintmux.layout.library import CELLS
    t = time.monotonic()
    path = Path(path)
    view = LibView.read(path)
    spec = CELLS.get(view.cell.name)
    if spec is None:
        raise FlowError(f"{path}: cell {view.cell.name} is not a flintmux cell (flintmux/layout/library.py)")
    view = view.with_hints()
    b = Bench(spec, view.corner, view.point, Path(root or WORK).resolve(), _tag(path))
    rep = Report(str(path), spec.name, view.corner)
    b.cap_means = check_caps(b, view, rep.entries) if b.ins else {}
    if spec.sequential:
        check_sequential(b, view, rep.entries)
    else:
        check_arcs(b, view, rep.entries)
        check_leakage(b, view, rep.entries)
    rep.seconds, rep.transients = time.monotonic() - t, b.transients
    return rep


class ClkItem:
    """Clock to output of a clocked cell at one (clock slew, load): the data pins static (the
    "rise" pin at !a, the "fall" pin at a), the clock from its driver: a preamble rising edge,
    then the measured falling edge (output -> a) and rising edge (output -> !a). Per edge
    {("falling_edge"|"rising_edge", "rise"|"fall"): (delay, transition, energy)}. A clocked
    cell's static current (its leakage, ~nA) is below 1e-4 of an edge's energy over these
    windows: the energy is the supply charge less the load's on a rising output, window long
    enough that the last quarter adds nothing (as EdgeItem)."""

    def __init__(self, b: Bench, a: int, slew: float, load: float, hint: tuple[float, float]):
        self.b, self.a, self.slew, self.load, self.hint = b, a, slew, load, hint
        self.key = ("clk", a, slew, load)

    def build(self, longer):
        b, v, q = self.b, self.b.vdd, self.b.spec.sequential
        ck, ol = q["clock"], b.outs[0].lower()
        ramp = self.slew * 1e-9 / 0.6
        d_hint, t_hint = self.hint
        w = ramp + b.cal[(ck, self.slew)][2] + ((2.0 * d_hint + 4.0 * t_hint) * 1e-9 + 300e-12) * longer
        tmax = min(20e-12, max(0.5e-12, min(t_hint * 1e-9, self.slew * 1e-9) / 10))
        levels = {q["rise"]: 1 - self.a, q["fall"]: self.a}
        t0, t1, t2 = T_EDGE, T_EDGE + w, T_EDGE + 2 * w
        tstop = t2 + w
        self.w, self.edges = w, [(t1, tstop - w), (t2, tstop)]
        cmds = b._static({**levels, ck: 0}, self.load, {})
        cmds += b._drive(ck, self.slew, [(t0, v), (t1, 0.0), (t2, v)], 0.0)
        cmds.append(f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}")
        for k, (ta, tb), din, val in ((1, (t1, t2 - 1e-12), "FALL", self.a), (2, (t2, tstop - 1e-12), "RISE", 1 - self.a)):
            od = "RISE" if val else "FALL"
            lo, hi = (0.2 * v, 0.8 * v) if val else (0.8 * v, 0.2 * v)
            cmds += [f"meas tran @P_d{k} TRIG v(in_{ck.lower()}) VAL={0.5 * v:g} TD={ta - 1e-12:.6g} {din}=1 "
                     f"TARG v(n_{ol}) VAL={0.5 * v:g} TD={ta - 1e-12:.6g} {od}=1",
                     f"meas tran @P_t{k} TRIG v(n_{ol}) VAL={lo:g} TD={ta - 1e-12:.6g} {od}=1 "
                     f"TARG v(n_{ol}) VAL={hi:g} TD={ta - 1e-12:.6g} {od}=1",
                     f"meas tran @P_s{k} FIND v(n_{ol}) AT={tb:.6g}"]
            for tag, te in (("", tb), ("h", tb - 0.25 * w)):
                cmds += [f"meas tran @P_q{tag}{k} INTEG i(vdd) FROM={ta:.6g} TO={te:.6g}",
                         f"meas tran @P_qo{tag}{k} INTEG i(vm{ol}) FROM={ta:.6g} TO={te:.6g}"]
        return cmds

    def read(self, r):
        v, res = self.b.vdd, {}
        for k, tt, val in ((1, "falling_edge", self.a), (2, "rising_edge", 1 - self.a)):
            if any(f"{x}{k}" not in r for x in ("d", "t", "s", "q", "qo", "qh", "qoh")):
                return None
            if abs(r[f"s{k}"] - val * v) > SETTLED * v:
                return None
            e, e_h = ((-r[f"q{tag}{k}"] - (r[f"qo{tag}{k}"] if val else 0.0)) * v for tag in ("", "h"))
            if abs(e - e_h) > 0.005 * abs(e) + 0.1 * ENERGY_LOAD_FRAC * self.load * 1e-12 * v * v:
                return None
            res[(tt, "rise" if val else "fall")] = (r[f"d{k}"] * 1e9, r[f"t{k}"] * 1e9, e * 1e12)
        return res


def _ref_items(b: Bench, view: LibView, groups, slews, cslew: float, load: float) -> list:
    """The setup/hold trials' reference: clock to output with the data static (far from the
    clock edge), at the trials' clock slew and load; windows sized from the nearest delay axis
    point's values."""
    k = min(range(len(slews)), key=lambda n: abs(slews[n] - cslew))
    hint = max((_hint(view, g, k, 0) for g in groups), default=(0.3, 0.1))
    return [ClkItem(b, a, cslew, load, hint) for a in (0, 1)]


def _trial_hint(view: LibView, groups, slews, cslew_max: float) -> float:
    """Clock to output (ns) at the slowest constraint clock slew (the delay axis point at or
    above it): the trials' windows."""
    k = next((n for n, x in enumerate(slews) if x >= cslew_max), len(slews) - 1)
    return max((_hint(view, g, k, 0)[0] for g in groups), default=0.6)


def _constraint_tol(val: float) -> float:
    """The bracket half-width of a setup/hold entry (ns)."""
    return max(TOL["constraint"][0] * abs(val), TOL["constraint"][1])


def _captured(r: tuple, d_ref: float) -> bool:
    """A trial passes: the output took the value with a clock-to-output delay at most PUSHOUT
    above the reference, and stayed there."""
    return r[1] is not None and r[2] and r[1] <= (1 + PUSHOUT) * d_ref


def _reference(res: dict, kind: str, e: str, dd: str, cslew: float, load: float) -> float:
    """Clock to output (ns) of the latch of clock edge `e` when it captures the value a setup
    (new data) or hold (old data) trial of data edge `dd` expects, with the data static."""
    tt = "rising_edge" if e == "rise" else "falling_edge"
    new = 1 if dd == "rise" else 0
    cap = new if kind == "setup" else 1 - new
    vals = [r[(tt, "rise" if cap else "fall")][0] for a in (0, 1)
            for r in [res[("clk", a, cslew, load)]] if (tt, "rise" if cap else "fall") in r]
    return vals[0]


class SeqLeakItem:
    """Static power of a clocked cell at input state `vec` (pW): the clock makes one full cycle
    from its level (both latches load their data), then the supply current is read 10 us later
    (Gear: no ringing on the long steps). Not a DC operating point: a closed latch's can be its
    metastable one."""

    def __init__(self, b: Bench, vec: dict, load: float):
        self.b, self.vec, self.load = b, vec, load
        self.key = ("leak", tuple(sorted(vec.items())))

    def build(self, longer):
        b, v = self.b, self.b.vdd
        ck = b.spec.sequential["clock"]
        c0 = self.vec[ck] * v
        tstop = T_EDGE + 1e-9 + 40e-12 + 10e-6 * longer + 20e-9
        return b._static(self.vec, self.load) + [
            f"alter @vi{ck.lower()}[pulse] = [ {c0:g} {v - c0:g} {T_EDGE:.6g} 20p 20p 1n 1 ]",
            "option method=gear", f"tran 20n {tstop:.6g} 0 20n", "option method=trap",
            f"meas tran @P_i FIND i(vdd) AT={tstop - 20e-9:.6g}", f"let @P_p = -@P_i * {v:g} * 1e12", "print @P_p"]

    def read(self, r):
        return r.get("p")


class TrialItem:
    """One setup/hold trial: the data pin's `dd` edge placed `x` ns from the clock edge at the
    pins (setup: before it, hold: after it), through the drivers; the other data pin holds the
    opposite of the value to capture, so the output switches at the clock edge. Result: (pin
    offset measured, clock-to-output delay or None, settled at the captured value)."""

    def __init__(self, b: Bench, kind: str, edge: str, dd: str, dslew: float, cslew: float, x: float,
                 shift: float = 0.0, d_hint: float = 0.3):
        self.b, self.kind, self.edge, self.dd = b, kind, edge, dd
        self.dslew, self.cslew, self.x, self.shift, self.d_hint = dslew, cslew, x, shift, d_hint
        self.key = ("trial", kind, edge, dd, dslew, cslew, round(x, 6), round(shift, 6))

    def build(self, longer):
        b, v, q = self.b, self.b.vdd, self.b.spec.sequential
        ck, pin = q["clock"], q[self.edge]
        other = q.get("fall" if self.edge == "rise" else "rise")
        ol = b.outs[0].lower()
        rd, rc = self.dslew * 1e-9 / 0.6, self.cslew * 1e-9 / 0.6
        new = 1 if self.dd == "rise" else 0
        cap = new if self.kind == "setup" else 1 - new
        xs = self.x * 1e-9 + self.shift                     # offset asked of the gate edges
        c0 = v if self.edge == "rise" else 0.0              # clock level before the preamble edge
        tdc, tdd = b.cal[(ck, self.cslew)][2], b.cal[(pin, self.dslew)][2]
        before = xs if self.kind == "setup" else -xs        # data 50 % ahead of clock 50 %
        # preamble: the clock's first edge, then the latch loads the old data and the output
        # settles before the data edge
        phase = max(0.0, before) + rd + tdd + rc + 2 * self.d_hint * 1e-9 + 300e-12
        tc = T_EDGE + rc + phase                            # measured clock edge, gate start
        clk50 = tc + rc / 2 + tdc
        td = clk50 - before - rd / 2 - tdd                  # data gate start
        tstop = max(tc, td) + max(rc, rd) + tdc + tdd + (2 * self.d_hint * 1e-9 + 300e-12) * longer
        tmax = min(TRIAL_TMAX, max(0.5e-12, min(rd, rc) / 10))
        cmds = b._static({**({other: 1 - cap} if other else {}), ck: int(c0 > 0), pin: 1 - new}, b.loads0, {})
        cmds += b._drive(ck, self.cslew, [(T_EDGE, v - c0), (tc, c0)], c0)
        cmds += b._drive(pin, self.dslew, [(td, new * v)], (1 - new) * v)
        ced = "FALL" if c0 == 0 else "RISE"                 # the measured edge goes back to c0
        od, ddir = ("RISE" if cap else "FALL"), ("RISE" if new else "FALL")
        cmds += [f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
                 f"meas tran @P_d TRIG v(in_{ck.lower()}) VAL={0.5 * v:g} TD={tc - 1e-12:.6g} {ced}=1 "
                 f"TARG v(n_{ol}) VAL={0.5 * v:g} TD={tc - 1e-12:.6g} {od}=1",
                 f"meas tran @P_s FIND v(n_{ol}) AT={tstop - 1e-12:.6g}",
                 f"meas tran @P_tc WHEN v(in_{ck.lower()})={0.5 * v:g} TD={tc - 1e-12:.6g} {ced}=1",
                 f"meas tran @P_tp WHEN v(in_{pin.lower()})={0.5 * v:g} {ddir}=1"]
        self.cap = cap
        return cmds

    def read(self, r):
        if "tc" not in r or "tp" not in r:
            return None
        at = (r["tc"] - r["tp"]) if self.kind == "setup" else (r["tp"] - r["tc"])
        ok_end = "s" in r and abs(r["s"] - self.cap * self.b.vdd) <= SETTLED * self.b.vdd
        return (at * 1e9, r["d"] * 1e9 if "d" in r else None, ok_end)


def _trials(b: Bench, asks: list[tuple], d_hint: float) -> dict:
    """{ask: (offset at the pins, delay, settled)} for asks (kind, edge, dd, dslew, cslew, x): each
    trial re-placed until its offset at the pins is within PLACE of x (the drivers' delays into
    the real pin differ from their calibration into a capacitor: up to ~30 ps at the slowest
    slews, the same for every trial of one slew pair). The first trial of each slew pair runs
    alone; the others start from its error."""
    out, shift = {}, {}
    first = {}
    for a in asks:
        first.setdefault(a[:5], a)
    todo = list(first.values())
    rest = [a for a in asks if a not in first.values()]
    for rnd in range(6):
        items = {a: TrialItem(b, *a, shift=shift.get(a, 0.0), d_hint=d_hint) for a in todo}
        res = b.solve(list(items.values()), "trial")
        nxt = []
        for a in todo:
            r = res[items[a].key]
            out[a] = r
            err = r[0] - a[5]
            if os.environ.get("LIBCHECK_DEBUG"):
                print(f"[libcheck] trial {a}: placed at {r[0]:.5f} ns ({err * 1e3:+.2f} ps)", flush=True)
            if abs(err) > PLACE:
                shift[a] = shift.get(a, 0.0) - err * 1e-9
                nxt.append(a)
        if rnd == 0:              # the others of each slew pair: its first trial's correction
            for a in rest:
                f = first[a[:5]]
                shift[a] = shift.get(f, 0.0) - (out[f][0] - f[5]) * 1e-9 if abs(out[f][0] - f[5]) > PLACE \
                    else shift.get(f, 0.0)
            nxt += rest
        todo = nxt
        if not todo:
            break
    return out


PLACE = 0.001           # ns: a trial's data edge lands within 1 ps of its offset
# s, step limit of a setup/hold trial (its edges are breakpoints). Limits bisected to 0.5 ps
# with 20 and 10 ps (flintmux_sermux_1 slow: D0 setup rise [0][0], fall [2][2], D1 hold rise
# [2][2]) were 199.23 / 142.83 / -87.66 and 199.23 / 142.16 / -87.19 ps
TRIAL_TMAX = 20e-12


def check_sequential(b: Bench, view: LibView, entries: list) -> None:
    spec, v, q = b.spec, b.vdd, b.spec.sequential
    ck, out = q["clock"], b.outs[0]
    slews, loads = _axes(view)
    b.loads0 = loads[0]
    opin = view.cell.sub("pin", out)
    groups = [g for g in (opin[0].sub("timing") if opin else [])]
    # clock to output
    ttypes = [tt for tt, e in (("rising_edge", "rise"), ("falling_edge", "fall")) if q.get(e)]
    for tt in ttypes:
        if not [g for g in groups if g.attrs.get("timing_type") == tt]:
            entries.append(Verdict(f"pin({out})/timing[{ck},{tt}]", False, "missing"))
    items = {}
    for i, j in POINTS:
        hint = max((_hint(view, g, i, j) for g in groups), default=(0.3, 0.1))
        for a in (0, 1):
            it = ClkItem(b, a, slews[i], loads[j], hint)
            items[it.key] = it
    # setup/hold drivers: every data pin and the clock at the constraint axes
    cons = []
    for e in ("rise", "fall"):
        d = q.get(e)
        dp = view.cell.sub("pin", d) if d else []
        for kind in ("setup", "hold"):
            tt = f"{kind}_{'rising' if e == 'rise' else 'falling'}"
            g = [x for x in (dp[0].sub("timing") if dp else []) if x.attrs.get("timing_type") == tt
                 and x.attrs.get("related_pin") == ck] if d else []
            if d and not g:
                entries.append(Verdict(f"pin({d})/timing[{ck},{tt}]", False, "missing"))
                continue
            for dd in ("rise", "fall"):
                tab = g[0].sub(f"{dd}_constraint") if g else []
                if not tab:
                    entries.append(Verdict(f"pin({d})/timing[{ck},{tt}]/{dd}_constraint", False, "missing"))
                    continue
                cons.append((d, e, kind, tt, dd, view.table(tab[0])))
    need = {(ck, s) for s in {slews[i] for i, _ in POINTS}}
    for _, e, _, _, _, (i1, i2, _) in cons:
        for i, j in CPOINTS:
            need |= {(q[e], i1[i]), (ck, i2[j])}
            for it in _ref_items(b, view, groups, slews, i2[j], loads[0]):
                items.setdefault(it.key, it)
    calibrate(b, {k: b.cap_means[k[0]] for k in need})
    res = b.solve(list(items.values()), "clk")
    for tt in ttypes:
        g = [x for x in groups if x.attrs.get("timing_type") == tt]
        if not g:
            continue
        sense = g[0].attrs.get("timing_sense")
        entries.append(Verdict(f"pin({out})/timing[{ck},{tt}]/timing_sense", sense == "non_unate",
                               f"Liberty {sense}: the output takes either value at a clock edge (non_unate)"))
        for i, j in POINTS:
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                edge, k = ("rise" if "rise" in name else "fall"), (0 if name.startswith("cell") else 1)
                sim = [res[("clk", a, slews[i], loads[j])].get((tt, edge)) for a in (0, 1)]
                sim = [x[k] for x in sim if x]
                tab = g[0].sub(name)
                if not tab:
                    entries.append(Verdict(f"pin({out})/timing[{ck},{tt}]/{name}", False, "missing"))
                    continue
                _, _, rows = view.table(tab[0])
                entries.append(Entry(f"pin({out})/timing[{ck},{tt}]/{name}[{i}][{j}]", "timing", rows[i][j], max(sim)))
    pw = [x for x in (opin[0].sub("internal_power") if opin else []) if x.attrs.get("related_pin") == ck]
    if not pw:
        entries.append(Verdict(f"pin({out})/internal_power[{ck}]", False, "missing"))
    for i, j in POINTS:
        floor = ENERGY_LOAD_FRAC * loads[j] * v ** 2
        for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            sims = [res[("clk", a, slews[i], loads[j])].get((tt, edge)) for a in (0, 1) for tt in ttypes]
            sims = [x[2] for x in sims if x]
            tab = pw[0].sub(name) if pw else []
            if tab:
                _, _, rows = view.table(tab[0])
                entries.append(Entry(f"pin({out})/internal_power[{ck}]/{name}[{i}][{j}]", "energy", rows[i][j],
                                     sum(sims) / len(sims), floor))
    # setup / hold: bracket the table value by +- its tolerance
    d_hint = _trial_hint(view, groups, slews, max((c[5][1][-1] for c in cons), default=0.0))
    asks = []
    for d, e, kind, tt, dd, (i1, i2, rows) in cons:
        for i, j in CPOINTS:
            val = rows[i][j]
            tol = _constraint_tol(val)
            for x in (val + tol - PLACE, val - tol + PLACE):      # inset: placed within PLACE
                asks.append((kind, e, dd, i1[i], i2[j], round(x, 6)))
    got = _trials(b, sorted(set(asks)), d_hint)
    for d, e, kind, tt, dd, (i1, i2, rows) in cons:
        for i, j in CPOINTS:
            val = rows[i][j]
            tol = _constraint_tol(val)
            d_ref = _reference(res, kind, e, dd, i2[j], loads[0])
            place = f"pin({d})/timing[{ck},{tt}]/{dd}_constraint[{i}][{j}]"
            passes = functools.partial(_captured, d_ref=d_ref)
            hi = got[(kind, e, dd, i1[i], i2[j], round(val + tol - PLACE, 6))]
            lo = got[(kind, e, dd, i1[i], i2[j], round(val - tol + PLACE, 6))]
            if not (val - tol - 1e-6 <= lo[0] and hi[0] <= val + tol + 1e-6):
                entries.append(Verdict(place, False, f"trials not placed within +-{tol * 1e3:.0f} ps of {val:.4g} ns "
                                                     f"({lo[0]:.4g}, {hi[0]:.4g}); see {b.wd}"))
                continue
            ok = passes(hi) and not passes(lo)
            entries.append(Verdict(place, ok, f"Liberty {val:.4g} ns: at {hi[0]:.4g} ns "
                                   f"{'captured' if passes(hi) else 'LOST'}, at {lo[0]:.4g} ns "
                                   f"{'CAPTURED' if passes(lo) else 'lost'} (+-{tol * 1e3:.0f} ps, "
                                   f"clock to output within {PUSHOUT:.0%} of {d_ref:.4g} ns)"))
    check_leakage(b, view, entries, [SeqLeakItem(b, vec, loads[0]) for vec in _states(b.ins)])


def constraint_limit(path: Path, place: str, res: float = 0.0005, root: Path | None = None) -> float:
    """The true limit (ns, at the pins) behind the setup/hold entry `place` of file `path`
    (e.g. "pin(D0)/timing[CK,setup_rising]/rise_constraint[0][0]"): the smallest offset whose
    trial passes, bisected to `res` between the entry's value -+ 3 tolerances. For showing
    where the bracket gate bites (tests)."""
    from flintmux.layout.library import CELLS
    m = re.fullmatch(r"pin\((\w+)\)/timing\[(\w+),((setup|hold)_(rising|falling))\]/(rise|fall)_constraint"
                     r"\[(\d)\]\[(\d)\]", place)
    if not m:
        raise FlowError(f"not a setup/hold entry: {place}")
    d, ck, tt, kind, ef, dd, i, j = m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6), \
        int(m.group(7)), int(m.group(8))
    path = Path(path)
    view = LibView.read(path).with_hints()
    spec = CELLS[view.cell.name]
    b = Bench(spec, view.corner, view.point, Path(root or WORK).resolve(), _tag(path) + "L")
    b.cap_means = check_caps(b, view, [])
    slews, loads = _axes(view)
    b.loads0 = loads[0]
    e = "rise" if ef == "rising" else "fall"
    g = [x for x in view.cell.sub("pin", d)[0].sub("timing") if x.attrs.get("timing_type") == tt][0]
    i1, i2, rows = view.table(g.sub(f"{dd}_constraint")[0])
    calibrate(b, {(d, i1[i]): b.cap_means[d], (ck, i2[j]): b.cap_means[ck]})
    groups = view.cell.sub("pin", spec.outputs[0])[0].sub("timing")
    d_hint = _trial_hint(view, groups, slews, i2[-1])
    d_ref = _reference(b.solve(_ref_items(b, view, groups, slews, i2[j], loads[0]), "clk"), kind, e, dd, i2[j], loads[0])

    def passes(x):
        ask = (kind, e, dd, i1[i], i2[j], round(x, 6))
        return _captured(_trials(b, [ask], d_hint)[ask], d_ref)
    val = rows[i][j]
    tol = _constraint_tol(val)
    lo, hi = val - 3 * tol, val + 3 * tol
    if passes(lo) or not passes(hi):
        raise FlowError(f"{path} {place}: the limit is not within {val:.4g} +- {3 * tol:.4g} ns")
    while hi - lo > res:
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi


# ------------------------------------------------------------------ command ---
def committed_files() -> list[Path]:
    """Every committed one-cell Liberty file of the library (cells/<cell>/<cell>_<corner>*.lib)."""
    from flintmux.layout.library import CELLS
    from flintmux.layout.template import ROOT
    return sorted(p for n in CELLS for p in (ROOT / "cells" / n).glob(f"{n}_*.lib"))


def _one(path: str, root: str | None) -> tuple[str, Report | None, str]:
    try:
        return path, check_file(Path(path), Path(root) if root else None), ""
    except FlowError as exc:
        return path, None, str(exc)


def check_files(paths, jobs: int = 1, root: Path | None = None) -> list[tuple[str, Report | None, str]]:
    """(file, report or None, error) per file, `jobs` files at a time."""
    paths = [str(p) for p in paths]
    if jobs <= 1 or len(paths) == 1:
        return [_one(p, str(root) if root else None) for p in paths]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(_one, paths, [str(root) if root else None] * len(paths)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.libcheck", description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="*", type=Path, help="one-cell Liberty files")
    ap.add_argument("--committed", action="store_true", help="every committed cells/<cell>/<cell>_*.lib")
    ap.add_argument("--jobs", type=int, default=1, help="files checked in parallel (default 1)")
    ap.add_argument("--all", action="store_true", help="list every entry, not only the failing ones")
    ap.add_argument("--json", type=Path, help="also write every file's verdict and entries here")
    a = ap.parse_args(argv)
    files = list(a.files) + (committed_files() if a.committed else [])
    if not files:
        print("flintmux: error: no Liberty file given; name files or pass --committed", file=sys.stderr)
        return 2
    return report(check_files(files, a.jobs), a.json, a.all, "files")


def report(results: list[tuple[str, Report | None, str]], json_path: Path | None, every: bool, noun: str,
           word: str = "entries") -> int:
    """Print each checked file's verdict (`every`: each entry too) and the count, write them all
    to `json_path` if given (written whole, then renamed); exit status 1 if any failed. Shared
    with flintmux.verify.sheetcheck (`noun`, `word`: what its files and entries are)."""
    if json_path:
        json_path.parent.mkdir(parents=True, exist_ok=True)
        tmp = json_path.with_suffix(".tmp")
        tmp.write_text(json.dumps([dict(file=str(Path(p).resolve()), cell=rep.cell if rep else None, error=err,
                                        ok=bool(rep and rep.ok), seconds=rep.seconds if rep else 0.0,
                                        transients=rep.transients if rep else 0,
                                        entries=[dict(place=e.place, ok=e.ok, text=str(e)) for e in
                                                 (rep.entries if rep else [])]) for p, rep, err in results], indent=1))
        tmp.replace(json_path)
    bad = 0
    for path, rep, err in results:
        if rep is None:
            print(f"{path}: ERROR: {err}")
            bad += 1
            continue
        print(rep.summary().replace(" entries within", f" {word} within"))
        if every:
            for e in rep.entries:
                print(f"    {e}")
        bad += not rep.ok
    print(f"{len(results) - bad} of {len(results)} {noun} pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
