"""Sizing sweep for the half-rate serialiser (issue 12).

1. Schematic: runs the PRBS7 eye bench (bench/eye.py: same stimulus, drivers
   and load) on the hand-written CDL with its device groups re-sized, many
   sizing points per ngspice process (``alterparam`` + ``reset`` between runs).
2. Layout: the generator's sizes and their one-step neighbours, each drawn,
   Magic-extracted and run through the same bench (the wiring of the composed
   cell is most of its load, so the final choice is made here).
Writes both curves and the chosen sizes to reports/sermux_sizing.md.

Device groups come from the CDL device names: ``M<group><index>_<role>``
(e.g. ``Mmx0_nd`` is group ``mx``); the polarity from the model. Every NMOS of
group g gets width ``wn_g``, every PMOS ``wp_g`` (total width over its fingers,
as the CDL writes it); unswept groups keep the CDL value.

  python -m bench.sermux_sizing [--report reports/sermux_sizing.md]     (~15 min on 2 cores)
  python -m bench.sermux_sizing --point li=1.28/1.8,odrv=2.2/2.7        (schematic points at the goal)
"""
from __future__ import annotations

import argparse
import itertools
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

from bench import eye
from flintmux import usable_cpus
from flintmux.errors import FlowError
from flintmux.tools import run

ROOT = eye.ROOT
WORK = eye.BUILD_EYE / "sizing"
_DEV = re.compile(r"^(M([a-z]+)\d*_\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def groups(cdl: str) -> dict[str, dict[str, float]]:
    """{group: {"wn": w, "wp": w}} as the CDL has them (first device of each polarity)."""
    out: dict[str, dict[str, float]] = {}
    for line in cdl.splitlines():
        m = _DEV.match(line.strip())
        if not m:
            continue
        g, model = m.group(2).lower(), m.group(7).lower()
        w = float(re.search(r"\bw=([\d.]+)u", m.group(8)).group(1))
        out.setdefault(g, {}).setdefault("wn" if "nmos" in model else "wp", w)
    return out


def parametrise(cdl: str) -> str:
    """The CDL with every device width replaced by its group parameter, plus .param defaults."""
    lines, defaults = [], {}
    for line in cdl.splitlines():
        m = _DEV.match(line.strip())
        if m:
            g, model = m.group(2).lower(), m.group(7).lower()
            key = f"{'wn' if 'nmos' in model else 'wp'}_{g}"
            w = float(re.search(r"\bw=([\d.]+)u", m.group(8)).group(1))
            defaults.setdefault(key, w)
            line = re.sub(r"\bw=[\d.]+u", f"w={{{key}*1e-6}}", line)
        lines.append(line)
    head = "".join(f".param {k}={v:g}\n" for k, v in sorted(defaults.items()))
    return head + "\n".join(lines) + "\n"


def parse_point(text: str) -> dict[str, float]:
    """'mx=1.2/1.8,o2=2/3' -> {'wn_mx': 1.2, 'wp_mx': 1.8, 'wn_o2': 2, 'wp_o2': 3}."""
    out = {}
    for part in filter(None, text.split(",")):
        g, v = part.split("=")
        n, p = v.split("/")
        out[f"wn_{g.strip()}"], out[f"wp_{g.strip()}"] = float(n), float(p)
    return out


def run_points(cdl_path: Path, subckt: str, points: list[dict[str, float]], corner: str, rate: float,
               tag: str, load_f: float = eye.LOAD_F) -> list[eye.EyeResult]:
    """All points in one ngspice process (alterparam + reset), then eye.analyse on each."""
    wd = WORK / tag
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    par = wd / f"{subckt}_param.spice"
    text = parametrise(cdl_path.read_text())
    par.write_text(text)
    defaults = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    ser = eye.Serialiser(subckt, par, subckt)
    deck, meta = eye.build_deck(ser, corner, rate, wd, 2, load_f)
    text = deck.read_text()
    ctl = []
    for i, p in enumerate(points):
        unknown = set(p) - set(defaults)
        if unknown:
            raise ValueError(f"sizing point sets {', '.join(sorted(unknown))}: not a device group of {cdl_path}")
        # alterparam persists across reset: set every parameter at every point
        ctl += [f"alterparam {k}={p.get(k, float(v)):g}" for k, v in defaults.items()]
        ctl += ["reset", "run", f"wrdata wave{i}.txt v(y) v(ck) v(d0) v(d1)", "destroy all"]
    old = "run\nwrdata wave.txt v(y) v(ck) v(d0) v(d1) i(vdut)\n"
    if old not in text:
        raise FlowError("bench/eye.py deck changed: its control block is not the one this sweep rewrites")
    text = text.replace(old, "\n".join(ctl) + "\n")
    deck.write_text(text)
    env = dict(os.environ, PDK=eye.PDK_NAME, PDK_ROOT=str(eye._pdk_root()))
    run(["ngspice", "-b", deck.name], cell=tag, step="sizing sweep", log=wd / "ngspice.log", cwd=wd,
        env=env, timeout=120 + 60 * len(points))
    out = []
    for i, p in enumerate(points):
        w = wd / f"wave{i}.txt"
        if not w.is_file() or w.stat().st_size == 0:
            raise FlowError(f"sizing point {i} of {tag} wrote no waveform (see {wd / 'ngspice.log'})")
        d = np.loadtxt(w, skiprows=1)
        res, _ = eye.analyse(d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4], meta, subckt, corner, rate)
        out.append(res)
    return out


