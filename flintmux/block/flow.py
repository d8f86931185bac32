"""flintmux_tx4: the demonstrator's 4:1 mux path as an OpenROAD block (issue 7).

    python -m flintmux.block [--stage STAGE ...] [--period NS]

Stages, in order (each needs the ones before it):

  netlist  the block Verilog, written from library.CELLS into build/block/tx4/gen/
           (a new cell joins by itself), and every cell's GDS into build/gds/
  flow     ORFS (ihp-sg13g2) from that netlist to the routed, merged 6_final.gds;
           our cells come in through lib/flintmux.mk, the include users take
  drc      the kit's run_drc.py --no_density on 6_final.gds; violations counted
           from the .lyrdb reports
  lvs      the kit's run_lvs.py --run_mode=deep against write_cdl -include_fillers
           of the final database (masters: lib/flintmux.mk's CDL_FILE, kit CDL + our hand CDLs)
  sta      OpenSTA at typ and slow with our Liberty and the routed parasitics;
           a period sweep gives the highest serial bit rate with no violation
  sim      Icarus gate-level simulation of the routed netlist (SDF from OpenSTA,
           typ) with our and the kit's Verilog models: a random word stream must
           come out 4:1 serialised, and the exercise chain must follow the cells'
           functions from library.CELLS

Block (hand-instantiated, no synthesis):

  clk: the half-rate serial clock (bit rate = 2 / period). Matched clock path:
  clk -> tbuf -> fixed delay chain (CLOCK_MATCH_FIXED) -> divider (kit dfrbp, Q_N -> D)
         -> tbuf driver -> ck4 -> first stage CK -> Y
  clk -> tbuf -> tunable delay (biased by its bias cell, control = port vctrl) -> tbuf driver
         -> FINAL_EXTRA_STAGES tbuf (drive FINAL_EXTRA_DRIVE) -> replica
         first-stage sermux (D0=1, D1=0: Y follows CK) -> final sermux CK
  so the final stage's data and clock differ only by the divider's clk->Q and the
  extra buffer. The final clock edge sits just before its D0 changes (the D1 setup,
  half a period, sets the rate); the buffer is chosen from the STA (reports/block_tx4.md)
  so that the hold margin, which no slower clock can restore, stays ~0.1 ns at typ and slow.
  d[0..3] -> 4 kit dfrbpq word registers: those that feed a sermux D1 on ck4,
             those that feed D0 on ck4n (half a word period before each capture)
  two first-stage sermux (ck4) -> final sermux (clk) -> ser
  Bit order on ser: d[0], d[1], d[2], d[3] (d[0] first in time).

  The exercise chain: every cell of library.CELLS once, in library order with the
  clocked cells last: x_in -> cell -> cell -> ... -> x_out. A cell's first input
  takes the chain, a clocked cell takes it on both data inputs (CK = ck4),
  a tri-state enable is tied to its enabling level with a kit tie cell, and every
  other input pin P goes to a port x_P shared by all cells with that pin.
"""
from __future__ import annotations

import argparse
import itertools
import math
import os
import random
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from flintmux import usable_cpus
from flintmux.errors import FlowError
from flintmux.logic import Expr
from flintmux.layout.library import CELLS, CellSpec
from flintmux.layout.template import ROOT

TOP = "flintmux_tx4"
BLOCK_DIR = ROOT / "blocks" / "tx4"
CONFIG = BLOCK_DIR / "config.mk"
OUT = ROOT / "build" / "block" / "tx4"
GEN = OUT / "gen"
WORK = OUT / "orfs"
PLATFORM = "ihp-sg13g2"
RESULTS = WORK / "results" / PLATFORM / "tx4" / "base"
LOGS = WORK / "logs" / PLATFORM / "tx4" / "base"
REPORTS = WORK / "reports" / PLATFORM / "tx4" / "base"

CORNER_TYP = "typ_1p20V_25C"
CORNER_SLOW = "slow_1p08V_125C"
CORNER_FAST = "fast_1p32V_m40C"
KIT_LIB = {CORNER_TYP: "sg13g2_stdcell_typ_1p20V_25C.lib",
           CORNER_SLOW: "sg13g2_stdcell_slow_1p08V_125C.lib",
           CORNER_FAST: "sg13g2_stdcell_fast_1p32V_m40C.lib"}

KIT_FLOP = "sg13g2_dfrbp_1"        # D CLK RESET_B -> Q Q_N   (the divider)
KIT_FLOP_Q = "sg13g2_dfrbpq_1"     # D CLK RESET_B -> Q       (the word registers)
KIT_BUF = "sg13g2_buf_4"           # A -> X
KIT_TIELO, KIT_TIEHI = ("sg13g2_tielo", "L_LO"), ("sg13g2_tiehi", "L_HI")
FLOW_PERIOD = float(re.search(r"^set clk_period ([\d.]+)\s*$",
                              (BLOCK_DIR / "constraint.sdc").read_text(), re.M).group(1))   # ns, clk
SIM_PERIOD = FLOW_PERIOD           # the gate-level bench runs at the flow's clock
CLOCK_STAGES = 1                   # buffers at the head of each matched clock branch
CHAIN_SETTLE_NS = 6.0             # ns the bench adds per chain vector: the static chain settles
FINAL_EXTRA_STAGES = 1             # extra buffers delaying the final serialiser's clock
FINAL_EXTRA_DRIVE = 16             # their drive (our tbuf nearest it), chosen from the STA (reports/block_tx4.md)
# The matched delay of the clock path (issue 20): the divider branch carries this fixed chain,
# the final branch the tunable delay (the row cell biased by another cell, flintmux_dlyt_1),
# trimmed by its bias cell's control (port vctrl). reports/tunable.md: the tunable's range
# holds dly4's delay at typ, slow and fast; at the nominal control (0.70 VDD, the Liberty's
# point) the two are within 5 ps at typ. reports/tx4_transmitter.md gives the control that
# centres the final stage's sampling at each corner.
CLOCK_MATCH_FIXED = "flintmux_dly4_1"
# The tunable's control point per corner for STA: the trim the chip applies there, from the points
# its Liberty exists at (min 0.40, mid 0.70, max 1.00 VDD). At slow the tunable at mid is ~210 ps
# slower than dly4 (reports/tunable.md: 1428 vs 1212 ps), which moves the final clock late by that
# much and breaks the final stage's hold (-0.135 ns); at max (989 ps) it is early instead, which
# costs setup only (a longer period restores it). bench/tx_clock.py gives the control that centres
# the sampling exactly at each corner (between these points), reports/tx4_transmitter.md.
CLOCK_TRIM = {CORNER_TYP: "mid", CORNER_SLOW: "max", CORNER_FAST: "mid"}


# ------------------------------------------------------------ environment ----
def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(fh) / "Makefile").is_file():
        raise FlowError(f"OpenROAD-flow-scripts not found at FLOW_HOME={fh}; set FLOW_HOME to ORFS's flow/ folder")
    return Path(fh)


def platform_dir() -> Path:
    return flow_home() / "platforms" / PLATFORM


