"""PRBS7 eye at the termination of the whole 4:1 transmitter (issue 20), on the extracted core.

Subject: the transmitter core of flintmux.block.transmitter. What is extracted: the routed tx4
block (its 6_final.gds: our cells, the kit's cells and the router's wires) and each slice (driver,
termination, swing reference, decap), each by Magic on its own (C to ground and coupling, no series
R, as every bench here); the transmitter top's own wires (the ser track and the PAD strip) as
capacitors to substrate from the kit's tech LEF (``wire_caps``). The whole core in one Magic
extraction did not finish within 120 s (the top-level cell: coupling over the block and column), so
the coupling between block, slices and top wires is left out. Each part has its own supply source,
so the energy is split by part.

Stimulus (one ngspice process per corner x rate):
* clk: a square wave of period 2 UI (bit rate = 2 / T(clk)), RAMP_S edges;
* d[3:0]: the committed PRBS7 (tests/cases/prbs7.txt, bench/eye.py's stream: WARMUP bits, then
  ``periods`` x 127 measured bits, then TAIL) cut into 4-bit words, d[0] first in time. A word
  changes half a clk period before the ck4 edge that loads the D1 feeders (ck4 = clk/2 at the word
  registers; its latency from clk is read from OpenSTA on the routed block, per corner);
* rst_n released between two divider clock edges (its latency from the same STA);
* vctrl = k x VDD (the tunable delay's control), EN0..EN7 = the driver's 50-ohm code per corner
  (reports/driver_impedance.toml), the termination's trim code TERM_CODE on both halves,
  the exercise chain's inputs at 0;
* PAD: the bond pad (bench/driver_eye.py's BOND_PAD_F); the termination slice is the load.

Analysis: the serial output is the stream delayed by a latency of whole bits plus a fraction;
the whole bits are found by correlation, then bench/eye.py's ``analyse`` measures the eye at the
pad (height, width at VDD/2 +- 5 % VDD, errors, DDJ, DCD) against an ideal bit grid. Energy per
bit: each supply's charge over the measured bits x VDD: the block (serialisers, clock path, bias
cell, word registers, the idle exercise chain), the driver slice, the termination slice (its static
VDD / 200 ohm while both halves are on, and the pull-up share of the signal), swing reference + decap.

    python -m bench.tx_eye [--corners typ,slow] [--rates 1,2,3] [--vctrl K] [--periods 1] [-j 2]
                           [--report --ci typ=2,slow=1]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import eye as E  # noqa: E402
from bench.driver_eye import BOND_PAD_F, MODELS, SECTIONS  # noqa: E402
from flintmux.conditions import CORNERS as ALL_CORNERS, SHORT  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402
from flintmux.block import flow  # noqa: E402

WORK = ROOT / "build" / "tx_eye"
TERM_CODE = 7          # reports/term_sizing.md: the chosen sizing's typ code (50 ohm at typ)
DRIVER_TOML = ROOT / "reports" / "driver_impedance.toml"
CORNER_STA = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


# ------------------------------------------------------------------ netlist ----
SLICE_PARTS = ("flintmux_drvslice_1", "flintmux_termslice_1", "flintmux_swingrefslice_1", "flintmux_decapslice_1")
SUPPLY = {"flintmux_tx4": "vdd_blk", "flintmux_drvslice_1": "vdd_drv", "flintmux_termslice_1": "vdd_term",
          "flintmux_swingrefslice_1": "vdd_aux", "flintmux_decapslice_1": "vdd_aux"}


def extract_parts(block_gds: Path, workdir: Path = WORK / "ext") -> dict[str, tuple[Path, list[str]]]:
    """Magic extraction (C to ground and coupling) of the routed block (its 6_final.gds) and of each
    slice the signal passes or that loads a shared net, each on its own: {cell: (netlist with X
    devices, ports)}. The transmitter top's own wires are added as capacitors (``wire_caps``)."""
    from flintmux.block import flow
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import get
    from flintmux.verify.funcsim import rewrite_spice, subckt_ports
    from flintmux.verify.kit import extract
    workdir = workdir.resolve()
    out = {}
    jobs = [(flow.TOP, block_gds)] + [(n, build_cell(get(n), workdir / "gds")) for n in SLICE_PARTS]
    for name, gds in jobs:
        net = extract(name, gds, workdir / name)
        text, _ = rewrite_spice(net.read_text())
        text = drop_fill_nodes(text)
        x = net.with_suffix(".x.spice")
        x.write_text(text)
        out[name] = (x, subckt_ports(text, name))
    return out


