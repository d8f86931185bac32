"""Schematic-level sizing sweep of the termination slice (issue 19), before drawing.

Topology (the hand CDL of flintmux_termslice_1): a split termination, each half 2 x 50 ohm
(pull-down to VSS through NMOS switches, pull-up to VDD through PMOS switches), each half a
base leg plus four binary-weighted trim legs (bit i = 2^i unit legs in parallel), each leg
an rppd resistor in series with its switch.

Design equations (per half, nominal R_HALF = 100 ohm at typ):
  base leg conductance  G_b = GB / R_HALF           (GB: the range's low end, code 0)
  unit leg conductance  G_u = GS / R_HALF           (GS: one code step, as a fraction)
  so G(code) = (GB + code * GS) / R_HALF, code 0..15.
  Of each leg's resistance a share F is the switch (its width from the kit model's
  on-resistance at typ), the rest rppd (W fixed, L from the kit's rppd formula).
The range must cover the worst resistor corner (+-10 % sheet resistance, cornerRES.lib), the
temperature coefficient (+170 ppm/K) and the switches' own spread, with a code to spare at
each end; the step must let the calibration land within +-5 % (one step, see termcal).

Per candidate switch share F: every condition (3 resistor corners x 5 MOS corners x -40/25/125 C)
is simulated; reported: the spread of the line resistance at the typ-calibrated code (the
uncalibrated spread), the code each condition needs, the calibrated worst error (replica
calibration of each half, flintmux.verify.termcal) and the switch gate area.

    python -m bench.term_sizing [--report reports/term_sizing.md]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.layout.build import BUILD  # noqa: E402
from flintmux.layout.tech import snap  # noqa: E402
from flintmux.verify import termbench as T  # noqa: E402
from flintmux.verify import termcal  # noqa: E402

RSH = 260.0          # ohm/sq, rppd typ (cornerRES.lib res_typ rsh_rppd)
XW = 0.006           # um, rppd width bias (resistors_mod.lib weff = w + 0.006u)
RZ = 35.0            # ohm um, rppd end resistance per end (rzspec 35e-6 ohm m / w)
# on-resistance x width at the unit's finger width (two fingers per unit), L 0.13, Vgs = 1.2 V,
# Vds 10 mV, tt 25 C, measured with the kit models (a single 170 um finger reads 2.3x worse:
# the model's width scaling; the layout is fingers, so the sizing uses fingers too)
RON_N = 723.0        # ohm um: sg13_lv_nmos, 0.72 um fingers
RON_P = 1988.0       # ohm um: sg13_lv_pmos, 2.45 um fingers
L_SW = 0.13          # switch gate length (lv minimum)


@dataclass(frozen=True)
class Sizing:
    gb: float = 0.84          # code 0 conductance / nominal
    gs: float = 0.024         # step / nominal
    f: float = 0.10           # switch share of each leg's resistance at typ
    wu: float = 1.0           # unit rppd width (um)
    wb: float = 10.0          # base rppd width (um): 12 mA worst-case DC at 1.2 mA/um (kit Imax)
    # wiring allowance per leg (ohm, at typ), modelled as a series resistor here and taken off
    # the rppd: measured on the first drawn layout's RC extraction (rppd 14.24 / 3.855 um long):
    # unit leg 4430 ohm extracted vs 4167 designed, base leg 125.3 vs 119.0 (contacts, vias,
    # the narrow fingers' source/drain, the supply path to the strap; see reports/term_sizing.md)
    wire_u: float = 263.0
    wire_b: float = 6.3

    def legs(self) -> dict:
        ru, rb = T.R_HALF / self.gs, T.R_HALF / self.gb
        out = {}
        for name, r, w, wire in (("unit", ru, self.wu, self.wire_u), ("base", rb, self.wb, self.wire_b)):
            rres = (1 - self.f) * r - wire
            length = snap((rres - 2 * RZ / w) * (w + XW) / RSH)
            out[name] = dict(w=w, l=length, wire=wire)
        # unit switch: two fingers; the base switch is nb units (its share of the base leg the same)
        u = out["unit"]
        u["fn"], u["fp"] = snap(RON_N / (self.f * ru) / 2), snap(RON_P / (self.f * ru) / 2)
        out["base"]["units"] = round(self.gb / self.gs)
        return out

    def netlist(self) -> str:
        lg = self.legs()
        u, b = lg["unit"], lg["base"]
        lines = [f"* term sizing candidate {self}", f".subckt {T.CELL} {' '.join(T.PINS)}"]
        def sw(kind: str, d: str, g: str, units: int) -> str:
            f, s_, model = (u["fn"], "VSS", "nmos") if kind == "n" else (u["fp"], "VDD", "pmos")
            return f"{d} {g} {s_} {s_} sg13_lv_{model} w={snap(2 * units * f)}u l={L_SW}u ng={2 * units}"
        nb = b["units"]
        lines += [f"XRDB PAD wdb VSS rppd w={b['w']}u l={b['l']}u", f"RWDB wdb ndb {b['wire']:g}",
                  "XMDB " + sw("n", "ndb", "PD_EN", nb),
                  f"XRUB PAD wub VSS rppd w={b['w']}u l={b['l']}u", f"RWUB wub nub {b['wire']:g}",
                  "XMUB " + sw("p", "nub", "PU_EN_B", nb)]
        for i in range(T.BITS):
            m = 2 ** i
            lines += [f"XRD{i} PAD wd{i} VSS rppd w={u['w']}u l={u['l']}u m={m}", f"RWD{i} wd{i} nd{i} {u['wire'] / m:g}",
                      f"XMD{i} " + sw("n", f"nd{i}", f"PD{i}", m),
                      f"XRU{i} PAD wu{i} VSS rppd w={u['w']}u l={u['l']}u m={m}", f"RWU{i} wu{i} nu{i} {u['wire'] / m:g}",
                      f"XMU{i} " + sw("p", f"nu{i}", f"PU_B{i}", m)]
        lines += [".ends", ""]
        return "\n".join(lines)

    def gate_area(self) -> float:
        lg = self.legs()
        u = lg["unit"]
        return (lg["base"]["units"] + 15) * 2 * (u["fn"] + u["fp"]) * L_SW


CANDIDATES = [Sizing(f=f) for f in (0.05, 0.10, 0.15)]
CHOSEN = Sizing()


def switch_spread(s: Sizing, work: Path) -> list[str]:
    """Rows: the base legs' switches alone (on, 10 mV across, source at the rail), ohm, at every
    MOS corner (at its supply) and temperature: the switch resistance and its spread."""
    from flintmux.layout.tech import kit_root
    from flintmux.verify.slicebench import ngspice
    u, nb = s.legs()["unit"], s.legs()["base"]["units"]
    lib = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    rows = []
    for mos, vdd in T.MOS_CORNERS.items():
        vals = []
        for temp in T.TEMPS:
            lines = [f".lib '{lib}' {mos}", f".temp {temp}", f"Vdd vdd 0 {vdd}",
                     f"XN dn vdd 0 0 sg13_lv_nmos w={snap(2 * nb * u['fn'])}u l={L_SW}u ng={2 * nb}", "Vdn dn 0 0.01",
                     f"XP dp 0 vdd vdd sg13_lv_pmos w={snap(2 * nb * u['fp'])}u l={L_SW}u ng={2 * nb}",
                     f"Vdp dp 0 {vdd - 0.01:g}"]
            v = ngspice(f"sw_{mos}_{temp:g}", lines, ["op", "let rn = 0.01 / abs(i(vdn))", "let rp = 0.01 / abs(i(vdp))",
                                                       "print rn", "print rp"], work)
            vals.append(f"{v['rn']:.1f} / {v['rp']:.1f}")
        rows.append(f"| {mos} ({vdd:g} V) | " + " | ".join(vals) + " |")
    return rows


def evaluate(s: Sizing, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    net = work / "term_schematic.spice"
    net.write_text(s.netlist())
    res = {c: termcal.measure(net, T.PINS, c, work, tag="sz") for c in T.CONDITIONS}
    return termcal.summarise(res)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.term_sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "term_sizing.md")
    a = ap.parse_args(argv)
    rows = ["# Termination slice sizing (schematic, kit models)", "",
            "Generated by `python -m bench.term_sizing` (see its docstring for the design equations). "
            f"{len(T.CONDITIONS)} conditions: resistor corners {', '.join(T.RES_CORNERS)} x MOS corners "
            f"{', '.join(f'{m} ({v:g} V)' for m, v in T.MOS_CORNERS.items())} x "
            f"{', '.join(f'{t:g}' for t in T.TEMPS)} C. Line resistance = both halves on, small signal "
            f"at VDD/2 ({T.F_LOW:g} Hz). Switch on-resistance x width at typ (L 0.13 um, Vgs = VDD, "
            f"10 mV): NMOS {RON_N:g}, PMOS {RON_P:g} ohm um (ngspice, kit models).", "",
            "| switch share F | unit rppd W x L um | base rppd W x L um | unit NMOS / PMOS fingers x W um | "
            "base switch | gate area um2 | R(typ code) over all conditions, ohm | "
            "codes needed (PD / PU) | calibrated worst error |",
            "|---|---|---|---|---|---|---|---|---|"]
    for s in CANDIDATES:
        r = evaluate(s, BUILD / "bench" / "term_sizing" / f"f{s.f:g}")
        lg = s.legs()
        u, b = lg["unit"], lg["base"]
        mark = " (chosen)" if s == CHOSEN else ""
        rows.append(
            f"| {s.f:g}{mark} | {u['w']:g} x {u['l']:g} | {b['w']:g} x {b['l']:g} | 2 x {u['fn']:g} / 2 x {u['fp']:g} | "
            f"{b['units']} units | {s.gate_area():.1f} | {r['uncal_min']:.1f} .. {r['uncal_max']:.1f} "
            f"(code {r['typ_code']}) | {r['pd_codes'][0]}..{r['pd_codes'][1]} / {r['pu_codes'][0]}..{r['pu_codes'][1]} "
            f"| {r['cal_worst'] * 100:+.2f} % ({r['cal_min']:.2f} .. {r['cal_max']:.2f} ohm) |")
        print(rows[-1], flush=True)
    rows += ["", "Base-leg switches of the chosen candidate alone (NMOS / PMOS, ohm; 10 mV across, gate at "
             "the full supply): the switch resistance and its spread, which the trim range covers "
             "(the base leg is 119 ohm at typ, of which the switch was sized to be 10 %).", "",
             "| MOS corner | " + " | ".join(f"{t:g} C" for t in T.TEMPS) + " |", "|---|" + "---|" * len(T.TEMPS)]
    rows += switch_spread(CHOSEN, BUILD / "bench" / "term_sizing" / "switch")
    rows += ["", "Each leg carries a series wiring allowance (unit "
             f"{CHOSEN.wire_u:g} ohm, base {CHOSEN.wire_b:g} ohm at typ) measured on the first drawn layout's RC "
             "extraction and taken off its rppd, so the schematic reads what the extracted layout reads "
             "(the datasheet's table is the extracted one). Calibrated error: the worse comparator offset "
             f"(+-2 mV) at every condition, the line with both halves on at the codes picked; the successive "
             f"approximation trips at R = {1 + termcal.TRIP:g} x R_EXT (R_EXT less the pad wiring both halves "
             f"share on the extracted layout, {termcal.R_SHARED:g} ohm: flintmux.verify.termcal; this schematic has no "
             "shared wiring, so its calibrated line reads about 0.2 ohm below the layout's) and so lands up to "
             "one step below it, and the line's small-signal resistance (the table) reads about 1 % above "
             "the replica's DC (chord) resistance V/I (the switches are not linear resistors).", ""]
    ext = ROOT / "reports" / "term.toml"
    if ext.is_file():
        import tomllib
        m = tomllib.loads(ext.read_text())
        rows += [f"Schematic (this table, chosen row) against the extracted layout (reports/term.toml): "
                 f"uncalibrated {m['uncal'][0]:.1f} .. {m['uncal'][1]:.1f} ohm at code {m['typ_code']}, "
                 f"calibrated {m['cal'][0]:.2f} .. {m['cal'][1]:.2f} ohm, codes PD {m['pd_codes'][0]}..{m['pd_codes'][1]} "
                 f"/ PU {m['pu_codes'][0]}..{m['pu_codes'][1]}.", ""]
    rows += [
             "Chosen: F = 0.1. F = 0.05 halves the switches' part of the spread but doubles their gate "
             "area and finger widths (a 4.8 um PMOS finger row and longer rppd do not fit the 40 um "
             "slice with both rppd bands); F = 0.15 needs codes beyond the range at the worst corners "
             "(a code pinned at 0 or 15 cannot land the calibration).", ""]
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
