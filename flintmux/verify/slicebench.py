"""DC benches of the pad-pitch slices on the Magic-extracted netlist, in ngspice, at the
three corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C):

* tie slice:   V(TIE_HI) and V(TIE_LO), unloaded (a static control drives gates only);
* decap slice: capacitance VDD-VSS (AC at AC_FREQ, C = Im(I) / (2 pi f V)) and the DC
               leakage current from VDD at the corner's supply.

    python -m flintmux.verify.slicebench            # measure and print
    python -m flintmux.verify.slicebench --commit   # also write reports/slices.toml (the datasheets' figures)
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from flintmux.conditions import CORNERS, PDK_NAME
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.tech import kit_root
from flintmux.layout.template import ROOT
from flintmux.tools import run
from flintmux.verify.funcsim import rewrite_spice, subckt_ports
from flintmux.verify.kit import extract, need_tool

WORK = BUILD / "slicebench"
AC_FREQ = 1e6          # Hz: well below the decap's RC corner, so Im(I) is the capacitance
COMMAND = "python -m flintmux.verify.slicebench --commit"


_EXTRACTED: dict[tuple[str, Path], tuple[Path, list[str]]] = {}


def extracted(spec, workdir: Path = WORK) -> tuple[Path, list[str]]:
    """Build the slice, extract it with Magic (C to ground and coupling); (netlist, ports).
    Once per slice and work folder in a process (the corners share it)."""
    key = (spec.name, workdir)
    if key not in _EXTRACTED:
        _EXTRACTED[key] = _extract(spec, workdir)
    return _EXTRACTED[key]


def _extract(spec, workdir: Path) -> tuple[Path, list[str]]:
    gds = build_cell(spec, workdir / "gds")
    net = extract(spec.name, gds, workdir / "ext" / spec.name)
    text, _ = rewrite_spice(net.read_text())
    out = net.with_suffix(".x.spice")
    out.write_text(text)
    return out, subckt_ports(text, spec.name)


def ngspice(tag: str, deck_lines: list[str], prints: list[str], workdir: Path) -> dict[str, float]:
    """Run one deck (kit .spiceinit, one thread) and return the printed name = value pairs."""
    need_tool("ngspice")
    workdir.mkdir(parents=True, exist_ok=True)
    ngdir = kit_root() / "libs.tech" / "ngspice"
    shutil.copyfile(ngdir / ".spiceinit", workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as fh:
        fh.write("\nset num_threads=1\n")     # ngspice's OpenMP threads busy-wait (FLOW_NOTES)
    deck = workdir / f"{tag}.cir"
    deck.write_text("\n".join([f"* {tag}", *deck_lines, ".control", *prints, ".endc", ".end"]) + "\n")
    env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(kit_root().parent))
    r = run(["ngspice", "-b", str(deck)], cell=tag, step="sim", log=workdir / f"{tag}.log", cwd=workdir, env=env)
    vals = {}
    for m in re.finditer(r"^([\w()]+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    if not vals:
        raise FlowError(f"ngspice printed no result for {tag}; see {workdir / (tag + '.log')}")
    return vals


def _head(corner: str, net: Path) -> list[str]:
    c = CORNERS[corner]
    lib = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return [f".lib '{lib}' {c['lib']}", f".include '{net}'", f".temp {c['temp']}", ".option noacct"]


def tie_dc(spec, corner: str, workdir: Path = WORK) -> dict[str, float]:
    """V(TIE_HI), V(TIE_LO) and VDD at one corner, unloaded."""
    net, ports = extracted(spec, workdir)
    vdd = CORNERS[corner]["vdd"]
    nodes = {"VDD": "vdd", "VSS": "0", "VBIAS": "vbias", "TIE_HI": "hi", "TIE_LO": "lo"}
    lines = _head(corner, net) + [f"Vdd vdd 0 {vdd}", "Rbias vbias 0 1G",
                                  f"X1 {' '.join(nodes[p] for p in ports)} {spec.name}"]
    v = ngspice(f"tie_{corner}", lines, ["op", "print v(hi) v(lo)"], workdir / spec.name)
    return {"vdd": vdd, "hi": v["v(hi)"], "lo": v["v(lo)"]}


def decap_figures(spec, corner: str, workdir: Path = WORK) -> dict[str, float]:
    """Capacitance (pF) and leakage (nA) VDD-VSS at one corner."""
    net, ports = extracted(spec, workdir)
    vdd = CORNERS[corner]["vdd"]
    nodes = {"VDD": "vdd", "VSS": "0", "VBIAS": "vbias"}
    lines = _head(corner, net) + [f"Vdd vdd 0 DC {vdd} AC 1", "Rbias vbias 0 1G",
                                  f"X1 {' '.join(nodes[p] for p in ports)} {spec.name}"]
    prints = ["op", "let ileak = -i(vdd)", "print ileak",
              f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}", f"let cap = imag(-i(vdd)) / (2 * pi * {AC_FREQ:g})",
              "print cap"]
    v = ngspice(f"decap_{corner}", lines, prints, workdir / spec.name)
    return {"vdd": vdd, "cap_pF": v["cap"] * 1e12, "leak_nA": v["ileak"] * 1e9}


REF_STEP = 1e-6        # A: the swing reference's load steps, drawn from and pushed into VBIAS


def swingref_dc(spec, corner: str, workdir: Path = WORK) -> dict[str, float]:
    """VBIAS unloaded, and its change with REF_STEP drawn out of (+) and pushed into (-) it."""
    net, ports = extracted(spec, workdir)
    vdd = CORNERS[corner]["vdd"]
    nodes = {"VDD": "vdd", "VSS": "0", "VBIAS": "vb"}
    lines = _head(corner, net) + [f"Vdd vdd 0 {vdd}", "Iload vb 0 DC 0",
                                  f"X1 {' '.join(nodes[p] for p in ports)} {spec.name}"]
    prints = ["op", "let v0 = v(vb)", "let i0 = -i(vdd)", "print v0", "print i0",
              f"alter Iload dc={REF_STEP:g}", "op", "let vout = v(vb)", "print vout",
              f"alter Iload dc={-REF_STEP:g}", "op", "let vin = v(vb)", "print vin"]
    v = ngspice(f"swingref_{corner}", lines, prints, workdir / spec.name)
    return {"vdd": vdd, "vref": v["v0"], "ratio": v["v0"] / vdd, "idd_uA": v["i0"] * 1e6,
            "dv_out_mV": (v["vout"] - v["v0"]) * 1e3, "dv_in_mV": (v["vin"] - v["v0"]) * 1e3}


MEASURED = ROOT / "reports" / "slices.toml"
TIE_MARGIN = 0.01      # outputs within 1 % of VDD of their rail, unloaded (tests/test_slices.py)
# decap figures in the datasheet against a fresh measurement (tests/test_slices.py): the
# datasheet rounds to 4 digits; the bench is deterministic, so 1 % covers rounding only
DECAP_TOLERANCE = 0.01
# swing reference goals (tests/test_slices.py): VBIAS within 5 % of VDD of VDD/2 at every
# corner, and within 25 mV for a 1 uA load step either way
REF_RATIO, REF_RATIO_TOL, REF_REG_MV = 0.5, 0.05, 25.0
BENCHES = {
    "tie": dict(fn=tie_dc, columns=["VDD V", "TIE_HI V", "TIE_LO V"], keys=["vdd", "hi", "lo"],
                method="Operating point, outputs unloaded (a static control drives gates only)."),
    "swingref": dict(fn=swingref_dc,
                     columns=["VDD V", "VBIAS V", "VBIAS/VDD", "IDD uA", "dV at +1 uA mV", "dV at -1 uA mV"],
                     keys=["vdd", "vref", "ratio", "idd_uA", "dv_out_mV", "dv_in_mV"],
                     method="Operating point; then 1 uA drawn out of VBIAS (+) and pushed into it (-)."),
    "decap": dict(fn=decap_figures, columns=["VDD V", "C pF", "leakage nA"], keys=["vdd", "cap_pF", "leak_nA"],
                  method=f"Capacitance from the AC current at {AC_FREQ:g} Hz (C = Im(I) / 2 pi f V); "
                         "leakage = DC current from VDD at the corner's supply."),
}


def measure(spec) -> dict:
    kind = spec.name.split("_")[1].removesuffix("slice")
    b = BENCHES[kind]
    rows = {c: [b["fn"](spec, c)[k] for k in b["keys"]] for c in CORNERS}
    return dict(command=COMMAND, method=b["method"], columns=b["columns"], corners=rows)


def toml_text(results: dict[str, dict]) -> str:
    out = ["# Slice DC figures, measured by `python -m flintmux.verify.slicebench --commit` on the",
           "# Magic-extracted netlists; the datasheets (cells/<name>/datasheet.md) quote them.", ""]
    for name, r in results.items():
        out += [f"[{name}]", f'command = "{r["command"]}"', f'method = "{r["method"]}"',
                "columns = [" + ", ".join(f'"{c}"' for c in r["columns"]) + "]",
                f"[{name}.corners]"]
        out += [f"{c} = [" + ", ".join(f"{v:.6g}" for v in vals) + "]" for c, vals in r["corners"].items()]
        out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.slicebench", description=__doc__.splitlines()[0])
    ap.add_argument("--commit", action="store_true", help=f"write {MEASURED.relative_to(ROOT)}")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.library import SLICES
        results = {}
        for spec in SLICES.values():
            if spec.name.split("_")[1].removesuffix("slice") in BENCHES:
                results[spec.name] = r = measure(spec)
                for c, vals in r["corners"].items():
                    print(f"[bench] {spec.name:22s} {c:16s} " +
                          "  ".join(f"{k} {v:.4g}" for k, v in zip(r["columns"], vals)))
        if a.commit:
            MEASURED.write_text(toml_text(results))
            print(f"[bench] wrote {MEASURED}")
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())


def datasheet_figures(path: Path) -> dict[str, list[float]]:
    """The measured table of a slice datasheet: {corner: [values]} (columns as written)."""
    rows, inside = {}, False
    for ln in path.read_text().splitlines():
        if ln.startswith("## Measured"):
            inside = True
        elif ln.startswith("## "):
            inside = False
        elif inside and ln.startswith("| ") and not ln.startswith("| corner"):
            f = [c.strip() for c in ln.strip("|").split("|")]
            rows[f[0]] = [float(v) for v in f[1:]]
    return rows


def tie_problems(fresh: dict[str, dict[str, float]]) -> list[str]:
    """Where the tie slice's outputs ({corner: tie_dc(...)}) are not within TIE_MARGIN of VDD
    of their rails: one line per corner and output."""
    bad = []
    for corner, v in fresh.items():
        vdd = v["vdd"]
        if not v["hi"] >= (1 - TIE_MARGIN) * vdd:
            bad.append(f"{corner}: TIE_HI {v['hi']:.6g} V below {1 - TIE_MARGIN:.0%} of VDD {vdd:g} V")
        if not v["lo"] <= TIE_MARGIN * vdd:
            bad.append(f"{corner}: TIE_LO {v['lo']:.6g} V above {TIE_MARGIN:.0%} of VDD {vdd:g} V")
    return bad


def compare_to_datasheet(fresh: dict[str, list[float]], sheet: dict[str, list[float]],
                         tolerance: float = DECAP_TOLERANCE) -> list[str]:
    """Where a fresh measurement differs from the datasheet by more than ``tolerance`` (relative)."""
    bad = []
    for corner, vals in fresh.items():
        if corner not in sheet:
            bad.append(f"{corner}: not in the datasheet")
            continue
        for k, (a, b) in enumerate(zip(vals, sheet[corner])):
            if abs(a - b) > tolerance * max(abs(a), abs(b)):
                bad.append(f"{corner} column {k + 1}: measured {a:.4g}, datasheet {b:.4g}")
    return bad
