"""Schematic-level sizing sweep of the segmented voltage-mode driver slice (issue 18), before drawing.

Topology (the hand CDL of flintmux_drvslice_1): eight identical legs, each a source-series-
terminated (SST) tri-state stage whose resistance is set by device width alone:

    pull-up:   VDD - MPE (gate ENB_k) - MPD (gate DN) - PAD
    pull-down: PAD - MND (gate DN) - MNE (gate EN_k) - VSS

DN is the pre-driver's output (DIN through an odd inverter chain, so PAD = DIN), common to
all legs; ENB_k = !EN_k from a small inverter in each leg. The enable device sits at the
rail, the data device at PAD (the enable gate is static, so the switching device sees the
smaller source capacitance).

Part 1 (legs): per candidate (NMOS width per device Wn, PMOS width per device Wp, L = the lv
minimum) and corner, the output resistance of eight legs pulling down and pulling up,
R = dV / dI from a forced PAD voltage +-DV around the matched operating point (VDD/4 pulling
down, 3 VDD/4 pulling up: the levels a 50 ohm driver gives into 50 ohm to VDD/2), with ideal
gate levels. Choice: eight legs reach 50 ohm (within the tolerance) at the SLOW corner, so
50 ohm stays reachable with some thermometer code at every corner (a leg at 50 ohm x 8 at typ
would leave the slow corner at ~75 ohm with no code left to add).

Part 2 (pre-driver): DIN -> inverter chain -> DN driving the eight legs (all enabled) into
50 ohm to VDD/2 with the pad load (PAD_CAP_F); the 20-80 % rise/fall at PAD and DN, the
DIN-to-PAD delay, and the DIN pin capacitance (charge method) per chain candidate, at typ and slow.

    python -m bench.driver_sizing [--report reports/driver_sizing.md]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.conditions import CORNERS  # noqa: E402
from flintmux.layout.build import BUILD  # noqa: E402
from flintmux.layout.tech import kit_root  # noqa: E402
from flintmux.verify.slicebench import ngspice  # noqa: E402
from flintmux.layout.generators.drvslice import DRIVER as _D  # noqa: E402

DRIVER_HN, DRIVER_HP = _D["hn"], _D["hp"]

LEGS = 8
DV = 0.02                     # V: half the forced PAD sweep around the operating point
R_TARGET = 50.0               # ohm
FINGERS = 10                  # fingers per device (the drawn leg: flintmux.layout.generators.drvslice)
HNS = (1.3, 1.42, 1.55)     # um per NMOS finger (both devices of the pull-down stack)
HPS = (2.9, 3.1, 3.3)    # um per PMOS finger
PAD_CAP_F = 34e-15            # bond pad metal (see flintmux.verify.driverbench.PAD_CAP_F)
OUT = BUILD / "bench" / "driver_sizing"


def _lib(corner: str) -> str:
    return f".lib '{kit_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'}' {CORNERS[corner]['lib']}"


def leg_lines(k: int, hn: float, hp: float, nf: int = FINGERS, en_scale: float = 1.0,
              d_scale: float = 1.0) -> list[str]:
    """One leg as drawn: every device ``nf`` fingers of the given finger width (a single wide
    PSP instance carries less current than the same width in fingers, so fingers it is); the
    data devices' fingers x d_scale, the enable devices' x en_scale."""
    dn_, dp_ = round(hn * d_scale, 3), round(hp * d_scale, 3)
    en_, ep_ = round(hn * en_scale, 3), round(hp * en_scale, 3)
    return [f"XMND{k} pad dn n{k} 0 sg13_lv_nmos w={dn_}u l=0.13u m={nf}",
            f"XMNE{k} n{k} en 0 0 sg13_lv_nmos w={en_}u l=0.13u m={nf}",
            f"XMPD{k} pad dn p{k} vdd sg13_lv_pmos w={dp_}u l=0.13u m={nf}",
            f"XMPE{k} p{k} enb vdd vdd sg13_lv_pmos w={ep_}u l=0.13u m={nf}"]


def legs_r(wn: float, wp: float, corner: str, legs: int = LEGS, leg_fn=None) -> dict[str, float]:
    """Pull-down and pull-up resistance of ``legs`` legs (ohm), ideal gate levels."""
    c = CORNERS[corner]
    vdd = c["vdd"]
    out = {}
    for mode, dn, vop in (("pd", vdd, vdd / 4), ("pu", 0.0, 3 * vdd / 4)):
        lines = [_lib(corner), f".temp {c['temp']}", f"Vdd vdd 0 {vdd}", f"Vdn dn 0 {dn}",
                 f"Ven en 0 {vdd}", "Venb enb 0 0", f"Vpad pad 0 {vop}"]
        for k in range(legs):
            lines += (leg_fn or leg_lines)(k, wn, wp)
        prints = [f"alter Vpad dc={vop - DV}", "op", "let i1 = i(vpad)", "print i1",
                  f"alter Vpad dc={vop + DV}", "op", "let i2 = i(vpad)", "print i2"]
        v = ngspice(f"r_{mode}_{wn}_{wp}_{corner}", lines, prints, OUT)
        out[mode] = 2 * DV / abs(v["i2"] - v["i1"])
    return out


# Part 3 (a design study, not drawn): a series rppd per leg between the stacks' common drain
# node and PAD, to make the leg linear. Per candidate (stack width scale, rppd w x l), the
# slope resistance at each code's own operating point into 50 ohm to VDD/2, as
# flintmux.verify.driverbench measures the drawn slice ("up_op"/"down_op").
RES_SECTION = {"typ_1p20V_25C": "res_typ", "slow_1p08V_125C": "res_wcs", "fast_1p32V_m40C": "res_bcs"}
RPPD = [(1.0, 0.0, 0.0), (2.0, 1.0, 0.5), (2.0, 0.8, 0.5), (2.5, 0.8, 0.5), (3.0, 0.7, 0.5)]   # (scale, w um, l um)


def op_table(scale: float, rw: float, rl: float, corner: str) -> dict[str, list[float]]:
    c = CORNERS[corner]
    vdd = c["vdd"]
    lines = [_lib(corner), f".lib '{kit_root() / 'libs.tech/ngspice/models/cornerRES.lib'}' {RES_SECTION[corner]}",
             f".temp {c['temp']}", f"Vdd vdd 0 {vdd}", "Vdn dn 0 0", "Venb enb 0 0",
             f"Vpad pf 0 {vdd / 2}", "Rsw pad pf 1e12", f"Vmid mid 0 {vdd / 2}", "Rt pad mid 50"]
    for k in range(LEGS):
        node = f"o{k}" if rw else "pad"
        lines += [ln.replace("XMND", "XMND").replace(" pad ", f" {node} ", 1) for ln in
                  leg_lines(k, round(DRIVER_HN * scale, 3), round(DRIVER_HP * scale, 3))]
        lines[-4:] = [ln.replace(" en ", f" en{k} ") for ln in lines[-4:]]
        lines[-2:] = [ln.replace(" enb ", f" enb{k} ") for ln in lines[-2:]]
        lines += [f"Ven{k} en{k} 0 0", f"Venb{k} enb{k} 0 {vdd}"]
        if rw:
            lines.append(f"XR{k} o{k} pad 0 rppd w={rw}u l={rl}u")
    prints = []
    for way, dn in (("up", 0.0), ("down", vdd)):
        prints.append(f"alter vdn dc={dn}")
        for kk in range(1, LEGS + 1):
            for j in range(LEGS):
                prints += [f"alter ven{j} dc={vdd if j < kk else 0}", f"alter venb{j} dc={0 if j < kk else vdd}"]
            prints += ["alter rsw = 1e12", "alter rt = 50", "op", f"let va = v(pad) - {DV}", f"let vb = v(pad) + {DV}",
                       "set opa = $&va", "set opb = $&vb", "alter rsw = 1e-3", "alter rt = 1e12",
                       f"dc vpad $opa $opb {DV * 0.999:.6g}", "let ip = i(vpad)",
                       f"let r_{way}_{kk} = {2 * DV * 0.999:.6g} / abs(ip[2] - ip[0])", f"print r_{way}_{kk}"]
    v = ngspice(f"op_{scale}_{rw}_{rl}_{corner}", lines, prints, OUT)
    return {w: [v[f"r_{w}_{kk}"] for kk in range(1, LEGS + 1)] for w in ("up", "down")}


def best_op_code(t: dict[str, list[float]], target: float = R_TARGET) -> tuple[float, int]:
    return min((max(abs(t[w][k] / target - 1) for w in t), k + 1) for k in range(LEGS))


def code_of(p: dict[str, float], target: float = R_TARGET, tol: float = 0.10) -> str:
    """Legs k whose R8 x 8 / k is within ``tol`` of ``target`` in both directions, as text."""
    ok = [k for k in range(1, LEGS + 1) if all(abs(p[w] * LEGS / k / target - 1) <= tol for w in ("pd", "pu"))]
    return ", ".join(map(str, ok)) or "-"


def chain_lines(chain: list[tuple[float, float]], din: str, dn: str) -> list[str]:
    """Inverters (wn, wp) from ``din`` to ``dn`` (odd count: DN = !DIN)."""
    nodes = [din] + [f"c{i}" for i in range(1, len(chain))] + [dn]
    out = []
    for i, (fn, wn, fp, wp) in enumerate(chain):
        # in fingers as drawn
        out += [f"XCN{i} {nodes[i + 1]} {nodes[i]} 0 0 sg13_lv_nmos w={wn:g}u l=0.13u m={fn}",
                f"XCP{i} {nodes[i + 1]} {nodes[i]} vdd vdd sg13_lv_pmos w={wp:g}u l=0.13u m={fp}"]
    return out


def predriver(chain: list[tuple[float, float]], wn: float, wp: float, corner: str, leg_fn=None) -> dict[str, float]:
    """Edges at PAD and DN (ps), DIN->PAD delay (ps) and DIN capacitance (fF)."""
    c = CORNERS[corner]
    vdd = c["vdd"]
    period = 2e-9
    lines = [_lib(corner), f".temp {c['temp']}", f"Vdd vdd 0 {vdd}",
             f"Vin s 0 PULSE(0 {vdd} 200.3p 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})",
             "Rs s din 1",            # the DIN pin's charge through a 1 ohm sense
             f"Ven en 0 {vdd}", "Venb enb 0 0", f"Vmid mid 0 {vdd / 2}", "Rt pad mid 50",
             f"Cpad pad 0 {PAD_CAP_F}"]
    lines += chain_lines(chain, "din", "dn")
    for k in range(LEGS):
        lines += (leg_fn or leg_lines)(k, wn, wp)
    lo, hi = vdd / 4, 3 * vdd / 4
    lo_p, hi_p = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)       # PAD swings VDD/4..3VDD/4
    prints = ["tran 0.5p 2.4n",
              f"meas tran tpr when v(pad)={vdd / 2} rise=1", f"meas tran tin when v(din)={vdd / 2} rise=1",
              f"meas tran r1 when v(pad)={lo_p} rise=1", f"meas tran r2 when v(pad)={hi_p} rise=1",
              f"meas tran f1 when v(pad)={hi_p} fall=1", f"meas tran f2 when v(pad)={lo_p} fall=1",
              f"meas tran d1 when v(dn)={0.8 * vdd} fall=1", f"meas tran d2 when v(dn)={0.2 * vdd} fall=1",
              "meas tran qin integ i(vin) from=150p to=1.15n",
              "let trise = (r2 - r1) * 1e12", "let tfall = (f2 - f1) * 1e12",
              "let tdn = (d2 - d1) * 1e12", "let tdel = (tpr - tin) * 1e12",
              f"let cin = abs(qin) / {vdd} * 1e15",
              "print trise", "print tfall", "print tdn", "print tdel", "print cin"]
    tag = "_".join(f"{c[0] * c[1]:g}" for c in chain)
    v = ngspice(f"pre_{tag}_{wn}_{wp}_{corner}", lines, prints, OUT)
    return dict(trise=v["trise"], tfall=v["tfall"], tdn=v["tdn"], tdel=v["tdel"], cin=v["cin"])


CHAINS = {     # per inverter (NMOS fingers, finger um, PMOS fingers, finger um); named by NMOS totals
    "1-4-16": [(1, 1.0, 1, 2.33), (2, 2.0, 2, 4.67), (6, 2.67, 8, 4.67)],
    "1.5-6-24": [(1, 1.5, 1, 3.5), (2, 3.0, 3, 4.7), (8, 3.0, 10, 5.6)],
    "2-8-32": [(1, 2.0, 1, 4.67), (3, 2.67, 4, 4.67), (10, 3.2, 14, 5.33)],
}


# Part 4 (a design study, not drawn): DN carries the gates of every leg's data devices; the
# enable devices are static, so moving width from the data device to the enable device (same
# fingers, enable fingers x en_scale, data fingers x d_scale) lightens DN.
ASYM = [(1.0, 1.0), (2.0, 0.67), (2.0, 0.75), (3.0, 0.6)]


def asym_rows() -> list[str]:
    rows = ["", "## Lighter data devices, wider enable devices (a design study; not drawn)", "",
            "The driver's own rate is set by DN (reports/driver.md). Enable fingers x en, data fingers x d "
            "(NMOS and PMOS alike), the chosen pre-driver: R of eight legs (down / up, ohm, at 1/4 and "
            "3/4 VDD) and the typ edges as in the pre-driver table.", "",
            "| en x | data x | typ R8 | slow R8 | fast R8 | typ PAD rise / fall ps | typ DN fall ps | typ DIN->PAD ps |",
            "|---|---|---|---|---|---|---|---|"]
    for es, ds in ASYM:
        def legs(k, hn, hp, nf=FINGERS, es=es, ds=ds):
            return leg_lines(k, hn, hp, nf, es, ds)
        r = {c: legs_r(DRIVER_HN, DRIVER_HP, c, leg_fn=legs) for c in CORNERS}
        p = predriver(CHAINS["1.5-6-24"], DRIVER_HN, DRIVER_HP, "typ_1p20V_25C", leg_fn=legs)
        rows.append(f"| {es:g} | {ds:g} | " + " | ".join(f"{r[c]['pd']:.1f} / {r[c]['pu']:.1f}" for c in CORNERS)
                    + f" | {p['trise']:.1f} / {p['tfall']:.1f} | {p['tdn']:.1f} | {p['tdel']:.1f} |")
        print(rows[-1], flush=True)
    rows += ["", "Data fingers at 2/3 and enable fingers doubled cut DN's fall from ~76 to ~59 ps at about the "
             "same PMOS resistance; the NMOS stack then needs data fingers nearer 3/4 (narrow NMOS fingers "
             "lose more than their width). A re-sizing for the next version, with the eye re-measured."]
    return rows


def rppd_rows() -> list[str]:
    rows = ["", "## Series rppd per leg (a design study; not drawn)", "",
            "The drawn legs are MOS only, and their slope resistance at each code's own operating point "
            "(into 50 ohm to VDD/2) spreads far wider than 1/k (reports/driver_impedance.toml, up_op/down_op): "
            "no code lands within 10 % of 50 ohm (reports/unmet.toml). Here each leg's stacks (widths x scale) "
            "meet at a node that reaches PAD through an rppd (kit model, res_typ / res_wcs / res_bcs); the "
            "cell is the best code's worse direction off 50 ohm (legs on).", "",
            "| stacks x | rppd w x l um | " + " | ".join(f"{k.split('_')[0]} best code" for k in CORNERS) + " |",
            "|---|---|" + "---|" * len(CORNERS)]
    for scale, rw, rl in RPPD:
        cells = []
        for k in CORNERS:
            e, code = best_op_code(op_table(scale, rw, rl, k))
            cells.append(f"{e * 100:.0f} % ({code} legs)")
        rows.append(f"| {scale:g} | {f'{rw:g} x {rl:g}' if rw else 'none (as drawn)'} | " + " | ".join(cells) + " |")
        print(rows[-1], flush=True)
    rows += ["", "With an rppd of about 0.8 x 0.5 um per leg and stacks twice as wide, every corner has a code "
             "within 10 % at its own operating point (the legs become nearly linear: R(k) ~ R_leg / k). The "
             "price: twice the leg gate capacitance on DN (a pre-driver twice as large, slower DN edges, more "
             "energy per bit) and the rppd layers (GatPoly, PolyRes, SalBlock, EXTBlock, pSD) in each leg. "
             "The next step for item 6, not taken in this slice."]
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.driver_sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "driver_sizing.md")
    ap.add_argument("--legs-only", action="store_true")
    ap.add_argument("--no-rppd", action="store_true", help="skip the series-rppd study")
    a = ap.parse_args(argv)
    from flintmux.layout.generators.drvslice import DRIVER
    corners = list(CORNERS)
    rows = ["# Driver slice sizing (schematic, kit models)", "",
            "Generated by `python -m bench.driver_sizing` (bench/driver_sizing.py; the method is in its "
            "docstring). Eight legs, each a series stack (enable device at the rail, data device at PAD) "
            "of two equal lv devices, L 0.13 um; resistance set by device width alone (no rppd). "
            f"R = dV/dI for a forced PAD voltage +-{DV * 1e3:g} mV around VDD/4 (pull-down) and 3 VDD/4 "
            "(pull-up), all eight legs on, ideal gate levels.", "",
            f"Chosen (flintmux.layout.generators.drvslice.DRIVER): {DRIVER['fingers']} fingers per device of "
            f"{DRIVER['hn']:g} um (NMOS) and {DRIVER['hp']:g} um (PMOS).", "",
            "The code columns: legs k (1..8) whose R8 x 8 / k is within 10 % of 50 ohm in BOTH directions "
            "(a leg's enable serves both halves), '-' if none: the chosen sizes are the ones with a code "
            "at every corner and the most margin; 50 ohm with all eight legs at typ would leave no code "
            "at slow (slow/typ ~1.6-1.7).", "",
            "| NMOS finger um | PMOS finger um | " + " | ".join(f"{k.split('_')[0]} R8 down / up ohm" for k in corners)
            + " | " + " | ".join(f"{k.split('_')[0]} code" for k in corners) + " |",
            "|---|---|" + "---|" * (2 * len(corners))]
    for wn in HNS:
        for wp in HPS:
            pts = [legs_r(wn, wp, k) for k in corners]
            mark = " (chosen)" if (wn, wp) == (DRIVER["hn"], DRIVER["hp"]) else ""
            rows.append(f"| {wn:g} | {wp:g}{mark} | " + " | ".join(f"{p['pd']:.1f} / {p['pu']:.1f}" for p in pts)
                        + " | " + " | ".join(code_of(p) for p in pts) + " |")
            print(rows[-1], flush=True)
    if not a.legs_only:
        rows += ["", "## Pre-driver", "",
                 f"DIN (30 ps edges) -> three inverters -> DN -> eight legs (chosen widths, all on) -> PAD, "
                 f"50 ohm to VDD/2 and {PAD_CAP_F * 1e15:g} fF. PAD edges 20-80 % of its VDD/4..3VDD/4 "
                 "swing; DN edge 80-20 % of VDD; delay DIN to PAD at VDD/2 (rising); DIN capacitance by "
                 "the charge of one rising edge.", "",
                 "| chain (NMOS um per inverter; PMOS about 2.33 x) | corner | PAD rise ps | PAD fall ps | DN fall ps | "
                 "DIN->PAD ps | C(DIN) fF |", "|---|---|---|---|---|---|---|"]
        for name, chain in CHAINS.items():
            for k in ("typ_1p20V_25C", "slow_1p08V_125C"):
                p = predriver(chain, DRIVER["hn"], DRIVER["hp"], k)
                mark = " (chosen)" if chain == DRIVER["chain"] else ""
                rows.append(f"| {name}{mark} | {k} | {p['trise']:.1f} | {p['tfall']:.1f} | {p['tdn']:.1f} | "
                            f"{p['tdel']:.1f} | {p['cin']:.2f} |")
                print(rows[-1], flush=True)
        rows += ["", "Chosen 1.5-6-24: DIN about 10 fF (a flintmux_sermux_2 drives 40 fF in the eye bench's "
                 "heavy load) and DN edges about 76 ps typ; 2-8-32 buys ~14 ps on DN for a third more input "
                 "capacitance and pre-driver energy, and DN is not what limits the pad (the pad's own "
                 "capacitance into 25 ohm and the serialiser are: reports/driver.md)."]
    if not a.legs_only and not a.no_rppd:
        rows += rppd_rows()
        rows += asym_rows()
    rows += ["", "Schematic vs extracted: the impedance table of the drawn slice "
             "(reports/driver_impedance.toml, python -m flintmux.verify.driverbench) reads the chosen row's "
             "eight-leg figures within 0.1 ohm: at DC the drawn devices are these (10 fingers each) and "
             "Magic extracts capacitance only, so only the transient figures (reports/driver.md) move. DIN's "
             "capacitance is the exception worth naming: 9.9 fF here, 22 fF extracted "
             "(reports/driver_impedance.toml), the difference being DIN's Metal2 riser, which runs the "
             "slice's height beside the VSS spine to reach the first inverter's two gate buses.", ""]
    a.report.write_text("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