# ------------------------------------------------------- schematic points ----
# Figure of merit: the eye width (UI) at the goal rates (8 Gb/s typ, 5 Gb/s slow),
# less a little for deterministic jitter and for device width (area, CK load).
GOAL = (("typ", 8.0), ("slow", 5.0))          # issue 12
DDJ_WEIGHT = 0.003      # UI of score per ps of DDJ at the goal rates
WIDTH_WEIGHT = 0.002    # per um of total device width
FIXED = ("lk",)          # the keepers stay at the minimum width: they only hold the bit


def total_width(cdl: str, point: dict[str, float]) -> float:
    tot = 0.0
    for line in cdl.splitlines():
        m = _DEV.match(line.strip())
        if m:
            key = f"{'wn' if 'nmos' in m.group(7).lower() else 'wp'}_{m.group(2).lower()}"
            tot += point.get(key, float(re.search(r"\bw=([\d.]+)u", m.group(8)).group(1)))
    return tot


def evaluate(cdl_path: Path, subckt: str, points: list[dict], tag: str,
             goal=GOAL) -> list[dict]:
    """Every point at every goal (corner, rate), one ngspice process per goal, in parallel."""
    with ThreadPoolExecutor(max_workers=min(len(goal), usable_cpus())) as ex:
        futs = [ex.submit(run_points, cdl_path, subckt, points, c, r, f"{tag}_{c}{r:g}") for c, r in goal]
        per_goal = [f.result() for f in futs]
    text = cdl_path.read_text()
    out = []
    for i, p in enumerate(points):
        rs = [g[i] for g in per_goal]
        ddj = [r.ddj_ps if r.bit_errors == 0 and not math.isnan(r.ddj_ps) else 200.0 for r in rs]
        w = total_width(text, p)
        score = sum(r.eye_width_ui for r in rs) - DDJ_WEIGHT * sum(ddj) - WIDTH_WEIGHT * w
        out.append(dict(point=p, score=score, width_um=w,
                        results=[dict(corner=r.corner, rate=r.rate_gbps, w_ui=r.eye_width_ui, ddj=r.ddj_ps,
                                      dcd_rf=r.dcd_rf_ps, dcd_slot=r.dcd_slot_ps, mism=r.mismatch_ps,
                                      ckq=r.delay_d0_ps, err=r.bit_errors) for r in rs]))
    return out


