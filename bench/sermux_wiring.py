"""Wiring budget of the drawn serialiser (issue 12): which nets' wiring costs the rate.

The hand CDL opens 8 Gb/s typ / 5 Gb/s slow; the drawn cell reaches 5 / 3. This
bench draws the serialiser with the generator (generators/mux.sermux), extracts
it with Magic with the inner nets named (probe labels, never in the built cell),
and then runs the PRBS7 eye bench (bench/eye.py: same stimulus, drivers, load)
on edited copies of that netlist:

1. the wiring capacitance of every net (sum of the extracted capacitors on it,
   coupling counted on both nets; junction capacitance stays in the devices);
2. one net group's capacitors removed at a time (what that group's wiring costs);
3. every capacitor scaled by a factor (what a denser layout would buy).

Device junctions (AS/AD/PS/PD) are never edited, so factor 0 is the drawn
devices with ideal wires, not the schematic. The result is a budget for a
hand-placed redraw: reports/sermux_wiring.md.

  python -m bench.sermux_wiring [--report reports/sermux_wiring.md]    (~6 min on 4 cores per sizing)
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import eye
from bench.sermux_sizing import layout_netlist
from flintmux import usable_cpus
from flintmux.errors import FlowError

WORK = eye.BUILD_EYE / "wiring"
CELL = "flintmux_sermux_1"

# net groups of the issue-12 topology (generators/mux.sermux docstring)
GROUPS = {
    "CK (pin net)": ("CK",),
    "CKB, CKD (splitter to mux)": ("CKB", "CKD"),
    "ckl0, ckl1 (latch clock complements)": ("ckl0", "ckl1"),
    "l0, l0b, l1, l1b (latch nodes)": ("l0", "l0b", "l1", "l1b"),
    "d0b, d1b (latch inputs)": ("d0b", "d1b"),
    "yn (mux node)": ("yn",),
}
GROUP_GOAL = (("typ", 6.0), ("slow", 4.0))          # one step above the drawn cell's rates
SCALES = (1.0, 0.5, 0.4, 0.0)
SCALE_GOAL = (("typ", 6.0), ("typ", 7.0), ("typ", 8.0), ("slow", 4.0), ("slow", 5.0))
# the drawn cell's sizes, and the late finding (one-finger latch clock inverters, one splitter TG)
SIZINGS = {
    "generator sizes (SERMUX_SIZES)": {},
    "ckl 1 finger, ckd 1 TG": {"ckl": (1, 0.74, 1.12), "ckd": (1, 0.64, 0.90)},
}
_UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}


def cap_ff(value: str) -> float:
    """A SPICE capacitor value (Magic writes e.g. ``2.93f``, ``52.5a``, ``0``) in fF."""
    m = re.fullmatch(r"([-+\d.eE]+)([afpn]?)F?", value, re.I)
    if not m:
        raise ValueError(f"unreadable capacitor value {value!r}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def _caps(lines: list[str]):
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 4 and t[0][:1] in "Cc":
            yield i, t


def net_caps(lines: list[str]) -> Counter:
    """Wiring capacitance per net, fF (a coupling capacitor counts on both its nets)."""
    out: Counter = Counter()
    for _, t in _caps(lines):
        for n in t[1:3]:
            out[n] += cap_ff(t[3])
    return out


def edited(lines: list[str], *, drop: tuple[str, ...] = (), scale: float = 1.0) -> str:
    """The netlist with every capacitor touching ``drop`` removed and the rest scaled by ``scale``."""
    if scale < 0:
        raise ValueError(f"scale={scale} must be >= 0")
    out = list(lines)
    for i, t in _caps(lines):
        if set(t[1:3]) & set(drop):
            out[i] = "* " + lines[i]
        else:
            t[3] = f"{cap_ff(t[3]) * scale:.6g}f"
            out[i] = " ".join(t)
    return "\n".join(out) + "\n"


def study(label: str, sizes: dict, *, jobs: int) -> dict:
    tag = re.sub(r"\W+", "_", label).strip("_")
    net = layout_netlist(sizes, f"wiring_{tag}", probe=True)
    lines = net.read_text().splitlines()
    missing = [n for g in GROUPS.values() for n in g if not any(n in t[1:3] for _, t in _caps(lines))]
    if missing:
        raise FlowError(f"{net}: no capacitor on {', '.join(missing)}; the probe labels did not name them")
    wd = WORK / tag
    wd.mkdir(parents=True, exist_ok=True)
    todo = []
    for g, nets in GROUPS.items():
        p = wd / f"drop_{'_'.join(nets)}.spice"
        p.write_text(edited(lines, drop=nets))
        todo += [(("drop", g), p, c, r) for c, r in GROUP_GOAL]
    for s in SCALES:
        p = wd / f"scale_{s:g}.spice"
        p.write_text(edited(lines, scale=s))
        todo += [(("scale", s), p, c, r) for c, r in SCALE_GOAL]

    def one(a):
        key, p, c, r = a
        ser = eye.Serialiser(f"{tag}_{p.stem}", p, CELL)
        return key, c, r, eye.run(ser, c, r, png=False, workroot=wd / "runs")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(one, todo))
    return {"label": label, "sizes": sizes, "caps": net_caps(lines), "res": res}


def _cell(r: eye.EyeResult) -> str:
    if r.bit_errors:
        return f"shut ({r.bit_errors} errors)"
    return f"{r.eye_width_ui:.2f} UI, DDJ {r.ddj_ps:.0f} ps"


def report(studies: list[dict]) -> str:
    out = ["# Serialiser wiring budget (issue 12)", "",
           "Generated by `python -m bench.sermux_wiring --report reports/sermux_wiring.md` (bench/sermux_wiring.py). "
           "Drawn by generators/mux.py sermux (the composed cell), Magic-extracted with the inner nets named, "
           "then run through the PRBS7 eye bench (bench/eye.py: 10 fF + kit sg13g2_inv_2 on Y, kit-inverter "
           "drivers) with the extracted capacitors edited. Junction capacitance stays in the devices, so "
           "\"x0\" is the drawn devices with ideal wires, not the schematic.", ""]
    for s in studies:
        out += [f"## {s['label']}", "", f"Sizes over SERMUX_SIZES: `{s['sizes'] or 'none'}`.", "",
                "Wiring capacitance per net (fF; coupling on both nets):", "",
                "| net | fF |", "|---|---|"]
        out += [f"| {n} | {v:.1f} |" for n, v in s["caps"].most_common() if v >= 0.5]
        out += ["", "One group's wiring removed (everything else as extracted):", "",
                "| removed | " + " | ".join(f"{c} {r:g} Gb/s" for c, r in GROUP_GOAL) + " |",
                "|---|" + "---|" * len(GROUP_GOAL)]
        base = {(c, r): x for k, c, r, x in s["res"] if k == ("scale", 1.0)}
        out.append("| nothing (as drawn) | " + " | ".join(_cell(base[g]) for g in GROUP_GOAL) + " |")
        for g in GROUPS:
            rs = {(c, r): x for k, c, r, x in s["res"] if k == ("drop", g)}
            out.append(f"| {g} | " + " | ".join(_cell(rs[q]) for q in GROUP_GOAL) + " |")
        out += ["", "Every capacitor scaled:", "",
                "| wiring | " + " | ".join(f"{c} {r:g} Gb/s" for c, r in SCALE_GOAL) + " |",
                "|---|" + "---|" * len(SCALE_GOAL)]
        for f in SCALES:
            rs = {(c, r): x for k, c, r, x in s["res"] if k == ("scale", f)}
            out.append(f"| x{f:g} | " + " | ".join(_cell(rs[q]) for q in SCALE_GOAL) + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.sermux_wiring", description=__doc__.split("\n")[0])
    ap.add_argument("--report", type=Path, help="write the tables here (markdown)")
    ap.add_argument("-j", "--jobs", type=int, default=usable_cpus())
    a = ap.parse_args(argv)
    t = time.monotonic()
    try:
        studies = [study(k, v, jobs=a.jobs) for k, v in SIZINGS.items()]
    except (FlowError, ValueError) as e:
        print(f"sermux_wiring: error: {e}", file=sys.stderr)
        return 2
    text = report(studies)
    print(text)
    print(f"({time.monotonic() - t:.0f} s)")
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        tmp = a.report.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(a.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
