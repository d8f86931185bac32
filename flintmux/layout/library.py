"""The cell list: every flintmux cell, its generator and its logic pins.

A new cell joins the library (build, DRC, LVS, extraction, simulation, block)
by one entry here plus its folder cells/<name>/ with the hand-written CDL and
the Verilog model.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from flintmux.errors import FlowError
from flintmux.layout.generators.termslice import term_slice
from flintmux.layout.generators.tinv import tinv
from flintmux.layout.generators.tbufnn import tbufnn
from flintmux.layout.generators.tinvtg import tinvtg
from flintmux.layout.generators.tristate import tristate
from flintmux.layout.generators.mux import SERMUX_X2, sermux
from flintmux.layout.generators.mux2ti import mux2ti
from flintmux.layout.generators.mux2tg import mux2tg1
from flintmux.layout.generators.dly import dly
from flintmux.layout.generators.dlyt import dlybias, dlyt
from flintmux.layout.generators.slices import decap_slice, fill_slice, swingref_slice, tap_slice, tie_slice
from flintmux.layout.generators.drvslice import LEGS as DRV_LEGS, drv_slice
from flintmux.layout.template import ROOT

CELLS_DIR = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")           # the kit's supply pins, last on every kit .SUBCKT line
DLY_OUT = (0.74, 1.12, 0.13)        # delay chains' output inverter (wn, wp, L): the kit's x1


@dataclass(frozen=True)
class Bias:
    """How a cell's analog bias inputs are held at DC (characterization, functional check,
    datasheet): by ``cell`` (a bias cell of this list; the cell itself for a bias cell, whose
    control pin is then driven directly) whose ``control`` pin sits at a fraction of VDD; ``points`` name the operating points (fraction of VDD each), ``nominal`` the one the
    per-corner Liberty, the functional check and the block's STA use."""
    cell: str
    control: str
    points: tuple[tuple[str, float], ...]
    nominal: str

    def level(self, point: str | None = None) -> float:
        return dict(self.points)[point or self.nominal]


# issue 16: VCTRL = 0.40 / 0.70 / 1.00 x VDD (extracted, reports/tunable.md: delay ratio
# min/max >= 2.4 at every corner; mid: the slow corner's extracted delay, ~1.4 ns, inside the
# functional check's 2 ns slot)
DLYT_BIAS = Bias("flintmux_dlybias_1", "VCTRL", (("min", 0.40), ("mid", 0.70), ("max", 1.00)), "mid")


@dataclass(frozen=True)
class CellSpec:
    name: str
    make: Callable                  # generator: make(name=..., **params) -> RowCell
    params: dict = field(default_factory=dict)
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    # Liberty-style function per output (e.g. {"Y": "!A"}), and the three_state
    # condition per tri-state output ({"Y": "TE_B"}: high impedance while TE_B is 1).
    function: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    sequential: dict = field(default_factory=dict)   # clocked cells: clock pin, launch edges
    kit_peer: tuple[str, ...] = ()  # nearest sg13g2_stdcell cells, for the datasheet comparison
    kind: str = "row"               # "row" (CoreSite) or "slice" (pad pitch)
    analog: tuple[str, ...] = ()    # bias pins (slices: VBIAS), USE ANALOG in the LEF
    analog_out: tuple[str, ...] = ()  # those of ``analog`` the cell drives (a bias cell's outputs)
    bias: "Bias | None" = None      # analog inputs held by a bias cell at a DC control (see Bias)
    generator: str = "klayout.db"   # which drawing engine, for the datasheet
    why: str = ("PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row "
                "(\"Not enough height for fitting one row\")")

    @property
    def folder(self) -> Path:
        return CELLS_DIR / self.name

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def ports(self) -> tuple[str, ...]:
        """The cell's positional interface, the order a netlist instantiates it by: its Verilog
        module's ports in their order, then VDD VSS. That is the kit's convention (each
        sg13g2_stdcell .SUBCKT line is the cell's Verilog port list followed by VDD VSS), so a
        netlist written for a kit peer (sg13g2_mux2_1: X A0 A1 S VDD VSS) wires ours the same
        way. The hand CDL's .SUBCKT line must equal it (flintmux.verify.kit.port_order_problems,
        part of every LVS run): the kit deck pairs pins by name and cannot see the order."""
        if not self.verilog.is_file():
            raise FlowError(f"{self.name}: no Verilog model {self.verilog}, which gives the cell's port order")
        names = module_ports(self.verilog.read_text(), self.name)
        if names is None:
            raise FlowError(f"{self.verilog}: no 'module {self.name} (...);' header to read the port order from")
        return tuple(p for p in names if p not in SUPPLIES) + SUPPLIES

    def sim_vectors(self) -> tuple[list[dict[str, int]] | None, int]:
        """(vectors, warm-up rows) for the functional check; None = exhaustive."""
        if self.sequential:
            from flintmux.layout.vectors import SERIALISER_WARMUP, serialiser
            q = self.sequential
            return serialiser(clock=q["clock"], rise=q["rise"], fall=q["fall"]), SERIALISER_WARMUP
        return None, 0

    def draw(self):
        return self.make(name=self.name, **self.params)


