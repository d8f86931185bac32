"""Monte Carlo of delay arcs on Magic-extracted netlists with the kit's statistical models.

    python -m flintmux.char.mc [--samples N] [--seed S] [--corner typ|slow ...] [--jobs N] [--commit] [CELL ...]

The kit's mechanism (cornerMOSlv.lib and its xschem example
sg13g2_tests/mc_lv_nmos_cs_loop.sch): the statistical parameters are ``gauss``/``agauss``
expressions in the model files, drawn when ngspice builds the circuit; ``setseed`` fixes
the generator and every ``reset`` draws a new sample inside the same process. Sections:

* ``mos_tt_stat``: process (global) variation: every sg13g2_lv_{n,p}mos_* factor drawn
  once per sample (gauss, sg13g2_moslv_stat.lib), the same for every device;
* ``mos_<c>_mismatch``: local mismatch around corner <c>: each device instance gets its own
  delvto / factuo / w / l (agauss, Pelgrom-scaled by 1/sqrt(m*w*l),
  sg13g2_moslv_mod_mismatch.lib);
* process + mismatch together has no kit section: ``combined_section`` builds it from the
  kit's own text at run time: the ``mos_tt_stat`` section with its nominal-model include
  replaced by the ``mos_tt_mismatch`` section's includes (the kit files, by absolute path;
  nothing is copied into the repository).

The kit centres process variation on typical only ("use only typical mean file for Monte
Carlo simulations of process tolerance", cornerMOSlv.lib), so the corners are:
typ = process + mismatch around mos_tt at 1.20 V 25 C; slow = mismatch around mos_ss at
1.08 V 125 C (the slow corner is itself the process's slow end).

One ngspice process per cell and corner runs every sample (``reset`` between samples;
the characterization's pipe and transients, flintmux.char.core: the deck, Characterizer.
edge_pair for combinational arcs, SeqCharacterizer.clk_q for the serialisers). Per sample,
every arc of the cell is measured on the same draw, so the D0/D1 difference of a
serialiser is a per-sample difference. Arcs: each input's first combinational arc
(core.plan_arcs, the other inputs at their first sensitising state: a mux's A0 -> X with
S=0, A1=0; A1 -> X with A0=0, S=1), rise and fall; serialisers: CK -> Y launching the D0
slot (rising CK) and the D1 slot (falling CK), rise and fall, and D0 - D1 per sample.

Point: 50 ps input slew (20-80 %, the datasheet's), load 10 fF x drive (core.drive_factor).
The switching input is driven as in the Liberty: the kit buf_1 output stage, calibrated on the
nominal section into the pin (core.Characterizer.calibrate); the draws vary its devices too.
The same transient runs once on the nominal section first (the nominal delay, beside the
mean). Output: reports/mc.toml (data, read by the datasheets) and reports/mc.md (table)
with --commit, else build/mc/; per-sample figures in build/mc/<cell>/<corner>/samples.csv.
"""
from __future__ import annotations

import argparse
import hashlib
import math
import re
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from flintmux.conditions import CORNERS, SHORT
from flintmux.errors import FlowError

SLEW_NS = 0.05            # the datasheet's point: 50 ps input slew (20-80 %) ...
LOAD_X1_PF = 0.010        # ... and 10 fF per unit of drive
SAMPLES = 300             # the bench's default sample count per cell and corner
SEED = 16                 # the bench's default seed (ngspice setseed)
MODES = ("process+mismatch", "mismatch", "process", "nominal")
# which variation each corner runs (see the module docstring)
CORNER_MODE = {"typ": "process+mismatch", "slow": "mismatch"}
# the check's stability test (tests/test_mc.py): sigmas of two seeds within this factor of
# each other. At 20 samples the standard error of ln(sigma) is 1/sqrt(2*19) = 0.16, of the
# difference of two such 0.23: a factor 2 (ln 2 = 0.69) is 3 standard errors.
STABLE_FACTOR = 2.0


def mc_root() -> Path:
    from flintmux.layout.build import BUILD
    return BUILD / "mc"


# ------------------------------------------------------------- kit sections ---
def _kit_lib() -> Path:
    from flintmux.char.core import kit_ngspice
    return kit_ngspice() / "models" / "cornerMOSlv.lib"