def need(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise FlowError(f"'{tool}' is not on PATH; the block flow needs it (see README, make setup)")
    return p


def cell_views(spec: CellSpec) -> dict[str, Path]:
    f = spec.folder
    return {"lef": f / f"{spec.name}.lef", "cdl": spec.cdl, "verilog": spec.verilog,
            **{c: f / f"{spec.name}_{c}.lib" for c in (CORNER_TYP, CORNER_SLOW, CORNER_FAST)}}


REQUIRED = ("lef", "cdl", "verilog", CORNER_TYP, CORNER_SLOW)


def missing_views(cells=None) -> list[str]:
    cells = list(CELLS.values()) if cells is None else cells
    out = []
    for s in cells:
        if s.kind != "row":
            continue
        v = cell_views(s)
        out += [f"{s.name}: {k} ({v[k].relative_to(ROOT)})" for k in REQUIRED if not v[k].is_file()]
    return out


def check_views() -> None:
    miss = missing_views()
    if miss:
        raise FlowError("block tx4 needs every row cell's LEF, CDL, Verilog and typ+slow Liberty; missing: "
                        + "; ".join(miss) + " (run `python -m flintmux.views.lef` / `python -m flintmux.char`)")


# -------------------------------------------------------------- the design ----
def drive(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def row_cells() -> list[CellSpec]:
    return [s for s in CELLS.values() if s.kind == "row"]


def serialisers() -> list[CellSpec]:
    """Half-rate 2:1 serialisers: clocked, one output, launches on both edges."""
    return sorted([s for s in row_cells() if s.sequential and s.sequential.get("rise")
                   and s.sequential.get("fall") and len(s.outputs) == 1], key=lambda s: drive(s.name))


def clock_buffer(target: int = 4) -> CellSpec | None:
    """Our non-inverting tri-state buffer nearest drive `target`, for the clock paths."""
    bufs = [s for s in row_cells() if len(s.outputs) == 1 and s.three_state
            and _norm(s.function.get(s.outputs[0], "")) == s.inputs[0]]
    return min(bufs, key=lambda s: (abs(drive(s.name) - target), drive(s.name))) if bufs else None


def match_delays() -> tuple[CellSpec, CellSpec]:
    """(fixed chain, tunable delay) of the matched clock path: CLOCK_MATCH_FIXED, and the row
    cell with a logic output whose bias comes from another cell (flintmux_dlyt_1)."""
    if CLOCK_MATCH_FIXED not in CELLS:
        raise FlowError(f"the clock path's fixed delay {CLOCK_MATCH_FIXED} is not in library.CELLS")
    tun = [s for s in row_cells() if s.outputs and s.bias and s.bias.cell != s.name]
    if not tun:
        raise FlowError("library.CELLS has no tunable delay (a row cell biased by a bias cell); "
                        "the tx4 clock path needs one")
    return CELLS[CLOCK_MATCH_FIXED], tun[0]


def _norm(f: str) -> str:
    return re.sub(r"\s+", "", f)


def _enable_tie(spec: CellSpec, pin: str) -> int:
    """The level of an enable pin that keeps every output driving (three_state false)."""
    for lvl in (0, 1):
        if all(not evaluate(cond, {pin: lvl}, default=0 if lvl else 1)
               for cond in spec.three_state.values() if pin in pins_of(cond)):
            return lvl
    raise FlowError(f"{spec.name}: no level of {pin} enables its output ({spec.three_state})")


def pins_of(expr: str) -> set[str]:
    return Expr(expr).pins()


def evaluate(expr: str, values: dict[str, int], default: int | None = None) -> int:
    """A Liberty function at given pin values; pins not in `values` take `default`
    (an error when it is None)."""
    e = Expr(expr)
    if default is not None:
        values = {**{p: default for p in e.pins()}, **values}
    return e(values)


@dataclass
class ChainStage:
    spec: CellSpec
    inst: str
    inp: str               # chain net in
    out: str               # chain net out
    conns: dict[str, str] = field(default_factory=dict)


@dataclass
class Design:
    verilog: str
    chain: list[ChainStage]
    chain_ports: list[str]            # x_<PIN> side inputs
    first_stage: CellSpec
    final_stage: CellSpec
    clock_cell: str                   # master of the matched clock path buffers
    instances: dict[str, str]         # instance -> master
    ties: dict[str, int]              # "inst/pin" -> tied level
    ctrl_ports: list[str] = field(default_factory=list)   # analog controls of bias cells (issue 16)


def design() -> Design:
    sers = serialisers()
    if not sers:
        raise FlowError("library.CELLS has no serialising mux (sequential with rise/fall inputs); "
                        "the tx4 block needs one")
    first, final = sers[0], sers[-1]
    cbuf, cdrv = clock_buffer(4), clock_buffer(16)
    insts: dict[str, str] = {}
    ties: dict[str, int] = {}
    lines: list[str] = []
    wires: set[str] = set()
    tie_n = itertools.count()

    def inst(master: str, name: str, conns: dict[str, str]) -> None:
        insts[name] = master
        for n in conns.values():
            if not n.startswith(("d[", "clk", "rst_n", "ser", "x_", "1'b", "vctrl")):
                wires.add(n)
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        lines.append(f"  {master} {name} ({pins});")

    def tie(level: int, who: str) -> str:
        cell, pin = KIT_TIEHI if level else KIT_TIELO
        n = f"tie{next(tie_n)}"
        inst(cell, f"u_{n}", {pin: n})
        ties[who] = level
        return n

    def buf(name: str, a: str, y: str, spec: CellSpec | None) -> None:
        if spec is None:
            inst(KIT_BUF, name, {"A": a, "X": y})
        else:
            c = {spec.inputs[0]: a}
            for p in spec.inputs[1:]:
                c[p] = tie(_enable_tie(spec, p), f"{name}/{p}")
            c[spec.outputs[0]] = y
            inst(spec.name, name, c)

    # --- bias cells (issue 16): a row cell without logic outputs drives analog bias nets.
    # One instance each, beside the cells it biases; its control comes from a block port
    # (vctrl: an analog level from outside, e.g. a DAC), its outputs are nets of their own
    # that go to the bias inputs of every chain cell naming it (CellSpec.bias).
    bias_nets: dict[str, dict[str, str]] = {}
    ctrl_ports: list[str] = []
    for s in row_cells():
        if s.outputs:
            continue
        if not (s.bias and s.analog_out):
            raise FlowError(f"{s.name}: a row cell with no logic output must be a bias cell "
                            "(CellSpec.bias and analog_out) to join the block")
        tag = re.sub(r"^flintmux_|_\d+$", "", s.name)
        port = "vctrl" if not ctrl_ports else f"vctrl_{tag}"
        ctrl_ports.append(port)
        bias_nets[s.name] = {p: f"{tag}_{p.lower()}" for p in s.analog_out}
        inst(s.name, f"u_{tag}", {s.bias.control: port, **bias_nets[s.name]})

    # --- matched clock path. Both branches start with the same CLOCK_STAGES buffers.
    # Divider branch: buffers -> divider flop -> ck4 driver -> first-stage serialisers.
    # Final branch:   buffers -> a copy of the ck4 driver -> a replica first-stage
    #   serialiser with D0=1, D1=0 (its Y follows CK with the serialiser's CK->Y delay)
    #   -> final serialiser CK. The data reaching the final stage and its clock then
    #   differ only by the divider's clk->Q (plus FINAL_EXTRA_STAGES buffers that move the
    #   final clock later, towards the middle of the half-period window).
    fixed, tunable = match_delays()
    for br, dst, dly in (("a", "ck_a", tunable), ("b", "ck_div", fixed)):
        prev = "clk"
        for i in range(CLOCK_STAGES):
            nxt = f"ck_{br}{i}"
            buf(f"u_ckbuf_{br}{i}", prev, nxt, cbuf)
            prev = nxt
        # the matched delay pair: fixed chain on the divider branch, tunable on the final one
        c = {dly.inputs[0]: prev, dly.outputs[0]: dst}
        if dly.bias and dly.bias.cell != dly.name:
            if dly.bias.cell not in bias_nets:
                raise FlowError(f"{dly.name}: its bias cell {dly.bias.cell} is not a row cell of library.CELLS")
            c.update({p: bias_nets[dly.bias.cell][p] for p in dly.analog})
        inst(dly.name, f"u_ckmatch_{br}", c)
    buf("u_ckdrv_a", "ck_a", "ck_a_drv", cdrv)
    prev = "ck_a_drv"
    for i in range(FINAL_EXTRA_STAGES):
        buf(f"u_ckdly_a{i}", prev, f"ck_a_dly{i}", clock_buffer(FINAL_EXTRA_DRIVE))
        prev = f"ck_a_dly{i}"
    rq = first.sequential
    inst(first.name, "u_ckrep", {rq["clock"]: prev, rq["rise"]: tie(1, "u_ckrep/" + rq["rise"]),
                                 rq["fall"]: tie(0, "u_ckrep/" + rq["fall"]), first.outputs[0]: "ck_final"})
    # --- divider: ck4 = clk / 2 (buffered by the ck4 driver), ck4n its inverse
    inst(KIT_FLOP, "u_div", {"D": "ck4n", "RESET_B": "rst_n", "CLK": "ck_div", "Q": "ck4_q", "Q_N": "ck4n"})
    buf("u_ckdrv_b", "ck4_q", "ck4", cdrv)
    # --- word registers and the serialiser tree.
    # ser order in time: b.D1, a.D1, b.D0, a.D0  (see module docstring / report)
    order = [("b", "fall"), ("a", "fall"), ("b", "rise"), ("a", "rise")]
    q_fr, q_ri = first.sequential["fall"], first.sequential["rise"]
    feed = {}
    for i, (leg, edge) in enumerate(order):
        # a register feeding a D1 (captured at ck4 fall) loads on ck4 rise, one feeding D0 on ck4n
        ck = "ck4" if edge == "fall" else "ck4n"
        inst(KIT_FLOP_Q, f"u_word{i}", {"D": f"d[{i}]", "RESET_B": "rst_n", "CLK": ck, "Q": f"w{i}"})
        feed[(leg, q_fr if edge == "fall" else q_ri)] = f"w{i}"
    ck1 = first.sequential["clock"]
    for leg in "ab":
        c = {ck1: "ck4", q_ri: feed[(leg, q_ri)], q_fr: feed[(leg, q_fr)], first.outputs[0]: f"y{leg}"}
        inst(first.name, f"u_ser_{leg}", c)
    fr, ri, ckf = final.sequential["fall"], final.sequential["rise"], final.sequential["clock"]
    inst(final.name, "u_ser_f", {ckf: "ck_final", ri: "ya", fr: "yb", final.outputs[0]: "ser"})

    # --- exercise chain: every row cell with a logic output once, clocked cells last
    cells = sorted([s for s in row_cells() if s.outputs], key=lambda s: bool(s.sequential))
    chain: list[ChainStage] = []
    side: list[str] = []
    prev = "x_in"
    for k, s in enumerate(cells):
        if len(s.outputs) != 1:
            raise FlowError(f"{s.name}: the exercise chain handles one-output cells; "
                            f"extend flintmux/block.py for outputs {s.outputs}")
        name = f"u_x{k:02d}_{s.name}"
        out = "x_out" if k == len(cells) - 1 else f"x{k:02d}"
        c: dict[str, str] = {}
        if s.sequential:
            q = s.sequential
            for p in s.inputs:
                c[p] = "ck4" if p == q["clock"] else prev if p in (q["rise"], q["fall"]) else None
            if None in c.values():
                raise FlowError(f"{s.name}: clocked cell with an input the chain cannot place: {s.inputs}")
        else:
            if s.outputs[0] not in s.function:
                raise FlowError(f"{s.name}: no function for {s.outputs[0]} in library.CELLS")
            enables = set().union(*[pins_of(v) for v in s.three_state.values()]) if s.three_state else set()
            for i, p in enumerate(s.inputs):
                if i == 0:
                    c[p] = prev
                elif p in enables:
                    c[p] = tie(_enable_tie(s, p), f"{name}/{p}")
                else:
                    c[p] = f"x_{p}"
                    if c[p] not in side:
                        side.append(c[p])
        if s.bias and s.bias.cell != s.name:
            if s.bias.cell not in bias_nets:
                raise FlowError(f"{s.name}: its bias cell {s.bias.cell} is not a row cell of library.CELLS")
            for p in s.analog:
                c[p] = bias_nets[s.bias.cell][p]
        c[s.outputs[0]] = out
        inst(s.name, name, c)
        chain.append(ChainStage(s, name, prev, out, dict(c)))
        prev = out

    head = [f"// {TOP}: generated by flintmux/block.py from library.CELLS; do not edit.",
            f"// serialiser: first stage {first.name} x2, final {final.name}; clock buffers "
            f"{cbuf.name if cbuf else KIT_BUF}, drivers {cdrv.name if cdrv else KIT_BUF}, replica {first.name}",
            f"module {TOP} (clk, rst_n, d, ser, x_in, {', '.join(side + ['x_out'] + ctrl_ports)});",
            "  input clk, rst_n;", "  input [3:0] d;", "  output ser;",
            f"  input x_in{''.join(', ' + p for p in side)};", "  output x_out;"]
    head += [f"  input {p};   // analog control of a bias cell" for p in ctrl_ports]
    head += [f"  wire {w};" for w in sorted(wires)]
    v = "\n".join(head + lines + ["endmodule", ""])
    return Design(v, chain, side, first, final, cbuf.name if cbuf else KIT_BUF, insts, ties, ctrl_ports)


def chain_expected(d: Design, ins: dict[str, int]) -> int:
    """x_out for static chain inputs (clocked cells pass their data once clocked)."""
    val = ins["x_in"]
    for st in d.chain:
        s = st.spec
        if s.sequential:
            continue                       # D0 = D1 = chain: passes the value
        pv = {}
        for p, n in st.conns.items():
            if p in s.outputs or p in s.analog:      # analog bias pins carry no logic
                continue
            pv[p] = val if n == st.inp else ins[n] if n in ins else d.ties[f"{st.inst}/{p}"]
        val = evaluate(s.function[s.outputs[0]], pv)
    return val


# --------------------------------------------------------------- inputs ------
def write_inputs(d: Design | None = None, allow_missing: bool = False) -> Design:
    """Netlist and the prototype cell fragment into build/block/tx4/gen/.

    Every cell's GDS is rebuilt from its generator into build/gds/, where
    lib/flintmux.mk (included by blocks/tx4/config.mk, as by any user design) takes
    it with the committed LEF and Liberty. allow_missing (prototyping only, never in
    make check): a cell without a committed LEF gets one from flintmux.views.lef into
    gen/lef/ and joins through gen/cells.mk; a cell without Liberty is absent from
    lib/flintmux_<corner>.lib (OpenROAD then sees it as a black box).
    """
    from flintmux.layout.build import build_cell
    d = d or design()
    if not allow_missing:
        check_views()
    GEN.mkdir(parents=True, exist_ok=True)
    (GEN / f"{TOP}.v").write_text(d.verilog)
    extra_lefs, extra_gds = [], []
    for spec in CELLS.values():
        g = build_cell(spec)
        lef = cell_views(spec)["lef"]
        if not lef.is_file() and allow_missing:
            from flintmux.views.lef import lef_text
            lef = GEN / "lef" / f"{spec.name}.lef"
            lef.parent.mkdir(parents=True, exist_ok=True)
            lef.write_text(lef_text(spec, g))
            extra_lefs.append(lef)
            extra_gds.append(g)
    mk = ["# generated by flintmux/block/flow.py: cells without a committed LEF (--allow-missing)"]
    if extra_lefs:
        mk += ["export ADDITIONAL_LEFS += " + " ".join(map(str, extra_lefs)),
               "export ADDITIONAL_GDS += " + " ".join(map(str, extra_gds))]
    (GEN / "cells.mk").write_text("\n".join(mk) + "\n")
    return d


def masters_cdl() -> Path:
    """The masters CDL lib/flintmux.mk names as CDL_FILE (platform stdcell CDL + ours);
    run_flow has ORFS make it."""
    return ROOT / "build" / "orfs" / "sg13g2_stdcell_flintmux.cdl"


# ----------------------------------------------------------------- flow ------
def _run(cmd, log: Path, cwd: Path, env=None, timeout=3600) -> subprocess.CompletedProcess:
    """One flow tool call: timeout, log, one error line naming the step (flintmux.tools.run)."""
    from flintmux.tools import run
    return run(cmd, cell="tx4", step=Path(str(cmd[0])).name, log=log, cwd=cwd, env=env, timeout=timeout)


def _tail(log: Path, n=25) -> str:
    try:
        return "\n".join(log.read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return ""


def ncores() -> int:
    return usable_cpus()


def run_flow(clean: bool = True) -> float:
    need("openroad"); need("klayout")
    fh = flow_home()
    if clean and WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_HOME=str(fh), WORK_HOME=str(WORK), BLOCK_GEN=str(GEN), FLINTMUX_HOME=str(ROOT),
               NUM_CORES=str(ncores()), TMPDIR="/tmp", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    env.pop("PDK", None)
    t = time.monotonic()
    log = OUT / "flow.log"
    r = _run(["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"BLOCK_GEN={GEN}",
              f"WORK_HOME={WORK}", "finish", str(masters_cdl())], log, WORK, env)
    if r.returncode != 0 or not (RESULTS / "6_final.gds").is_file() or not masters_cdl().is_file():
        raise FlowError(f"ORFS failed (rc {r.returncode}); see {log}:\n{_tail(log)}")
    return time.monotonic() - t


# ------------------------------------------------------------------ DRC ------
@dataclass
class DrcResult:
    total: int
    by_rule: dict[str, int]
    items: list[tuple[str, str, float, float]]   # (rule, cell, x, y): um in that cell's frame
    run_dir: Path


def run_drc(gds: Path | None = None) -> DrcResult:
    import klayout.rdb as rdb
    from flintmux.layout.tech import kit_file
    from flintmux.verify.kit import DRC_MP, KIT_DRC, kit_python
    gds = gds or RESULTS / "6_final.gds"
    run_dir = OUT / "drc"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(kit_file(KIT_DRC)), f"--path={gds}", f"--topcell={TOP}", "--no_density",
           f"--run_dir={run_dir}", f"--mp={DRC_MP}"]
    _run(cmd, run_dir / "run_drc.out", run_dir)
    return parse_drc(run_dir)


def parse_drc(run_dir: Path) -> DrcResult:
    import klayout.rdb as rdb
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise FlowError(f"run_drc.py wrote no .lyrdb report; see {run_dir / 'run_drc.out'}")
    by_rule: dict[str, int] = {}
    items = []
    for rep in reports:
        db_ = rdb.ReportDatabase("drc")
        db_.load(str(rep))
        for item in db_.each_item():
            cat = db_.category_by_id(item.category_id()).name()
            by_rule[cat] = by_rule.get(cat, 0) + 1
            xy = (float("nan"), float("nan"))
            for v in item.each_value():
                for kind in ("box", "polygon", "edge_pair", "edge"):
                    if getattr(v, f"is_{kind}")():
                        c = getattr(v, kind)().bbox().center()
                        xy = (c.x, c.y)
                        break
                if xy[0] == xy[0]:
                    break
            items.append((cat, db_.cell_by_id(item.cell_id()).name(), *xy))
    return DrcResult(sum(by_rule.values()), by_rule, items, run_dir)


def drc_lines(r: DrcResult) -> list[str]:
    """One line per violation: rule, cell (ours, the kit's or the top) and place."""
    out = []
    for cat, cell, x, y in r.items:
        where = f"inside {cell} at ({x:.3f}, {y:.3f}) of the cell" if cell != TOP else \
            f"at ({x:.3f}, {y:.3f}) in the top, over {', '.join(locate(x, y)) or 'no instance'}"
        out.append(f"{cat} {where}")
    return out


def locate(x: float, y: float) -> list[str]:
    """Instances of 6_final.def whose box holds (x, y) um (for DRC reports)."""
    defp = RESULTS / "6_final.def"
    if not defp.is_file():
        return []
    text = defp.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    masters = _macro_sizes()
    hits = []
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         text, re.M):
        inst, master, px, py, orient = m.groups()
        w, h = masters.get(master, (0, 0))
        if orient in ("E", "W", "FE", "FW"):
            w, h = h, w
        x0, y0 = int(px) / dbu, int(py) / dbu
        if x0 - 0.01 <= x <= x0 + w + 0.01 and y0 - 0.01 <= y <= y0 + h + 0.01:
            hits.append(f"{inst}({master})")
    return hits


def _macro_sizes() -> dict[str, tuple[float, float]]:
    sizes = {}
    lefs = [platform_dir() / "lef" / "sg13g2_stdcell.lef"] + [cell_views(s)["lef"] for s in row_cells()]
    lefs += sorted((GEN / "lef").glob("*.lef"))          # prototype LEFs (--allow-missing)
    for lef in lefs:
        if lef.is_file():
            for m in re.finditer(r"^MACRO (\S+)$.*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S | re.M):
                sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return sizes


# ------------------------------------------------------------------ LVS ------
@dataclass
class LvsResult:
    ok: bool
    message: str
    run_dir: Path


def write_cdl() -> Path:
    out = OUT / f"{TOP}.cdl"
    tcl = OUT / "write_cdl.tcl"
    tcl.write_text(f"read_db {RESULTS / '6_final.odb'}\n"
                   f"write_cdl -include_fillers -masters {masters_cdl()} {out}\nexit\n")
    log = OUT / "write_cdl.log"
    r = _run([need("openroad"), "-no_init", "-exit", str(tcl)], log, OUT)
    if r.returncode != 0 or not out.is_file():
        raise FlowError(f"write_cdl failed; see {log}:\n{_tail(log)}")
    # the block netlist alone, then the masters: one CDL for the LVS deck
    full = OUT / f"{TOP}_lvs.cdl"
    full.write_text(out.read_text() + "\n" + masters_cdl().read_text())
    return full


def run_lvs(cdl: Path | None = None, run_dir: Path | None = None) -> LvsResult:
    from flintmux.layout.tech import kit_file
    from flintmux.verify.kit import KIT_LVS, kit_python, port_order_problems
    cdl = cdl or write_cdl()
    run_dir = run_dir or OUT / "lvs"
    if run_dir.exists():
        shutil.rmtree(run_dir)        # a reused run_dir keeps old logs that can read PASS
    run_dir.mkdir(parents=True)
    ports = port_order_problems(cdl.read_text())
    if ports:
        # write_cdl wired every instance by the masters' own .SUBCKT lines, so the deck would
        # match a misordered master; the block's netlist is then wrong for anyone else's use
        return LvsResult(False, "; ".join(ports), run_dir)
    cmd = [kit_python(), str(kit_file(KIT_LVS)), f"--layout={RESULTS / '6_final.gds'}", f"--netlist={cdl}",
           f"--topcell={TOP}", f"--run_dir={run_dir}", "--run_mode=deep"]
    _run(cmd, run_dir / "run_lvs.out", run_dir)
    text = (run_dir / "run_lvs.out").read_text(errors="replace")
    for lg in run_dir.glob("*.log"):
        text += lg.read_text(errors="replace")
    if "Netlists don't match" in text or "Comparison mode: FAIL" in text:
        return LvsResult(False, "netlists don't match", run_dir)
    if "Congratulations! Netlists match" in text:
        return LvsResult(True, "match", run_dir)
    return LvsResult(False, f"no LVS verdict (see {run_dir / 'run_lvs.out'})", run_dir)


# ------------------------------------------------------------------ STA ------
@dataclass
class StaCorner:
    corner: str
    period: float              # the flow's clock period (ns)
    setup_wns: float
    hold_wns: float
    min_period: float          # smallest clk period with no setup/hold/pulse-width violation
    warnings: list[str]
    report: Path
    # ser arrival (ns, min/max) in the clk period starting at t=0: the rise-launched bit
    # arrives from 0, the fall-launched one from period/2
    ser_arrival: tuple[float, float] = (float("nan"), float("nan"))

    @property
    def max_bit_rate_gbps(self) -> float:
        return 2.0 / self.min_period


def lib_files(corner: str, allow_missing: bool = False) -> list[Path]:
    libs = [platform_dir() / "lib" / KIT_LIB[corner]]
    for s in row_cells():
        p = cell_views(s)[corner]
        point = CLOCK_TRIM.get(corner)
        if s.bias and s.bias.cell != s.name and point and point != s.bias.nominal:
            # a biased cell at the corner's trim point (its Liberty at that control)
            p = s.folder / f"{s.name}_{corner}_{s.bias.control.lower()}_{point}.lib"
        if not p.is_file() and allow_missing:
            continue
        if not p.is_file():
            raise FlowError(f"{s.name}: Liberty {p.relative_to(ROOT)} missing (python -m flintmux.char)")
        libs.append(p)
    return libs


# the routed design as OpenSTA reads it (Liberty, netlist, SDC, parasitics): the start of every
# STA script on the block (here, bench/tx_clock.py, bench/tx_eye.py)
STA_LOAD_TCL = r"""
foreach lib {%(libs)s} { read_liberty $lib }
read_verilog %(netlist)s
link_design %(top)s
read_sdc %(sdc)s
read_spef %(spef)s
set_propagated_clock [all_clocks]
"""

STA_TCL = STA_LOAD_TCL + r"""puts "TX4 check_setup"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -min_pulse_width -min_period -violators
# clk -> ser (ser is an unconstrained output: it feeds the line driver, not a register)
proc tx4_arrival {minmax} {
  set pe [lindex [find_timing_paths -to [get_ports ser] -unconstrained -path_delay $minmax] 0]
  return [get_property [lindex [get_property $pe points] end] arrival]
}
puts "TX4 SER_ARRIVAL_MAX [tx4_arrival max]"
puts "TX4 SER_ARRIVAL_MIN [tx4_arrival min]"
puts "TX4 WNS_SETUP [worst_slack -max]"
puts "TX4 WNS_HOLD [worst_slack -min]"
%(sdf)s
# The bit-rate sweep times the block's own paths: the budget of the d inputs belongs
# to the chip around it (reported above at the flow's period).
set_false_path -from [get_ports {d[*]}]
proc tx4_ok {p} {
  create_clock -name clk -period $p [get_ports clk]
  set_propagated_clock [get_clocks clk]
  set s [worst_slack -max]
  set h [worst_slack -min]
  with_output_to_variable v { report_check_types -min_pulse_width -min_period -violators }
  return [expr {$s >= 0 && $h >= 0 && ![string match *VIOLATED* $v]}]
}
set lo 0.02; set hi 20.0
if {![tx4_ok $hi]} { puts "TX4 MIN_PERIOD inf" } else {
  for {set i 0} {$i < 30} {incr i} {
    set mid [expr {($lo + $hi) / 2.0}]
    if {[tx4_ok $mid]} { set hi $mid } else { set lo $mid }
  }
  puts "TX4 MIN_PERIOD $hi"
  tx4_ok $hi
  puts "TX4 at the minimum period:"
  report_checks -path_delay min_max -digits 3
}
exit
"""


def run_sta(corner: str, sdf: Path | None = None, allow_missing: bool = False) -> StaCorner:
    sta = need("sta")
    spef = RESULTS / "6_final.spef"
    netlist = RESULTS / "6_final.v"
    for f in (spef, netlist, RESULTS / "6_final.sdc"):
        if not f.is_file():
            raise FlowError(f"{f} missing; run the flow stage first")
    tcl = OUT / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL % dict(
        libs=" ".join(map(str, lib_files(corner, allow_missing))), netlist=netlist, top=TOP,
        sdc=RESULTS / "6_final.sdc", spef=spef,
        sdf=f"write_sdf -divider . -include_typ {sdf}" if sdf else ""))
    log = OUT / f"sta_{corner}.log"
    r = _run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], log, OUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or "TX4 MIN_PERIOD" not in text:
        raise FlowError(f"OpenSTA failed at {corner}; see {log}:\n{_tail(log)}")
    warns = [ln for ln in text.splitlines() if re.match(r"(Warning|Error)", ln)]

    def num(key):
        m = re.search(rf"TX4 {key} (\S+)", text)
        return float(m.group(1)) if m else float("nan")
    return StaCorner(corner, FLOW_PERIOD, num("WNS_SETUP"), num("WNS_HOLD"), num("MIN_PERIOD"), warns, log,
                     (num("SER_ARRIVAL_MIN"), num("SER_ARRIVAL_MAX")))


