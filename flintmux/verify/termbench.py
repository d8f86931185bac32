"""Benches of the termination slice (issue 19): resistance at every trim code, over the
kit's resistor corners x MOS corners x temperature, in ngspice, on any netlist of the slice
(the sizing bench's schematic, or the extracted layout with its wiring resistance).

The slice (cells/flintmux_termslice_1) is a split termination: a pull-down half (PAD to
VSS: rppd legs, each in series with an NMOS switch) and a pull-up half (PAD to VDD: rppd
legs with PMOS switches), each 2 x the nominal, so the line sees the nominal to VDD/2.
Each half has a base leg (PD_EN / PU_EN_B) and four binary-weighted trim legs
(PD0..PD3 / PU_B0..PU_B3, weight 2^i units).

Figures (small signal, AC 1 V at the pad through an ideal source biased at VDD/2):

* ``pd[k]``   pull-down half alone (PD_EN on, PD code k, pull-up off), ohm
* ``pu[k]``   pull-up half alone (PU_EN_B on, PU code k, pull-down off), ohm
* ``both[k]`` both halves on at code k: the resistance the line sees, ohm
* ``line[(pd, pu)]``  both halves on at PD code pd and PU code pu (the code pairs asked for:
  a calibration picks each half's code on its own), ohm; the halves share the pad's wiring, so
  this is not the parallel of ``pd[pd]`` and ``pu[pu]`` (that reads ~0.2 ohm low)
* ``z4g[k]``  |Z| of ``both`` at ``F_HIGH`` (4 GHz): the parasitic capacitance at the pad
* ``rep_pd[k]``, ``rep_pu[k]``  the calibration replica's node voltage (DC): the half alone
  against ``R_EXT`` to the opposite rail (flintmux.verify.termcal reads these)

One ngspice process per condition; the codes and pairs are swept inside it (alter on the control
sources).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from flintmux.layout.tech import kit_root
from flintmux.layout.template import term
from flintmux.verify.slicebench import ngspice

CELL = "flintmux_termslice_1"
BITS = term().bits
CODES = tuple(range(2 ** BITS))
R_NOM = term().r_nominal     # ohm: the line's characteristic impedance (a 50 ohm link)
R_HALF = 2 * R_NOM           # each half, so the two in parallel give R_NOM at VDD/2
R_EXT = R_HALF               # calibration: external precision resistor (0.1 %), one per half
F_LOW = 1e3                  # Hz: resistance (far below any RC corner)
F_HIGH = 4e9                 # Hz: the target data rate's fundamental (8 Gb/s) and more

PD_PINS = [f"PD{i}" for i in range(BITS)]
PU_PINS = [f"PU_B{i}" for i in range(BITS)]
CONTROL = ["PD_EN", "PU_EN_B", *PD_PINS, *PU_PINS]
PINS = ["PD_EN", *PD_PINS, "PU_EN_B", *PU_PINS, "PAD", "VBIAS", "VDD", "VSS"]

# kit resistor corners (cornerRES.lib) x MOS corners (cornerMOSlv.lib, at their supply) x temperature
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
MOS_CORNERS = {"mos_tt": 1.20, "mos_ss": 1.08, "mos_ff": 1.32, "mos_sf": 1.20, "mos_fs": 1.20}
TEMPS = (-40.0, 25.0, 125.0)


@dataclass(frozen=True)
class Condition:
    res: str
    mos: str
    temp: float

    @property
    def vdd(self) -> float:
        return MOS_CORNERS[self.mos]

    @property
    def name(self) -> str:
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.res.removeprefix('res_')}_{self.mos.removeprefix('mos_')}_{t}C"


TYP = Condition("res_typ", "mos_tt", 25.0)
CONDITIONS = tuple(Condition(r, m, t) for r in RES_CORNERS for m in MOS_CORNERS for t in TEMPS)


def _bits(code: int) -> list[int]:
    return [(code >> i) & 1 for i in range(BITS)]


def _levels(vdd: float, pd: int | None, pu: int | None) -> dict[str, float]:
    """Control pin voltages: pd / pu = the half's code, or None for that half off."""
    v = {"PD_EN": vdd if pd is not None else 0.0, "PU_EN_B": 0.0 if pu is not None else vdd}
    for i, b in enumerate(_bits(pd or 0)):
        v[PD_PINS[i]] = vdd * b if pd is not None else 0.0
    for i, b in enumerate(_bits(pu or 0)):
        v[PU_PINS[i]] = vdd * (1 - b) if pu is not None else vdd
    return v


