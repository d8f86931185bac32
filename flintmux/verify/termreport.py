"""The termination slice measured on its extracted layout, with wiring resistance (issue 19).

    python -m flintmux.verify.termreport            # extract, measure every condition, print
    python -m flintmux.verify.termreport --commit   # also write reports/term.toml (the datasheet's source)
    python -m flintmux.verify.termreport --recalibrate  # the calibration again on the committed sweep

Extraction: Magic with the kit's magicrc, ``extract do resistance``, ``extresist all`` and
``ext2spice extresist on`` (every wire a resistor network, contacts and vias included, with the
capacitance to substrate and the coupling between nets, cthresh 0), the rppd bodies as the kit's
``rppd`` subcircuit (W, L from the layout). The flow notes warn that Magic's RC output can drop
coupling capacitors: ``cap_crosscheck`` compares every net's total capacitance with the
C-only extraction (flintmux.verify.kit.extract) and the report states the difference (first
run: PAD 48.0 fF RC vs 44.8 fF C-only, VSS 296 vs 153 fF: the RC netlist holds more, not less,
on these nets, so no PAD coupling was dropped; the datasheet's 4 GHz figure uses the RC netlist).
Magic's extresist is known to crash on the kit's antenna diodes; this slice has none.

Measurement: flintmux.verify.termbench over every condition (3 resistor corners x 5 MOS corners
x 3 temperatures), one ngspice process each, codes swept inside; calibration replayed by
flintmux.verify.termcal, and the line measured with both halves on at the codes it picks (a
second, short ngspice run per condition): the calibrated figures mean what the code table means.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

from flintmux.errors import FlowError
from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.tech import kit_file
from flintmux.layout.template import ROOT
from flintmux.tools import run
from flintmux.verify import termbench as T
from flintmux.verify import termcal
from flintmux.verify.funcsim import rewrite_spice, subckt_ports
from flintmux.verify.kit import KIT_MAGICRC, extract, need_tool

WORK = BUILD / "term"
MEASURED = ROOT / "reports" / "term.toml"
COMMAND = "python -m flintmux.verify.termreport --commit"
# the datasheet's tables and the calibrated figures against a fresh measurement: the bench is
# deterministic, so the tolerance covers the tables' 4-digit rounding and the operating point's
# convergence (a code pair measured in another deck, after other codes: up to 0.02 %)
TOLERANCE = 0.002
STATED = ("pd", "pu", "both", "z4g")    # a condition's figures the datasheet states (and stale() checks)


def extract_rc(cell: str, gds: Path, outdir: Path) -> Path:
    """Magic RC extraction (module docstring); the netlist's path."""
    need_tool("magic")
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    tcl = outdir / "extract_rc.tcl"
    tcl.write_text("\n".join([
        f"gds read {gds.resolve()}", f"load {cell}", "select top cell", "extract do resistance",
        "extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
        "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
        f"ext2spice -o {cell}_rc.spice", "quit -noprompt", ""]))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(KIT_MAGICRC)), str(tcl)]
    run(cmd, cell=cell, step="extract", log=outdir / "magic.log", cwd=outdir)
    net = outdir / f"{cell}_rc.spice"
    if not net.is_file() or ".subckt" not in net.read_text():
        raise FlowError(f"Magic RC extraction of {cell} wrote no netlist; see {outdir / 'magic.log'}")
    return net


_CACHE: dict[Path, tuple[Path, list[str]]] = {}


def extracted(workdir: Path = WORK) -> tuple[Path, list[str]]:
    """Build the slice, extract it with wiring resistance; (netlist for ngspice, ports). Once
    per work folder in a process."""
    if workdir not in _CACHE:
        from flintmux.layout.library import get
        spec = get(T.CELL)
        gds = build_cell(spec, workdir / "gds")
        net = extract_rc(spec.name, gds, workdir / "ext_rc")
        text, _ = rewrite_spice(net.read_text())
        out = net.with_suffix(".x.spice")
        out.write_text(text)
        _CACHE[workdir] = (out, subckt_ports(text, spec.name))
    return _CACHE[workdir]


def wiring_summary(netlist: Path) -> dict[str, float]:
    """Counts of the extracted netlist: wiring resistors, capacitors, rppd bodies, MOS fingers."""
    text = netlist.read_text()
    return dict(resistors=len(re.findall(r"^R", text, re.M)), capacitors=len(re.findall(r"^C", text, re.M)),
                rppd=len(re.findall(r" rppd ", text)), mos=len(re.findall(r" sg13_lv_[np]mos ", text)))