def drop_fill_nodes(text: str) -> str:
    """The capacitors on the kit fill cells' own metal (nodes named sg13g2_fill_*/...): ~12 000 of
    the block's 17 000 capacitors, on nodes with no device and no DC path (the operating point
    stalled in gmin stepping on them, and each is a node of the transient's matrix). A signal net
    coupled to such a floating island loses that series coupling: fill islands lie beside the rails,
    and the signal's own capacitors to ground and to its neighbours stay."""
    return "\n".join(ln for ln in text.splitlines()
                     if not (ln[:1] in "Cc" and "sg13g2_fill" in ln)) + "\n"


def lef_caps() -> dict[str, tuple[float, float]]:
    """{metal: (F per um2, F per um of edge)} from the kit's tech LEF (CPERSQDIST, EDGECAPACITANCE)."""
    from flintmux.layout.tech import kit_file
    from flintmux.layout.template import load
    text = kit_file(load()["kit"]["tech_lef"]).read_text()
    caps = {}
    for m in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1", text, re.S | re.M):
        a = re.search(r"CPERSQDIST\s+([\d.Ee+-]+)", m.group(2))
        e = re.search(r"EDGECAPACITANCE\s+([\d.Ee+-]+)", m.group(2))
        if a and e:
            caps[m.group(1)] = (float(a.group(1)) * 1e-12, float(e.group(1)) * 1e-12)
    return caps


def wire_caps(plan) -> dict[str, float]:
    """Capacitance to substrate of the top's own wires per net (F): area and edge terms of each
    metal shape from the tech LEF (shapes of one net on one layer may overlap: an upper bound)."""
    caps = lef_caps()
    out = {}
    for net, shapes in plan.wires.items():
        c = 0.0
        for layer, (x0, y0, x1, y1) in shapes:
            if layer in caps:
                w, h = abs(x1 - x0), abs(y1 - y0)
                c += caps[layer][0] * w * h + caps[layer][1] * 2 * (w + h)
        out[net] = c
    return out


def driver_code(corner: str) -> int:
    t = tomllib.loads(DRIVER_TOML.read_text())
    return int(t[CORNER_STA[corner]]["code"])


# ------------------------------------------------------------------ timing ----
STA_TCL = flow.STA_LOAD_TCL + r"""report_checks -to [get_pins u_word0/D] -path_delay max -format full_clock_expanded -digits 4
report_checks -to [get_pins u_div/D] -path_delay max -format full_clock_expanded -digits 4
report_checks -to [get_pins u_ser_f/D0] -path_delay min -format full_clock_expanded -digits 4
report_checks -to [get_pins u_ser_f/D1] -path_delay max -format full_clock_expanded -digits 4
exit
"""