# ------------------------------------------------------- layout in the loop ----
def layout_netlist(sizes: dict, tag: str, name: str = "flintmux_sermux_1", probe: bool = False) -> Path:
    """Draw the serialiser with these group sizes (generators/mux.sermux), extract it with Magic."""
    from flintmux.layout.generators.mux import sermux
    from flintmux.verify.kit import extract
    wd = WORK / "layout" / tag
    wd.mkdir(parents=True, exist_ok=True)
    cell = sermux(name=name, sizes=sizes)
    if probe:          # name the inner nets in the extracted netlist (never in the built cell)
        import klayout.db as kdb
        for net, vias in cell.vias.items():
            x, y = vias[0]
            li = cell.li("Metal2.text")
            cell.cell.shapes(li).insert(kdb.Text(net, kdb.Trans(kdb.Vector(round(x * 1000), round(y * 1000)))))
    gds = wd / f"{name}.gds"
    cell.write(gds)
    return extract(name, gds, wd / "ext")


def _merit(r: eye.EyeResult) -> float:
    """Eye width (UI), and while the eye is shut a slope towards opening it:
    the vertical opening and the bit errors."""
    return r.eye_width_ui + 0.2 * max(-1.0, r.eye_height_v / r.vdd) - 0.002 * r.bit_errors


def evaluate_layout(points: list[dict], tag: str, goal=GOAL, jobs: int | None = None) -> list[dict]:
    """Each sizing point drawn, extracted and run through the eye bench at every goal."""
    from flintmux.layout.generators.mux import SERMUX_SIZES
    nets = [layout_netlist(p, f"{tag}_{i}") for i, p in enumerate(points)]
    todo = [(i, c, r) for i in range(len(points)) for c, r in goal]

    def one(a):
        i, c, r = a
        ser = eye.Serialiser(f"{tag}_{i}", nets[i], "flintmux_sermux_1")
        return eye.run(ser, c, r, png=False, workroot=WORK / "runs")
    with ThreadPoolExecutor(max_workers=jobs or usable_cpus()) as ex:
        res = list(ex.map(one, todo))
    out = []
    for i, p in enumerate(points):
        rs = [res[j] for j, a in enumerate(todo) if a[0] == i]
        ddj = [r.ddj_ps if r.bit_errors == 0 and not math.isnan(r.ddj_ps) else 200.0 for r in rs]
        full = {**SERMUX_SIZES, **p}
        w = sum(n * (wn + wp) * (2 if g in ("li", "lk", "lf", "tg") else 1) for g, (n, wn, wp) in full.items())
        score = sum(_merit(r) for r in rs) - DDJ_WEIGHT * sum(ddj) - WIDTH_WEIGHT * w
        out.append(dict(point=p, score=score, width_um=w,
                        results=[dict(corner=r.corner, rate=r.rate_gbps, w_ui=r.eye_width_ui, ddj=r.ddj_ps,
                                      dcd_rf=r.dcd_rf_ps, dcd_slot=r.dcd_slot_ps, mism=r.mismatch_ps,
                                      ckq=r.delay_d0_ps, err=r.bit_errors) for r in rs]))
    return out


INV_GROUPS = ("ckb", "lf", "odrv", "di")     # inverter fingers: any width up to the block's widest
MAX_COUNT = 4


def layout_moves(base: dict) -> list[dict]:
    """One-step neighbours of a layout sizing: one more/less finger or block of a
    group, or (inverters) the PMOS per finger 20 % narrower/wider."""
    from flintmux.layout.generators.mux import SERMUX_SIZES
    full = {**SERMUX_SIZES, **base}
    out = []
    for g, (n, wn, wp) in full.items():
        if g in FIXED:
            continue
        for dn in (1, -1):
            if 1 <= n + dn <= MAX_COUNT:
                out.append({**base, g: (n + dn, wn, wp)})
        if g in INV_GROUPS:
            for f in (0.8, 1.25):
                w2 = round(min(1.12, max(0.3, wp * f)), 2)
                if w2 != wp:
                    out.append({**base, g: (n, wn, w2)})
    return [p for p in out if drawable(p)]