def _net_caps(netlist: Path) -> dict[str, float]:
    """Total capacitance attached to each net (nodes 'NET.tK' of the RC netlist folded into NET), F."""
    tot: dict[str, float] = {}
    for ln in netlist.read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][:1] == "C":
            val = _value(f[3])
            for node in f[1:3]:
                net = node.split(".t")[0] if re.search(r"\.t\d+$", node) else node
                tot[net] = tot.get(net, 0.0) + val
    return tot


def _value(s: str) -> float:
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "a": 1e-18}
    return float(m.group(1)) * mult.get(m.group(2).lower()[:1], 1.0)


def cap_crosscheck(workdir: Path = WORK) -> dict[str, tuple[float, float]]:
    """{pin net: (C in the RC netlist, C in the C-only netlist)} in fF."""
    from flintmux.layout.library import get
    spec = get(T.CELL)
    rc, _ = extracted(workdir)
    c_only = extract(spec.name, workdir / "gds" / f"{spec.name}.gds", workdir / "ext_c")
    a, b = _net_caps(rc), _net_caps(c_only)
    return {n: (a.get(n, 0.0) * 1e15, b.get(n, 0.0) * 1e15) for n in ("PAD", "PD_EN", "PU_EN_B", "VDD", "VSS")}


def measure_all(netlist: Path, ports: list[str], workdir: Path, conditions=T.CONDITIONS, pairs=None,
                offsets=(termcal.OFFSET,)) -> dict:
    """Every figure of each condition, with the line at the codes its calibration picks (at each
    comparator offset of `offsets`); `pairs` ({condition: [(PD code, PU code)]}) are batched into
    the condition's run."""
    pairs = pairs or {}
    return {c: termcal.measure(netlist, ports, c, workdir / "sim", "ext", pairs.get(c, ()), offsets)
            for c in conditions}


# ----------------------------------------------------------------- tables
def tables(results: dict) -> dict:
    """What the datasheet states: per code the line resistance at typ, its minimum and maximum
    over every condition, the halves at typ, |Z| at 4 GHz at typ; and the calibration."""
    typ = results[T.TYP]
    both = [m["both"] for m in results.values()]
    out = dict(typ=typ["both"], low=[min(b[k] for b in both) for k in T.CODES],
               high=[max(b[k] for b in both) for k in T.CODES], pd=typ["pd"], pu=typ["pu"], z4g=typ["z4g"])
    out["summary"] = termcal.summarise(results)
    cal = []
    for c, m in results.items():
        for (pd, pu), off in zip(termcal.calibrate(m, c.vdd), ("+", "-")):
            cal.append((c.name, off, pd, pu, termcal.line_resistance(m, pd, pu)))
    out["calibrated"] = cal
    return out


def toml_text(results: dict, w: dict, caps: dict) -> str:
    t = tables(results)
    s = t["summary"]
    L = ["# Termination slice (flintmux_termslice_1) measured on the Magic RC-extracted layout by",
         f"# `{COMMAND}`; the datasheet (views/termsheet.py) quotes it and tests/test_term.py re-measures it.",
         f'command = "{COMMAND}"',
         f"wiring = [{w['resistors']}, {w['capacitors']}, {w['rppd']}, {w['mos']}]   "
         "# extracted: wiring resistors, capacitors, rppd bodies, MOS fingers",
         "caps_fF = [" + ", ".join(f'["{n}", {a:.4g}, {b:.4g}]' for n, (a, b) in caps.items()) + "]   "
         "# net, total C in the RC netlist, in the C-only netlist",
         f"typ_code = {s['typ_code']}",
         f"uncal = [{s['uncal_min']:.6g}, {s['uncal_max']:.6g}]",
         f"cal = [{s['cal_min']:.6g}, {s['cal_max']:.6g}]",
         f"pd_codes = [{s['pd_codes'][0]}, {s['pd_codes'][1]}]",
         f"pu_codes = [{s['pu_codes'][0]}, {s['pu_codes'][1]}]", ""]
    for key in ("typ", "low", "high", "pd", "pu", "z4g"):
        L.append(f"{key} = [" + ", ".join(f"{v:.6g}" for v in t[key]) + "]")
    L += ["", "# calibration: condition, comparator offset sign, PD code, PU code, line resistance (both",
          "# halves on at those codes, measured as the code table is)"]
    L.append("calibrated = [" + ", ".join(f'["{n}", "{o}", {a}, {b}, {r:.6g}]' for n, o, a, b, r in t["calibrated"]) + "]")
    L += ["", "# per condition: figure = value per code 0..15"]
    for c, m in results.items():
        L.append(f"[conditions.{c.name}]")
        for k in ("pd", "pu", "both", "z4g", "rep_pd", "rep_pu"):
            L.append(f"{k} = [" + ", ".join(f"{v:.6g}" for v in m[k]) + "]")
    return "\n".join(L) + "\n"