# ------------------------------------------------------------------ sim ------
@dataclass
class SimResult:
    ok: bool
    words: int
    bit_errors: int
    latency_bits: int
    chain_vectors: int
    chain_errors: list[str]
    log: Path
    sdf_problems: list[str] = field(default_factory=list)   # SDF lines Icarus could not annotate


def word_stream(n: int, seed: int = 7) -> list[int]:
    rnd = random.Random(seed)
    return [0b0101, 0b1010, 0b1111, 0b0000, 0b0001, 0b1000] + [rnd.randrange(16) for _ in range(n - 6)]


TB = r"""`timescale 1ps/1ps
module tb;
  reg clk = 0, rst_n = 0;
  reg [3:0] d = 0;
  reg x_in = 0;%(side_regs)s
  wire ser, x_out;
  %(top)s dut (.clk(clk), .rst_n(rst_n), .d(d), .ser(ser), .x_in(x_in)%(side_conns)s, .x_out(x_out));
  localparam real P = %(period)s;          // clk period (ps): bit time = P / 2
  always #(P / 2) clk = ~clk;
  reg [3:0] words [0:%(nw1)s];
  integer nr = 0, k = 0, i, j, bad = 0;
  initial begin
    $readmemb("%(words)s", words);
%(sdf)s
    #(3.3 * P) rst_n = 1;                    // release while clk is low
  end
  // serial stream: ser sampled at every edge of the final serialiser's clock (ck_final, the
  // replica's Y), before that edge's own change reaches it: the bit launched one edge earlier,
  // where STA checks it (ser's output delay 0 against both edges of ckf). A fixed phase of clk
  // would not do: the matched clock path (delay cells) puts ~1 ns between clk and ser.
  initial forever begin
    @(dut.ck_final) $display("SER %%0t %%b", $time, ser);
  end
  // word stream, timed off the word clock itself (ck4 carries the fixed delay chain): a new
  // word half a clk period after each ck4 fall, so the registers loading on ck4 rise (D1
  // feeders) and on ck4n rise (D0 feeders) both see it stable by ~P/2 on either side
  initial begin
    @(posedge rst_n);
    while (k <= %(nw1)s + 4) begin
      @(negedge dut.ck4); #(P / 2); nr = nr + 1;
      if (k <= %(nw1)s) begin d = words[k]; $display("WORD %%0t %%0d %%b", $time, k, words[k]); end
      k = k + 1;
    end
    // exercise chain: every input combination, held 8 clk periods (4 ck4 periods) plus the
    // static chain's settling time (it is a false path in STA: delay cells included, it
    // takes ~3.5 ns at typ, more than 8 periods at the typ limit)
    for (i = 0; i < %(nchain)s; i = i + 1) begin
      {x_in%(side_list)s} = i;
      #(8 * P + %(chain_settle)s);
      $display("CHAIN %%b %%b", i[%(nchain_bits)s:0], x_out);
    end
    $display("DONE");
    $finish;
  end
  initial #((%(nw)s + 60) * 2 * P + %(nchain)s * (8 * P + %(chain_settle)s)) begin $display("TIMEOUT"); $finish; end
endmodule
"""


