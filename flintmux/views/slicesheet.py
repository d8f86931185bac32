"""Datasheets of the pad-pitch slices: ``python -m flintmux.views.slicesheet [--commit] [CELL ...]``.

A slice has no timing arc, so its datasheet is made from the committed LEF (size, pins),
the hand CDL (devices), the template's [slice] frame, and for slices with a measured
figure (decap: capacitance and leakage) the committed measurement in reports/slices.toml
(written by ``python -m flintmux.verify.slicebench``). Without ``--commit`` it writes
build/views/cells/<name>/datasheet.md; tests/test_slices.py requires the two to be equal.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

from flintmux.errors import FlowError
from flintmux.layout.template import ROOT, slice_canvas

MEASURED = ROOT / "reports" / "slices.toml"
IMPEDANCE = ROOT / "reports" / "driver_impedance.toml"     # flintmux.verify.driverbench --commit

DESCRIPTION = {
    "tap": "Tap slice: a substrate tie under the VSS strap and an NWell tie under the VDD strap, "
           "the full pad width; no devices. Slices without ties (fill) sit between tap slices.",
    "fill": "Fill slice: the VDD/VSS straps, their spines and the VBIAS track carried through; "
            "no devices and no ties (nothing to protect from latch-up).",
    "tie": "Tie slice: constant TIE_HI and TIE_LO outputs for the driver's static controls. No gate "
           "is on a rail: a diode-connected NMOS holds the first PMOS gate, and each output is a "
           "device drain whose gate is an internal node (as the kit's sg13g2_tiehi/tielo protect "
           "their outputs).",
    "swingref": "Swing reference slice: VBIAS near VDD/2 on the slice's own bias track (never a "
                "supply rail), from a diode-connected PMOS over a diode-connected NMOS; it tracks "
                "VDD across corners. Sizing: bench/swingref_sizing.py (reports/swingref_sizing.md).",
    "drv": "Segmented voltage-mode driver slice: eight identical source-series-terminated legs, "
           "each a tri-state stack enabled by its own EN<k> (pull-up VDD - MPE (ENB<k>) - MPD (DN) - "
           "PAD, pull-down PAD - MND (DN) - MNE (EN<k>) - VSS, and the enable inverter), and a "
           "three-inverter pre-driver DIN -> DN, so PAD = DIN while any leg is on and Z while none "
           "is. The output resistance is R_leg / (enabled legs); R_leg is set by device width "
           "alone (no rppd): every stack device 10 fingers of 1.42 um (NMOS) / 3.10 um (PMOS), "
           "L 0.13 um, about {r_leg} ohm per leg at typ in each direction. The legs are sized so "
           "that all eight reach 50 ohm at the slow corner (slow / typ resistance ~{slow_typ}, fast "
           "/ typ ~{fast_typ}), so one thermometer code reaches 50 ohm at every corner; at typ that is "
           "{code} legs, not eight (eight legs at typ: ~{r_all} ohm). Output levels into 50 ohm to VDD/2: "
           "the second table below (typ, {code} legs: {v_down} V and {v_up} V, wider than a linear 50 ohm "
           "source's VDD/4 .. 3 VDD/4, as the legs' chord resistance is below their slope); the "
           "termination's mid-rail can be the swing reference (VBIAS, flintmux_swingrefslice_1). Sizing: "
           "bench/driver_sizing.py (reports/driver_sizing.md); DIN's capacitance ~10 fF at schematic "
           "level and ~{din} fF extracted (below: its Metal2 riser runs the slice's height to reach both "
           "gate buses of the first inverter), within a flintmux_sermux_2's reach (40 fF is the eye "
           "bench's heavy load). PRBS7 eye at the pad against the kit's IOPadOut16mA/30mA: "
           "reports/driver.md. No Liberty: the load is a terminated line (50 ohm to mid-rail), "
           "which an NLDM table over capacitive loads cannot express, and the characterization "
           "(flintmux.char) serves the row cells only; the Verilog model carries the DIN -> PAD "
           "and EN -> PAD arcs.",
    "decap": "Decap slice: MOS capacitance between VDD and VSS, NMOS (gate VDD) over the substrate "
             "tie, PMOS (gate VSS) in the NWell under the VDD strap. Devices: thin-oxide lv "
             "(sg13_lv_nmos/pmos), as the kit's sg13g2_decap_* cells: roughly 2.5x the capacitance "
             "per area of the 3.3 V thick oxide, at the price of gate leakage, which is measured "
             "below (a thick-oxide decap would leak far less and hold far less charge per slice).",
    "term": "Termination slice: a split rppd line termination, 50 ohm to VDD/2 at the calibrated "
            "code. A pull-down half (PAD to VSS) and a pull-up half (PAD to VDD), each 2 x 50 ohm: a "
            "base leg (PD_EN / PU_EN_B) and four binary-weighted trim legs (PD0..PD3 active high / "
            "PU_B0..PU_B3 active low, bit i = 2^i unit legs); each leg an rppd resistor from PAD and "
            "a MOS switch to the rail (the switch carries 10 % of its leg, and its spread is part of "
            "the trim range). Split rather than single-ended to a mid-rail VTT: at the rails the "
            "switches see the full gate drive (at VDD/2 a switch would see half of it, with a far "
            "larger and more variable resistance), and no VTT supply is needed; the price is "
            "VDD / 200 ohm (6 mA at 1.2 V) while both halves are on. The two halves are calibrated "
            "separately (flintmux.verify.termcal). Sizing: bench/term_sizing.py "
            "(reports/term_sizing.md).",
}


CHECKS = {
    "drv": ["- impedance table on the extracted netlist at three corners (tests/test_driver.py): each "
            "direction falls strictly with the number of legs, and one code per corner puts both "
            "within the tolerance of the target; a damaged copy with one leg's only EN gate contact "
            "removed (flintmux.verify.damage on the GDS) must fail it, and LVS",
            "- in the pad stack beside the kit pad: kit DRC zero, column LVS (tests/test_padstack.py)"],
    "tie": ["- DC at three corners on the extracted netlist: TIE_HI >= 99 % of VDD, TIE_LO <= 1 % of VDD "
            "(unloaded); no MOS gate on VDD or VSS in the hand CDL or the extracted netlist"],
    "swingref": ["- DC at three corners on the extracted netlist: |VBIAS/VDD - 0.5| <= 0.05 and |dV| <= 25 mV "
                 "for a 1 uA step either way; the figures above re-measured and compared with this "
                 "table (1 %)"],
    "term": ["- resistance at every code over 45 conditions (3 kit resistor corners x 5 MOS corners x "
             "-40 / 25 / 125 C) on the extracted netlist with wiring resistance, compared with the "
             "tables here (tests/test_term.py); the table must fall strictly with the code",
             "- the kit LVS recognises every rppd with its W, L and m against the hand CDL"],
    "decap": ["- the figures above re-measured on the extracted netlist and compared with this table "
              "(tolerance 1 %: the table's rounding; the bench is deterministic)"],
}


def drv_figures(path: Path = IMPEDANCE) -> dict[str, str]:
    """The measured figures the driver's description quotes, from reports/driver_impedance.toml
    (the same file as its tables), so a re-measured driver rewrites the prose too."""
    if not path.is_file():
        return dict.fromkeys(("r_leg", "slow_typ", "fast_typ", "code", "r_all", "v_down", "v_up", "din"), "?")
    d = tomllib.loads(path.read_text())
    typ, slow, fast = (d[c] for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"))

    def ratio(c, digits):
        r = sorted(c[w][0] / typ[w][0] for w in ("up", "down"))
        lo, hi = f"{r[0]:.{digits}f}", f"{r[1]:.{digits}f}"
        return lo if lo == hi else f"{lo}-{hi}"
    words = "one two three four five six seven eight".split()
    return dict(r_leg=f"{(typ['up'][0] + typ['down'][0]) / 2:.0f}", slow_typ=ratio(slow, 1), fast_typ=ratio(fast, 2),
                code=words[typ["code"] - 1], r_all=f"{(typ['up'][-1] + typ['down'][-1]) / 2:.0f}",
                v_down=f"{typ['v_down'][typ['code'] - 1]:.2f}", v_up=f"{typ['v_up'][typ['code'] - 1]:.2f}",
                din=f"{typ['din_ff']:.0f}")


def kind_of(name: str) -> str:
    return name.split("_")[1].removesuffix("slice")


def measured(name: str, path: Path = MEASURED) -> dict:
    if not path.is_file():
        return {}
    return tomllib.loads(path.read_text()).get(name, {})


def render(spec) -> str:
    from flintmux.views.lef import lef_path, parse_lef
    lef = lef_path(spec)
    if not lef.is_file():
        raise FlowError(f"{spec.name}: committed LEF {lef} missing; run python -m flintmux.views.lef "
                        f"{spec.name} --commit")
    mac = parse_lef(lef.read_text())[spec.name]
    c = slice_canvas()
    devs = [ln for ln in spec.cdl.read_text().splitlines() if ln[:1] in "MXR"]
    text = DESCRIPTION[kind_of(spec.name)]
    L = [f"# {spec.name}", "", text.format(**drv_figures()) if kind_of(spec.name) == "drv" else text, "",
         f"Generated by `python -m flintmux.views.slicesheet` from the committed LEF, the hand CDL "
         f"and the template; layout by `{spec.make.__module__}` ({spec.why}).", "",
         "## Frame", "",
         "| item | value |", "|---|---|",
         f"| size (LEF) | {mac.size[0]:g} x {mac.size[1]:g} um (width = kit {c.io_reference_macro} LEF width) |",
         f"| supply straps | VSS at y = 0, VDD at y = {c.height:g}, {c.supply_layer}, {c.supply_width:g} um, "
         "centred on the edge (a column alternates mirrored copies: each edge strap is shared) |",
         f"| bias track | VBIAS on {c.bias_layer}, {c.bias_width:g} um at y = {c.bias_offset:g} um, "
         "with a vertical spine at mid-width |",
         f"| signal pins | {c.pin_layer}, at the VDD edge (facing the core) |",
         f"| tie policy | {c.tap_policy} |", "",
         "## Pins", "", "| pin | direction | use |", "|---|---|---|"]
    for p in list(spec.outputs) + list(spec.inputs) + list(spec.analog) + ["VDD", "VSS"]:
        d = ("output" if p in spec.outputs else "input" if p in spec.inputs else "inout")
        use = {"VDD": "power", "VSS": "ground", "VBIAS": "analog (bias track)"}.get(
            p, "analog" if p in spec.analog else "signal")
        L.append(f"| {p} | {d} | {use} |")
    L += ["", "## Devices (hand CDL)", ""]
    L += ([f"    {d}" for d in devs] if devs else ["None: the CDL has pins and no elements."])
    m = measured(spec.name)
    if m:
        L += ["", "## Measured (ngspice on the Magic-extracted netlist)", "",
              f"Command: `{m['command']}`. {m['method']}", "",
              "| corner | " + " | ".join(m["columns"]) + " |",
              "|---|" + "---|" * len(m["columns"])]
        for corner, vals in m["corners"].items():
            L.append(f"| {corner} | " + " | ".join(f"{v:.4g}" for v in vals) + " |")
        if m.get("note"):
            L += ["", m["note"]]
    if kind_of(spec.name) == "drv":
        L += impedance_section()
    if kind_of(spec.name) == "term":           # issue 19: its measured tables (reports/term.toml)
        from flintmux.views.termsheet import section
        L += section()
    L += ["", "## Checks (make check: tests/test_slices.py)", "",
          "- kit DRC --no_density: zero, in a column tap / slice / slice / tap (alternately mirrored), "
          "two columns side by side",
          "- kit LVS against the hand CDL" + (" (no devices: see flintmux.verify.slices.empty_lvs)"
                                              if not devs else ""),
          "- not a kit cell: XOR against sg13g2_stdcell and sg13g2_io"]
    L += CHECKS.get(kind_of(spec.name), [])
    L.append("")
    return "\n".join(L)


def impedance_section(path: Path = IMPEDANCE) -> list[str]:
    """The driver's impedance tables and codes (reports/driver_impedance.toml)."""
    if not path.is_file():
        # as measured() does for reports/slices.toml: a copy of the repository without reports/
        # still builds; the committed datasheet (compared in tests/test_slices.py) has the table
        return ["", "## Output impedance", "",
                f"Not measured here ({path.name} missing): python -m flintmux.verify.driverbench --commit."]
    d = tomllib.loads(path.read_text())
    corners = [k for k, v in d.items() if isinstance(v, dict)]
    n = len(d[corners[0]]["up"])
    head = ["| corner | direction | " + " | ".join(f"{k} leg{'s' if k > 1 else ''}" for k in range(1, n + 1)),
            "|---|---|" + "---|" * n]
    L = ["", "## Output impedance (ngspice on the Magic-extracted netlist)", "",
         f"Command: `{d['command']}`. {d['method']}. Target {d['target_ohm']:g} ohm "
         f"+-{d['tolerance']:.0%}, one code for both directions (a leg's enable serves both).", "",
         "At the nominal levels (3/4 VDD pulling up, 1/4 VDD pulling down; the check's table), ohm:", "",
         head[0] + " | code (legs on) |", head[1] + "---|"]
    for c in corners:
        for way in ("up", "down"):
            L.append(f"| {c} | pulling {way} | " + " | ".join(f"{r:.1f}" for r in d[c][way])
                     + f" | {d[c]['code'] if way == 'up' else ''} |")
    if all("din_ff" in d[c] for c in corners):
        L += ["", "DIN capacitance (charge of one rising edge over VDD, all legs on, extracted): "
              + ", ".join(f"{c} {d[c]['din_ff']:.1f} fF" for c in corners) + "."]
    L += ["", "Codes: thermometer, EN0..EN<k-1> = 1, the rest 0; the code column is the number "
          "of legs whose worse direction is nearest the target.", "",
          "At each code's own operating point into 50 ohm to VDD/2 (PAD level V / slope ohm). The "
          "MOS-only legs are far from linear: with few legs PAD sits further from the rail, where "
          "the stacks' slope resistance climbs, so these steps are much coarser than 1/k and no "
          "code lands within the tolerance here (reports/unmet.toml; series rppd per leg is the "
          "cure):", "", head[0] + " |", head[1]]
    for c in corners:
        for way in ("up", "down"):
            L.append(f"| {c} | pulling {way} | " + " | ".join(
                f"{v:.3f} / {r:.0f}" for v, r in zip(d[c][f"v_{way}"], d[c][f"{way}_op"])) + " |")
    return L


def write(spec, commit: bool = False) -> Path:
    from flintmux.layout.build import VIEWS
    out = spec.folder / "datasheet.md" if commit else VIEWS / "cells" / spec.name / "datasheet.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(spec))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.views.slicesheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--commit", action="store_true")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.library import SLICES, get
        for spec in ([get(n) for n in a.cells] if a.cells else list(SLICES.values())):
            print(f"[sheet] {spec.name:24s} {write(spec, a.commit)}")
    except (FlowError, ValueError, KeyError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
