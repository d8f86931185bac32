"""Trim-code calibration of the termination slice (issue 19, phase 2).

The circuit it assumes (per half; the two halves are calibrated one after the other):

    pull-down:  VDD --[R_EXT]-- X --[replica pull-down half, PD code under test]-- VSS
    pull-up:    VSS --[R_EXT]-- X --[replica pull-up half, PU code under test]--- VDD

R_EXT is an external precision resistor (0.1 %, one pin) of the half's nominal (2 x 50 ohm);
the replica is a second termination slice beside the calibration pin (the same layout, so
the same corner and temperature as the line's slice). A clocked comparator compares V(X)
with VDD/2 from a matched on-chip pair of equal resistors (a ratio, so it needs no reference
voltage):

    pull-down: "R(code) above target"  <=>  V(X) >= VDD * (1 + h) / (2 + h)
    pull-up:   "R(code) above target"  <=>  V(X) <= VDD / (2 + h)

with h = ``TRIP``. A 4-step successive approximation (MSB first) keeps a bit while the
resistance is still above target; the result is the first code at or below target, so the half
lands up to one step below its trip point.

The figure of merit is the line's resistance with both halves on at the codes picked, measured
(termbench ``line``), as every other figure of the slice: not the parallel of the halves
measured one at a time. The replica calibrates each half through the whole pad wiring, but with
both halves on the part of it they share (from PAD to where the halves split, ``R_SHARED``)
carries both currents: the line is the parallel of the halves plus R_SHARED / 2 (extracted:
0.33 .. 0.50 ohm for R_SHARED over every condition and code, mean 0.42; so the parallel reads
~0.2 ohm low). The trip point therefore sits R_SHARED below R_EXT, h = -R_SHARED / R_EXT, so
that halves at the trip point give 50 ohm on the line; a trip at R_EXT (h = 0) aims at 50 ohm
for the parallel of the halves and lands the line 0.2 ohm (+0.4 %) high on average (extracted
sweep, both offsets, the line measured at the codes picked: h = 0 gives 49.38 .. 51.47 ohm, mean
50.17; this h 49.23 .. 51.12 ohm, mean 49.99, 25 of the 90 picks one code higher: 23 on one
half, 2 on both). The two other effects roughly cancel: the first-code-at-or-below rule lands
up to one step low, and the line's small-signal resistance at VDD/2 reads about 1 % above the
replica's DC (chord) resistance V/I (the switches are not linear resistors).
Each comparison is one operating point of the replica at that code: ``termbench`` measures V(X)
at every code (``rep_pd``, ``rep_pu``), and ``sar`` replays the comparator on them, with an
input offset ``OFFSET`` of either sign (the worse of the two is reported).

    python -m flintmux.verify.termreport --recalibrate   # this calibration on the committed sweep
"""
from __future__ import annotations

from flintmux.verify import termbench as T

R_SHARED = 0.42          # ohm: the pad wiring both halves share (extracted; see the module docstring)
TRIP = -R_SHARED / T.R_EXT   # h: the comparator trips at R = R_EXT (1 + h); see the module docstring
OFFSET = 2e-3            # V: comparator input offset assumed (either sign); 2 mV = ~0.7 % of R


def sar(volts: list[float], vdd: float, half: str, offset: float = 0.0, h: float = TRIP) -> int:
    """The code a 4-bit successive approximation picks from the replica node voltages."""
    def above(code: int) -> bool:
        v = volts[code] + offset
        return v >= vdd * (1 + h) / (2 + h) if half == "pd" else v <= vdd / (2 + h)
    code = 0
    for bit in reversed(range(T.BITS)):
        trial = code | (1 << bit)
        # keep the bit while the code below the trial is still above target
        if above(trial - 1):
            code = trial
    return code


def calibrate(meas: dict, vdd: float, offset: float = OFFSET) -> list[tuple[int, int]]:
    """(PD code, PU code) for comparator offset +offset and -offset."""
    return [(sar(meas["rep_pd"], vdd, "pd", o), sar(meas["rep_pu"], vdd, "pu", o)) for o in (offset, -offset)]


def _line(meas: dict, pd: int, pu: int) -> float | None:
    if (pd, pu) in meas.get("line", {}):
        return meas["line"][pd, pu]
    # equal codes: the circuit state of the code sweep's ``both`` (a full sweep holds every code)
    return meas["both"][pd] if pd == pu and len(meas.get("both", [])) == len(T.CODES) else None


def line_resistance(meas: dict, pd: int, pu: int) -> float:
    """The line's resistance at PD code pd and PU code pu: both halves on, as measured (termbench
    ``line``, or ``both`` when the codes are equal)."""
    r = _line(meas, pd, pu)
    if r is None:
        raise ValueError(f"the line with both halves on at PD {pd} / PU {pu} was not measured; "
                         "measure it with flintmux.verify.termcal.measure or measure_lines")
    return r


def measure_lines(meas: dict, netlist, ports: list[str], cond: T.Condition, workdir, tag: str = "term",
                  offsets=(OFFSET,)) -> dict:
    """`meas` (one condition's termbench figures) with ``line`` at every code pair the calibration
    picks from its replica, at each of `offsets` (either sign), that it does not hold yet: one
    short ngspice run (both halves on at those pairs only), none when nothing is missing."""
    meas.setdefault("line", {})
    want = {p for o in offsets for p in calibrate(meas, cond.vdd, o)}
    missing = sorted(p for p in want if _line(meas, *p) is None)
    if missing:
        meas["line"].update(T.measure(netlist, ports, cond, workdir, f"{tag}_line", codes=(), pairs=missing)["line"])
    return meas


def measure(netlist, ports: list[str], cond: T.Condition, workdir, tag: str = "term", pairs=(),
            offsets=(OFFSET,)) -> dict:
    """termbench.measure over every code with ``line`` at `pairs` batched into the same run (e.g.
    the codes a committed report picked), then ``line`` at whatever the calibration picks that
    the run did not hold (measure_lines)."""
    m = T.measure(netlist, ports, cond, workdir, tag, pairs=pairs)
    return measure_lines(m, netlist, ports, cond, workdir, tag, offsets)


def summarise(results: dict) -> dict:
    """Over every condition: the uncalibrated spread (the code nearest nominal at typ, kept
    everywhere), the calibrated codes' range and the calibrated worst relative error (the line
    with both halves on at the codes picked: `results` from measure)."""
    typ = results[T.TYP]
    typ_code = min(T.CODES, key=lambda k: abs(typ["both"][k] - T.R_NOM))
    uncal = [m["both"][typ_code] for m in results.values()]
    cal, pds, pus = [], [], []
    for c, m in results.items():
        for pd, pu in calibrate(m, c.vdd):
            pds.append(pd)
            pus.append(pu)
            cal.append(line_resistance(m, pd, pu))
    worst = max((r - T.R_NOM) / T.R_NOM for r in cal) if max(cal) - T.R_NOM > T.R_NOM - min(cal) else \
        min((r - T.R_NOM) / T.R_NOM for r in cal)
    return dict(typ_code=typ_code, uncal_min=min(uncal), uncal_max=max(uncal),
                pd_codes=(min(pds), max(pds)), pu_codes=(min(pus), max(pus)),
                cal_min=min(cal), cal_max=max(cal), cal_worst=worst)
