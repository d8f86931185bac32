"""PRBS7 eye at the pad: serialiser -> driver slice -> pad, against the kit's output pads.

Chain (one ngspice process per subject x corner x rate; extracted = Magic, C to ground and
coupling, as every bench here):

* stimulus: bench/eye.py's PRBS7 machinery as it is (tests/cases/prbs7.txt, PWL sources, kit
  inverter drivers for D0, D1 and CK): the same bits, the same timing, the same analysis
  (eye.analyse: eye height and width at VDD/2 +- 5 % of the swing, DDJ, DCD);
* an extracted flintmux_sermux_2 serialises it; its Y drives
* ``drv``: the extracted flintmux_drvslice_1 (DIN = Y; the code's legs enabled) into PAD; or
* ``kit16`` / ``kit30``: the kit's sg13g2_IOPadOut16mA / _30mA (schematic netlist from the kit,
  c2p = Y), their own pad-ring supply IOVDD = 3.3 V (their typ_1p2V_3p3V_25C corner);
* at the pad: the bond pad (BOND_PAD_F, stated below) and 50 ohm to the pad's mid-rail
  (VDD/2 for ours, IOVDD/2 for the kit's). Ours also carries the kit's sg13g2_IOPadAnalog
  (its clamps and diodes, schematic netlist from the kit: the pad it would sit beside);
  the kit's output pads carry their own clamps.

Bond pad: 80 x 80 um TopMetal2 (the size of the kit's bondpad placeholder model,
sg13g2_bondpad.lib: size=80u) over substrate, from sg13g2_tech.lef: CPERSQDIST 3.23e-6 pF/um2
x 6400 um2 + EDGECAPACITANCE 4.18e-5 pF/um x 320 um = 34 fF.

The swing at the pad is the analysis' "VDD" (ours: VDD; the kit's: IOVDD), so the eye
thresholds are mid-rail +- 5 % of the supply in both cases. Energy per bit: the charge from
the driver's own supplies over the measured bits x their voltage (ours: the slice's VDD; the
kit's: VDD + IOVDD), the 50 ohm termination's current included (it flows from the driver's
supply while PAD is high).

    python -m bench.driver_eye [--subjects drv,kit16,kit30] [--corners typ,slow] [--rates ..]
                               [--code N] [--report reports/driver.md]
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import eye as E  # noqa: E402
from flintmux.conditions import CORNERS as ALL_CORNERS, SHORT  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402
from flintmux.verify.funcsim import rewrite_spice, subckt_ports  # noqa: E402

WORK = ROOT / "build" / "driver_eye"
BOND_PAD_F = 34e-15
R_LOAD = 50.0
IOVDD = 3.3
KIT_IO_SPICE = E.KIT / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
MODELS = E.NGSPICE_DIR / "models"
# model sections per corner: MOS lv/hv, diodes, resistors (the kit's corner files)
SECTIONS = {"typ": ("mos_tt", "dio_tt", "res_typ"), "slow": ("mos_ss", "dio_ss", "res_wcs"),
            "fast": ("mos_ff", "dio_ff", "res_bcs")}
SUBJECTS = {"drv": "flintmux_drvslice_1 (extracted) + sg13g2_IOPadAnalog",
            "drvonly": "as drv, DIN from the full-rate stream through kit inv_2 + inv_4 (no serialiser)",
            "kit16": "sg13g2_IOPadOut16mA (kit schematic)", "kit30": "sg13g2_IOPadOut30mA (kit schematic)"}
SER = "flintmux_sermux_2"
DRV = "flintmux_drvslice_1"


def extracted(name: str) -> Path:
    """Build and Magic-extract one of our cells; the netlist with X devices."""
    from flintmux.layout.build import build_cell
    from flintmux.layout.library import get
    from flintmux.verify.kit import extract
    net = extract(name, build_cell(get(name), WORK / "gds"), WORK / "ext" / name)
    out = net.with_suffix(".x.spice")
    out.write_text(rewrite_spice(net.read_text())[0])
    return out


def kit_io() -> Path:
    """The kit's IO netlist, copied at run time with two edits: its substrate node ``sub!``
    (the rppd bulk terminal) made ground, and the clamps' gate antenna diodes (``XDGATE``,
    0.64 x 0.48 um on the clamp gate nodes ngate/pgate, not on the pad) left out: ngspice
    stops with "timestep too small" at their internal node once a clamp gate settles at its
    rail (every run, at the first pad edge); a 0.3 um2 junction on a gate node driven by a
    level shifter changes nothing the pad bench measures."""
    if not KIT_IO_SPICE.is_file():
        raise FlowError(f"kit IO netlist missing: {KIT_IO_SPICE} (set PDK_ROOT)")
    out = WORK / "kit" / "sg13g2_io.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(ln for ln in KIT_IO_SPICE.read_text().replace("sub!", "0").splitlines()
                     if not ln.startswith("XDGATE "))
    text = "* copied at run time from " + str(KIT_IO_SPICE) + " (sub! -> 0; XDGATE lines left out)\n" + body + "\n"
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return out


def _nrz_pwl(bits: list[int], ui: float, vdd: float, skew: float) -> str:
    """Full-rate stream: bit k from T0 + k UI (a RAMP_S ramp), for the driver without a serialiser."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = E.T0_S + k * ui + skew
            pts += [(t, bits[k - 1] * vdd), (t + E.RAMP_S, bits[k] * vdd)]
    return E._pwl(pts)