def kit_section(name: str) -> list[str]:
    """The lines of section `name` of the kit's cornerMOSlv.lib (between .LIB and .ENDL)."""
    path = _kit_lib()
    out, inside = [], False
    for ln in path.read_text().splitlines():
        st = ln.strip()
        if re.match(rf"^\.lib\s+{re.escape(name)}\s*$", st, re.I):
            inside = True
            continue
        if inside and re.match(r"^\.endl\b", st, re.I):
            return out
        if inside and st and not st.startswith("*"):
            out.append(st)
    raise FlowError(f"{path}: no section '{name}' (the kit's statistical sections moved?); "
                    "check PDK_ROOT and the kit version")


def _includes(lines: list[str]) -> list[str]:
    return [ln.split(None, 1)[1].strip().strip("'\"") for ln in lines if ln.lower().startswith(".include")]


def combined_section(base: str = "mos_tt") -> list[str]:
    """Process + mismatch around `base`: the ``<base>_stat`` section's parameters and its
    statistical include, with the nominal model include (the one the ``<base>`` section
    has) replaced by the ``<base>_mismatch`` section's includes. Kit files by absolute path."""
    models = _kit_lib().parent
    stat, nominal, mism = (kit_section(f"{base}_stat"), kit_section(base), kit_section(f"{base}_mismatch"))
    keep = [f for f in _includes(stat) if f not in _includes(nominal)]
    if not keep or not _includes(mism):
        raise FlowError(f"{_kit_lib()}: sections {base}_stat / {base}_mismatch do not have the expected "
                        "includes (statistical file, mismatch model); the bench needs updating for this kit")
    lines = [ln for ln in stat if not ln.lower().startswith(".include")]
    return lines + [f".include '{models / f}'" for f in keep + _includes(mism)]


def model_lines(mode: str, corner: str) -> list[str]:
    """The deck's model lines for `mode` at `corner` (a full corner name)."""
    base = CORNERS[corner]["lib"]
    lib = _kit_lib()
    if mode == "nominal":
        return [f".lib '{lib}' {base}"]
    if mode == "mismatch":
        return [f".lib '{lib}' {base}_mismatch"]
    if base != "mos_tt":
        raise FlowError(f"mode {mode!r} needs process variation, which the kit gives only around "
                        f"mos_tt (not {base} at {corner}); use mode 'mismatch' there")
    if mode == "process":
        return [f".lib '{lib}' {base}_stat"]
    if mode == "process+mismatch":
        return combined_section(base)
    raise FlowError(f"unknown Monte Carlo mode {mode!r}; one of {', '.join(MODES)}")


def netlist_digest(dut: Path) -> str:
    """The first 16 hex digits of the SHA-256 of a simulated netlist (the Characterizer's
    canonical dut.spice: the same bytes for the same layout, flintmux.verify.kit.canonical_netlist), kept
    with each run so a check can tell a run of an older layout."""
    return hashlib.sha256(dut.read_bytes()).hexdigest()[:16]


def current_digest(spec, root: Path) -> str:
    """The digest of `spec`'s netlist as its generator draws it now (extracted under `root`)."""
    from flintmux.char.core import prepare
    from flintmux.verify.kit import canonical_netlist
    from flintmux.verify.funcsim import rewrite_spice
    text, _ = rewrite_spice(prepare(spec, root.resolve()).read_text())
    return hashlib.sha256(canonical_netlist(text).encode()).hexdigest()[:16]


def stale_runs(runs: list[dict], digest) -> list[str]:
    """One line per committed run whose cell's netlist today (`digest(cell name)`) is not the
    one the run simulated."""
    out = []
    for r in runs:
        now = digest(r["cell"])
        if r.get("netlist") != now:
            out.append(f"{r['cell']} {r['corner']}: Monte Carlo ran on netlist {r.get('netlist')}, the layout "
                       f"extracts to {now} now; rerun `make mc MC_CELLS={r['cell']}` and regenerate its datasheet")
    return out


# ------------------------------------------------------------- statistics ----
@dataclass
class Stat:
    n: int
    mean: float
    sigma: float          # sample standard deviation (n - 1)
    lo: float
    hi: float

    @classmethod
    def of(cls, xs: list[float]) -> "Stat":
        if len(xs) < 2:
            raise FlowError(f"Monte Carlo statistics need at least 2 samples, got {len(xs)}")
        return cls(len(xs), statistics.fmean(xs), statistics.stdev(xs), min(xs), max(xs))


