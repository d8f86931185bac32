"""The cell list: every flintmux cell, its generator and its logic pins.

A new cell joins the library (build, DRC, LVS, extraction, simulation, block)
by one entry here plus its folder cells/<name>/ with the hand-written CDL and
the Verilog model.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from flintmux.errors import FlowError
from flintmux.layout.generators.tinv import tinv
from flintmux.layout.generators.tbufnn import tbufnn
from flintmux.layout.generators.tristate import tristate
from flintmux.layout.generators.mux import SERMUX_X2, sermux
from flintmux.layout.generators.mux2ti import mux2ti
from flintmux.layout.generators.mux2tg import mux2tg1
from flintmux.layout.generators.dly import dly
from flintmux.layout.generators.slices import decap_slice, fill_slice, swingref_slice, tap_slice, tie_slice
from flintmux.layout.template import ROOT

CELLS_DIR = ROOT / "cells"
DLY_OUT = (0.74, 1.12, 0.13)        # delay chains' output inverter (wn, wp, L): the kit's x1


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
    analog: tuple[str, ...] = ()    # bias pins (slices: VBIAS), INOUT USE ANALOG in the LEF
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

    def sim_vectors(self) -> tuple[list[dict[str, int]] | None, int]:
        """(vectors, warm-up rows) for the functional check; None = exhaustive."""
        if self.sequential:
            from flintmux.layout.vectors import SERIALISER_WARMUP, serialiser
            q = self.sequential
            return serialiser(clock=q["clock"], rise=q["rise"], fall=q["fall"]), SERIALISER_WARMUP
        return None, 0

    def draw(self):
        return self.make(name=self.name, **self.params)


CELLS: dict[str, CellSpec] = {c.name: c for c in [
    CellSpec("flintmux_tinv_1", tinv, dict(wn=0.64, wp=0.90), ("A", "TE_B"), ("Y",),
             function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_2",)),
    # --- tri-state inverters and buffers x4/x16, buffers x1 (issue 4) ---
    CellSpec("flintmux_tinv_4", tristate,
             dict(fingers=3, wn=0.86, wp=1.20, n_te=1, output="A"),
             ("A", "TE_B"), ("Y",), function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_4",)),
    CellSpec("flintmux_tinv_16", tristate,
             dict(fingers=9, a_fingers=14, wn=0.83, wp=1.17, n_te=2),
             ("A", "TE_B"), ("Y",), function={"Y": "!A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_einvn_8",)),
    CellSpec("flintmux_tbuf_1", tristate,
             dict(fingers=1, wn=0.74, wp=1.04, n_te=1, n_pre=1, output="A"),
             ("A", "TE_B"), ("Y",), function={"Y": "A"}, three_state={"Y": "TE_B"},
             kit_peer=("sg13g2_ebufn_2",)),
    CellSpec("flintmux_tbuf_4", tristate,
             dict(fingers=3, wn=0.86, wp=1.20, n_te=1, n_pre=1, output="A"),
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