def module_ports(text: str, module: str) -> list[str] | None:
    """The port names of ``module (...)`` in a Verilog source, in their order (a port declared
    in the header, ``input wire A``, by its last word); None when there is no such header."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if m is None:
        return None
    return [item.split()[-1] for item in m.group(1).split(",") if item.strip()]


CELLS: dict[str, CellSpec] = {c.name: c for c in [
    CellSpec("flintmux_tinv_1", tinv, dict(wn=0.64, wp=0.90), ("A", "TE_B"), ("Y",),
             function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_2",)),
    # --- tri-state inverters and buffers x4/x16, buffers x1 (issue 4) ---
    CellSpec("flintmux_tinv_4", tristate,
             dict(fingers=3, wn=0.86, wp=1.20, n_te=1, output="A"),
             ("A", "TE_B"), ("Y",), function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_4",)),
    # tinv_16: A gated onto an unstacked output pair through transmission gates, 6 output
    # fingers, 17 sites (issue 13 rework, bench/tristate_sizing.py; was the sectioned stack, 31 sites)
    CellSpec("flintmux_tinv_16", tinvtg, dict(fingers=6, wn=0.86, wp=1.20),
             ("A", "TE_B"), ("Y",), function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_8",)),
    # tbuf_1: 0.86/1.20 um (was 0.74/1.04) in the same 9 sites, once tbuf_4 carries the current
    # to keep the x4 within 15 % of 4x (issue 13 rework, bench/tristate_sizing.py)
    CellSpec("flintmux_tbuf_1", tristate,
             dict(fingers=1, wn=0.86, wp=1.20, n_te=1, n_pre=1, output="A"),
             ("A", "TE_B"), ("Y",), function={"Y": "A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_ebufn_2",)),
    # tbuf_4: NAND/NOR pre-drivers of one finger, 2 output fingers, 12 sites (issue 13 rework:
    # bench/tristate_sizing.py; was the sectioned stack of tristate.py, 13 sites). Pre-driver
    # NMOS 0.64 um: rise/fall balanced, since the tx4 block clocks through it (its duty cycle)
    CellSpec("flintmux_tbuf_4", tbufnn, dict(fingers=2, wn=0.86, wp=1.20, pre_fingers=1, wn_pre=0.64),
             ("A", "TE_B"), ("Y",), function={"Y": "A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_ebufn_4",)),
    CellSpec("flintmux_tbuf_16", tbufnn, dict(fingers=8, wn=0.86, wp=1.20),
             ("A", "TE_B"), ("Y",), function={"Y": "A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_ebufn_8",)),
    # --- muxes (issue 5); compact clocked-inverter muxes (generators/mux2ti.py, issue 13) ---
    *[CellSpec(f"flintmux_mux2ti_{d}", mux2ti, dict(nf=d), ("A0", "A1", "S"), ("X",),
               function={"X": "(!S&A0) | (S&A1)"}, kit_peer=(f"sg13g2_mux2_{min(d, 2)}",))
      for d in (1, 2, 4)],
    # compact TG muxes (generators/mux2tg.py); x2/x4 add output fingers (issue 13)
    # (sizes: bench/mux_sizing.py; the x4's first inverter has two 0.64 / 0.88 fingers)
    *[CellSpec(f"flintmux_mux2tg_{d}", mux2tg1, p, ("A0", "A1", "S"), ("X",),
               function={"X": "(!S&A0) | (S&A1)"}, kit_peer=(f"sg13g2_mux2_{min(d, 2)}",))
      for d, p in ((1, {}), (2, dict(nf=2)),
                   (4, dict(nf=4, k1=2, out=dict(wn=0.74, wp=1.12, wn1=0.64, wp1=0.88))))],
    *[CellSpec(f"flintmux_sermux_{d}", sermux, dict(sizes=SERMUX_X2 if d == 2 else {}), ("D0", "D1", "CK"), ("Y",),
               sequential={"clock": "CK", "rise": "D0", "fall": "D1"},
               kit_peer=("sg13g2_dlhq_1", "sg13g2_mux2_1"))
      for d in (1, 2)],
    # --- fixed delay chains (issue 16): long-channel inner stages, kit x1 output inverter;
    # sizes from bench/delay_sizing.py (reports/delay_sizing.md). dly4/dly8 open with a short
    # stage (input capacitance near the kit's); dly2's one long stage must be its first ---
    *[CellSpec(f"flintmux_dly{len(st)}_1", dly, dict(stages=st), ("A",), ("X",),
               function={"X": "A"},
               kit_peer=("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"))
      for st in ([(0.30, 0.75, 1.0), DLY_OUT],
                 [(0.30, 0.60, 0.13)] + [(0.30, 0.60, 0.75)] * 2 + [DLY_OUT],
                 [(0.30, 0.60, 0.13)] + [(0.30, 0.60, 0.4)] * 6 + [DLY_OUT])],
    # --- issue 16, part 2: the current-starved tunable delay and its bias cell (a row cell:
    # it sits beside the tunable cells it biases; bench/tunable_sizing.py --final,
    # reports/tunable.md). The tunable cell's VBN/VBP are held during characterization and
    # the functional check by the bias cell itself at a DC control (CellSpec.bias) ---
    CellSpec("flintmux_dlyt_1", dlyt, dict(n=3, wn=0.30, wp=0.60, out=DLY_OUT[:2]), ("A",), ("X",),
             function={"X": "A"}, analog=("VBN", "VBP"), bias=DLYT_BIAS,
             kit_peer=("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")),
    CellSpec("flintmux_dlybias_1", dlybias, dict(wi=0.50, li=1.0, wd=0.30, wpd=0.60, ld=0.13),
             analog=("VCTRL", "VBN", "VBP"), analog_out=("VBN", "VBP"),
             # the outputs' logic shadow (Verilog model, Liberty function): which way each moves
             function={"VBN": "VCTRL", "VBP": "!VCTRL"},
             # its own control held at the tunable cell's nominal point (static power in the Liberty)
             bias=Bias("flintmux_dlybias_1", "VCTRL", DLYT_BIAS.points, DLYT_BIAS.nominal)),
]}


# Pad-pitch slices (issue 17): kind "slice", CLASS BLOCK, no timing arcs. They are kept out
# of CELLS so the row-cell flows (characterization, Liberty, the tx4 block, funcsim) never
# see them; their checks are tests/test_slices.py. Supplies VDD/VSS, bias track VBIAS.
SLICE_GENERATOR_WHY = "pad-pitch slice on the frame of flintmux.layout.slicecell (klayout.db)"
SLICES: dict[str, CellSpec] = {c.name: c for c in [
    CellSpec("flintmux_tapslice_1", tap_slice, kind="slice", analog=("VBIAS",), why=SLICE_GENERATOR_WHY),
    CellSpec("flintmux_fillslice_1", fill_slice, kind="slice", analog=("VBIAS",), why=SLICE_GENERATOR_WHY),
    CellSpec("flintmux_decapslice_1", decap_slice, kind="slice", analog=("VBIAS",),
             kit_peer=("sg13g2_decap_8",), why=SLICE_GENERATOR_WHY),
    CellSpec("flintmux_swingrefslice_1", swingref_slice, kind="slice", analog=("VBIAS",),
             why=SLICE_GENERATOR_WHY),
    CellSpec("flintmux_tieslice_1", tie_slice, outputs=("TIE_HI", "TIE_LO"), kind="slice", analog=("VBIAS",),
             function={"TIE_HI": "1", "TIE_LO": "0"}, kit_peer=("sg13g2_tiehi", "sg13g2_tielo"),
             why=SLICE_GENERATOR_WHY),
]}

# --- issue 18: the segmented voltage-mode driver slice (eight SST legs, EN0..EN7, a
# pre-driver from DIN; sizes from bench/driver_sizing.py). A slice like the others (CLASS
# BLOCK, no Liberty: see its datasheet); its own checks are tests/test_driver.py.
SLICES.update({c.name: c for c in [
    CellSpec("flintmux_drvslice_1", drv_slice, inputs=("DIN",) + tuple(f"EN{k}" for k in range(DRV_LEGS)),
             outputs=("PAD",), kind="slice", analog=("VBIAS",),
             function={"PAD": "DIN"}, three_state={"PAD": " & ".join(f"!EN{k}" for k in range(DRV_LEGS))},
             kit_peer=("sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"), why=SLICE_GENERATOR_WHY),
]})


def get(name: str) -> CellSpec:
    try:
        return CELLS[name] if name in CELLS else SLICES[name]
    except KeyError:
        raise FlowError(f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS) + sorted(SLICES))}") from None


def select(names: list[str] | None, slices: bool = False) -> list[CellSpec]:
    """The named cells (row cells or slices), else every row cell (and, with ``slices``,
    every slice too)."""
    if names:
        return [get(n) for n in names]
    return list(CELLS.values()) + (list(SLICES.values()) if slices else [])


# --- issue 19: the termination slice (split rppd termination with a 4-bit trim per half;
# sizes from bench/term_sizing.py via the template's [term]). PAD is INOUT USE ANALOG (a
# resistor node: no gate, no diffusion), like the bias track. Its own checks: tests/test_term.py.
SLICES.update({c.name: c for c in [
    CellSpec("flintmux_termslice_1", term_slice,
             inputs=("PD_EN", "PD0", "PD1", "PD2", "PD3", "PU_EN_B", "PU_B0", "PU_B1", "PU_B2", "PU_B3"),
             kind="slice", analog=("PAD", "VBIAS"), why=SLICE_GENERATOR_WHY),
]})