def ps_timescale(text: str) -> str:
    text = re.sub(r"`timescale\s+\S+\s*/\s*\S+", "`timescale 1ps/1ps", text)
    return text if text.lstrip().startswith("`timescale") else "`timescale 1ps/1ps\n" + text


def sdf_to_ps(text: str) -> str:
    """OpenSTA's SDF (TIMESCALE 1ns) as whole picoseconds (TIMESCALE 1ps)."""
    if "(TIMESCALE 1ns)" not in text:
        raise FlowError("expected an SDF with (TIMESCALE 1ns) from OpenSTA")
    text = text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")
    text = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\n", "", text, flags=re.M)

    def conv(m):
        return "(" + ":".join(str(round(float(p) * 1000)) if p.strip() else "" for p in m.group(1).split(":")) + ")"
    return re.sub(r"\((-?[\d.eE+-]*:-?[\d.eE+-]*:-?[\d.eE+-]*)\)", conv, text)


WINDOW_SIDES = ("setup", "hold")


def _window_skew(text: str, side: str) -> dict[tuple[str, str], list[float]]:
    """The delay (ns, [rising data, falling data]) to add on each checked data pin so that
    the simulation samples it at one end of the cell's setup/hold window.

    The Verilog models capture D exactly at the CK edge, and Icarus ignores the SDF's
    TIMINGCHECKs ($setup/$hold unsupported). Our sermux's window is not at the edge: setup
    ~0.2 ns, hold ~-0.1 ns (the latch closes before the CK pin's edge). So the plain sim
    had no setup time (it kept passing ~30 % under the STA limit) and sampled |hold| later
    than the silicon (data that STA rightly passes, changing just before the CK edge, was
    captured wrong). Delaying D by `setup` samples at CK - setup (the window's start);
    delaying it by -hold samples at CK + hold (its end): the IEEE 1364 delayed-data answer to
    negative timing checks. run_sim runs both; data stable over the window passes both,
    as in STA. A positive hold would need data moved earlier (impossible with a delay): it
    is left at the edge, i.e. that end is checked 'hold' ps leniently (kit flops, ~0.02 ns)."""
    if side not in WINDOW_SIDES:
        raise ValueError(f"side must be one of {WINDOW_SIDES}, got {side!r}")
    key = "SETUP" if side == "setup" else "HOLD"
    out: dict[tuple[str, str], list[float]] = {}
    for cell in re.split(r"\(CELL\b", text)[1:]:
        m = re.search(r"\(INSTANCE\s+(\S+?)\)", cell)
        if not m:
            continue
        for h in re.finditer(rf"\({key}\s+\((posedge|negedge)\s+(\S+?)\)\s+\((?:posedge|negedge)\s+\S+?\)\s+"
                             r"\(([-\d.eE+:]+)\)\)", cell):
            vals = [float(v) for v in h.group(3).split(":") if v]
            v = max(vals) if side == "setup" else -max(vals)    # never below the check's own value
            if v > 0:
                k = out.setdefault((m.group(1), h.group(2)), [0.0, 0.0])
                i = 0 if h.group(1) == "posedge" else 1
                k[i] = max(k[i], v)
    return out


