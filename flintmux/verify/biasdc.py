"""The tunable delay and its bias (issue 16), on Magic-extracted netlists, at three corners:

* ``hold``: deck lines that hold a cell's analog bias inputs (CellSpec.bias) at DC: its bias
  cell, extracted, on a supply source of its own (so the bias current stays out of the
  tunable cell's supply current), the control at a stated fraction of VDD. The functional
  check, the characterization and the Liberty re-simulation all take it from here.
* ``bias_dc``: the bias cell's DC figures at a control level: VBN, VBP, its supply current,
  and the current a starving NMOS / PMOS of the tunable cell's size (sg13_lv 0.3 / 0.6 um at
  L 0.13 um, bench devices) carries at VBN / VBP with VDD/2 across it (the mirrored stage
  current);
* ``delay_curve``: the tunable cell's A -> X delay (50 ps input slew, 10 fF, mean of rise and
  fall) against the control, driven by its bias cell.

    python -m flintmux.verify.biasdc            # measure and print
    python -m flintmux.verify.biasdc --commit   # also write cells/<name>/figures.toml (the datasheets' figures)
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flintmux.conditions import CORNERS, SHORT
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD
from flintmux.layout.template import ROOT
from flintmux.verify.slicebench import _head, extracted, ngspice

WORK = BUILD / "biasdc"
COMMAND = "python -m flintmux.verify.biasdc --commit"
# the control levels of the tables (fraction of VDD): the operating points and the curve
CURVE = tuple(round(0.35 + 0.05 * i, 2) for i in range(14))
REPLICA = (("n", 0.30, 0.13), ("p", 0.60, 0.13))   # starving devices of flintmux_dlyt_1 (CDL)
SLEW_S, LOAD_F = 50e-12, 10e-15
# datasheet against a fresh measurement (tests): the bench is deterministic, the datasheet
# rounds: voltages to 1 mV (tolerance 2 mV), currents and delays to 3-4 digits (tolerance 1 %)
TOL_MV, TOL_REL = 2.0, 0.01


def corner_name(corner: str) -> str:
    return SHORT.get(corner, corner)


@dataclass
class Hold:
    lines: list[str]
    nodes: dict[str, str] = field(default_factory=dict)    # held port -> deck node


def hold(spec, corner: str, point: str | None = None, workdir: Path = WORK, level: float | None = None,
         tag: str = "hb") -> Hold:
    """Deck lines holding ``spec``'s analog inputs by its bias cell at control ``point``
    (or ``level``, a fraction of VDD)."""
    from flintmux.layout.library import get
    b = spec.bias
    if b is None:
        raise FlowError(f"{spec.name}: no bias in its CellSpec; its analog pins {spec.analog} cannot be held")
    vdd = CORNERS[corner_name(corner)]["vdd"]
    k = b.level(point) if level is None else level
    if b.cell == spec.name:
        # the bias cell itself: its control pin at the level, its outputs unloaded
        nodes = {b.control: f"{tag}_ctrl", **{p: f"{tag}_{p.lower()}" for p in spec.analog_out}}
        return Hold([f"V{tag}_ctrl {tag}_ctrl 0 {k * vdd:.6g}"], nodes)
    bspec = get(b.cell)
    missing = [p for p in spec.analog if p not in bspec.analog_out]
    if missing:
        raise FlowError(f"{spec.name}: analog inputs {missing} are not outputs of its bias cell {b.cell} "
                        f"({bspec.analog_out})")
    net, ports = extracted(bspec, Path(workdir))
    nodes = {"VDD": f"{tag}_vdd", "VSS": "0", b.control: f"{tag}_ctrl",
             **{p: f"{tag}_{p.lower()}" for p in bspec.analog_out}}
    bad = [p for p in ports if p not in nodes]
    if bad:
        raise FlowError(f"{b.cell}: extracted ports {bad} are not its pins")
    lines = [f".include '{net}'", f"V{tag}_dd {tag}_vdd 0 {vdd:g}", f"V{tag}_ctrl {tag}_ctrl 0 {k * vdd:.6g}",
             f"X{tag} {' '.join(nodes[p] for p in ports)} {bspec.name}"]
    return Hold(lines, {p: nodes[p] for p in spec.analog})


def bias_dc(spec, corner: str, levels=CURVE, workdir: Path = WORK, gds: Path | None = None) -> dict[str, list[float]]:
    """The bias cell's DC figures at each control level (fraction of VDD):
    {"vbn": V, "vbp": V, "idd_uA", "in_uA", "ip_uA"} lists. ``gds``: extract this layout
    (a damaged copy) instead of the generator's."""
    corner = corner_name(corner)
    if gds is None:
        net, ports = extracted(spec, Path(workdir))
    else:
        from flintmux.verify.funcsim import rewrite_spice, subckt_ports
        from flintmux.verify.kit import extract
        raw = extract(spec.name, Path(gds), Path(workdir) / "ext_given")
        text, _ = rewrite_spice(raw.read_text())
        net = raw.with_suffix(".x.spice")
        net.write_text(text)
        ports = subckt_ports(text, spec.name)
    vdd = CORNERS[corner]["vdd"]
    nodes = {"VDD": "vdd", "VSS": "0", "VCTRL": "ctrl", "VBN": "vbn", "VBP": "vbp"}
    (kn, wn, ln), (kp, wp, lp) = REPLICA
    lines = _head(corner, net) + [
        f"Vdd vdd 0 {vdd:g}", "Vctrl ctrl 0 0", f"X1 {' '.join(nodes[p] for p in ports)} {spec.name}",
        # replica starving devices: drain at VDD/2 through an ammeter
        f"Vrn rn 0 {vdd / 2:g}", f"Vrp rp 0 {vdd / 2:g}", "Vrs vrs 0 0",
        f"XMrn rn vbn 0 0 sg13_lv_{kn}mos w={wn}u l={ln}u ng=1 m=1",
        f"XMrp rp vbp vdd vdd sg13_lv_{kp}mos w={wp}u l={lp}u ng=1 m=1"]
    prints = []
    for j, k in enumerate(levels):
        prints += [f"alter Vctrl dc={k * vdd:.6g}", "op",
                   f"let vbn{j} = v(vbn)", f"let vbp{j} = v(vbp)",
                   # the bias cell's own current: the supply's minus the PMOS replica's
                   f"let idd{j} = -i(vdd) - i(vrp)", f"let in{j} = -i(vrn)", f"let ip{j} = i(vrp)",
                   f"print vbn{j} vbp{j} idd{j} in{j} ip{j}"]
    v = ngspice(f"biasdc_{corner}", lines, prints, Path(workdir) / spec.name)
    out = {k: [] for k in ("vbn", "vbp", "idd_uA", "in_uA", "ip_uA")}
    for j in range(len(levels)):
        try:
            out["vbn"].append(v[f"vbn{j}"])
            out["vbp"].append(v[f"vbp{j}"])
            out["idd_uA"].append(v[f"idd{j}"] * 1e6)
            out["in_uA"].append(v[f"in{j}"] * 1e6)
            out["ip_uA"].append(v[f"ip{j}"] * 1e6)
        except KeyError:
            raise FlowError(f"{spec.name} {corner}: no operating point at VCTRL = {levels[j]} VDD; "
                            f"see {Path(workdir) / spec.name}") from None
    return out


