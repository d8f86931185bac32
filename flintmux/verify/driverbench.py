"""Impedance table of the driver slice (issue 18) on its Magic-extracted netlist, in ngspice.

For each corner (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C), each direction and each
thermometer code (legs 0..k-1 enabled, k = 1..8): DIN held at the level that makes the slice
pull PAD that way (VDD: pulling up, VSS: pulling down), PAD forced by a voltage source +-DV
around a point, and R = 2 DV / |dI|, the slope of the output characteristic there (the
resistance a reflection from the line sees). Two points per code:

* the nominal level (the table the check reads): 3/4 VDD pulling up, 1/4 VDD pulling down,
  the levels of a matched link (50 ohm source into 50 ohm to VDD/2), the same point for
  every code and corner, as drive-strength specifications fix their measuring points;
* the code's own operating point: PAD's level with that code driving R_LOAD to VDD/2 (an
  operating point, then the load switched out and PAD forced there). Listed beside the
  nominal table, with the level itself. MOS-only legs are far from linear: fewer legs sit
  further from the rail, where the stack's slope resistance climbs (velocity saturation),
  so this table spreads much wider than 1/k and its steps are too coarse to land within
  R_TOL of 50 ohm (reports/unmet.toml); series rppd per leg is the cure (not drawn yet).

``.option rshunt`` (1 TOhm from every node to
ground, 1e10 times the resistances measured) gives a floating gate (the planted fault: a
leg's only EN gate contact removed) a defined level, VSS, so its devices are off rather than
the matrix singular.

Goals (tests/test_driver.py, the datasheet): each table falls strictly with the number of
legs, and at every corner one code puts both directions within R_TOL of R_TARGET (the legs'
enable serves both halves, so one code must do for both).

    python -m flintmux.verify.driverbench            # measure and print
    python -m flintmux.verify.driverbench --commit   # also write reports/driver_impedance.toml
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

from flintmux.conditions import CORNERS
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD
from flintmux.layout.template import ROOT
from flintmux.verify.slicebench import _head, extracted, ngspice

CELL = "flintmux_drvslice_1"
WORK = BUILD / "driverbench"
DV = 0.02                  # V: half the forced PAD step around the operating point
STEP_FRAC = 0.999
OPERATING = {"up": 1, "down": 0}      # the directions, and DIN's level (x VDD) for each
NOMINAL = {"up": 0.75, "down": 0.25}   # the nominal point (x VDD) the check's table is measured at
R_LOAD = 50.0              # ohm to VDD/2: the termination that sets the operating point
R_TARGET = 50.0            # ohm: the line's characteristic impedance
# +-10 %: the output-impedance tolerance of calibrated single-ended drivers (e.g. JEDEC
# DDR4's RZQ/7 = 34 ohm +-10 % after ZQ calibration); our code step is 1/k of R (k legs),
# so a 20 % window always holds a code for k >= 5 and the sizing puts the corners there
R_TOL = 0.10
RSHUNT = 1e12
# the committed table against a fresh measurement (tests/test_driver.py): the bench is
# deterministic, so this covers the file's 4-digit rounding
COMMITTED_TOL = 0.01
MEASURED = ROOT / "reports" / "driver_impedance.toml"
COMMAND = "python -m flintmux.verify.driverbench --commit"


def extract_gds(gds: Path, workdir: Path, cell: str = CELL) -> tuple[Path, list[str]]:
    """Magic extraction of a given GDS (e.g. a damaged copy); (netlist, ports)."""
    from flintmux.verify.funcsim import rewrite_spice, subckt_ports
    from flintmux.verify.kit import extract
    net = extract(cell, gds, workdir / "ext" / gds.stem)
    text, _ = rewrite_spice(net.read_text())
    out = net.with_suffix(".x.spice")
    out.write_text(text)
    return out, subckt_ports(text, cell)


def nodes(ports: list[str]) -> dict[str, str]:
    m = {"PAD": "pad", "DIN": "din", "VDD": "vdd", "VSS": "0", "VBIAS": "vbias"}
    m.update({p: p.lower() for p in ports if p.startswith("EN")})
    missing = [p for p in ports if p not in m]
    if missing:
        raise FlowError(f"{CELL}: extracted subckt has ports the bench does not know: {missing}")
    return m


def table(spec, corner: str, workdir: Path = WORK, netlist: tuple[Path, list[str]] | None = None,
          tag: str = "") -> dict[str, list[float]]:
    """{"up": [R(1 leg) .. R(8 legs)], "down": [...]} in ohm at the nominal points; "up_op",
    "down_op" at each code's own operating point, whose levels (V) are "v_up", "v_down"."""
    net, ports = netlist or extracted(spec, workdir)
    vdd = CORNERS[corner]["vdd"]
    ens = sorted((p for p in ports if p.startswith("EN")), key=lambda p: int(p[2:]))
    nm = nodes(ports)
    # the forcing source hangs off PAD through Rsw, switched between 1 TOhm (open: the
    # operating point into the load Rt) and 1 mOhm (forcing, with Rt opened)
    lines = _head(corner, net) + [f".option rshunt={RSHUNT:g}", f"Vdd vdd 0 {vdd}", "Vdin din 0 0",
                                  "Rbias vbias 0 1G", f"Vpad pf 0 {vdd / 2}", f"Rsw pad pf {RSHUNT:g}",
                                  f"Vmid mid 0 {vdd / 2}", f"Rt pad mid {R_LOAD:g}"]
    lines += [f"V{e.lower()} {e.lower()} 0 0" for e in ens]
    lines.append(f"X1 {' '.join(nm[p] for p in ports)} {spec.name}")
    prints = []
    for way, din in OPERATING.items():
        prints.append(f"alter vdin dc={din * vdd}")
        for k in range(1, len(ens) + 1):
            prints += [f"alter v{e.lower()} dc={vdd if j < k else 0}" for j, e in enumerate(ens)]
            # the operating point's sweep ends go into shell variables (vectors belong to the
            # plot that made them, and each dc makes a new one)
            prints += [f"alter rsw = {RSHUNT:g}", f"alter rt = {R_LOAD:g}", "op",
                       f"let v_{way}_{k} = v(pad)", f"print v_{way}_{k}",
                       f"let va = v(pad) - {DV}", f"let vb = v(pad) + {DV}", "set opa = $&va", "set opb = $&vb",
                       "alter rsw = 1e-3", f"alter rt = {RSHUNT:g}"]
            # three points each (a step a hair under DV, so rounding cannot drop the last)
            nom = NOMINAL[way] * vdd
            for tab, a_, b_ in ((way, f"{nom - DV:.6g}", f"{nom + DV:.6g}"), (f"{way}_op", "$opa", "$opb")):
                prints += [f"dc vpad {a_} {b_} {DV * STEP_FRAC:.6g}", "let ip = i(vpad)",
                           f"let r_{tab}_{k} = {2 * DV * STEP_FRAC:.6g} / abs(ip[2] - ip[0])", f"print r_{tab}_{k}"]
    v = ngspice(f"z_{corner}{tag}", lines, prints, workdir / spec.name)
    ks = range(1, len(ens) + 1)
    out = {}
    for way in OPERATING:
        out[way] = [v[f"r_{way}_{k}"] for k in ks]
        out[f"{way}_op"] = [v[f"r_{way}_op_{k}"] for k in ks]
        out[f"v_{way}"] = [v[f"v_{way}_{k}"] for k in ks]
    return out