def apply_window_skew(text: str, side: str) -> tuple[str, list[str]]:
    """The SDF with _window_skew(side) added to the INTERCONNECT delay into each pin;
    returns the new text and the pins it could not move (no INTERCONNECT into them)."""
    skew = _window_skew(text, side)
    done = set()

    def add(m):
        inst, pin = m.group(2).rsplit(".", 1) if "." in m.group(2) else (None, None)
        if (inst, pin) not in skew:
            return m.group(0)
        done.add((inst, pin))
        trip = re.findall(r"\(([-\d.eE+:]*)\)", m.group(3))
        if len(trip) == 1:
            trip = trip * 2
        new = ["(" + ":".join(f"{float(p) + extra:.4f}" if p.strip() else "" for p in t.split(":")) + ")"
               for t, extra in zip(trip, skew[(inst, pin)])]
        return f"{m.group(1)} {m.group(2)} {' '.join(new)})"
    text = re.sub(r"(\(INTERCONNECT\s+\S+)\s+(\S+)\s+((?:\([-\d.eE+:]*\)\s*)+)\)", add, text)
    return text, [f"{i}.{p}" for i, p in sorted(set(skew) - done)]


def edge_order(spec: CellSpec, corner: str = CORNER_TYP) -> list[str]:
    """posedge/negedge in the order the cell's Liberty lists its rising_edge/falling_edge
    arcs into the output (OpenSTA writes the SDF IOPATHs in that order)."""
    lib = cell_views(spec)[corner]
    text = lib.read_text() if lib.is_file() else ""
    kinds = re.findall(r"timing_type\s*:\s*(rising_edge|falling_edge)", text)
    return ["posedge" if k == "rising_edge" else "negedge" for k in kinds]