def drawable(sizes: dict) -> bool:
    """The generator can place and route it (a second mux block, say, runs out of Metal2 tracks)."""
    from flintmux.layout.generators.mux import sermux
    try:
        sermux(name="probe", sizes=sizes)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------ report ----
SCHEMATIC_FACTORS = (0.6, 1.6)
LAYOUT_GOAL = (("typ", 5.0), ("slow", 3.0))


def _row(label: str, rs: list[dict]) -> str:
    cells = []
    for r in rs:
        shut = r["err"] or math.isnan(r["ddj"])
        cells.append(f"{r['w_ui']:.2f} | " + ("- | - | -" if shut else
                     f"{r['ddj']:.1f} | {r['dcd_rf']:+.1f} | {r['mism']:+.1f}") + f" | {r['err']}")
    return f"| {label} | " + " | ".join(cells) + " |"


def _header(goal) -> list[str]:
    h = "| point | " + " | ".join(f"{c} {r:g} Gb/s: eye W UI | DDJ ps | DCD r/f ps | mismatch ps | errors"
                                  for c, r in goal) + " |"
    return [h, "|" + "---|" * (1 + 5 * len(goal))]


def schematic_sweep(cdl_path: Path, subckt: str, goal=GOAL) -> list[tuple[str, dict]]:
    """The hand CDL as written, then every group scaled by each SCHEMATIC_FACTORS (N and P together)."""
    g = groups(cdl_path.read_text())
    pts, labels = [{}], ["CDL as written"]
    for k, v in sorted(g.items()):
        if k in FIXED:
            continue
        for f in SCHEMATIC_FACTORS:
            pts.append({f"wn_{k}": round(v["wn"] * f, 3), f"wp_{k}": round(v["wp"] * f, 3)})
            labels.append(f"{k} x{f:g}")
    res = evaluate(cdl_path, subckt, pts, "sch", goal)
    return list(zip(labels, res))


def layout_sweep(goal=LAYOUT_GOAL) -> list[tuple[str, dict]]:
    """The chosen sizes (generators/mux.SERMUX_SIZES) drawn and extracted, and every
    drawable one-step neighbour (layout_moves)."""
    from flintmux.layout.generators.mux import SERMUX_SIZES
    pts = [{}] + layout_moves({})
    labels = ["chosen (SERMUX_SIZES)"]
    for p in pts[1:]:
        (g, (n, wn, wp)), = p.items()
        n0, wn0, wp0 = SERMUX_SIZES[g]
        labels.append(f"{g} {n0}->{n}" if n != n0 else f"{g} wp/finger {wp0:g}->{wp:g}")
    res = evaluate_layout(pts, "lay", goal)
    return list(zip(labels, res))