def deck(netlist: Path, ports: list[str], cond: Condition, codes=CODES, pairs=()) -> tuple[list[str], list[str]]:
    """(circuit lines, control lines) of one condition's deck: every figure at `codes`, ``line`` at
    each (PD code, PU code) of `pairs`."""
    models = kit_root() / "libs.tech/ngspice/models"
    vdd = cond.vdd
    nodes = {p: p.lower() for p in ports}
    nodes["VSS"] = "0"
    missing = [p for p in PINS if p not in ports]
    if missing:
        raise ValueError(f"{netlist}: the {CELL} subckt lacks pins {missing}")
    lines = [f".lib '{models / 'cornerMOSlv.lib'}' {cond.mos}", f".lib '{models / 'cornerRES.lib'}' {cond.res}",
             f".include '{netlist}'", f".temp {cond.temp}",
             # rshunt: a 1e12 ohm leak on every node (5e-11 of the line) for the extraction's
             # floating conductors (32 capacitor-only islands), which otherwise leave the first
             # operating point singular: gmin and source stepping fail into a transient op, ~1 s
             # of each deck (as driverbench and bench/tx_eye do)
             ".option noacct rshunt=1e12",
             f"Vdd vdd 0 {vdd}", "Rbias vbias 0 1G",
             f"Vpad src 0 DC {vdd / 2} AC 1", "Rser src pad 1m",
             *[f"V{p} {nodes[p]} 0 DC 0" for p in CONTROL],
             f"X1 {' '.join(nodes[p] for p in ports)} {CELL}"]
    ctl: list[str] = []

    def set_levels(lv: dict[str, float]) -> None:
        ctl.extend(f"alter V{p} dc={v:g}" for p, v in lv.items())

    def ac(tag: str) -> None:
        ctl.extend([f"ac lin 1 {F_LOW:g} {F_LOW:g}", f"let {tag} = mag(v(pad)) / mag(i(vpad))", f"print {tag}"])

    for k in codes:
        set_levels(_levels(vdd, k, None))
        ac(f"pd{k}")
        set_levels(_levels(vdd, None, k))
        ac(f"pu{k}")
        set_levels(_levels(vdd, k, k))
        ac(f"both{k}")
        ctl.extend([f"ac lin 1 {F_HIGH:g} {F_HIGH:g}", f"let z4g{k} = mag(v(pad)) / mag(i(vpad))", f"print z4g{k}"])
    for pd, pu in pairs:
        set_levels(_levels(vdd, pd, pu))
        ac(f"line{pd}_{pu}")
    # calibration replica: the pad through R_EXT to the opposite rail; its DC node voltage
    ctl.append(f"alter Rser {R_EXT:g}")
    for half, rail in (("pd", vdd), ("pu", 0.0)):
        ctl.append(f"alter Vpad dc={rail:g}")
        for k in codes:
            set_levels(_levels(vdd, k, None) if half == "pd" else _levels(vdd, None, k))
            ctl.extend(["op", f"let rep_{half}{k} = v(pad)", f"print rep_{half}{k}"])
    return lines, ctl


_NAME = re.compile(r"^(pd|pu|both|z4g|rep_pd|rep_pu)(\d+)$")
_LINE = re.compile(r"^line(\d+)_(\d+)$")


def measure(netlist: Path, ports: list[str], cond: Condition, workdir: Path, tag: str = "term",
            codes=CODES, pairs=()) -> dict:
    """One condition: {figure: [value per code]} and ``line``: {(PD code, PU code): ohm} for
    `pairs` (see the module docstring)."""
    pairs = sorted(set(pairs))
    bad = [p for p in pairs if not all(k in CODES for k in p)]
    if bad:
        raise ValueError(f"code pairs {bad} outside the codes {CODES[0]} .. {CODES[-1]}")
    lines, ctl = deck(netlist, ports, cond, codes, pairs)
    v = ngspice(f"{tag}_{cond.name}", lines, ctl, workdir)
    out: dict[str, dict[int, float]] = {}
    line: dict[tuple[int, int], float] = {}
    for key, val in v.items():
        m = _NAME.match(key)
        if m:
            out.setdefault(m.group(1), {})[int(m.group(2))] = val
        elif m := _LINE.match(key):
            line[int(m.group(1)), int(m.group(2))] = val
    want = ("pd", "pu", "both", "z4g", "rep_pd", "rep_pu")
    if any(set(out.get(w, {})) != set(codes) for w in want) or set(line) != set(pairs):
        raise ValueError(f"ngspice printed an incomplete table for {tag} {cond.name}; see {workdir}")
    return {**{w: [out[w][k] for k in codes] for w in want}, "line": line}


def monotonic_problems(values: list[float], what: str) -> list[str]:
    """Resistance must fall strictly as the code rises (each code adds conductance)."""
    return [f"{what}: code {k + 1} reads {b:.3f} ohm, not below code {k}'s {a:.3f} ohm"
            for k, (a, b) in enumerate(zip(values, values[1:])) if not b < a]