def edge_iopaths(text: str, orders: dict[str, list[str]]) -> str:
    """Give the dual-edge cells' IOPATHs their clock edge.

    OpenSTA writes a serialiser's two CK->Y arcs (rising_edge, falling_edge) as two plain
    (IOPATH CK Y ...) lines. Icarus annotates a plain IOPATH onto every specify path from CK
    to Y, so the second line overwrites the first: each CK edge then gets the falling-edge
    delay (12-20 ps off at typ). Labelled (posedge CK)/(negedge CK), each reaches its own path."""
    def cell(m):
        body = m.group(0)
        ct = re.search(r'\(CELLTYPE\s+"([^"]+)"\)', body)
        order = orders.get(ct.group(1)) if ct else None
        if not order:
            return body
        seen: dict[tuple[str, str], int] = {}

        def io(mm):
            key = (mm.group(2), mm.group(3))
            n = seen.get(key, 0)
            seen[key] = n + 1
            return f"{mm.group(1)}({order[n]} {mm.group(2)}) {mm.group(3)}" if n < len(order) else mm.group(0)
        return re.sub(r"(\(IOPATH\s+)([A-Za-z_]\w*)\s+(\S+)", io, body)
    return re.sub(r"\(CELL\b.*?(?=\(CELL\b|\Z)", cell, text, flags=re.S)