def delay_curve(spec, corner: str, levels=CURVE, workdir: Path = WORK, net: Path | None = None) -> list[float]:
    """A -> X delay (ps, mean of rise and fall) of the tunable cell at each control level, one
    copy per level in one deck, each with its own bias cell. ``net``: the tunable cell's
    netlist (default: build and extract it)."""
    from flintmux.verify.funcsim import rewrite_spice, subckt_ports
    corner = corner_name(corner)
    if net is None:
        net, ports = extracted(spec, Path(workdir))
    else:
        text, _ = rewrite_spice(Path(net).read_text())
        ports = subckt_ports(text, spec.name)
        net = Path(workdir) / f"{spec.name}_dut.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(text)
    vdd = CORNERS[corner]["vdd"]
    half = vdd / 2
    ramp = SLEW_S / 0.6
    t1, t2 = 0.50037e-9, 10.50041e-9
    lines = _head(corner, net) + [
        f"Vdd vdd 0 {vdd:g}",
        f"Va a 0 PWL(0 0 {t1:.6e} 0 {t1 + ramp:.6e} {vdd:g} {t2:.6e} {vdd:g} {t2 + ramp:.6e} 0)"]
    meas = []
    incl = set()
    for j, k in enumerate(levels):
        h = hold(spec, corner, level=k, workdir=Path(workdir), tag=f"b{j}")
        for ln in h.lines:
            if ln.startswith(".include"):
                if ln in incl:
                    continue
                incl.add(ln)
            lines.append(ln)
        nodes = {"A": "a", "X": f"x{j}", "VDD": "vdd", "VSS": "0", **h.nodes}
        lines += [f"X{j} {' '.join(nodes[p] for p in ports)} {spec.name}", f"C{j} x{j} 0 {LOAD_F:g}"]
        for e in ("rise", "fall"):
            meas.append(f"meas tran d{e[0]}{j} TRIG v(a) VAL={half:g} {e.upper()}=1 "
                        f"TARG v(x{j}) VAL={half:g} {e.upper()}=1")
    prints = [f"tran 10p 20.5n 0 10p"] + meas
    v = ngspice(f"dlyt_{corner}", lines, prints, Path(workdir) / f"{spec.name}_curve")
    return [0.5 * (v.get(f"dr{j}", math.nan) + v.get(f"df{j}", math.nan)) * 1e12 for j in range(len(levels))]


