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

with h = ``TRIP`` = 0 (the trip point at R = R_EXT exactly). A 4-step successive approximation
(MSB first) keeps a bit while the resistance is still above target; the result is the first code
at or below target, so the half lands up to one step below R_EXT. The table the datasheet states
is the small-signal resistance at VDD/2, and the switches make it about 1 % above the replica's
DC (chord) resistance V/I; the two effects roughly cancel, which is why h = 0 and not half a step
(tried on the committed sweep: h = +1.2 % gives -0.7 .. +3.7 %, h = 0 gives -1.7 .. +2.5 %).
Each comparison is one operating point of the replica at that code: ``termbench`` measures V(X)
at every code (``rep_pd``, ``rep_pu``), and ``sar`` replays the comparator on them, with an
input offset ``OFFSET`` of either sign (the worse of the two is reported).

    python -m flintmux.verify.termcal   # needs the bench table: python -m flintmux.verify.termreport
"""
from __future__ import annotations

from flintmux.verify import termbench as T

TRIP = 0.0               # h: the comparator trips at R = R_EXT (1 + h); see the module docstring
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


def calibrate(meas: dict[str, list[float]], vdd: float) -> list[tuple[int, int]]:
    """(PD code, PU code) for offset +OFFSET and -OFFSET."""
    return [(sar(meas["rep_pd"], vdd, "pd", o), sar(meas["rep_pu"], vdd, "pu", o)) for o in (OFFSET, -OFFSET)]


def line_resistance(meas: dict[str, list[float]], pd: int, pu: int) -> float:
    """The line's resistance from the two halves measured alone (both at the pad's VDD/2)."""
    return 1 / (1 / meas["pd"][pd] + 1 / meas["pu"][pu])


def summarise(results: dict) -> dict:
    """Over every condition: the uncalibrated spread (the code nearest nominal at typ, kept
    everywhere), the calibrated codes' range and the calibrated worst relative error."""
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