def delay_cells() -> list[CellSpec]:
    """Our delay cells (kit peers: the kit's dlygate cells): one input, one output, X = A."""
    return [s for s in row_cells() if any("dlygate" in k for k in s.kit_peer) and len(s.outputs) == 1
            and _norm(s.function.get(s.outputs[0], "")) == s.inputs[0]]


TRANSPORT_MODEL = """`timescale 1ps/1ps
// {name}: gate-level simulation stand-in written by flintmux/block/flow.py (run_sim). The cell's
// A -> X delay (from the SDF's IOPATH, set per instance by defparam) as a transport delay: Icarus
// treats a specify path delay as inertial and swallows every pulse shorter than it, while the
// silicon (a chain of short stages) passes a clock whose half period is below its total delay.
module {name} ({ports});
  output {out};
  input {ins};
  parameter RISE = 0, FALL = 0;
  reg x_r = 1'bx;
  assign {out} = x_r;
  always @({a}) x_r <= #(({a} === 1'b1) ? RISE : FALL) {a};
endmodule
"""


def transport_delays(sdf_text: str, cells: list[CellSpec]) -> tuple[str, dict[str, tuple[int, int]]]:
    """The SDF without the delay cells' IOPATHs, and {instance: (rise, fall)} in its units (the
    typ value of each triple; the SDF is in whole ps by then)."""
    names = {s.name for s in cells}
    found: dict[str, tuple[int, int]] = {}

    def cell(m):
        body = m.group(0)
        ct = re.search(r'\(CELLTYPE\s+"([^"]+)"\)', body)
        if not ct or ct.group(1) not in names:
            return body
        inst = re.search(r"\(INSTANCE\s+(\S+?)\)", body).group(1)
        io = re.search(r"\(IOPATH\s+\S+\s+\S+\s+\(([^)]*)\)\s*\(([^)]*)\)\)", body)
        if not io:
            raise FlowError(f"SDF: delay cell {inst} has no IOPATH with rise and fall")
        typ = [round(float(t.split(":")[1] if ":" in t else t)) for t in (io.group(1), io.group(2))]
        found[inst] = (typ[0], typ[1])
        return re.sub(r"\(DELAY\s*\(ABSOLUTE\s*\(IOPATH[^\n]*\)\s*\)\s*\)", "", body, count=1)
    text = re.sub(r"\(CELL\b.*?(?=\(CELL\b|\Z)", cell, sdf_text, flags=re.S)
    return text, found


def run_sim(d: Design, sdf: Path | None, period: float, nwords: int = 64,
            netlist: Path | None = None, simdir: Path | None = None) -> SimResult:
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ValueError(f"run_sim: clock period must be a finite number of ns > 0, got {period!r}")
    iverilog, vvp = need("iverilog"), need("vvp")
    netlist = netlist or RESULTS / "6_final.v"
    simdir = simdir or OUT / "sim"
    simdir.mkdir(parents=True, exist_ok=True)
    words = word_stream(nwords)
    (simdir / "words.txt").write_text("".join(f"{w:04b}\n" for w in words))
    side = d.chain_ports
    chain_in = ["x_in"] + side
    nchain = 2 ** len(chain_in)
    tb = TB % dict(
        top=TOP, period=f"{period * 1000:.1f}", chain_settle=f"{CHAIN_SETTLE_NS * 1000:.1f}", words=simdir / "words.txt", nw=nwords, nw1=nwords - 1,
        # a bias cell's analog control: connected (SDF annotates its interconnect) and held at
        # 1, the logic stand-in for a DC level; no logic function depends on it
        side_regs="".join(f"\n  reg {p} = 0;" for p in side) + "".join(f"\n  reg {p} = 1;" for p in d.ctrl_ports),
        side_conns="".join(f", .{p}({p})" for p in side + d.ctrl_ports),
        side_list="".join(f", {p}" for p in side), nchain=nchain, nchain_bits=len(chain_in) - 1,
        sdf=f'    $sdf_annotate("{sdf}", dut);' if sdf else "")
    (simdir / "tb.v").write_text(tb)
    # Icarus rounds annotated SDF delays to whole time units of the modules: every
    # module (bench, netlist, cell models) runs in 1ps/1ps and the SDF is in ps.
    dcells = delay_cells() if sdf else []
    models = [platform_dir() / "verilog" / "sg13g2_stdcell.v"] + [s.verilog for s in row_cells() if s not in dcells]
    mdir = simdir / "models"
    mdir.mkdir(exist_ok=True)
    srcs = [simdir / "tb.v"]
    for m in [netlist, *models]:
        dst = mdir / m.name
        dst.write_text(ps_timescale(m.read_text()))
        srcs.append(dst)
    for s in dcells:
        dst = mdir / f"{s.name}_transport.v"
        ins = list(s.inputs) + list(s.analog)
        dst.write_text(TRANSPORT_MODEL.format(name=s.name, ports=", ".join([s.outputs[0]] + ins), out=s.outputs[0],
                                              ins=", ".join(ins), a=s.inputs[0]))
        srcs.append(dst)
    if not sdf:
        return _sim_once(d, simdir, tb, srcs, words, chain_in, nchain, nwords, "")
    # one run per end of the setup/hold window (see _window_skew); the worse one is the result
    runs = []
    for end in WINDOW_SIDES:
        skewed, unmoved = apply_window_skew(sdf.read_text(), end)
        if unmoved:
            raise FlowError(f"{sdf}: {end} check on {', '.join(unmoved)} with no INTERCONNECT to delay; "
                            "the gate-level sim cannot sample those pins where STA does")
        skewed = edge_iopaths(skewed, {s.name: edge_order(s) for s in serialisers()})
        sdf_ps = simdir / f"block_ps_{end}.sdf"
        ps_text, delays = transport_delays(sdf_to_ps(skewed), dcells)
        sdf_ps.write_text(ps_text)
        tb_end = simdir / f"tb_{end}.v"
        defp = "".join(f"\n  defparam dut.{i}.RISE = {r};\n  defparam dut.{i}.FALL = {f};" for i, (r, f) in delays.items())
        tb_end.write_text(tb.replace(str(sdf), str(sdf_ps)).replace("  wire ser, x_out;", "  wire ser, x_out;" + defp, 1))
        runs.append(_sim_once(d, simdir, tb_end, [tb_end] + srcs[1:], words, chain_in, nchain, nwords, end))
    worst = max(runs, key=lambda r: (not r.ok, r.bit_errors, len(r.chain_errors)))
    return worst