def stable(sig_a: float, sig_b: float, factor: float = STABLE_FACTOR) -> str | None:
    """None when two seeds' sigmas are both non-zero and within `factor` of each other,
    else the reason (one line)."""
    if sig_a <= 0 or sig_b <= 0:
        return f"sigma is zero ({sig_a:.4g} s, {sig_b:.4g} s): nothing varies (a nominal model section?)"
    r = max(sig_a, sig_b) / min(sig_a, sig_b)
    if r > factor:
        return f"sigmas of the two seeds differ by x{r:.2f} (> x{factor:g}): {sig_a:.4g} s vs {sig_b:.4g} s"
    return None


# ------------------------------------------------------------- the run -------
def _arcs(spec, load: float):
    """measure(ch, ng, est) -> {(arc label, output edge): delay s, "_t": [transitions s]}: every
    arc of `spec` on the current draw, at SLEW_NS and `load` (pF)."""
    from flintmux.char.core import SeqCharacterizer, plan_arcs
    slew = SLEW_NS
    if spec.sequential:
        q = spec.sequential
        o, ck = spec.outputs[0], q["clock"]

        def seq(ch, ng, est):
            sc = SeqCharacterizer(ch)
            res = {}
            for a in (0, 1):
                r = sc.clk_q(ng, a, slew, load, est, energy=False)
                # k=1: falling clock edge, output -> a (the "fall" pin's slot);
                # k=2: rising clock edge, output -> !a (the "rise" pin's slot)
                for k, pin, val in ((1, q["fall"], a), (2, q["rise"], 1 - a)):
                    res[(f"{ck} -> {o} ({pin} slot)", "rise" if val else "fall")] = r[f"d{k}"]
                    res.setdefault("_t", []).append(r[f"t{k}"])
            return res
        return seq
    seen, arcs = set(), []
    for a in plan_arcs(spec):
        if a.kind != "combinational" or (a.pin, a.out) in seen:
            continue
        seen.add((a.pin, a.out))
        arcs.append(a)

    def comb(ch, ng, est):
        res = {}
        for a in arcs:
            r = ch.edge_pair(ng, a, slew, load, est, energy=False)
            first = a.hi if a.start == 0 else a.lo        # output after the first edge
            e1 = "rise" if first == "1" else "fall"
            e2 = "fall" if e1 == "rise" else "rise"
            label = f"{a.pin} -> {a.out}"
            res[(label, e1)], res[(label, e2)] = r["d1"], r["d2"]
            res.setdefault("_t", []).extend([r["t1"], r["t2"]])
        return res
    return comb


def _estimate(nom: dict) -> dict:
    """Window and step for the draws from the nominal point (as core.Characterizer._estimate,
    with room for the spread): every draw runs with the same step limit."""
    d = max(v for k, v in nom.items() if k != "_t")
    return {"settle": 1.5 * (d + 3.0 * max(nom["_t"])) + 100e-12, "tedge": max(5e-12, min(nom["_t"]))}


def run_cell(spec, corner: str, mode: str, samples: int, seed: int, root: Path | None = None,
             netlist: Path | None = None) -> dict:
    """Monte Carlo of every arc of `spec` at `corner` (full name) under `mode`: one ngspice
    process for the draws, one for the nominal point. Returns the figures (seconds)."""
    from flintmux.char.core import Characterizer, Ngspice, SeqCharacterizer, drive_factor, prepare
    if samples < 2:
        raise ValueError(f"samples must be >= 2 (got {samples})")
    root = (root or mc_root()).resolve()      # Magic needs absolute paths
    t0 = time.monotonic()
    netlist = netlist or prepare(spec, root)
    load = round(LOAD_X1_PF * drive_factor(spec), 6)
    measure = _arcs(spec, load)
    work = root / spec.name / f"{corner}-{mode.replace('+', '_')}"

    def open_(models, sub):
        ch = Characterizer(spec, netlist, corner, work / sub, models=models)
        return ch, Ngspice(ch.deck, ch.workdir, ch.workdir / "ngspice.log")

    # nominal point (and the window estimate for the draws)
    ch, ng = open_(model_lines("nominal", corner), "nominal")
    try:
        # the input as in the Liberty (issue 15): the kit buf_1 output stage as an active driver,
        # calibrated on the nominal models into the pin's capacitance for SLEW_NS; the draws
        # keep these multipliers, so the driver's devices vary with the draw as a real gate's do
        caps = (SeqCharacterizer(ch) if spec.sequential else ch).pin_caps(ng)
        ch.calibrate(caps, [SLEW_NS])
        cal = dict(ch.cal)
        # twice: the first sizes the window and step limit that the second and every draw use
        est = _estimate(measure(ch, ng, {}))
        nom = measure(ch, ng, est)
    finally:
        ng.close()
    ch, ng = open_(model_lines(mode, corner), "draws")
    ch.cal.update(cal)
    rows = []
    try:
        ng.cmd(f"setseed {int(seed)}", "reset")        # the first draw: after the seed
        for i in range(samples):
            r = measure(ch, ng, est)
            r.pop("_t", None)
            rows.append(r)
            ng.cmd("reset")                             # a new draw for the next sample
    finally:
        ng.close()
    nom.pop("_t", None)
    keys = list(nom)
    series = {k: [r[k] for r in rows] for k in keys}
    # serialisers: the D0/D1 slot difference per sample, per output edge
    if spec.sequential:
        q, o, ck = spec.sequential, spec.outputs[0], spec.sequential["clock"]
        for e in ("rise", "fall"):
            a, b = (f"{ck} -> {o} ({q['rise']} slot)", e), (f"{ck} -> {o} ({q['fall']} slot)", e)
            k = (f"{q['rise']} - {q['fall']} slot mismatch", e)
            series[k] = [x - y for x, y in zip(series[a], series[b])]
            nom[k] = nom[a] - nom[b]
            keys.append(k)
    _write_samples(work / "samples.csv", keys, series)
    return dict(cell=spec.name, corner=corner, mode=mode, samples=samples, seed=seed,
                slew_ns=SLEW_NS, load_pf=load, seconds=time.monotonic() - t0,
                netlist=netlist_digest(ch.workdir / "dut.spice"),
                arcs=[dict(arc=k[0], edge=k[1], nominal=nom[k], **vars(Stat.of(series[k]))) for k in keys])


