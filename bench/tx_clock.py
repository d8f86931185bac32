"""The tx4 transmitter's matched clock path (issue 20): branch delays and the control that centres
the final serialiser's sampling, at typ, slow and fast.

The path (flintmux.block.flow.design): clk -> tbuf_4 -> {dly4 (fixed) -> divider -> tbuf_16 -> ck4
-> first-stage serialisers} and {dlyt (tunable, VBN/VBP from the block's dlybias, control vctrl)
-> tbuf_16 -> tbuf_16 -> replica serialiser -> ck_final -> final serialiser}.

Measured here, per corner, with OpenSTA on the routed block (our Liberty, the tunable at its
Liberty's control point 0.70 VDD, routed SPEF; fast reads typ's SPEF as the block flow does):
* each matched element's delay in place (arrival at its output minus at its input, clock rise),
  and the clock latency at the first and final serialisers' CK;
* at a given clk period, the final stage's worst setup and hold slack (D0 and D1 together). The
  sampling is centred when they are equal: the final clock must move by
  delta = (hold - setup) / 2 later (setup gains what hold loses), i.e. the tunable delay must become
  d_mid + delta. The control that gives it is read from the tunable's extracted delay-versus-control
  curve (cells/flintmux_dlyt_1/figures.toml, 10 fF / 50 ps), scaled by the ratio of its in-place
  delay to the curve's at 0.70 (its load in the block differs from the curve's 10 fF).

    python -m bench.tx_clock [--periods typ=0.67,slow=1.0,fast=0.5]
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.errors import FlowError  # noqa: E402
from flintmux.block import flow  # noqa: E402

WORK = ROOT / "build" / "tx_clock"
FIGURES = ROOT / "cells" / "flintmux_dlyt_1" / "figures.toml"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
NOMINAL = 0.70

TCL = flow.STA_LOAD_TCL + r"""create_clock -name clk -period %(period)s [get_ports clk]
set_propagated_clock [get_clocks clk]
report_checks -to [get_pins u_ser_f/D0] -path_delay max -format full_clock_expanded -digits 4
foreach end {D0 D1} {
  foreach kind {max min} {
    set pe [lindex [find_timing_paths -to [get_pins u_ser_f/$end] -path_delay $kind] 0]
    puts "TXCLK SLACK $end $kind [get_property $pe slack]"
  }
}
report_checks -to [get_pins u_div/D] -path_delay max -format full_clock_expanded -digits 4
exit
"""


def run_sta(corner: str, period: float) -> tuple[dict, str]:
    from flintmux.block import flow
    from flintmux.tools import run
    c = CORNERS[corner]
    WORK.mkdir(parents=True, exist_ok=True)
    tcl = WORK / f"sta_{corner}.tcl"
    tcl.write_text(TCL % dict(libs=" ".join(map(str, flow.lib_files(c))), netlist=flow.RESULTS / "6_final.v",
                              top=flow.TOP, sdc=flow.RESULTS / "6_final.sdc", spef=flow.RESULTS / "6_final.spef",
                              period=period))
    log = WORK / f"sta_{corner}.log"
    run([flow.need("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], cell="tx4", step="sta", log=log, cwd=WORK)
    text = log.read_text(errors="replace")
    sl = {}
    for end, kind, v in re.findall(r"TXCLK SLACK (\S+) (\S+) (\S+)", text):
        sl[(end, kind)] = float(v)
    if len(sl) != 4:
        raise FlowError(f"OpenSTA gave no final-stage slacks at {corner}; see {log}")
    return sl, text


def increments(text: str) -> dict[str, float]:
    """The delay (ns) OpenSTA's expanded clock path gives each matched element, at its output pin
    (the increment: the wire into the element and the element itself, clock rise)."""
    out = {}
    for pin in ("u_ckmatch_a/X", "u_ckmatch_b/X"):
        hits = re.findall(rf"^\s*([-\d.]+)\s+[-\d.]+\s+\^\s+{re.escape(pin)}\s", text, re.M)
        if hits:
            out[pin] = float(hits[0])
    return out


def control_for(corner: str, delay_ps: float, in_place_ps: float, at: float) -> float:
    """The control whose delay is ``delay_ps``, given the in-place delay ``in_place_ps`` at control ``at``."""
    f = tomllib.loads(FIGURES.read_text())
    k = np.array(f["levels"])
    d = np.array(f[CORNERS[corner]]["delay_ps"])
    scale = in_place_ps / float(np.interp(at, k, d))
    want = delay_ps / scale
    if not (d.min() <= want <= d.max()):
        return float("nan")
    # delay falls with k: interpolate on the reversed curve
    return float(np.interp(want, d[::-1], k[::-1]))


def trim_level(corner: str) -> float:
    """The control (x VDD) of the Liberty the block's STA uses at this corner (flow.CLOCK_TRIM)."""
    from flintmux.block import flow
    from flintmux.layout.library import CELLS
    _, tun = flow.match_delays()
    return tun.bias.level(flow.CLOCK_TRIM.get(CORNERS[corner], tun.bias.nominal))


def measure(periods: dict[str, float]) -> list[dict]:
    rows = []
    for corner, per in periods.items():
        sl, text = run_sta(corner, per)
        a = increments(text)
        d_t = a.get("u_ckmatch_a/X", float("nan")) * 1e3
        d_f = a.get("u_ckmatch_b/X", float("nan")) * 1e3
        setup = min(sl[("D0", "max")], sl[("D1", "max")])
        hold = min(sl[("D0", "min")], sl[("D1", "min")])
        delta = (hold - setup) / 2 * 1e3      # later by this much: setup gains it, hold loses it
        at = trim_level(corner)
        k = control_for(corner, d_t + delta, d_t, at)
        rows.append(dict(corner=corner, trim=at, period_ns=per, rate_gbps=2 / per, dlyt_ps=d_t, dly4_ps=d_f,
                         setup_ns=setup, hold_ns=hold, delta_ps=delta, vctrl=k))
    return rows


def table(rows: list[dict]) -> str:
    out = ["| corner | clk period ns (Gb/s) | dly4 in place ps | dlyt in place ps (at control x VDD) "
           "| final stage setup / hold slack ns | move final clock by ps | control that centres it (x VDD) |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['period_ns']:.3f} ({r['rate_gbps']:.2f}) | {r['dly4_ps']:.0f} | {r['dlyt_ps']:.0f} ({r['trim']:.2f}) | "
                   f"{r['setup_ns']:+.3f} / {r['hold_ns']:+.3f} | "
                   f"{r['delta_ps']:+.0f} | {r['vctrl']:.3f} |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.tx_clock", description=__doc__.splitlines()[0])
    ap.add_argument("--periods", default="typ=1.0,slow=1.5,fast=0.8")
    a = ap.parse_args(argv)
    periods = {k: float(v) for k, v in (x.split("=") for x in a.periods.split(","))}
    try:
        rows = measure(periods)
    except FlowError as e:
        print(f"bench.tx_clock: error: {e}", file=sys.stderr)
        return 2
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
