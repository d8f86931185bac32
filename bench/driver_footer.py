"""Phase 2, sized at schematic level before drawing: sg13_hv_nmos sleep footers on the driver legs.

The thesis's high-threshold sleep transistor: each leg's pull-down stack (MNE's source) and
the pre-driver's and enable inverters' NMOS sources reach VSS through an sg13_hv_nmos footer
(L 0.45 um, the hv minimum), gated by SLEEPB (= VDD while driving, VSS in standby; a sleep
input SLEEP would drive it through an inverter). Nothing of this is drawn yet: the netlists
here are the hand CDL of flintmux_drvslice_1 (lv-only) and the same CDL with the footers
added (``footer_cdl``), each simulated as a schematic; the lv-only slice's extracted netlist
is measured beside them (its leakage is its schematic's: Magic adds capacitance only).

Standby: every EN = 0, SLEEPB = 0, DIN at 0 and at VDD (the mean of the two is quoted), PAD
held at VDD/2 (an idle termination). Leakage = the current drawn from VDD, and the current
into PAD. Cost while driving: R of eight legs pulling down at 1/4 VDD (the impedance
bench's nominal point) with the footers on (SLEEPB = VDD), against the lv-only slice.

    python -m bench.driver_footer [--report reports/driver_footer.md]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.conditions import CORNERS  # noqa: E402
from flintmux.layout.build import BUILD  # noqa: E402
from flintmux.layout.library import get  # noqa: E402
from flintmux.layout.tech import kit_root  # noqa: E402
from flintmux.verify import driverbench as DB  # noqa: E402
from flintmux.verify.funcsim import rewrite_spice  # noqa: E402
from flintmux.verify.slicebench import extracted, ngspice  # noqa: E402

CELL = DB.CELL
OUT = BUILD / "bench" / "driver_footer"
FOOTER_L = 0.45           # um: the sg13_hv_nmos minimum length
LEG_FOOTERS = (5.0, 10.0, 20.0, 40.0)   # um of hv footer width per leg (swept)
PRE_FOOTER = 40.0         # um: the pre-driver's and enable inverters' shared footer


def footer_cdl(text: str, leg_w: float, pre_w: float) -> str:
    """The hand CDL with footers: every NMOS source on VSS moves to a footer node (vfl<k> for
    leg k's MNE and MNI, vfp for the pre-driver), each footer an hv NMOS to VSS gated by SLEEPB."""
    out, legs = [], set()
    for ln in text.splitlines():
        f = ln.split()
        if ln.startswith(".SUBCKT"):
            ln = ln.replace(" VBIAS VDD VSS", " SLEEPB VBIAS VDD VSS")
        elif f and f[0][0] == "M" and f[5] == "sg13_lv_nmos" and f[3] == "VSS":
            m = re.match(r"M(?:NE|NI)(\d+)$", f[0])
            node = f"vfl{m.group(1)}" if m else "vfp"
            if m:
                legs.add(m.group(1))
            f[3] = node
            ln = " ".join(f)
        elif f and f[0] == ".ENDS":
            out += [f"XMFL{k} vfl{k} SLEEPB VSS VSS sg13_hv_nmos w={leg_w}u l={FOOTER_L}u" for k in sorted(legs)]
            out.append(f"XMFP vfp SLEEPB VSS VSS sg13_hv_nmos w={pre_w}u l={FOOTER_L}u")
        out.append(ln)
    return "\n".join(out) + "\n"


def _nets(leg_w: float | None) -> tuple[Path, list[str]]:
    spec = get(CELL)
    OUT.mkdir(parents=True, exist_ok=True)
    text = spec.cdl.read_text()
    if leg_w is not None:
        text = footer_cdl(text, leg_w, PRE_FOOTER)
    text, _ = rewrite_spice("\n".join(ln for ln in text.splitlines() if not ln.startswith("*")))
    p = OUT / (f"{CELL}_footer_{leg_w:g}.spice" if leg_w is not None else f"{CELL}_sch.spice")
    p.write_text(text)
    ports = next(ln for ln in text.splitlines() if ln.startswith(".SUBCKT")).split()[2:]
    return p, ports


def standby(net: Path, ports: list[str], corner: str, tag: str) -> dict[str, float]:
    """Leakage (nA) from VDD and into PAD, all legs off, the footers off, mean over DIN = 0 / VDD."""
    c = CORNERS[corner]
    vdd = c["vdd"]
    hv = kit_root() / "libs.tech/ngspice/models/cornerMOShv.lib"
    nm = {"PAD": "pad", "DIN": "din", "VDD": "vdd", "VSS": "0", "VBIAS": "vbias", "SLEEPB": "0"}
    nm.update({p: "0" for p in ports if p.startswith("EN")})
    lines = [f".lib '{kit_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'}' {c['lib']}",
             f".lib '{hv}' {c['lib']}", f".include '{net}'", f".temp {c['temp']}", ".option noacct",
             f"Vdd vdd 0 {vdd}", "Vdin din 0 0", f"Vpad pad 0 {vdd / 2}", "Rbias vbias 0 1G",
             f"X1 {' '.join(nm[p] for p in ports)} {CELL}"]
    # the first point's currents go into shell variables (each op makes a new plot)
    prints = ["op", "let ia = -i(vdd)", "let pa = i(vpad)", "set sia = $&ia", "set spa = $&pa",
              f"alter vdin dc={vdd}", "op",
              "let idd = ($sia - i(vdd)) / 2 * 1e9", "let ipad = ($spa + i(vpad)) / 2 * 1e9", "print idd", "print ipad"]
    v = ngspice(f"sb_{tag}_{corner}", lines, prints, OUT)
    return {"idd": v["idd"], "ipad": v["ipad"]}


IOVDD = 3.3               # V: the pad ring's supply, a legal gate level for an hv footer


def r8_down(net: Path, ports: list[str], corner: str, tag: str, sleepb: float | None = None) -> float:
    """Eight legs pulling down: R at 1/4 VDD (ohm), footers on (SLEEPB at ``sleepb``, default VDD)."""
    c = CORNERS[corner]
    vdd = c["vdd"]
    sleepb = vdd if sleepb is None else sleepb
    hv = kit_root() / "libs.tech/ngspice/models/cornerMOShv.lib"
    nm = {"PAD": "pad", "DIN": "0", "VDD": "vdd", "VSS": "0", "VBIAS": "vbias", "SLEEPB": "slb"}
    nm.update({p: "vdd" for p in ports if p.startswith("EN")})
    lines = [f".lib '{kit_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'}' {c['lib']}",
             f".lib '{hv}' {c['lib']}", f".include '{net}'", f".temp {c['temp']}", ".option noacct",
             f"Vdd vdd 0 {vdd}", f"Vslb slb 0 {sleepb}", f"Vpad pad 0 {vdd / 4}", "Rbias vbias 0 1G",
             f"X1 {' '.join(nm[p] for p in ports)} {CELL}"]
    dv = DB.DV
    prints = [f"dc vpad {vdd / 4 - dv:.6g} {vdd / 4 + dv:.6g} {dv * DB.STEP_FRAC:.6g}", "let ip = i(vpad)",
              f"let r = {2 * dv * DB.STEP_FRAC:.6g} / abs(ip[2] - ip[0])", "print r"]
    return ngspice(f"r8_{tag}_{corner}_{sleepb:g}", lines, prints, OUT)["r"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.driver_footer", description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "driver_footer.md")
    a = ap.parse_args(argv)
    corners = list(CORNERS)
    ext = extracted(get(CELL), OUT / "ext")
    subjects = [("lv-only, extracted", ext, "ext"), ("lv-only, schematic (hand CDL)", _nets(None), "sch")]
    subjects += [(f"hv footers {w:g} um/leg + {PRE_FOOTER:g} um pre-driver, schematic", _nets(w), f"f{w:g}")
                 for w in LEG_FOOTERS]
    rows = ["# Driver slice: hv sleep footers, sized at schematic level (phase 2, not drawn yet)", "",
            "Generated by `python -m bench.driver_footer` (bench/driver_footer.py; method in its docstring). "
            "Standby: all EN = 0, footers off (SLEEPB = 0), PAD held at VDD/2, mean over DIN = 0 / VDD. "
            "Cost: eight legs pulling down, R at 1/4 VDD with the footers on, their gate (SLEEPB) at the "
            f"core VDD and at the pad ring's {IOVDD:g} V (a legal level for the hv device; it needs a level "
            "shifter from the core's SLEEP).", "",
            "| subject | " + " | ".join(f"{k.split('_')[0]} I(VDD) nA / I(PAD) nA / R8 down ohm (SLEEPB VDD / 3.3 V)"
                                      for k in corners) + " |",
            "|---|" + "---|" * len(corners)]
    for name, (net, ports), tag in subjects:
        cells = []
        for k in corners:
            s = standby(net, ports, k, tag)
            r = r8_down(net, ports, k, tag)
            r33 = r8_down(net, ports, k, tag, IOVDD) if "SLEEPB" in ports else r
            cells.append(f"{s['idd']:.3g} / {s['ipad']:.3g} / {r:.1f} / {r33:.1f}")
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
        print(rows[-1], flush=True)
    rows += ["", "Reading: in standby the footers cut the slice's VDD-to-VSS paths (the pre-driver's and "
             "enable inverters' off NMOS): I(VDD) falls 2.4-3.2x at every corner, with any footer width. "
             "PAD's leakage hardly moves (typ 2.0 -> 1.9 nA, slow 48 -> 32 nA, and at fast it rises, "
             "0.57 -> 1.04 nA, not investigated): it flows through the legs' PMOS stacks from VDD (PAD sits at VDD/2) "
             "and the NMOS stacks are already two off devices in series (the stack effect), so a footer "
             "under them adds little. While driving, an hv NMOS gated at the 1.2 V core supply conducts "
             "weakly (its threshold is far above the lv one): even 40 um per leg more than doubles the "
             "eight-leg resistance. Gated at the ring's 3.3 V it costs far less: the footer wants the "
             "IOVDD-level SLEEPB (a level shifter) and, for PAD's own leakage, a header on the PMOS "
             "stacks too. Not drawn: the layout variant waits for that choice.", ""]
    a.report.write_text("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
