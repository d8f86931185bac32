"""Plain 2:1 muxes against the kit: flintmux_mux2{tg,ti}_{1,2,4} vs sg13g2_mux2_1 / _2.

Subjects
--------
* ours: built from the generator (flintmux.layout.build.build_cell) and Magic-extracted
  (flintmux.verify.kit.extract, C to ground and coupling, no R) into build/bench/mux/.
* kit, schematic: the subckts of sg13g2_stdcell.spice, copied into build/ at run time.
* kit, extracted: the same kit cells extracted from the kit GDS with the same Magic
  commands, so "ours vs kit" compares extracted with extracted.

Bench (one ngspice process per corner, every subject and every load in it)
--------------------------------------------------------------------------
* One ideal ramp source r: 0-100 % ramp of 83.3 ps (= 50 ps 20-80 % slew, as the kit
  Liberty counts slew), rising at T_RISE and falling at T_FALL. Breakpoints sit at
  fractional picoseconds (FLOW_NOTES: coincident edges -> "Timestep too small").
* Per subject and load C_L (3, 10, 30 fF, a capacitor on X):
    A0 arc:  A0 = r, A1 = 0,   S = 0   (X follows A0)
    S+ arc:  S  = r, A0 = 0,   A1 = 1  (X follows S)
    S- arc:  S  = r, A0 = 1,   A1 = 0  (X follows !S)
  delay = 50 % of r -> 50 % of X, transition = 20-80 % of X.
* Input capacitance: a copy per pin with its own source (same ramp), 10 fF on X;
  C = charge delivered by the pin source during the edge window / VDD, mean of
  rise and fall. A0 with S=0, A1=0 (the selected, switching case); S with A0=0, A1=1.
* Leakage: one copy per input state (8), each on its own VDD source, from the DC
  operating point: mean over the 8 states of I(VDD) * VDD.
* Area: ours from the prBoundary of the built GDS; kit from SIZE in sg13g2_stdcell.lef.
* Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.

Command line:
  python -m bench.mux_compare [--corners typ,slow] [--report reports/mux_vs_kit.md]
  python -m bench.mux_compare --sanity      (kit mux2_1 schematic only, typ, 10 fF)
  python -m bench.mux_compare --stages      (node-by-node delay, x1 CDL and kit schematic)
Also in the tables: our x1 hand-written CDL (no parasitics) as `(cdl)` rows. Reports keep
the hand-written text below their analysis marker when regenerated.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import CORNERS, PDK_NAME, rewrite_spice, subckt_ports  # noqa: E402

BUILD_BENCH = ROOT / "build" / "bench"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK_NAME
KIT_REF = KIT / "libs.ref/sg13g2_stdcell"
KIT_SPICE = KIT_REF / "spice/sg13g2_stdcell.spice"
KIT_LEF = KIT_REF / "lef/sg13g2_stdcell.lef"
KIT_GDS = KIT_REF / "gds/sg13g2_stdcell.gds"
NGSPICE_DIR = KIT / "libs.tech/ngspice"

SLEW_S = 50e-12                 # 20-80 %
RAMP_S = SLEW_S / 0.6           # 0-100 % ramp: 83.3 ps
T_RISE = 0.50037e-9
T_FALL = 1.80041e-9
T_STOP = 3.2e-9
TMAX_S = 5e-12
LOADS_FF = (3.0, 10.0, 30.0)
MAIN_LOAD_FF = 10.0
NAT_LOADS_FF = (10.0, 20.0, 40.0)   # natural loads: 10 fF x drive (issue 13)
NAT_SLEW_S = 100e-12
OURS = [f"flintmux_mux2{s}_{d}" for s in ("tg", "ti") for d in (1, 2, 4)]
KIT_MUXES = ["sg13g2_mux2_1", "sg13g2_mux2_2"]
# FLOW_NOTES: sg13g2_mux2_1 A0->X, 50 ps / 10 fF, schematic, typ (rise, fall) in ps
FLOW_NOTES_MUX2_1 = (117.9, 141.5)
FLOW_NOTES_MUX2_1_EXT = (133.2, 161.7)


# --------------------------------------------------------------- helpers -----
def need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise FlowError(f"missing {what}: {path} (set PDK_ROOT to the kit install)")
    return path


def kit_subckt(cell: str, text: str | None = None) -> str:
    text = need(KIT_SPICE, "kit standard-cell netlist").read_text() if text is None else text
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n", text, re.S | re.M | re.I)
    if not m:
        raise FlowError(f"{cell} not found in {KIT_SPICE}")
    return m.group(0)


def write_kit_cells(cells, outdir: Path) -> Path:
    """Kit subckts copied from the kit netlist at run time (under build/, never committed)."""
    text = need(KIT_SPICE, "kit standard-cell netlist").read_text()
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / "kit_cells.spice"
    p.write_text(f"* copied at run time from {KIT_SPICE}\n" + "".join(kit_subckt(c, text) for c in cells))
    return p


def kit_area(cell: str) -> float:
    text = need(KIT_LEF, "kit LEF").read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not m:
        raise FlowError(f"no SIZE for {cell} in {KIT_LEF}")
    return float(m.group(1)) * float(m.group(2))


def gds_area(gds: Path, cell: str) -> tuple[float, float]:
    """(width, height) in um of the prBoundary of `cell` in `gds`."""
    import klayout.db as db
    from flintmux.layout.tech import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(cell).bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if box.empty():
        raise FlowError(f"{cell} in {gds} has no prBoundary")
    return round(box.width() * ly.dbu, 4), round(box.height() * ly.dbu, 4)


@dataclass
class Subject:
    label: str        # name in tables
    cell: str         # subckt name
    spice: Path       # file with the subckt (X-device form, ready to include)
    area: float       # um2
    kind: str         # "ours" | "kit-sch" | "kit-ext"


def ours(name: str, outdir: Path) -> Subject:
    """Build + Magic-extract one of our cells; netlist rewritten for the kit models."""
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import get
    from flintmux.verify.kit import extract
    spec = get(name)
    gds = build_cell(spec, outdir / name / "gds")
    net = extract(name, gds, outdir / name / "ext")
    w, h = gds_area(gds, name)
    ready = outdir / name / f"{name}_sim.spice"
    ready.write_text(rewrite_spice(net.read_text())[0])
    return Subject(name, name, ready, w * h, "ours")


def kit_extracted(cell: str, outdir: Path) -> Subject:
    from flintmux.verify.kit import extract
    net = extract(cell, need(KIT_GDS, "kit GDS"), outdir / "kitext" / cell)
    ready = outdir / "kitext" / f"{cell}_sim.spice"
    # renamed so the schematic subckt of the same name can sit in the same deck
    text = re.sub(rf"^(\.subckt|\.ends)\s+{re.escape(cell)}\b", rf"\1 {cell}_ext",
                  rewrite_spice(net.read_text())[0], flags=re.M | re.I)
    ready.write_text(text)
    return Subject(f"{cell} (ext)", f"{cell}_ext", ready, kit_area(cell), "kit-ext")


def instance(subj: Subject, name: str, nodes: dict[str, str], text_cache: dict) -> str:
    """'X<name> <nodes in port order> <cell>'; nodes maps pin (any case) -> net."""
    if subj.spice not in text_cache:
        text_cache[subj.spice] = subj.spice.read_text()
    ports = subckt_ports(text_cache[subj.spice], subj.cell)
    low = {k.lower(): v for k, v in nodes.items()}
    miss = [p for p in ports if p.lower() not in low]
    if miss:
        raise FlowError(f"{subj.label}: ports {miss} have no bench net (ports {ports})")
    return f"X{name} {' '.join(low[p.lower()] for p in ports)} {subj.cell}"


def run_ngspice(deck: str, workdir: Path, name: str) -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise FlowError("ngspice not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(need(NGSPICE_DIR / ".spiceinit", "kit .spiceinit"), workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as fh:     # FLOW_NOTES: busy-waiting OpenMP threads
        fh.write("\nset num_threads=1\n")
    (workdir / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(KIT.parent))
    from flintmux.tools import run as run_tool
    out = run_tool([exe, "-b", f"{name}.cir"], cell=name, step="bench", log=workdir / f"{name}.log",
                   cwd=workdir, env=env).stdout
    if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix", out, re.I):
        line = next(l for l in out.splitlines() if re.search(r"too small|aborted|singular", l, re.I))
        raise FlowError(f"ngspice {name}: {line.strip()} (see {workdir / (name + '.log')})")
    return out


NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_values(out: str) -> dict[str, float]:
    """'name = value' lines from meas / print output (lower-case keys)."""
    vals = {}
    for m in re.finditer(rf"^\s*([\w().\[\]@#:]+)\s*=\s*{NUM}", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def corner_header(corner: str, includes: list[Path]) -> list[str]:
    c = CORNERS[corner]
    lines = [f"* corner {corner}: {c['lib']} {c['vdd']} V {c['temp']} C",
             f".lib '{need(NGSPICE_DIR / 'models/cornerMOSlv.lib', 'cornerMOSlv.lib')}' {c['lib']}"]
    lines += [f".include '{p}'" for p in dict.fromkeys(includes)]
    lines += [f".temp {c['temp']}", ".option noacct", f"Vdd vdd 0 {c['vdd']}"]
    return lines


def ramp_pwl(vdd: float, t_rise: float = T_RISE, t_fall: float = T_FALL, ramp: float = RAMP_S) -> str:
    return (f"PWL(0 0 {t_rise:.6e} 0 {t_rise + ramp:.6e} {vdd:g} "
            f"{t_fall:.6e} {vdd:g} {t_fall + ramp:.6e} 0)")


# --------------------------------------------------------------- the bench ---
ARCS = {  # arc -> (pin driven by r, static pins)
    "A0": ("A0", {"A1": 0, "S": 0}),
    "S+": ("S", {"A0": 0, "A1": 1}),
    "S-": ("S", {"A0": 1, "A1": 0}),
}
CAP_SIDE = {"A0": {"A1": 0, "S": 0}, "S": {"A0": 0, "A1": 1}}


def tag(label: str) -> str:
    return re.sub(r"\W", "_", label.replace(" (ext)", "_ext")).lower()


def mux_deck(subjects: list[Subject], corner: str, loads=LOADS_FF, ramp: float = RAMP_S) -> tuple[str, list[str]]:
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    half, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    cache: dict = {}
    lines = corner_header(corner, [s.spice for s in subjects])
    lines.append(f"Vr r 0 {ramp_pwl(vdd, ramp=ramp)}")
    meas, leak_names = [], []
    for s in subjects:
        t = tag(s.label)
        for arc, (drv, side) in ARCS.items():
            for L in loads:
                out = f"x_{t}_{arc[0].lower()}{'m' if arc.endswith('-') else ''}_{int(L)}"
                nodes = {drv: "r", "X": out, "VDD": "vdd", "VSS": "0"}
                nodes.update({p: ("vdd" if v else "0") for p, v in side.items()})
                lines.append(instance(s, out, nodes, cache))
                lines.append(f"C{out} {out} 0 {L}f")
                inv = arc == "S-"
                e_in = ("RISE", "FALL")
                e_out = ("FALL", "RISE") if inv else ("RISE", "FALL")
                for k in range(2):
                    which = "r" if e_out[k] == "RISE" else "f"
                    meas.append(f"meas tran d{which}_{out} TRIG v(r) VAL={half:g} {e_in[k]}=1 "
                                f"TARG v({out}) VAL={half:g} {e_out[k]}=1")
                    a, b = (lo, hi) if e_out[k] == "RISE" else (hi, lo)
                    meas.append(f"meas tran t{which}_{out} TRIG v({out}) VAL={a:g} {e_out[k]}=1 "
                                f"TARG v({out}) VAL={b:g} {e_out[k]}=1")
        for pin, side in CAP_SIDE.items():
            n = f"c_{t}_{pin.lower()}"
            nodes = {pin: f"in_{n}", "X": f"o_{n}", "VDD": "vdd", "VSS": "0"}
            nodes.update({p: ("vdd" if v else "0") for p, v in side.items()})
            lines.append(f"V{n} in_{n} 0 {ramp_pwl(vdd, ramp=ramp)}")
            lines.append(instance(s, n, nodes, cache))
            lines.append(f"C{n} o_{n} 0 {MAIN_LOAD_FF}f")
            w = 1.2e-9
            meas.append(f"meas tran qr_{n} INTEG i(V{n}) FROM={T_RISE - 10e-12:.6e} TO={T_RISE + w:.6e}")
            meas.append(f"meas tran qf_{n} INTEG i(V{n}) FROM={T_FALL - 10e-12:.6e} TO={T_FALL + w:.6e}")
        for st in range(8):
            bits = {"A0": (st >> 2) & 1, "A1": (st >> 1) & 1, "S": st & 1}
            n = f"l_{t}_{st}"
            lines.append(f"Vdd{n} vdd{n} 0 {vdd}")
            nodes = {"X": f"o_{n}", "VDD": f"vdd{n}", "VSS": "0"}
            nodes.update({p: (f"vdd{n}" if v else "0") for p, v in bits.items()})
            lines.append(instance(s, n, nodes, cache))
            leak_names.append(n)
    lines += [".control", "set noaskquit", "op"]
    lines += [f"print i(Vdd{n})" for n in leak_names]
    lines += [f"tran {TMAX_S:.3e} {T_STOP:.6e} 0 {TMAX_S:.6e}"]
    lines += meas + ["rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", leak_names


def run_corner(subjects: list[Subject], corner: str, workdir: Path, loads=LOADS_FF,
               ramp: float = RAMP_S) -> dict:
    t0 = time.monotonic()
    deck, leak_names = mux_deck(subjects, corner, loads, ramp)
    out = run_ngspice(deck, workdir, f"mux_{corner}")
    v = parse_values(out)
    vdd = float(CORNERS[corner]["vdd"])
    res = {}
    for s in subjects:
        t = tag(s.label)
        r = {"area": s.area, "kind": s.kind}
        for arc in ARCS:
            for L in loads:
                out_n = f"x_{t}_{arc[0].lower()}{'m' if arc.endswith('-') else ''}_{int(L)}"
                for q in ("dr", "df", "tr", "tf"):
                    key = f"{q}_{out_n}"
                    if key not in v:
                        raise FlowError(f"{s.label} {corner}: measurement {key} missing (see {workdir})")
                    r[(arc, L, q)] = v[key] * 1e12   # ps
        for pin in CAP_SIDE:
            n = f"c_{t}_{pin.lower()}"
            qr, qf = -v[f"qr_{n}"], v[f"qf_{n}"]       # source current is negative when delivering
            r[("cap", pin)] = 0.5 * (qr + qf) / vdd * 1e15   # fF
        leaks = [-v[f"i(vdd{n})"] for n in leak_names if re.fullmatch(rf"l_{t}_\d", n)]
        if len(leaks) != 8:
            raise FlowError(f"{s.label} {corner}: {len(leaks)} of 8 leakage points (see {workdir})")
        r["leak_na"] = sum(leaks) / 8 * 1e9
        r["leak_pw"] = sum(leaks) / 8 * vdd * 1e12
        res[s.label] = r
    res["_seconds"] = time.monotonic() - t0
    return res


STAGE_NODES = {   # hand-written CDL node names along each path
    "flintmux_mux2tg_1": {"A0": ["n", "nb", "X"], "S+": ["SB", "n", "nb", "X"]},
    "flintmux_mux2ti_1": {"A0": ["n", "X"], "S+": ["SB", "n", "X"]},
}


def stages(workdir: Path = BUILD_BENCH / "mux" / "stages", corner: str = "typ") -> dict:
    """Where the delay goes: the hand-written CDL (no parasitics) of the x1 muxes and the kit
    mux2_1 schematic, 50 % crossing time of every node on the A0 and S+ paths, 10 fF on X.
    Returns {cell: {arc: [(node, rise-input ps, fall-input ps) ...]}} cumulative from the input."""
    from flintmux.layout.library import get
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    workdir.mkdir(parents=True, exist_ok=True)
    kf = write_kit_cells(["sg13g2_mux2_1"], workdir)
    subj, nodes_of = [], {}
    for name, nodes in STAGE_NODES.items():
        p = workdir / f"{name}_cdl.spice"
        p.write_text(rewrite_spice(get(name).cdl.read_text())[0])
        subj.append(Subject(name, name, p, 0.0, "cdl"))
        nodes_of[name] = nodes
    subj.append(kit_schematic("sg13g2_mux2_1", kf))
    nodes_of["sg13g2_mux2_1"] = {"A0": ["net6", "X"], "S+": ["Sb", "net6", "X"]}
    cache: dict = {}
    lines = corner_header(corner, [s.spice for s in subj]) + [f"Vr r 0 {ramp_pwl(vdd)}"]
    meas = []
    for s in subj:
        for arc in ("A0", "S+"):
            drv, side = ARCS[arc]
            inst = f"st_{tag(s.label)}_{arc[0].lower()}"
            nodes = {drv: "r", "X": f"o_{inst}", "VDD": "vdd", "VSS": "0"}
            nodes.update({p: ("vdd" if v else "0") for p, v in side.items()})
            lines.append(instance(s, inst, nodes, cache))
            lines.append(f"C{inst} o_{inst} 0 {MAIN_LOAD_FF}f")
            for k, node in enumerate(nodes_of[s.label][arc]):
                v = f"o_{inst}" if node == "X" else f"x{inst}.{node.lower()}"
                for e in ("RISE", "FALL"):
                    t0 = T_RISE if e == "RISE" else T_FALL
                    meas.append(f"meas tran s{e[0].lower()}_{inst}_{k} WHEN v({v})={0.5 * vdd:g} "
                                f"CROSS=LAST FROM={t0:.6e} TO={t0 + 1.2e-9:.6e}")
    lines += [".control", "set noaskquit", f"tran {TMAX_S:.3e} {T_STOP:.6e} 0 {TMAX_S:.6e}"]
    lines += meas + ["quit", ".endc", ".end"]
    out = run_ngspice("\n".join(lines) + "\n", workdir, f"stages_{corner}")
    v = parse_values(out)
    t50r, t50f = T_RISE + RAMP_S / 2, T_FALL + RAMP_S / 2
    res = {}
    for s in subj:
        res[s.label] = {}
        for arc in ("A0", "S+"):
            inst = f"st_{tag(s.label)}_{arc[0].lower()}"
            res[s.label][arc] = [(node, (v[f"sr_{inst}_{k}"] - t50r) * 1e12, (v[f"sf_{inst}_{k}"] - t50f) * 1e12)
                                 for k, node in enumerate(nodes_of[s.label][arc])]
    return res


def stages_markdown(res: dict) -> str:
    o = ["| cell (schematic, typ, 10 fF) | path | node: 50 % time after the input's 50 % point, input rise / fall (ps) |",
         "|---|---|---|"]
    for cell, arcs in res.items():
        for arc, rows in arcs.items():
            o.append(f"| {cell} | {arc if arc == 'A0' else 'S (X follows S)'} | "
                     + " -> ".join(f"{n} {r:.0f}/{f:.0f}" for n, r, f in rows) + " |")
    return "\n".join(o) + "\n"


def kit_schematic(cell: str, kit_file: Path) -> Subject:
    return Subject(cell, cell, kit_file, kit_area(cell), "kit-sch")


def sanity(workdir: Path = BUILD_BENCH / "mux" / "sanity") -> tuple[float, float]:
    """sg13g2_mux2_1 schematic, typ, 50 ps / 10 fF: A0->X (rise, fall) in ps."""
    workdir = Path(workdir).resolve()
    kf = write_kit_cells(KIT_MUXES[:1], workdir)
    s = kit_schematic("sg13g2_mux2_1", kf)
    r = run_corner([s], "typ", workdir, loads=(MAIN_LOAD_FF,))[s.label]
    return r[("A0", MAIN_LOAD_FF, "dr")], r[("A0", MAIN_LOAD_FF, "df")]


# --------------------------------------------------------------- report ------
def fmt(x, nd=1):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{nd}f}"


def markdown(results: dict, order: list[str], seconds: float) -> str:
    typ = results["typ"]
    slow = results.get("slow")
    L = MAIN_LOAD_FF
    o = ["# Plain 2:1 muxes vs the kit (sg13g2_mux2_1, sg13g2_mux2_2)", "",
         "Generated by `python -m bench.mux_compare` (bench description in its docstring). "
         "Ours: Magic-extracted (C, no R) from the generator's GDS; `(cdl)` rows = our hand-written "
         "CDL without parasitics (the topology alone; no area). Kit: the kit's schematic "
         "netlist (`sch`) and the kit GDS extracted with the same Magic commands (`ext`); "
         "compare extracted with extracted. Input slew 50 ps (20-80 %, 83.3 ps 0-100 % ramp), "
         "delays 50 %-50 %, output transition 20-80 %. "
         f"Runtime: {seconds:.0f} s.", "",
         f"## Typical (mos_tt, 1.20 V, 25 C), load {L:g} fF", "",
         "| cell | area um2 | A0->X rise/fall ps | S->X rise/fall ps (X follows S) | "
         "S->X rise/fall ps (X follows !S) | X tr/tf ps (A0 arc) | C(A0) fF | C(S) fF | leakage pW (nA) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for lab in order:
        r = typ[lab]
        o.append(f"| {lab} | {fmt(r['area'], 2)} | {fmt(r[('A0', L, 'dr')])} / {fmt(r[('A0', L, 'df')])} | "
                 f"{fmt(r[('S+', L, 'dr')])} / {fmt(r[('S+', L, 'df')])} | "
                 f"{fmt(r[('S-', L, 'dr')])} / {fmt(r[('S-', L, 'df')])} | "
                 f"{fmt(r[('A0', L, 'tr')])} / {fmt(r[('A0', L, 'tf')])} | "
                 f"{fmt(r[('cap', 'A0')], 2)} | {fmt(r[('cap', 'S')], 2)} | "
                 f"{fmt(r['leak_pw'], 0)} ({fmt(r['leak_na'], 3)}) |")
    loads = sorted({k[1] for k in typ[order[0]] if isinstance(k, tuple) and k[0] == "A0"})
    for cname, res in (("Typical (mos_tt, 1.20 V, 25 C)", typ), ("Slow (mos_ss, 1.08 V, 125 C)", slow)):
        if res is None:
            continue
        o += ["", f"## A0->X and S->X (X follows S) delay vs load, {cname}", "",
              "| cell | " + " | ".join(f"A0->X {l:g} fF" for l in loads) + " | "
              + " | ".join(f"S->X {l:g} fF" for l in loads) + " |",
              "|---|" + "---|" * (2 * len(loads))]
        for lab in order:
            r = res[lab]
            o.append(f"| {lab} | " + " | ".join(f"{fmt(r[('A0', l, 'dr')])} / {fmt(r[('A0', l, 'df')])}"
                                              for l in loads) + " | "
                     + " | ".join(f"{fmt(r[('S+', l, 'dr')])} / {fmt(r[('S+', l, 'df')])}" for l in loads) + " |")
        if res is slow:
            o += ["", f"Slow-corner leakage (mean of 8 states), pW: " +
                  ", ".join(f"{lab} {fmt(slow[lab]['leak_pw'], 0)}" for lab in order)]
    return "\n".join(o) + "\n"


def drive(label: str) -> int:
    m = re.search(r"_(\d+)(?: \(\w+\))?$", label)
    return int(m.group(1)) if m else 1


def natural_markdown(results: dict, order: list[str]) -> str:
    """Issue 13 table: area x delay at the natural load, extracted vs extracted, with the
    Liberty figure (bench.peer_table) beside it and the verdict."""
    try:
        from bench.peer_table import figures, verdict
        lib = figures(tuple(c for c in ("typ", "slow") if f"nat_{c}" in results))
    except FlowError as exc:
        lib, verdict = [], None
        print(f"mux_compare: Liberty ratios left out ({exc})", file=sys.stderr)
    o = ["", "## Area x delay at the natural load (issue 13): extracted vs extracted", "",
         "A0->X, mean of rise and fall, 100 ps input slew (20-80 %), natural load 10 fF x drive. "
         "`ext ratio` = our area x delay / the lowest of the kit's extracted mux2_1 / mux2_2 at that load; "
         "`Liberty ratio` = the same figure from the Liberty (ours post-layout, the kit's own .lib; "
         "bench.peer_table), the goal (<= 1.00 at typ and slow). `40 fF` = delay at the x4's load "
         "(the order within a family).", ""]
    ours_l = [lab for lab in order if lab.startswith("flintmux_") and "(cdl)" not in lab]
    kits = [lab for lab in order if lab.endswith("(ext)")]
    for c in ("typ", "slow"):
        res = results.get(f"nat_{c}")
        if not res:
            continue
        o += [f"### {c}", "", "| cell | area um2 | load fF | delay ps | 40 fF ps | area x delay | best kit ext | "
              "ext ratio | Liberty ratio | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
        mean = lambda r, L: 0.5 * (r[("A0", L, "dr")] + r[("A0", L, "df")])  # noqa: E731
        for lab in ours_l + kits:
            r, L = res[lab], 10.0 * drive(lab)
            d = mean(r, L)
            kad = {k: res[k]["area"] * mean(res[k], L) for k in kits}
            best = min(kad, key=kad.get)
            lr = [x for x in lib if x.cell == lab and x.corner == c]
            lv = f"{lr[0].ratio:.2f}" if lr else "-"
            vd = verdict([x for x in lib if x.cell == lab]) if lr and verdict else "-"
            o.append(f"| {lab} | {r['area']:.2f} | {L:.0f} | {d:.1f} | {mean(r, 40.0):.1f} | "
                     f"{r['area'] * d:.0f} | {best} ({kad[best]:.0f}) | {r['area'] * d / kad[best]:.2f} | "
                     f"{lv} | {vd} |")
        o.append("")
    return "\n".join(o)


def cdl_subject(name: str, outdir: Path) -> Subject:
    """Our hand-written CDL (no parasitics), subckt renamed <name>_cdl: the topology alone."""
    from flintmux.layout.library import get
    outdir.mkdir(parents=True, exist_ok=True)
    text = rewrite_spice(get(name).cdl.read_text())[0]
    p = outdir / f"{name}_cdl.spice"
    p.write_text(re.sub(rf"^(\.subckt)\s+{name}\b", rf"\1 {name}_cdl", text, flags=re.M | re.I))
    return Subject(f"{name} (cdl)", f"{name}_cdl", p, float("nan"), "cdl")


CDL_ROWS = ("flintmux_mux2tg_1", "flintmux_mux2ti_1")
MARKER = "<!-- analysis: hand-written below this line, kept when the tables are regenerated -->"


def write_report(path: Path, md: str) -> None:
    """Write the generated tables; keep the hand-written analysis after MARKER."""
    keep = ""
    if path.is_file() and MARKER in path.read_text():
        keep = path.read_text().split(MARKER, 1)[1]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(md + "\n" + MARKER + (keep if keep else "\n"))


def collect(corners, workdir: Path = BUILD_BENCH / "mux") -> tuple[dict, list[str], float]:
    t0 = time.monotonic()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kf = write_kit_cells(KIT_MUXES, workdir)
    subjects = [ours(n, workdir / "ours") for n in OURS]
    subjects += [kit_schematic(c, kf) for c in KIT_MUXES]
    subjects += [kit_extracted(c, workdir) for c in KIT_MUXES]
    subjects += [cdl_subject(c, workdir / "cdl") for c in CDL_ROWS]
    results = {c: run_corner(subjects, c, workdir / c) for c in corners}
    # issue 13: 100 ps slew at the natural loads (10 fF x drive), every subject at every load
    for c in corners:
        results[f"nat_{c}"] = run_corner(subjects, c, workdir / f"{c}_nat", loads=NAT_LOADS_FF,
                                         ramp=NAT_SLEW_S / 0.6)
    return results, [s.label for s in subjects], time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.mux_compare", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--sanity", action="store_true")
    ap.add_argument("--stages", action="store_true", help="per-node delay along the paths (schematic x1)")
    a = ap.parse_args(argv)
    try:
        if a.sanity:
            t = time.monotonic()
            r, f = sanity()
            ok = all(abs(x / y - 1) < 0.05 for x, y in zip((r, f), FLOW_NOTES_MUX2_1))
            print(f"sg13g2_mux2_1 schematic typ A0->X 50 ps/10 fF: rise {r:.1f} ps fall {f:.1f} ps "
                  f"(FLOW_NOTES {FLOW_NOTES_MUX2_1[0]}/{FLOW_NOTES_MUX2_1[1]}) "
                  f"{'OK' if ok else 'OFF'} ({time.monotonic() - t:.1f}s)")
            return 0 if ok else 1
        if a.stages:
            print(stages_markdown(stages()))
            return 0
        corners = [c.strip() for c in a.corners.split(",") if c.strip()]
        results, order, secs = collect(corners)
        md = markdown(results, order, secs) + natural_markdown(results, order)
        print(md)
        for c in corners:
            print(f"[{c}] ngspice {results[c]['_seconds']:.1f}s")
        if a.report:
            md += "\n## Where the delay goes (x1, schematic CDL vs kit schematic, typ, 10 fF)\n\n" + \
                stages_markdown(stages())
            write_report(a.report, md)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