def din_cap(spec, corner: str, workdir: Path = WORK, netlist: tuple[Path, list[str]] | None = None) -> float:
    """DIN's capacitance (fF) on the extracted netlist: the charge one rising DIN edge (50 ps
    ramp) draws, over VDD, all legs enabled, PAD into 50 ohm to VDD/2 (the charge method the
    characterization uses for pin capacitance)."""
    net, ports = netlist or extracted(spec, workdir)
    vdd = CORNERS[corner]["vdd"]
    nm = nodes(ports)
    nm.update({p: "vdd" for p in ports if p.startswith("EN")})
    lines = _head(corner, net) + [f"Vdd vdd 0 {vdd}", "Rbias vbias 0 1G",
                                  f"Vdin din 0 PWL(0 0 100p 0 150p {vdd})", f"Vmid mid 0 {vdd / 2}",
                                  f"Rt pad mid {R_LOAD:g}", f"X1 {' '.join(nm[p] for p in ports)} {spec.name}"]
    prints = ["tran 0.5p 1.5n", "meas tran q integ i(vdin) from=50p to=1.4n", f"let cin = abs(q) / {vdd} * 1e15",
              "print cin"]
    return ngspice(f"cin_{corner}", lines, prints, workdir / spec.name)["cin"]


def problems(tables: dict[str, dict[str, list[float]]]) -> list[str]:
    """What is wrong with a set of tables {corner: {way: [R..]}}: a step that does not fall,
    a corner with no code within R_TOL of R_TARGET in both directions."""
    bad = []
    for corner, t in tables.items():
        for way in OPERATING:
            rs = t[way]
            for k in range(1, len(rs)):
                if not rs[k] < rs[k - 1]:
                    bad.append(f"{corner} pulling {way}: {k + 1} legs {rs[k]:.1f} ohm, not below "
                               f"{k} legs {rs[k - 1]:.1f} ohm (leg {k} adds nothing)")
        if best_code(t) is None:
            bad.append(f"{corner}: no code puts both directions within {R_TOL:.0%} of {R_TARGET:g} ohm "
                       f"(up {', '.join(f'{r:.1f}' for r in t['up'])}; down {', '.join(f'{r:.1f}' for r in t['down'])})")
    return bad