def committed(path: Path = MEASURED) -> dict:
    if not path.is_file():
        raise FlowError(f"{path} missing; run {COMMAND}")
    return tomllib.loads(path.read_text())


def calibration_problems(lines: dict[str, dict[tuple[int, int], float]], report: dict,
                         tolerance: float = TOLERANCE) -> list[str]:
    """Where a calibrated figure of the report (a row of ``calibrated``, or an end of the range
    ``cal``) departs by more than `tolerance` of the measured value from the line measured with
    both halves on at its codes (`lines`: {condition name: {(PD code, PU code): ohm}}); one
    line each, named 'calibrated <condition> <offset sign>' or 'cal min' / 'cal max'."""
    bad, measured = [], []
    for name, off, pd, pu, r in report["calibrated"]:
        a = lines.get(name, {}).get((pd, pu))
        if a is None:
            bad.append(f"calibrated {name} {off}: PD {pd} / PU {pu} not measured")
            continue
        measured.append(a)
        if abs(a - r) > tolerance * abs(a):
            bad.append(f"calibrated {name} {off}: PD {pd} / PU {pu} both halves on measured {a:.6g} ohm, "
                       f"report {r:.6g} ohm")
    if measured and "cal" in report:
        for end, a, r in (("min", min(measured), report["cal"][0]), ("max", max(measured), report["cal"][1])):
            if abs(a - r) > tolerance * abs(a):
                bad.append(f"cal {end}: measured {a:.6g} ohm (both halves on at the codes picked), report {r:.6g} ohm")
    return bad


def stale(fresh: dict[str, list[float]], report: dict[str, list[float]], tolerance: float = TOLERANCE) -> list[str]:
    """Where a committed condition of the report (`report`, e.g. committed()["conditions"]["typ"])
    departs from a fresh measurement of it by more than `tolerance` of the measured value, per
    figure the datasheet states (STATED) and code; one line each."""
    bad = []
    for key in STATED:
        if len(report.get(key, [])) != len(fresh[key]):
            bad.append(f"{key}: the report has {len(report.get(key, []))} codes, the measurement {len(fresh[key])}")
            continue
        for code, (a, b) in enumerate(zip(fresh[key], report[key])):
            if abs(a - b) > tolerance * abs(a):
                bad.append(f"{key} code {code}: measured {a:.6g} ohm, report {b:.6g} ohm")
    return bad


def recalibrate(path: Path = MEASURED, workdir: Path = WORK) -> str:
    """The committed report with its tables and calibration recomputed from its own per-condition
    measurements (after a change to flintmux.verify.termcal alone): the code sweeps are not
    re-simulated, only the line with both halves on at the codes picked (one short run each)."""
    m = committed(path)
    by_name = {c.name: c for c in T.CONDITIONS}
    net, ports = extracted(workdir)
    results = {}
    for n, d in m["conditions"].items():
        meas = {k: list(v) for k, v in d.items()}
        results[by_name[n]] = termcal.measure_lines(meas, net, ports, by_name[n], workdir / "sim", "recal")
    w = dict(zip(("resistors", "capacitors", "rppd", "mos"), m["wiring"]))
    caps = {n: (a, b) for n, a, b in m["caps_fF"]}
    return toml_text(results, w, caps)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.termreport", description=__doc__.splitlines()[0])
    ap.add_argument("--commit", action="store_true", help=f"write {MEASURED.relative_to(ROOT)}")
    ap.add_argument("--recalibrate", action="store_true",
                    help="recompute the calibration in the committed report from its own code sweeps "
                         "(the line at the codes picked measured again)")
    a = ap.parse_args(argv)
    try:
        if a.recalibrate:
            text = recalibrate()       # whole text first: no partly written report
            MEASURED.write_text(text)
            print(f"[term] recalibrated {MEASURED}")
            return 0
        net, ports = extracted()
        caps = cap_crosscheck()
        res = measure_all(net, ports, WORK)
        t = tables(res)
        for key in ("typ", "low", "high", "pd", "pu", "z4g"):
            print(f"[term] {key:5s} " + " ".join(f"{v:7.2f}" for v in t[key]))
        print(f"[term] summary {t['summary']}")
        print(f"[term] caps fF (RC, C-only) {caps}")
        if a.commit:
            MEASURED.write_text(toml_text(res, wiring_summary(net), caps))
            print(f"[term] wrote {MEASURED}")
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