def compare_dc(fresh: dict, sheet: dict) -> list[str]:
    """Where a fresh bias_dc differs from the datasheet's figures: voltages by more than
    TOL_MV, currents by more than TOL_REL (relative)."""
    bad = []
    for key, vals in fresh.items():
        ref = sheet.get(key)
        if ref is None or len(ref) != len(vals):
            bad.append(f"{key}: not in the datasheet figures ({COMMAND})")
            continue
        for k, a, b in zip(CURVE, vals, ref):
            off = abs(a - b) * 1e3 > TOL_MV if key in ("vbn", "vbp") else abs(a - b) > TOL_REL * max(abs(a), abs(b))
            if off:
                bad.append(f"{key} at VCTRL = {k:g} VDD: measured {a:.4g}, datasheet {b:.4g}")
    return bad


def compare_curve(fresh: list[float], sheet: list[float]) -> list[str]:
    return [f"delay at VCTRL = {k:g} VDD: measured {a:.0f} ps, datasheet {b:.0f} ps"
            for k, a, b in zip(CURVE, fresh, sheet) if not abs(a - b) <= TOL_REL * max(abs(a), abs(b))]


# ------------------------------------------------------------------ report ----
def measure(corners=tuple(CORNERS)) -> dict:
    from flintmux.layout.library import CELLS
    tun = [s for s in CELLS.values() if s.bias and s.bias.cell != s.name]
    out = {}
    for s in tun:
        b = CELLS[s.bias.cell]
        out[s.name] = {c: delay_curve(s, c) for c in corners}
        out[b.name] = {c: bias_dc(b, c) for c in corners}
    return out


FIGURES = "figures.toml"      # cells/<name>/figures.toml: the measured figures the datasheet quotes


def toml_text(name: str, per: dict) -> str:
    o = [f"# {name}: " + ("its DC figures against its control" if isinstance(next(iter(per.values())), dict)
                          else "its delay against its control (through its bias cell)")
         + ", measured by",
         f"# `{COMMAND}` on the Magic-extracted netlists (flintmux/verify/biasdc.py);",
         "# the datasheet, reports/tunable.md and the tests quote them. Control = VCTRL / VDD.", "",
         "levels = [" + ", ".join(f"{k:g}" for k in CURVE) + "]",
         f"tol_mv = {TOL_MV:g}      # re-measured against these figures: voltages within tol_mv,",
         f"tol_rel = {TOL_REL:g}    # currents and delays within tol_rel (relative)", ""]
    for c, r in per.items():
        o.append(f"[{c}]")
        if isinstance(r, dict):
            o += [f"{k} = [" + ", ".join(f"{x:.6g}" for x in v) + "]" for k, v in r.items()]
        else:
            o.append("delay_ps = [" + ", ".join(f"{x:.6g}" for x in r) + "]")
        o.append("")
    return "\n".join(o)


def load() -> dict:
    """Every cell's committed figures: {"levels", "tol_mv", "tol_rel", <cell>: {corner: {...}}}."""
    import tomllib
    from flintmux.layout.library import CELLS
    out: dict = {}
    for s in CELLS.values():
        if not s.bias:
            continue
        path = s.folder / FIGURES
        if not path.is_file():
            raise FlowError(f"{path} missing; run {COMMAND}")
        d = tomllib.loads(path.read_text())
        for k in ("levels", "tol_mv", "tol_rel"):
            out[k] = d.pop(k)
        out[s.name] = d
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.biasdc", description=__doc__.splitlines()[0])
    ap.add_argument("--commit", action="store_true", help=f"write cells/<name>/{FIGURES}")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.library import CELLS
        for name, per in measure().items():
            text = toml_text(name, per)
            print(text)
            if a.commit:
                path = CELLS[name].folder / FIGURES
                path.write_text(text)
                print(f"[bench] wrote {path}")
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