def _write_samples(path: Path, keys, series):
    path.parent.mkdir(parents=True, exist_ok=True)
    head = ",".join(f"{a} {e}".replace(",", ";") for a, e in keys)
    n = len(series[keys[0]])
    body = [",".join(f"{series[k][i]:.6e}" for k in keys) for i in range(n)]
    path.write_text(head + "\n" + "\n".join(body) + "\n")


# ------------------------------------------------------------- reports -------
REPORT_TOML = "reports/mc.toml"
REPORT_MD = "reports/mc.md"
_ROW_KEYS = ("cell", "corner", "mode", "arc", "edge", "samples", "seed", "slew_ns", "load_pf",
             "nominal_ps", "mean_ps", "sigma_ps", "min_ps", "max_ps")


def rows_of(result: dict) -> list[dict]:
    """The flat rows (ps) of one run_cell result, as reports/mc.toml holds them."""
    out = []
    for a in result["arcs"]:
        out.append(dict(cell=result["cell"], corner=result["corner"], mode=result["mode"], arc=a["arc"],
                        edge=a["edge"], samples=a["n"], seed=result["seed"], slew_ns=result["slew_ns"],
                        load_pf=result["load_pf"], nominal_ps=round(a["nominal"] * 1e12, 3),
                        mean_ps=round(a["mean"] * 1e12, 3), sigma_ps=round(a["sigma"] * 1e12, 3),
                        min_ps=round(a["lo"] * 1e12, 3), max_ps=round(a["hi"] * 1e12, 3)))
    return out


def _toml_value(v) -> str:
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, float):
        return repr(v)
    return str(v)


def write_toml(path: Path, rows: list[dict], runs: list[dict]) -> None:
    lines = ["# Monte Carlo of delay arcs (issue 16, phase 2): written by `python -m flintmux.char.mc --commit`;",
             "# read by flintmux/views/datasheet.py. Times in ps; sigma is the sample standard deviation.",
             "# reports/mc.md explains the modes, the point and the commands. A run's `netlist` is the digest",
             "# of the extracted netlist it simulated (mc.netlist_digest); tests/test_mc.py fails on a run",
             "# whose cell's layout has changed since: rerun `make mc MC_CELLS=<cell>`.", ""]
    for r in sorted(runs, key=lambda r: (r["cell"], r["corner"])):
        lines += ["[[run]]"] + [f"{k} = {_toml_value(r[k])}" for k in ("cell", "corner", "mode", "samples",
                                                                      "seed", "seconds", "netlist")] + [""]
    for r in rows:
        lines += ["[[arc]]"] + [f"{k} = {_toml_value(r[k])}" for k in _ROW_KEYS] + [""]
    _atomic(path, "\n".join(lines))


def read_toml(path: Path) -> tuple[list[dict], list[dict]]:
    import tomllib
    if not path.is_file():
        return [], []
    d = tomllib.loads(path.read_text())
    return d.get("arc", []), d.get("run", [])