def report(sch: list, lay: list, cdl_path: Path) -> str:
    from flintmux.layout.generators.mux import SERMUX_SIZES, SERMUX_X2
    out = ["# Serialiser sizing (issue 12)", "",
           "Generated by `python -m bench.sermux_sizing --report reports/sermux_sizing.md` "
           "(bench/sermux_sizing.py). Every point is a full run of the PRBS7 eye bench "
           "(bench/eye.py: 254 measured bits, kit-inverter drivers, 10 fF + kit sg13g2_inv_2 on Y).", "",
           "## Chosen sizes (flintmux/layout/generators/mux.py SERMUX_SIZES; the CDL repeats them)", "",
           "| group | role | count | wn um | wp um (per finger / block) |", "|---|---|---|---|---|"]
    roles = {"ckb": "CK -> CKB inverter", "ckd": "CK -> CKD always-on TG (parallel)",
             "ckl": "CK -> latch clock complement (one per latch)", "di": "D -> latch input inverter",
             "li": "C2MOS latch input (parallel stages)", "lk": "latch keeper", "lf": "latch output inverter",
             "tg": "mux transmission-gate pair", "odrv": "output inverter (x1)"}
    for g, (n, wn, wp) in SERMUX_SIZES.items():
        out.append(f"| {g} | {roles.get(g, '')} | {n} | {wn:g} | {wp:g} |")
    out += ["", "Drive 2 (`flintmux_sermux_2`): " + ", ".join(f"{g} {v}" for g, v in SERMUX_X2.items()) +
            " (wins from about 40 fF; reports/eye.md).", "",
            "## 1. Schematic: the hand CDL, no wiring", "",
            f"`{cdl_path.relative_to(ROOT)}` with one device group at a time scaled by "
            f"{' and '.join(f'x{f:g}' for f in SCHEMATIC_FACTORS)} (N and P together; widths as the CDL "
            "writes them), all points of a goal in one ngspice process (`alterparam` + `reset`). "
            "The keeper (lk) stays at the minimum width.", ""]
    out += _header(GOAL)
    out += [_row(lbl, r["results"]) for lbl, r in sch]
    out += ["", "## 2. Drawn and Magic-extracted: the generator's sizes and their neighbours", "",
            "Each point drawn by the generator (generators/mux.py sermux), extracted with Magic "
            "(C parasitics), then run through the same bench at the rates the datasheet claims. "
            "One more or one fewer finger/block per group, or the PMOS per finger 20 % narrower/wider "
            "(inverters); neighbours that do not route on the cell's Metal2 tracks are left out.", ""]
    out += _header(LAYOUT_GOAL)
    out += [_row(lbl, r["results"]) for lbl, r in lay]
    out += ["", "## Schematic against extracted", "",
            "The schematic sweep (section 1) opens the eye at the goal rates the extracted cell does "
            "not reach (section 2 and reports/eye.md). The gap is wiring: this cell is composed from "
            "stage blocks (generators/blocks.py) whose nets join on full-height Metal1 bars and "
            "horizontal Metal2 tracks, so every internal net carries several fF. Measured on an "
            "earlier draw with probe labels: CKB and CKD 15.5 fF each when they ran the length of "
            "the cell (3.6 fF between them), the CK pin net 24.5 fF, latch nodes 5-7 fF, against "
            "gate loads of a few fF; dropping every extracted capacitor from that netlist "
            "(junctions kept) gave 0.83 UI at 6 Gb/s typ and DDJ 9 ps at 4 Gb/s instead of a shut "
            "eye. The sizing was therefore finished on the extracted layout (section 2): "
            "per-latch clock complements so the matched CKB/CKD pair only spans splitter and mux, "
            "input inverters for hold margin against the splitter delay, the output inverter beside "
            "the mux. The 8 / 5 Gb/s goal needs a hand-placed layout with local Metal1 wiring "
            "(as generators/mux2tg.py does for the plain mux): reports/unmet.toml.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.sermux_sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--cdl", type=Path, default=ROOT / "cells/flintmux_sermux_1/flintmux_sermux_1.cdl")
    ap.add_argument("--subckt", default="flintmux_sermux_1")
    ap.add_argument("--report", type=Path, help="write the sweep and the chosen sizes here (markdown)")
    ap.add_argument("--point", action="append", default=[],
                    help="instead of the sweep: evaluate these schematic points (e.g. li=1.2/1.8,odrv=2/3)")
    a = ap.parse_args(argv)
    try:
        if a.point:
            res = evaluate(a.cdl, a.subckt, [parse_point(p) for p in a.point], "cli")
            for p, r in zip(a.point, res):
                print(p, f"score {r['score']:.3f}", r["results"])
            return 0
        t = time.monotonic()
        sch = schematic_sweep(a.cdl, a.subckt)
        lay = layout_sweep()
        text = report(sch, lay, a.cdl)
    except (FlowError, ValueError) as e:
        print(f"sermux_sizing: error: {e}", file=sys.stderr)
        return 2
    print(text)
    print(f"({time.monotonic() - t:.0f} s)")
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