def best_code(t: dict[str, list[float]]) -> int | None:
    """Number of legs whose worse direction is nearest R_TARGET, if within R_TOL; else None."""
    errs = [(max(abs(t[w][k] / R_TARGET - 1) for w in OPERATING), k + 1) for k in range(len(t["up"]))]
    e, k = min(errs)
    return k if e <= R_TOL else None


def stale(fresh: dict[str, dict[str, list[float]]], old: dict[str, dict[str, list[float]]],
          tolerance: float = COMMITTED_TOL) -> list[str]:
    """Where a committed set of tables (`old`, committed()) departs from a fresh one by more than
    `tolerance` of the larger of the two values, or lacks a corner, a table or a code; one line each."""
    bad = [f"corners: committed {sorted(old)}, measured {sorted(fresh)}"] if set(old) != set(fresh) else []
    for c in fresh:
        for w in fresh[c] if c in old else ():
            if len(old[c].get(w, [])) != len(fresh[c][w]):
                bad.append(f"{c} {w}: committed {len(old[c].get(w, []))} codes, measured {len(fresh[c][w])}")
                continue
            for k, (a, b) in enumerate(zip(fresh[c][w], old[c][w])):
                if abs(a - b) > tolerance * max(abs(a), abs(b)):
                    bad.append(f"{c} {w} {k + 1} legs: measured {a:.4g}, committed {b:.4g}")
    return bad


def measure(spec, workdir: Path = WORK) -> dict[str, dict[str, list[float]]]:
    return {c: table(spec, c, workdir) for c in CORNERS}


def toml_text(tables: dict[str, dict[str, list[float]]]) -> str:
    out = ["# Driver slice impedance tables, measured by `python -m flintmux.verify.driverbench --commit`",
           f"# on the Magic-extracted netlist of {CELL}; the datasheet quotes them.", "",
           f'command = "{COMMAND}"',
           f'method = "R = dV/dI for PAD forced +-{DV * 1e3:g} mV around 3/4 VDD (pulling up) and 1/4 VDD (pulling '
           f'down): up, down; around the code\'s own level into {R_LOAD:g} ohm to VDD/2 (v_up, v_down): up_op, '
           f'down_op; codes = legs 0..k-1 enabled"',
           f"target_ohm = {R_TARGET:g}", f"tolerance = {R_TOL:g}", ""]
    for corner, t in tables.items():
        out.append(f"[{corner}]")
        out.append(f"code = {best_code(t) or 0}")
        if "din_ff" in t:
            out.append(f"din_ff = {t['din_ff']:.3g}")
        for way in OPERATING:
            out.append(f"{way} = [" + ", ".join(f"{r:.4g}" for r in t[way]) + "]")
        for key in [f"{w}_op" for w in OPERATING] + [f"v_{w}" for w in OPERATING]:
            out.append(f"{key} = [" + ", ".join(f"{r:.4g}" for r in t[key]) + "]")
        out.append("")
    return "\n".join(out)


def committed(path: Path = MEASURED) -> dict[str, dict[str, list[float]]]:
    if not path.is_file():
        return {}
    d = tomllib.loads(path.read_text())
    keys = list(OPERATING) + [f"{x}_op" for x in OPERATING] + [f"v_{x}" for x in OPERATING]
    return {c: {w: d[c][w] for w in keys} for c in CORNERS if c in d}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.driverbench", description=__doc__.splitlines()[0])
    ap.add_argument("--commit", action="store_true", help=f"write {MEASURED.relative_to(ROOT)}")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.library import get
        t = measure(get(CELL))
        for c in t:
            t[c]["din_ff"] = din_cap(get(CELL), c)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    for c, tt in t.items():
        for w in list(OPERATING) + [f"{x}_op" for x in OPERATING] + [f"v_{x}" for x in OPERATING]:
            print(f"[z] {c:16s} {w:7s} " + " ".join(f"{r:7.3g}" for r in tt[w]))
        print(f"[z] {c:16s} C(DIN) {tt['din_ff']:.2f} fF")
        print(f"[z] {c:16s} code {best_code(tt)}")
    bad = problems(t)
    for b in bad:
        print(f"[z] FAIL {b}")
    if a.commit:
        MEASURED.write_text(toml_text(t))
        print(f"[z] wrote {MEASURED}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