def sta_latencies(corner: str) -> dict[str, float]:
    """Clock latencies (ns, from a clk rising edge) at the word registers (ck4 rise), the divider's
    CLK, and the final serialiser's CK, from OpenSTA on the routed block (SPEF; fast uses typ's)."""
    from flintmux.block import flow
    from flintmux.tools import run
    c = CORNER_STA[corner]
    tcl = WORK / f"sta_{corner}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(STA_TCL % dict(libs=" ".join(map(str, flow.lib_files(c))), netlist=flow.RESULTS / "6_final.v",
                                  top=flow.TOP, sdc=flow.RESULTS / "6_final.sdc", spef=flow.RESULTS / "6_final.spef"))
    log = WORK / f"sta_{corner}.log"
    run([flow.need("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], cell="tx4", step="sta", log=log, cwd=WORK)
    text = log.read_text(errors="replace")

    def pin_time(pin: str) -> float:
        """Latency: the pin's arrival minus the clock edge that section of the report starts from."""
        edge, found = 0.0, None
        for ln in text.splitlines():
            m = re.match(r"^\s*[-\d.]+\s+([-\d.]+)\s+clock \S+ \((rise|fall) edge\)", ln)
            if m:
                edge = float(m.group(1))
            m = re.match(rf"^\s*[-\d.]+\s+([-\d.]+)\s+[v^]\s+{re.escape(pin)}\s", ln)
            if m:
                found = float(m.group(1)) - edge
        if found is None:
            raise FlowError(f"OpenSTA report has no clock arrival at {pin}; see {log}")
        return found
    return {"word": pin_time("u_word0/CLK"), "div": pin_time("u_div/CLK"), "final": pin_time("u_ser_f/CK")}


# ------------------------------------------------------------------ deck ----
def _pwl(points: list[tuple[float, float]]) -> str:
    return E._pwl(points)


def stream(periods: float) -> tuple[list[int], int, int]:
    """bench/eye.py's stream (WARMUP, measured bits, TAIL) over ``periods`` PRBS7 periods; a
    fraction (the CI points) measures the first round(periods x 127) bits of the period."""
    if periods >= 1 and float(periods).is_integer():
        return E.stream_bits(int(periods))
    if not 0 < periods < 1:
        raise ValueError(f"periods must be a whole number or a fraction below 1, got {periods}")
    from flintmux.char import prbs
    pat = prbs.load()
    n = round(periods * len(pat))
    bits, k0, _ = E.stream_bits(1)
    return bits[:k0 + n + E.TAIL], k0, k0 + n


def words_from_bits(bits: list[int]) -> list[list[int]]:
    n = -(-len(bits) // 4) * 4
    b = bits + [0] * (n - len(bits))
    return [b[i:i + 4] for i in range(0, n, 4)]


def deck(parts: dict, wires: dict[str, float], corner: str, rate: float, vctrl: float, workdir: Path,
         lat: dict[str, float], periods: int = 1) -> tuple[Path, dict]:
    c = ALL_CORNERS[SHORT[corner]]
    vdd = float(c["vdd"])
    ui = 1e-9 / rate
    T_clk = 2 * ui
    bits, k0, k1 = stream(periods)
    words = words_from_bits(bits)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text((E.NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    mos, dio, res = SECTIONS[corner]
    # clk: rises at t = T0 + n T_clk. Reset released mid-way between two divider clock edges, so
    # the first divider edge after it (clk rise n_r) makes ck4 rise: ck4 rises at clk rises n_r,
    # n_r + 2, ... plus its latency; the D1 feeders load there, the D0 feeders one T_clk later.
    t0 = E.T0_S
    lat_div = lat["div"] * 1e-9
    n_r = 2 + math.ceil(lat_div / T_clk)
    t_rst = t0 + (n_r - 0.5) * T_clk + lat_div                  # mid-way before divider edge n_r
    # word m loads at ck4 rise n_r + 2 m + (word latency): change it half a clk period earlier
    lat_w = lat["word"] * 1e-9
    first_load = t0 + n_r * T_clk + lat_w + 2 * T_clk          # a spare ck4 period after reset
    n_words = len(words)
    tstop = first_load + (n_words + 3) * 2 * T_clk + lat['final'] * 1e-9
    # clock source
    n_edges = int(tstop / (T_clk / 2)) + 2
    ck_pts = [(0.0, 0.0)]
    for j in range(n_edges):
        t = t0 + j * T_clk / 2 + 0.37e-12
        v0, v1 = (0.0, vdd) if j % 2 == 0 else (vdd, 0.0)
        ck_pts += [(t, v0), (t + E.RAMP_S, v1)]
    d_pts = {i: [(0.0, 0.0)] for i in range(4)}
    prev = [0, 0, 0, 0]
    for m, w in enumerate(words):
        t = first_load + m * 2 * T_clk - 0.5 * T_clk
        for i in range(4):
            if w[i] != prev[i]:
                tt = t + (0.11 + 0.07 * i) * 1e-12
                d_pts[i] += [(tt, prev[i] * vdd), (tt + E.RAMP_S, w[i] * vdd)]
        prev = list(w)
    code = driver_code(corner)
    tb = [(TERM_CODE >> i) & 1 for i in range(4)]
    common = {"VSS": "0", "VBIAS": "vbias", "PAD": "pad"}
    maps = {
        "flintmux_tx4": {"clk": "clk", "rst_n": "rst_n", "vctrl": "vctrl", "ser": "ser", "x_out": "x_out",
                         **{f"d[{i}]": f"d{i}" for i in range(4)}},
        "flintmux_drvslice_1": {"DIN": "ser", **{f"EN{k}": ("vdd_drv" if k < code else "0") for k in range(8)}},
        "flintmux_termslice_1": {"PD_EN": "vdd_term", "PU_EN_B": "0",
                                 **{f"PD{i}": ("vdd_term" if tb[i] else "0") for i in range(4)},
                                 **{f"PU_B{i}": ("0" if tb[i] else "vdd_term") for i in range(4)}},
        "flintmux_swingrefslice_1": {}, "flintmux_decapslice_1": {}}
    inst = []
    for name, (path, ports) in parts.items():
        m = {**common, "VDD": SUPPLY[name], **maps[name]}
        for p in ports:
            if name == "flintmux_tx4" and p.startswith("x_") and p != "x_out":
                m[p] = "0"
        unknown = [p for p in ports if p not in m]
        if unknown:
            raise FlowError(f"{name}: extracted ports the bench does not know: {unknown}")
        inst.append(f"X{name.split('_')[1]} {' '.join(m[p] for p in ports)} {name}")
    lines = [f"* tx4 transmitter eye: corner={corner} rate={rate:g} Gb/s vctrl={vctrl:g} VDD",
             f".lib '{MODELS / 'cornerMOSlv.lib'}' {mos}", f".lib '{MODELS / 'cornerMOShv.lib'}' {mos}",
             f".lib '{MODELS / 'cornerDIO.lib'}' {dio}", f".lib '{MODELS / 'cornerRES.lib'}' {res}",
             *[f".include '{path}'" for path, _ in parts.values()], f".temp {c['temp']}",
             # rshunt: a 1e12 ohm leak on every node, for the wiring islands (tie-less metal) that
             # otherwise leave the operating point singular
             ".option noacct rshunt=1e12",
             *[f"V{s} {s} 0 {vdd}" for s in dict.fromkeys(SUPPLY.values())],
             f"Vctrl vctrl 0 {vctrl * vdd:.4f}",
             f"Vclk clk 0 PWL({_pwl(ck_pts)})",
             f"Vrst rst_n 0 PWL(0 0 {t_rst:.6e} 0 {t_rst + E.RAMP_S:.6e} {vdd})",
             *[f"Vd{i} d{i} 0 PWL({_pwl(d_pts[i])})" for i in range(4)],
             f"Cbond pad 0 {BOND_PAD_F:g}",
             # the top's own wires (flintmux.block.transmitter): ser track and PAD strip
             f"Cw_ser ser 0 {wires.get('ser', 0.0):.4g}", f"Cw_pad pad 0 {wires.get('PAD', 0.0):.4g}",
             *inst]
    # at these rates (UI 250 ps and up) UI/32 resolves the edges (crossings by cubic interpolation);
    # bench/eye.py's 10 ps cap would triple the steps of a run that already takes minutes
    tmax = min(2 * E.TMAX_S, ui / 32)
    lines += [f".tran {tmax / 5:.4e} {tstop:.6e} 0 {tmax:.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run",
              "wrdata wave.txt v(pad) v(clk) " + " ".join(f"i(v{s})" for s in dict.fromkeys(SUPPLY.values())),
              "quit", ".endc", ".end"]
    p = workdir / "eye.cir"
    p.write_text("\n".join(lines) + "\n")
    return p, dict(vdd=vdd, ui=ui, bits=bits, k0=k0, k1=k1, tstop=tstop, first_load=first_load,
                   code=code, vctrl=vctrl, supplies=list(dict.fromkeys(SUPPLY.values())))


# ------------------------------------------------------------------ analysis ----
def align(t: np.ndarray, y: np.ndarray, meta: dict) -> float:
    """The time shift that puts stream bit k of the pad waveform in [T0 + k UI + shift, + 1 UI):
    the pad sampled once per UI at UI/8 steps of shift, the best match with the stream wins."""
    ui, vdd, bits = meta["ui"], meta["vdd"], np.array(meta["bits"])
    k0, k1 = meta["k0"], meta["k1"]
    ks = np.arange(k0, k1)
    want = bits[k0:k1] == 1
    best = (-1, 0.0)
    for j in range(int((t[-1] - E.T0_S - (k1 + 1) * ui) / (ui / 8))):
        shift = j * ui / 8
        v = np.interp(E.T0_S + ks * ui + shift + 0.5 * ui, t, y) > vdd / 2
        score = int(np.sum(v == want))
        if score > best[0]:
            best = (score, shift)
    return best[1]


def analyse(wave: Path, meta: dict, corner: str, rate: float, name: str = "tx4 transmitter"):
    data = np.loadtxt(wave, skiprows=1)
    t, y = data[:, 0], data[:, 1]
    shift = align(t, y, meta)
    ts = t - shift
    m = ts >= 0
    ts, ys = ts[m], y[m]
    # an ideal clock on the shifted grid (analyse() requires one whose j-th crossing opens slot j)
    ui = meta["ui"]
    slot = np.floor((ts - E.T0_S) / ui)
    ckv = np.where((ts >= E.T0_S) & (slot % 2 == 0), meta["vdd"], 0.0)
    res, _ = E.analyse(ts, ys, ckv, ckv, ckv, meta, name, corner, rate)
    t0b, t1b = E.T0_S + meta["k0"] * ui + shift, E.T0_S + meta["k1"] * ui + shift
    mm = (t >= t0b) & (t <= t1b)
    nb = meta["k1"] - meta["k0"]
    parts = {s: float(-np.trapezoid(data[mm, 3 + j], t[mm]) * meta["vdd"] / nb * 1e15)
             for j, s in enumerate(meta["supplies"])}
    res.energy_fj_per_bit = sum(parts.values())
    res.load_ff = BOND_PAD_F * 1e15
    res.note = (f"driver code {meta['code']}, vctrl {meta['vctrl']:g} VDD, latency {shift * 1e9:.3f} ns; fJ/bit "
                + ", ".join(f"{k[4:]} {v:.0f}" for k, v in parts.items()))
    res.energy_parts = parts
    return res


def run(parts: dict, wires: dict[str, float], corner: str, rate: float, vctrl: float, periods: int = 1,
        lat: dict | None = None, tag: str = ""):
    from flintmux.tools import run as run_tool
    lat = lat or sta_latencies(corner)
    name = f"{corner}_{rate:g}G_k{vctrl:.3f}_p{periods:g}{tag}"
    wd = WORK / "runs" / name
    if wd.exists():
        shutil.rmtree(wd)
    path, meta = deck(parts, wires, corner, rate, vctrl, wd, lat, periods)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(E._pdk_root()))
    t0 = time.monotonic()
    r = run_tool(["ngspice", "-b", path.name], cell=name, step="bench", log=wd / "ngspice.log", cwd=wd, env=env,
                 timeout=7200)
    wave = wd / "wave.txt"
    if not wave.is_file() or wave.stat().st_size == 0:
        text = r.stdout + r.stderr
        err = next((ln.strip() for ln in text.splitlines()
                    if re.search(r"error|too small|failed|could not", ln, re.I)), f"exit code {r.returncode}")
        raise FlowError(f"ngspice transmitter eye {name} wrote no waveform: {err} (see {wd / 'ngspice.log'})")
    res = analyse(wave, meta, corner, rate)
    res.sim_s = time.monotonic() - t0
    d = {k: (str(v) if isinstance(v, Path) else v) for k, v in res.__dict__.items()}
    d.update(vctrl=vctrl, periods=periods, tag=tag)
    (wd / "result.json").write_text(json.dumps(d, indent=1))
    return res


def collect(root: Path = WORK / "runs") -> list[dict]:
    """Every finished sweep run (not the tests' _ci runs) as report rows, sorted."""
    rows = []
    for f in sorted(root.glob("*/result.json")):
        d = json.loads(f.read_text())
        if d.get("tag"):
            continue

        class R:
            pass
        r = R()
        r.__dict__.update(d)
        r.eye_width_ui = d["eye_width_ps"] / d["ui_ps"]
        k = d.get("vctrl")
        if k is None:                     # runs before these keys were written: from the note
            k = float(re.search(r"vctrl ([\d.]+) VDD", d["note"]).group(1))
        per = d.get("periods", round(d["n_bits"] / 127, 3))
        rows.append(row(r, d["corner"], d["rate_gbps"], k, per))
    return sorted(rows, key=lambda r: (r["corner"] != "typ", r["rate_gbps"], r["periods"]))


REPORT = ROOT / "reports" / "tx4_transmitter.toml"
OPEN_UI = 0.7


def centring_control(corner: str, rate: float) -> float:
    """The tunable's control that centres the final stage at this rate (bench/tx_clock.py, STA),
    held inside the bias cell's range (0.40 .. 1.00 VDD)."""
    from bench import tx_clock
    k = tx_clock.measure({corner: 2.0 / rate})[0]["vctrl"]
    return float(min(1.0, max(0.4, k))) if k == k else 1.0


def max_rate(rows: list[dict], corner: str) -> float | None:
    """The highest rate of the sweep whose eye is open (>= 0.7 UI, no bit error) with every lower
    rate open too."""
    best = None
    for r in sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["rate_gbps"]):
        if r["bit_errors"] == 0 and r["eye_width_ui"] >= OPEN_UI:
            best = r["rate_gbps"]
        else:
            break
    return best


def write_report(rows: list[dict], ci: dict[str, float], cmd: str, path: Path = REPORT) -> None:
    lines = ["# The tx4 transmitter's PRBS7 eye at the termination (issue 20), written by", f"# `{cmd}`",
             "# Magic-extracted block and slices, the top's wires as capacitors (bench/tx_eye.py);",
             "# tests/test_transmitter.py re-runs the [ci.*] points and compares.", "",
             f'command = "{cmd}"', ""]
    for corner in ("typ", "slow"):
        m = max_rate(rows, corner)
        lines.append(f"max_rate_{corner} = {m if m is not None else 0.0}")
    lines.append("")
    for r in rows:
        lines += ["[[eye]]"] + [f"{k} = {v!r}".replace("'", '"') if isinstance(v, str) else f"{k} = {v:.6g}"
                                if isinstance(v, float) else f"{k} = {v}" for k, v in r.items()] + [""]
    for corner, rate in ci.items():
        r = next((x for x in rows if x["corner"] == corner and abs(x["rate_gbps"] - rate) < 1e-9
                  and x["periods"] < 1), None)
        if r is None:
            raise FlowError(f"no eye at the CI point {corner} {rate} Gb/s in this run")
        lines += [f"[ci.{corner}]"] + [f"{k} = {r[k]:.6g}" for k in
                                       ("rate_gbps", "vctrl", "periods", "eye_width_ui", "eye_height_v",
                                        "energy_fj_per_bit")] + [""]
    path.write_text("\n".join(lines))


def row(r, corner: str, rate: float, vctrl: float, periods: float) -> dict:
    parts = getattr(r, "energy_parts", {})
    return dict(corner=corner, rate_gbps=rate, vctrl=round(vctrl, 3), periods=periods, bits=r.n_bits,
                eye_width_ui=r.eye_width_ui,
                eye_width_ps=r.eye_width_ps, eye_height_v=r.eye_height_v, bit_errors=r.bit_errors,
                ddj_ps=r.ddj_ps, dcd_rf_ps=r.dcd_rf_ps, energy_fj_per_bit=r.energy_fj_per_bit,
                **{f"energy_{k[4:]}_fj": v for k, v in parts.items()}, sim_s=r.sim_s)


def markdown(rows: list[dict]) -> str:
    out = ["| corner | Gb/s | control x VDD | eye width UI (ps) | eye height mV | bit errors | DDJ ps | DCD ps "
           "| energy pJ/bit: all (block / driver / termination / ref+decap) |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['rate_gbps']:g} | {r['vctrl']:.2f} | {r['eye_width_ui']:.2f} ({r['eye_width_ps']:.0f}) "
                   f"| {r['eye_height_v'] * 1e3:.0f} | {r['bit_errors']} | {r['ddj_ps']:.1f} | {r['dcd_rf_ps']:+.1f} | "
                   f"{r['energy_fj_per_bit'] / 1e3:.2f} ({r.get('energy_blk_fj', 0) / 1e3:.2f} / "
                   f"{r.get('energy_drv_fj', 0) / 1e3:.2f} / {r.get('energy_term_fj', 0) / 1e3:.2f} / "
                   f"{r.get('energy_aux_fj', 0) / 1e3:.2f}) |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.tx_eye", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow", help="empty: no new run (with --report: rewrite it from the runs)")
    ap.add_argument("--rates", default="1,2,3")
    ap.add_argument("--vctrl", type=float, default=None,
                    help="the tunable's control (x VDD); default: the one that centres the final stage (bench/tx_clock)")
    ap.add_argument("--periods", type=float, default=1,
                    help="PRBS7 periods measured (a fraction below 1: the first part of one period)")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--report", action="store_true", help="write reports/tx4_transmitter.toml (with --ci)")
    ap.add_argument("--ci", default="typ=2,slow=1", help="the CI points (corner=rate) the report names")
    a = ap.parse_args(argv)
    from concurrent.futures import ThreadPoolExecutor
    from flintmux.block import flow, transmitter as T
    try:
        parts, wires = {}, {}
        if a.corners:                 # new runs: the top's wires and the extracted parts
            plan = T.assemble(flow.RESULTS / "6_final.gds", WORK / "plan" / f"{T.TOP}.gds")
            wires = wire_caps(plan)
            parts = extract_parts(flow.RESULTS / "6_final.gds")
            print(f"[tx_eye] top wires: " + ", ".join(f"{k} {v * 1e15:.1f} fF" for k, v in wires.items()
                                                      if k in ("ser", "PAD")))
        jobs = []
        for corner in [c for c in a.corners.split(",") if c]:
            lat = sta_latencies(corner)
            print(f"[tx_eye] {corner}: STA latencies (ns) {lat}")
            for rate in [float(r) for r in a.rates.split(",")]:
                k = a.vctrl if a.vctrl is not None else centring_control(corner, rate)
                jobs.append((corner, rate, k, lat))

        def one(j):
            corner, rate, k, lat = j
            r = run(parts, wires, corner, rate, k, a.periods, lat)
            print("[tx_eye] " + r.line(), flush=True)
            return row(r, corner, rate, k, a.periods)
        if jobs:
            with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                rows = list(ex.map(one, jobs))
            print(markdown(rows))
        rows = collect()
        print("every run so far:\n" + markdown(rows))
        for corner in ("typ", "slow"):
            print(f"[tx_eye] max rate {corner}: {max_rate(rows, corner)} Gb/s (eye width >= {OPEN_UI} UI, no error)")
        if a.report:
            ci = {c: float(v) for c, v in (x.split("=") for x in a.ci.split(","))}
            import shlex
            cmd = "python -m bench.tx_eye " + shlex.join(argv if argv is not None else sys.argv[1:])
            write_report(rows, ci, cmd)
            print(f"[tx_eye] wrote {REPORT}")
    except FlowError as e:
        print(f"bench.tx_eye: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