def _sim_once(d: Design, simdir: Path, tb: str | Path, srcs: list[Path], words: list[int], chain_in: list[str],
              nchain: int, nwords: int, side: str) -> SimResult:
    """Compile and run one bench (side: the window end its SDF samples, "" without SDF)."""
    iverilog, vvp = need("iverilog"), need("vvp")
    sfx = f"_{side}" if side else ""
    vvp_out = simdir / f"tb{sfx}.vvp"
    log = simdir / f"iverilog{sfx}.log"
    r = _run([iverilog, "-g2012", "-gspecify", "-ginterconnect", "-o", str(vvp_out), "-s", "tb",
              *map(str, srcs)], log, simdir)
    if r.returncode != 0:
        raise FlowError(f"iverilog failed; see {log}:\n{_tail(log)}")
    slog = simdir / f"sim{sfx}.log"
    _run([vvp, "-n", str(vvp_out)], slog, simdir, timeout=900)
    text = slog.read_text(errors="replace")
    ser = [ln.split()[2] for ln in text.splitlines() if ln.startswith("SER ")]
    # expected stream: each word, d[0] first
    exp = "".join(f"{w:04b}"[::-1] for w in words)
    got = "".join(ser)
    lat, best = -1, None
    for off in range(0, min(len(got), 64)):
        seg = got[off:off + len(exp)]
        if len(seg) < len(exp):
            break
        errs = sum(a != b for a, b in zip(seg, exp))
        if best is None or errs < best:
            best, lat = errs, off
    if best is None:
        best = len(exp)
    cerr = []
    chain_lines = [ln.split() for ln in text.splitlines() if ln.startswith("CHAIN ")]
    for _, bits, out in chain_lines:
        # {x_in, side...} = i: the last port is the LSB
        vals = {p: (int(bits, 2) >> (len(chain_in) - 1 - j)) & 1 for j, p in enumerate(chain_in)}
        e = chain_expected(d, vals)
        if out != str(e):
            cerr.append(f"{' '.join(f'{p}={vals[p]}' for p in chain_in)}: x_out={out}, expected {e}")
    if len(chain_lines) != nchain:
        cerr.append(f"{len(chain_lines)} of {nchain} chain vectors ran")
    if "DONE" not in text:
        cerr.append("the testbench did not finish (no DONE)")
    sdfp = sorted({ln for ln in text.splitlines() if re.match(r"SDF (ERROR|WARNING)", ln)
                   and "TIMINGCHECK not supported" not in ln})
    ok = best == 0 and not cerr and "TIMEOUT" not in text and not sdfp
    return SimResult(ok, nwords, best, lat, len(chain_lines), cerr, slog, sdfp)


def sim_plan(typ: StaCorner) -> list[tuple[str, float, bool]]:
    """(label, clk period ns, must pass): the flow's period; 5 % above the typ STA limit
    (SDF is typ); 30 % below it, where the serial stream must break (the SDF delays
    are really in the simulation). No finite STA limit (no period met timing) is one
    error here, never a period of inf/nan handed to the bench."""
    if not (math.isfinite(typ.min_period) and typ.min_period > 0):
        raise FlowError(f"STA at {typ.corner} found no clock period that meets timing (min period "
                        f"{typ.min_period}); see {typ.report}. Fix the block timing before the gate-level sim")
    return [("flow", FLOW_PERIOD, True),
            ("typ_limit", round(typ.min_period * 1.05, 3), True),
            ("too_fast", round(typ.min_period * 0.7, 3), False)]


def run_sta_cached(corner: str) -> StaCorner:
    """The last STA result of this corner, read back from its log."""
    log = OUT / f"sta_{corner}.log"
    if not log.is_file():
        raise FlowError(f"{log} missing; run the sta stage first")
    text = log.read_text(errors="replace")

    def num(key):
        m = re.search(rf"TX4 {key} (\S+)", text)
        return float(m.group(1)) if m else float("nan")
    return StaCorner(corner, FLOW_PERIOD, num("WNS_SETUP"), num("WNS_HOLD"), num("MIN_PERIOD"), [], log)


# ------------------------------------------------------------- reporting -----
def final_metrics() -> dict:
    """Area and utilisation from the flow's final report."""
    rep = REPORTS / "6_finish.rpt"
    m = {}
    for f in [rep, LOGS / "6_report.log"]:
        if f.is_file():
            t = f.read_text(errors="replace")
            a = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", t)
            if a:
                m["area_um2"], m["util_pct"] = float(a.group(1)), float(a.group(2))
    m["die"] = "150 x 150 um"
    m["core"] = "100 x 100 um"
    return m


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.block", description=__doc__.split("\n")[0])
    ap.add_argument("--stage", action="append", choices=["netlist", "flow", "drc", "lvs", "sta", "sim"],
                    help="run only these stages (default: all)")
    ap.add_argument("--allow-missing", action="store_true",
                    help="prototype: run netlist/flow without every cell's Liberty (never in make check)")
    args = ap.parse_args(argv)
    stages = args.stage or ["netlist", "flow", "drc", "lvs", "sta", "sim"]
    t0 = time.monotonic()
    failed: list[str] = []
    try:
        d = write_inputs(allow_missing=args.allow_missing)
        print(f"[block] netlist: {len(d.instances)} instances, chain {len(d.chain)} cells -> {GEN}")
        if "flow" in stages:
            print(f"[block] flow: {run_flow():.0f} s ({ncores()} cores)")
            m = final_metrics()
            print(f"[block] area {m.get('area_um2', '?')} um^2, {m.get('util_pct', '?')} % of the "
                  f"{m['core']} core (die {m['die']})")
        if "drc" in stages:
            t = time.monotonic(); r = run_drc()
            failed += [] if r.total == 0 else ["drc"]
            print(f"[block] drc: {r.total} violations {r.by_rule} ({time.monotonic() - t:.0f} s)")
            for line in drc_lines(r)[:40]:
                print(f"         {line}")
        if "lvs" in stages:
            t = time.monotonic(); r = run_lvs()
            failed += [] if r.ok else ["lvs"]
            print(f"[block] lvs: {r.message} ({time.monotonic() - t:.0f} s) {r.run_dir}")
        sdf = OUT / f"{TOP}_typ.sdf"
        if "sta" in stages:
            for c in (CORNER_TYP, CORNER_SLOW):
                t = time.monotonic(); s = run_sta(c, sdf if c == CORNER_TYP else None, args.allow_missing)
                if c == CORNER_SLOW and not (s.setup_wns >= 0 and s.hold_wns >= 0):
                    failed.append(f"sta {c} at {s.period} ns")
                print(f"[block] sta {c}: setup WNS {s.setup_wns:.3f} ns, hold WNS {s.hold_wns:.3f} ns at "
                      f"{s.period} ns; min period {s.min_period:.3f} ns = {s.max_bit_rate_gbps:.2f} Gb/s "
                      f"({time.monotonic() - t:.0f} s)")
        if "sim" in stages:
            typ = run_sta_cached(CORNER_TYP)
            for label, per, want in sim_plan(typ):
                t = time.monotonic()
                r = run_sim(d, sdf if sdf.is_file() else None, period=per, simdir=OUT / f"sim_{label}")
                if r.ok != want or (not want and r.bit_errors == 0):
                    failed.append(f"sim {label}")
                print(f"[block] sim {label} (clk {per:.3f} ns, {2 / per:.2f} Gb/s, want {'pass' if want else 'fail'}): "
                      f"{'PASS' if r.ok else 'FAIL'}: {r.words} words, {r.bit_errors} bit errors, "
                      f"latency {r.latency_bits} bits; chain {r.chain_vectors} "
                      f"vectors, {len(r.chain_errors)} wrong ({time.monotonic() - t:.0f} s)")
                for e in (r.chain_errors + r.sdf_problems)[:10]:
                    print(f"         {e}")
    except FlowError as e:
        print(f"flintmux.block: error: {e}", file=sys.stderr)
        return 2
    print(f"[block] total {time.monotonic() - t0:.0f} s{'' if not failed else '; FAILED: ' + ', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