def _atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def _order(rows: list[dict]) -> list[dict]:
    from flintmux.layout.library import CELLS
    idx = {n: i for i, n in enumerate(CELLS)}
    cidx = {n: i for i, n in enumerate(CORNERS)}
    return sorted(rows, key=lambda r: (cidx.get(r["corner"], 9), idx.get(r["cell"], 999), r["cell"]))


def write_md(path: Path, rows: list[dict], runs: list[dict]) -> None:
    """reports/mc.md: how, then one table per corner."""
    seeds = sorted({r["seed"] for r in runs})
    lines = ["# Monte Carlo of delay arcs (issue 16, phase 2)", "",
             "Written by `python -m flintmux.char.mc --commit` (`make mc`) from the Magic-extracted netlists "
             "(flintmux.char.core.prepare), with the kit's statistical model sections "
             "(`cornerMOSlv.lib`; flintmux/char/mc.py explains the mechanism).", "",
             "- **typ** (1.20 V, 25 C): process and mismatch together: `mos_tt_stat` (global process "
             "parameters drawn per sample) with the mismatch model of `mos_tt_mismatch` (each transistor its "
             "own Vt / mobility / W / L draw, Pelgrom-scaled). The kit has no such section; the bench "
             "composes it from the kit's two sections at run time.",
             "- **slow** (1.08 V, 125 C): mismatch around the slow corner (`mos_ss_mismatch`); the kit "
             "centres process variation on typical only, and the slow corner is itself the process's "
             "slow end.",
             f"- Point: {SLEW_NS * 1000:.0f} ps input slew (20-80 %, the datasheet's), load "
             f"{LOAD_X1_PF * 1000:.0f} fF x drive on the output; delay 50 % to 50 %. Every arc of a cell "
             "is measured on the same draw; `D0 - D1 slot mismatch` is the per-sample difference of the "
             "serialiser's CK -> Y delay launching D0 (rising CK) and D1 (falling CK), per output edge.",
             "- nominal = the same transient on the nominal section (`mos_tt` / `mos_ss`); sigma = sample "
             "standard deviation; 3-sigma = 3 x sigma; the sample count and seed (ngspice `setseed`, one "
             "draw per `reset`) are per row.",
             "- Kit defect found, left as shipped: in `sg13g2_moslv_stat.lib` the line of "
             "`mc_sg13g2_lv_pmos_muew` lacks a comma (`gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)`); "
             "ngspice then draws nothing for it (checked: such a parameter stays at its mean over draws), "
             "so the PMOS mobility factor muew (one-sigma 0.0235 of 1.052, ~2.2 %) does not vary. The "
             "typ sigmas here lack that term. What it is worth: `python -m bench.mc_kit_comma --samples 300 "
             "CELL` reruns a cell with a copy of the file with the comma added (build/ only): 300 draws, "
             "seed 16, flintmux_dly2_1 A -> X sigma rise / fall 14.46 / 19.67 ps as shipped, 14.55 / 19.17 "
             "with the comma; flintmux_mux2tg_1 6.46-9.22 against 6.61-9.75 ps over its six arc edges: within "
             "the sampling noise of 300 draws (sigma's standard error ~4 %), so the missing term is small.", "",
             f"Seeds: {', '.join(str(s) for s in seeds)}. Runs (one ngspice process per cell and corner, "
             "on one core):", "",
             "| cell | corner | mode | samples | seed | seconds |", "|---|---|---|---|---|---|"]
    for r in _order(runs):
        lines.append(f"| {r['cell']} | {SHORT_OF.get(r['corner'], r['corner'])} | {r['mode']} | {r['samples']} | "
                     f"{r['seed']} | {r['seconds']:.0f} |")
    lines.append("")
    for corner in CORNERS:
        sel = [r for r in _order(rows) if r["corner"] == corner]
        if not sel:
            continue
        lines += [f"## {SHORT_OF[corner]} ({corner}, {sel[0]['mode']})", "",
                  "| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | "
                  "min ps | max ps | N |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in sel:
            rel = f"{100 * r['sigma_ps'] / abs(r['mean_ps']):.1f} %" if "mismatch" not in r["arc"] else "-"
            lines.append(f"| {r['cell']} | {r['arc']} | {r['edge']} | {r['load_pf'] * 1000:.0f} | "
                         f"{r['nominal_ps']:.1f} | {r['mean_ps']:.1f} | {r['sigma_ps']:.2f} | "
                         f"{3 * r['sigma_ps']:.1f} | {rel} | {r['min_ps']:.1f} | {r['max_ps']:.1f} | "
                         f"{r['samples']} |")
        lines.append("")
    _atomic(path, "\n".join(lines))


SHORT_OF = {v: k for k, v in SHORT.items()}


def merge(old_rows, old_runs, new_rows, new_runs):
    """Replace the (cell, corner) entries that were run again; keep the rest."""
    done = {(r["cell"], r["corner"]) for r in new_runs}
    rows = [r for r in old_rows if (r["cell"], r["corner"]) not in done] + new_rows
    runs = [r for r in old_runs if (r["cell"], r["corner"]) not in done] + new_runs
    return rows, runs


# ------------------------------------------------------------- command -------
def _job(name: str, corner: str, mode: str, samples: int, seed: int, netlist: str) -> dict:
    from flintmux.layout.library import get
    return run_cell(get(name), corner, mode, samples, seed, netlist=Path(netlist))


def main(argv=None) -> int:
    from flintmux.layout.library import select
    from flintmux.layout.template import ROOT
    ap = argparse.ArgumentParser(prog="python -m flintmux.char.mc", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names from the cell list (default: every row cell)")
    ap.add_argument("--corner", action="append", choices=sorted(CORNER_MODE),
                    help="typ (process + mismatch) and/or slow (mismatch); default both")
    ap.add_argument("--samples", type=int, default=SAMPLES, help=f"draws per cell and corner (default {SAMPLES})")
    ap.add_argument("--slow-samples", type=int, default=None, help="draws at slow (default: --samples)")
    ap.add_argument("--seed", type=int, default=SEED, help=f"ngspice setseed (default {SEED})")
    ap.add_argument("--commit", action="store_true",
                    help=f"merge into the committed {REPORT_TOML} and {REPORT_MD} (default: build/mc/)")
    ap.add_argument("--jobs", type=int, default=1,
                    help="cell x corner jobs in parallel, one ngspice each (default 1)")
    a = ap.parse_args(argv)
    try:
        if a.samples < 2 or (a.slow_samples is not None and a.slow_samples < 2):
            raise ValueError("--samples / --slow-samples must be at least 2")
        if a.jobs < 1:
            raise ValueError("--jobs must be at least 1")
        specs = [s for s in select(a.cells) if s.kind == "row"]
        if not specs:
            raise FlowError("no row cell selected (the Monte Carlo runs on row cells' timing arcs)")
        corners = a.corner or ["typ", "slow"]
        out = ROOT if a.commit else mc_root()
        toml, md = out / REPORT_TOML if a.commit else out / "mc.toml", out / REPORT_MD if a.commit else out / "mc.md"
        rows, runs = read_toml(toml)
        t_all = time.monotonic()
        from flintmux.char.core import _die_with_parent, prepare
        # extracted once per cell here: the typ and slow jobs of a cell share the netlist
        nets = {s.name: str(prepare(s, mc_root().resolve())) for s in specs}
        # the longest jobs first (a serialiser's draw is two transients of a 59-device netlist)
        todo = [(s.name, c, a.slow_samples if (c == "slow" and a.slow_samples) else a.samples)
                for s in sorted(specs, key=lambda s: not s.sequential) for c in corners]
        with ProcessPoolExecutor(max_workers=max(1, min(a.jobs, len(todo))), initializer=_die_with_parent) as ex:
            futs = {ex.submit(_job, name, SHORT[c], CORNER_MODE[c], n, a.seed, nets[name]): (name, c, n)
                    for name, c, n in todo}
            for f in as_completed(futs):
                name, c, n = futs[f]
                r = f.result()
                run = dict(cell=name, corner=SHORT[c], mode=CORNER_MODE[c], samples=n, seed=a.seed,
                           seconds=round(r["seconds"], 1), netlist=r["netlist"])
                rows, runs = merge(rows, runs, rows_of(r), [run])
                write_toml(toml, _order(rows), runs)           # after every job: a stop loses only the running ones
                write_md(md, rows, runs)
                worst = max(r["arcs"], key=lambda x: x["sigma"])
                print(f"[mc]  {name:24s} {c:4s} {n:4d} draws  max sigma {worst['sigma'] * 1e12:6.2f} ps "
                      f"({worst['arc']} {worst['edge']})  ({r['seconds']:.0f}s)", flush=True)
        print(f"[mc]  {toml}  {md}  ({time.monotonic() - t_all:.0f}s)")
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
