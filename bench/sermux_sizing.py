"""Schematic sizing sweep for the half-rate serialiser (issue 12).

Runs the PRBS7 eye bench (bench/eye.py: same stimulus, drivers and load) on the
hand-written CDL of a serialiser with its device groups re-sized, many sizing
points per ngspice process (``alterparam`` + ``reset`` between runs), and
writes the curve and the chosen sizes to reports/sermux_sizing.md.

Device groups come from the CDL device names: ``M<group><index>_<role>``
(e.g. ``Mmx0_nd`` is group ``mx``); the polarity from the model. Every NMOS of
group g gets width ``wn_g``, every PMOS ``wp_g`` (total width over its fingers,
as the CDL writes it); unswept groups keep the CDL value.

  python -m bench.sermux_sizing --cell flintmux_sermux_1 [--report reports/sermux_sizing.md] [-j 2]
  python -m bench.sermux_sizing --cdl X.cdl --subckt NAME --point mx=1.2/1.8,o2=2/3 --rates 8 --corners typ
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import eye
from flintmux import usable_cpus
from flintmux.errors import FlowError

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
               tag: str, load_f: float = eye.LOAD_F, probe: tuple[str, ...] = ()) -> list[eye.EyeResult]:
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
        ctl += ["reset", "run", f"wrdata wave{i}.txt v(y) v(ck) v(d0) v(d1)"]
        if probe:      # inner nodes of the cell, for looking at one point
            ctl.append(f"wrdata probe{i}.txt " + " ".join(f"v(xdut.{n})" for n in probe))
        ctl.append("destroy all")
    old = "run\nwrdata wave.txt v(y) v(ck) v(d0) v(d1) i(vdut)\n"
    if old not in text:
        raise FlowError("bench/eye.py deck changed: its control block is not the one this sweep rewrites")
    text = text.replace(old, "\n".join(ctl) + "\n")
    deck.write_text(text)
    env = dict(os.environ, PDK=eye.PDK_NAME, PDK_ROOT=str(eye._pdk_root()))
    try:
        r = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=wd, env=env,
                           timeout=120 + 60 * len(points))
    except subprocess.TimeoutExpired:
        raise FlowError(f"ngspice sizing run {tag} timed out ({wd})") from None
    (wd / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    out = []
    for i, p in enumerate(points):
        w = wd / f"wave{i}.txt"
        if not w.is_file() or w.stat().st_size == 0:
            raise FlowError(f"sizing point {i} of {tag} wrote no waveform (see {wd / 'ngspice.log'})")
        d = np.loadtxt(w, skiprows=1)
        res, _ = eye.analyse(d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4], meta, subckt, corner, rate)
        res.split = jitter_split(d[:, 0], d[:, 1], meta, res.tau_ps * 1e-12)
        out.append(res)
    return out


def jitter_split(t, y, meta, tau_s: float) -> dict[str, float]:
    """Mean crossing offset (ps) per (slot parity, direction), and the spread (ps)
    within each class: where the deterministic jitter comes from."""
    vdd, ui, bits = meta["vdd"], meta["ui"], np.array(meta["bits"])
    k0, k1 = meta["k0"], meta["k1"]
    tc, dirn = eye.crossings(t, y, vdd / 2)
    kc = np.rint((tc - eye.T0_S - (tau_s - ui / 2)) / ui).astype(int)
    sel = (kc > k0) & (kc < k1)
    tc, dirn, kc = tc[sel], dirn[sel], kc[sel]
    ok = (bits[kc] - bits[kc - 1]) == dirn
    tc, dirn, kc = tc[ok], dirn[ok], kc[ok]
    off = (tc - (eye.T0_S + kc * ui)) * 1e12
    out = {}
    for par, pn in ((0, "ckr"), (1, "ckf")):
        for d, dn in ((1, "rise"), (-1, "fall")):
            m = (kc % 2 == par) & (dirn == d)
            if m.any():
                out[f"{pn}_{dn}"] = float(off[m].mean())
                out[f"{pn}_{dn}_pp"] = float(np.ptp(off[m]))
    return out


# ------------------------------------------------------------------ search ----
# Figure of merit: the eye width (UI) at the goal rates (8 Gb/s typ, 5 Gb/s slow),
# less a little for deterministic jitter and for device width (area, CK load).
GOAL = (("typ", 8.0), ("slow", 5.0))
DDJ_WEIGHT = 0.003      # UI of score per ps of DDJ at the goal rates
WIDTH_WEIGHT = 0.002    # per um of total device width
STEPS = ((0.7, ("wn", "wp")), (1.4, ("wn", "wp")), (0.8, ("wp",)), (1.25, ("wp",)))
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


def _moves(base: dict[str, float], keys: list[str]) -> list[dict[str, float]]:
    out = []
    groups_ = sorted({k[3:] for k in keys} - set(FIXED))
    for g in groups_:
        for f, sel in STEPS:
            p = dict(base)
            for s in sel:
                p[f"{s}_{g}"] = round(max(0.3, base[f"{s}_{g}"] * f), 2)
            if p != base:
                out.append(p)
    return out


def search(cdl_path: Path, subckt: str, rounds: int, log) -> tuple[dict, list[dict]]:
    """Greedy coordinate search from the CDL's own sizes; returns (best, history)."""
    g = groups(cdl_path.read_text())
    base = {f"{s}_{k}": v[s] for k, v in g.items() for s in ("wn", "wp") if s in v}
    keys = sorted(base)
    best = evaluate(cdl_path, subckt, [base], "r0")[0]
    hist = [dict(round=0, **best)]
    log(f"start score {best['score']:.3f} {best['results']}")
    for rnd in range(1, rounds + 1):
        cands = evaluate(cdl_path, subckt, _moves(best["point"], keys), f"r{rnd}")
        cands.sort(key=lambda c: -c["score"])
        # combine the best move of each group that improves, then keep whichever is better
        seen, combo = set(), dict(best["point"])
        for c in cands:
            if c["score"] <= best["score"]:
                break
            changed = {k for k in keys if c["point"][k] != best["point"][k]}
            grp = {k[3:] for k in changed}
            if grp & seen:
                continue
            seen |= grp
            combo.update({k: c["point"][k] for k in changed})
        trial = [cands[0]]
        if seen and combo != cands[0]["point"]:
            trial.append(evaluate(cdl_path, subckt, [combo], f"r{rnd}c")[0])
        top = max(trial, key=lambda c: c["score"])
        if top["score"] <= best["score"]:
            log(f"round {rnd}: no improvement ({cands[0]['score']:.3f} <= {best['score']:.3f}); stop")
            break
        best = top
        hist.append(dict(round=rnd, **best))
        log(f"round {rnd}: score {best['score']:.3f} width {best['width_um']:.1f} um {best['results']}")
        log("   " + " ".join(f"{k}={v:g}" for k, v in sorted(best["point"].items())))
    return best, hist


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


def search_layout(start: dict, goal, rounds: int, log) -> tuple[dict, list[dict]]:
    """Greedy search on the drawn, extracted cell: best single move per round."""
    best = evaluate_layout([start], "s0", goal)[0]
    hist = [dict(round=0, **best)]
    log(f"start {best['score']:.3f} {json.dumps(best['point'])} {best['results']}")
    for rnd in range(1, rounds + 1):
        cands = evaluate_layout(layout_moves(best["point"]), f"s{rnd}", goal)
        top = max(cands, key=lambda c: c["score"])
        for c in sorted(cands, key=lambda c: -c["score"]):
            log(f"  r{rnd} {c['score']:.3f} {json.dumps(c['point'])}")
        if top["score"] <= best["score"]:
            log(f"round {rnd}: no improvement; stop")
            break
        best = top
        hist.append(dict(round=rnd, **best))
        log(f"round {rnd}: {best['score']:.3f} {json.dumps(best['point'])} {best['results']}")
    return best, hist