def deck(subject: str, corner: str, rate: float, code: int, nets: dict[str, Path], workdir: Path,
         periods: int = 2, bare: bool = False) -> tuple[Path, dict]:
    c = ALL_CORNERS[SHORT[corner]]
    vdd = float(c["vdd"])
    ui = 1e-9 / rate
    bits, k0, k1 = E.stream_bits(periods)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text((E.NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    mos, dio, res = SECTIONS[corner]
    kitcells = E.write_kit_cells(E.BUILD_EYE / "kit")
    ser_ports = subckt_ports(nets[SER].read_text(), SER)
    sn = dict(D0="d0", D1="d1", CK="ck", Y="y", VDD="vser", VSS="0")
    lines = [f"* driver eye: {subject} corner={corner} rate={rate:g} Gb/s code={code}",
             f".lib '{MODELS / 'cornerMOSlv.lib'}' {mos}", f".lib '{MODELS / 'cornerMOShv.lib'}' {mos}",
             f".lib '{MODELS / 'cornerDIO.lib'}' {dio}", f".lib '{MODELS / 'cornerRES.lib'}' {res}",
             f".include '{kitcells}'", f".include '{nets[SER]}'", f".include '{kit_io()}'",
             f".temp {c['temp']}", ".option noacct",
             f"Vdd vdd 0 {vdd}", f"Vser vser 0 {vdd}",
             f"Vs_ck s_ck 0 PWL({E._clock_pwl(len(bits), ui, vdd, 0.37e-12)})",
             f"Vs_d0 s_d0 0 PWL({E._data_pwl(bits, 0, ui, vdd, 0.53e-12)})",
             f"Vs_d1 s_d1 0 PWL({E._data_pwl(bits, 1, ui, vdd, 0.71e-12)})",
             f"Xck1 b_ck s_ck vdd 0 {E.CLOCK_DRIVER[0]}", f"Xck2 ck b_ck vdd 0 {E.CLOCK_DRIVER[1]}",
             f"Xd01 b_d0 s_d0 vdd 0 {E.DATA_DRIVER[0]}", f"Xd02 d0 b_d0 vdd 0 {E.DATA_DRIVER[1]}",
             f"Xd11 b_d1 s_d1 vdd 0 {E.DATA_DRIVER[0]}", f"Xd12 d1 b_d1 vdd 0 {E.DATA_DRIVER[1]}",
             f"Cbond pad 0 {BOND_PAD_F:g}"]
    if subject == "drvonly":
        # two inversions: DIN carries the source's bits (kit inv_2 -> inv_4, DIN ~10 fF)
        lines += [f"Vs_din s_din 0 PWL({_nrz_pwl(bits, ui, vdd, 0.61e-12)})",
                  "Xdi1 b_din s_din vdd 0 sg13g2_inv_2", "Xdi2 y b_din vdd 0 sg13g2_inv_4"]
    else:
        lines.append(f"Xser {' '.join(sn[p] for p in ser_ports)} {SER}")
    if subject in ("drv", "drvonly"):
        ports = subckt_ports(nets[DRV].read_text(), DRV)
        dn = dict(PAD="pad", DIN="y", VDD="vdrv", VSS="0", VBIAS="vbias")
        dn.update({f"EN{k}": ("vdrv" if k < code else "0") for k in range(8)})
        lines += [f".include '{nets[DRV]}'", f"Vdrv vdrv 0 {vdd}", "Rbias vbias 0 1G",
                  f"X1 {' '.join(dn[p] for p in ports)} {DRV}",
                  # the analog pad it sits beside: clamps and diodes on PAD (IOVDD = VDD here:
                  # the ring of a 1.2 V pad; its hv clamps are off either way)
                  f"Vio iovdd 0 {vdd}", f"Vmid mid 0 {vdd / 2}", f"Rt pad mid {R_LOAD:g}"]
        if not bare:
            lines.append("Xpad 0 vdrv 0 iovdd pad padres sg13g2_IOPadAnalog")
        swing, supplies = vdd, ["i(vdrv)"]
    else:
        cell = {"kit16": "sg13g2_IOPadOut16mA", "kit30": "sg13g2_IOPadOut30mA"}[subject]
        lines += [f"Vkvdd kvdd 0 {vdd}", f"Vio iovdd 0 {IOVDD}",
                  f"X1 0 kvdd 0 iovdd y pad {cell}",
                  f"Vmid mid 0 {IOVDD / 2}", f"Rt pad mid {R_LOAD:g}"]
        swing, supplies = IOVDD, ["i(vkvdd)", "i(vio)"]
    tstop = E.T0_S + len(bits) * ui
    # ours: bench/eye.py's step (crossings to ~0.5 ps); the kit pads' ns edges at 100 Mb/s
    # would take 10^5 steps of 10 ps: UI/64 there
    tmax = min(E.TMAX_S, ui / 16) if subject.startswith("drv") else ui / 64
    lines += [f".tran {tmax / 5:.4e} {tstop:.6e} 0 {tmax:.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata wave.txt v(pad) v(ck) v(d0) v(d1) {' '.join(supplies)}",
              "quit", ".endc", ".end"]
    p = workdir / "eye.cir"
    p.write_text("\n".join(lines) + "\n")
    supply_v = [vdd] if subject.startswith("drv") else [vdd, IOVDD]
    return p, dict(vdd=swing, ui=ui, bits=bits, k0=k0, k1=k1, tstop=tstop, supply_v=supply_v, vdd_core=vdd)


def run(subject: str, corner: str, rate: float, code: int, nets, periods: int = 2, bare: bool = False) -> E.EyeResult:
    from flintmux.tools import run as run_tool
    tag = f"{subject}{'_c' + str(code) if subject.startswith('drv') else ''}{'_bare' if bare else ''}_{corner}_{rate:g}G"
    wd = WORK / "runs" / tag
    if wd.exists():
        shutil.rmtree(wd)
    path, meta = deck(subject, corner, rate, code, nets, wd, periods, bare)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(E._pdk_root()))
    t0 = time.monotonic()
    r = run_tool(["ngspice", "-b", path.name], cell=tag, step="bench", log=wd / "ngspice.log", cwd=wd, env=env)
    wave = wd / "wave.txt"
    if not wave.is_file() or wave.stat().st_size == 0:
        text = r.stdout + r.stderr
        err = next((ln.strip() for ln in text.splitlines()
                    if re.search(r"error|too small|failed|could not", ln, re.I)), f"exit code {r.returncode}")
        raise FlowError(f"ngspice driver eye {tag} wrote no waveform: {err} (see {wd / 'ngspice.log'})")
    data = np.loadtxt(wave, skiprows=1)
    t, y, ck, d0, d1 = (data[:, i] for i in range(5))
    if t[-1] < meta["tstop"] * 0.999:
        raise FlowError(f"ngspice stopped at {t[-1]:.3e} s of {meta['tstop']:.3e} s ({tag}; see {wd / 'ngspice.log'})")
    # the clock at the serialiser is a core-supply signal: analyse() reads CK against meta["vdd"]
    # (the pad swing), so CK and the data are rescaled to it for the kit pads
    scale = meta["vdd"] / meta["vdd_core"]
    res, _ = E.analyse(t, y, ck * scale, d0 * scale, d1 * scale, meta, f"{subject}" + (f" code {code}" if subject.startswith("drv") else "") + (" no IOPadAnalog" if bare else ""),
                       corner, rate)
    res.sim_s = time.monotonic() - t0
    res.load_ff = BOND_PAD_F * 1e15
    t0b, t1b = E.T0_S + meta["k0"] * meta["ui"], E.T0_S + meta["k1"] * meta["ui"]
    m = (t >= t0b) & (t <= t1b)
    e = sum(-np.trapezoid(data[m, 5 + j], t[m]) * v for j, v in enumerate(meta["supply_v"]))
    res.energy_fj_per_bit = float(e / (meta["k1"] - meta["k0"]) * 1e15)
    d = {k: (str(v) if isinstance(v, Path) else v) for k, v in res.__dict__.items()}
    (wd / "result.json").write_text(json.dumps(d, indent=1))
    return res


def load_results(root: Path = WORK / "runs") -> list[E.EyeResult]:
    out = []
    for p in sorted(root.glob("*/result.json")):
        d = json.loads(p.read_text())
        d["png"] = None
        out.append(E.EyeResult(**d))
    return out


def max_rate(results: list[E.EyeResult], name: str, corner: str) -> float | None:
    best = None
    for r in sorted((x for x in results if x.name == name and x.corner == corner), key=lambda x: x.rate_gbps):
        if not r.open:
            break
        best = r.rate_gbps
    return best


def report(results: list[E.EyeResult], code: dict[str, int]) -> str:
    rows = ["| subject | corner | Gb/s | UI ps | eye H mV | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | "
            "fJ/bit | bit errors |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {"typ": 0, "slow": 1, "fast": 2}
    for r in sorted(results, key=lambda r: (r.name, order.get(r.corner, 9), r.rate_gbps)):
        shut = r.bit_errors or r.note
        jit = "- | - | -" if shut else f"{r.ddj_ps:.1f} | {r.dcd_rf_ps:+.1f} | {r.dcd_slot_ps:+.1f}"
        rows.append(f"| {r.name} | {r.corner} | {r.rate_gbps:g} | {r.ui_ps:.0f} | {r.eye_height_v * 1e3:.0f} | "
                    f"{r.eye_width_ui:.2f} | {jit} | {r.energy_fj_per_bit:.0f} | "
                    f"{r.bit_errors}{' (' + (r.note or 'eye shut') + ')' if shut else ''} |")
    rows += ["", f"| subject | corner | max rate (eye width > {E.OPEN_UI} UI, all lower rates open) |",
             "|---|---|---|"]
    for name in dict.fromkeys(r.name for r in results):
        for c in dict.fromkeys(r.corner for r in results if r.name == name):
            m = max_rate(results, name, c)
            lo = min(r.rate_gbps for r in results if r.name == name and r.corner == c)
            rows.append(f"| {name} | {c} | {f'{m:g} Gb/s' if m is not None else f'below {lo:g} Gb/s'} |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.driver_eye", description=__doc__.splitlines()[0])
    ap.add_argument("--subjects", default="drv,drvonly,kit16,kit30")
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--rates", default="2,4,5,6,8")
    ap.add_argument("--kit-rates", default="0.1,0.2,0.4")
    ap.add_argument("--code", type=int, default=None,
                    help="legs on (default: the committed impedance table's 50 ohm code per corner)")
    ap.add_argument("--periods", type=int, default=2)
    ap.add_argument("--bare", action="store_true",
                    help="diagnostic: leave the kit's IOPadAnalog off our PAD (bond pad and 50 ohm stay)")
    ap.add_argument("--kit-periods", type=int, default=1, help="PRBS7 periods for the kit pads (slow to simulate)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--markdown", type=Path)
    ap.add_argument("--collect", type=Path, metavar="MD",
                    help="write the tables of every stored run (build/driver_eye/runs/*/result.json) into MD; "
                         "no simulation")
    a = ap.parse_args(argv)
    if a.collect:
        res = load_results()
        codes = {r.corner: int(r.name.split()[2]) for r in res if r.name.startswith("drv code")}
        write_tables(a.collect, report(res, codes), codes)
        print(f"wrote {a.collect} ({len(res)} runs)")
        return 0
    try:
        from flintmux.verify.driverbench import MEASURED
        import tomllib
        z = tomllib.loads(MEASURED.read_text()) if MEASURED.is_file() else {}
        code = {c: a.code or z.get(SHORT[c], {}).get("code", 8) for c in ("typ", "slow", "fast")}
        nets = {SER: extracted(SER), DRV: extracted(DRV)}
        todo = []
        for s in a.subjects.split(","):
            rates = a.rates if s.startswith("drv") else a.kit_rates
            for c in a.corners.split(","):
                for r in (float(x) for x in rates.split(",")):
                    todo.append((s, c, r))
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            res = list(ex.map(lambda x: run(x[0], x[1], x[2], code[x[1]], nets,
                                            a.periods if x[0].startswith("drv") else a.kit_periods, a.bare), todo))
    except FlowError as e:
        print(f"driver_eye: error: {e}", file=sys.stderr)
        return 2
    for r in res:
        print(r.line(), flush=True)
    text = report(res, code)
    print(text)
    if a.markdown:
        write_tables(a.markdown, text, code)
    return 0


BEGIN, END = "<!-- tables: python -m bench.driver_eye -->", "<!-- end of tables -->"


def write_tables(path: Path, text: str, code: dict[str, int]) -> None:
    """Put the tables between the markers of ``path`` (the report's prose around them stays),
    or write a new file holding only them."""
    block = (f"{BEGIN}\n\nLegs on per corner (the impedance table's 50 ohm code): "
             + ", ".join(f"{c} {k}" for c, k in code.items()) + f"; bond pad {BOND_PAD_F * 1e15:g} fF, "
             f"{R_LOAD:g} ohm to the pad's mid-rail.\n\n{text}\n{END}")
    old = path.read_text() if path.is_file() else ""
    if BEGIN in old and END in old:
        new = old[:old.index(BEGIN)] + block + old[old.index(END) + len(END):]
    else:
        new = old + ("\n" if old else "") + block + "\n"
    path.write_text(new)


if __name__ == "__main__":
    sys.exit(main())
