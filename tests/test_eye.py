"""PRBS7 eye bench (bench/eye.py): definitions, and our serialisers against the kit's.

* test_analysis_*: the measurement definitions on synthetic waveforms with
  known DCD / D0-D1 skew (no simulator), so a wrong definition fails here.
* test_sermux_beats_kitref: every flintmux_sermux_* in library.CELLS, Magic
  extracted, at the rate its datasheet claims (cells/<name>/eye_claim.toml,
  the one source of truth) at typ and slow, beside the kit-built
  ``kitref_sermux_ebufn`` (2 x sg13g2_dlhq_1 + sg13g2_mux2_1 + sg13g2_ebufn_2)
  in the same run. Fails on any bit error of ours, and where ours is worse
  than the kit's on bit errors, DDJ or |DCD rise/fall| (while the kit's eye is
  shut at that rate its DDJ/DCD do not exist: then ours must simply be open).
  The kit run also proves the bench: stimulus timing as designed.
* test_heavy_load_x2_beats_x1: at HEAVY_LOAD_F on Y (about a driver slice's
  pre-driver input) the x2 drive has the wider eye and the smaller DDJ.

Goal figures not yet met (issue 12: 8 Gb/s typ / 5 Gb/s slow, DDJ <= 10 ps ...)
are rows of reports/unmet.toml, never a lowered bar here.
All simulations run once per module, JOBS at a time (one ngspice each).
"""
from __future__ import annotations

import dataclasses
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal

import numpy as np
import pytest

from bench import eye
from flintmux import usable_cpus
from flintmux.layout.library import CELLS

from edges import edge_values

SERMUX = sorted(n for n in CELLS if n.startswith("flintmux_sermux_"))
CORNERS = ("typ", "slow")
KITREF = "kitref_sermux_ebufn"
HEAVY_LOAD_F = 40e-15
HEAVY = ("typ", 4.0)           # corner and rate of the heavy-load comparison
WORK = eye.BUILD_EYE / "test"
JOBS = max(1, min(4, usable_cpus()))


def claim_path(name):
    return CELLS[name].folder / "eye_claim.toml"


def read_claim(name) -> dict:
    """{corner: rate_gbps} from cells/<name>/eye_claim.toml."""
    p = claim_path(name)
    if not p.is_file():
        raise AssertionError(f"{p} missing: the eye rate {name} claims (quoted by the datasheet). "
                             f"Format: [typ] rate_gbps = <Gb/s>, [slow] rate_gbps = <Gb/s>")
    d = tomllib.loads(p.read_text())
    missing = [c for c in CORNERS if "rate_gbps" not in d.get(c, {})]
    if missing:
        raise AssertionError(f"{p}: no rate_gbps in [{'], ['.join(missing)}]")
    return {c: float(d[c]["rate_gbps"]) for c in CORNERS}


def worse_than_kit(ours: "eye.EyeResult", kit: "eye.EyeResult") -> list[str]:
    """Where ours is worse than the kit-built serialiser at the same corner and rate."""
    bad = []
    if ours.bit_errors or ours.extra_crossings or ours.note:
        bad.append(f"bit errors {ours.bit_errors} (kit {kit.bit_errors})")
        return bad
    if kit.bit_errors or kit.note or math.isnan(kit.ddj_ps):
        return bad                    # the kit's eye is shut here and ours is open
    if ours.ddj_ps > kit.ddj_ps:
        bad.append(f"DDJ {ours.ddj_ps:.1f} ps > kit {kit.ddj_ps:.1f} ps")
    if abs(ours.dcd_rf_ps) > abs(kit.dcd_rf_ps):
        bad.append(f"|DCD r/f| {abs(ours.dcd_rf_ps):.1f} ps > kit {abs(kit.dcd_rf_ps):.1f} ps")
    return bad


# ------------------------------------------------------------ synthetic -------
def _synthetic(even_skew=0.0, fall_skew=0.0, ui=100e-12, delay=150e-12):
    bits, k0, k1 = eye.stream_bits(2)
    vdd = 1.2
    n = len(bits)
    tk = eye.T0_S + np.arange(n) * ui
    ramp = 20e-12
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, n):
        if bits[k] == bits[k - 1]:
            continue
        tx = tk[k] + delay + (even_skew if k % 2 == 0 else 0.0) + (fall_skew if bits[k] == 0 else 0.0)
        pts += [(tx - ramp / 2, bits[k - 1] * vdd), (tx + ramp / 2, bits[k] * vdd)]
    tstop = eye.T0_S + n * ui
    pts.append((tstop, pts[-1][1]))
    ckp = [(0.0, 0.0)]
    for k in range(n):
        lo, hi = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        ckp += [(tk[k] - 5e-12, lo), (tk[k] + 5e-12, hi)]
    t = np.arange(0.0, tstop, 0.5e-12)
    y = np.interp(t, *zip(*pts))
    ck = np.interp(t, *zip(*ckp))
    flat = np.zeros_like(t)
    meta = dict(vdd=vdd, ui=ui, bits=bits, k0=k0, k1=k1, tstop=tstop)
    res, _ = eye.analyse(t, y, ck, flat, flat, meta, "synthetic", "typ", 10.0)
    return res


def test_analysis_d0_slot_late():
    r = _synthetic(even_skew=10e-12)          # D0 slots start 10 ps late
    assert r.bit_errors == 0 and r.extra_crossings == 0
    assert r.ddj_ps == pytest.approx(10.0, abs=0.3)
    assert r.mismatch_ps == pytest.approx(10.0, abs=0.3)
    assert r.dcd_slot_ps == pytest.approx(-20.0, abs=0.3)
    assert r.ck_duty == pytest.approx(0.5, abs=1e-3)
    # 100 ps UI - 10 ps jitter - 2 x 1 ps (0.45..0.55 VDD on a 20 ps 0-100 % ramp)
    assert r.eye_width_ps == pytest.approx(88.0, abs=100 / eye.TAU_STEPS_PER_UI + 0.1)
    assert r.eye_height_v == pytest.approx(1.2, abs=1e-6)


def test_analysis_falling_late():
    r = _synthetic(fall_skew=12e-12)          # high pulses 12 ps wider, low pulses 12 ps narrower
    assert r.bit_errors == 0 and r.extra_crossings == 0
    assert r.ddj_ps == pytest.approx(12.0, abs=0.3)
    assert r.dcd_rf_ps == pytest.approx(24.0, abs=0.3)


def test_analysis_sees_swapped_inputs():
    # a serialiser that puts D1 first: every pair swapped -> bit errors, eye shut
    bits, k0, k1 = eye.stream_bits(2)
    sw = [bits[k ^ 1] if (k ^ 1) < len(bits) else bits[k] for k in range(len(bits))]
    ui, vdd = 100e-12, 1.2
    t = np.arange(0.0, eye.T0_S + len(bits) * ui, 0.5e-12)
    y = vdd * np.array(sw)[np.clip(((t - eye.T0_S - 150e-12) // ui).astype(int), 0, len(bits) - 1)]
    ck = vdd * (((t - eye.T0_S) // ui).astype(int) % 2 == 0) * (t >= eye.T0_S)
    res, _ = eye.analyse(t, y, ck, 0 * t, 0 * t, dict(vdd=vdd, ui=ui, bits=bits, k0=k0, k1=k1), "sw", "typ", 10)
    assert res.bit_errors > 0 and not res.open


# ------------------------------------------------------------ simulations -----
@pytest.fixture(scope="module")
def sims():
    """{key: EyeResult or Exception}: ours at the claimed rates, the kit reference at the
    same (corner, rate) pairs, and the heavy-load pair; all in one pool."""
    def fail(e):
        def f():
            raise e
        return f

    jobs = {}
    pairs = set()
    kit = eye.kitref(KITREF, WORK / "kitref")
    for name in SERMUX:                 # claims and extraction first (cheap, serial)
        try:
            claim = read_claim(name)
            ser = eye.from_library(name, WORK / "ext")
        except Exception as e:          # noqa: BLE001 - re-raised in that cell's tests
            for c in CORNERS:
                jobs[(name, c)] = fail(e)
            jobs[(name, "heavy")] = fail(e)
            continue
        for c in CORNERS:
            pairs.add((c, claim[c]))
            jobs[(name, c)] = (lambda ser=ser, c=c, rate=claim[c]: eye.run(ser, c, rate, workroot=WORK))
        jobs[(name, "heavy")] = (lambda ser=ser: eye.run(ser, HEAVY[0], HEAVY[1], workroot=WORK,
                                                         load_f=HEAVY_LOAD_F))
    for c, rate in pairs:
        jobs[("kit", c, rate)] = (lambda c=c, rate=rate: eye.run(kit, c, rate, workroot=WORK / "kitref"))

    def safe(f):
        try:
            return f()
        except Exception as e:          # noqa: BLE001 - re-raised in the test
            return e
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(safe, f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _get(sims, key):
    r = sims[key]
    if isinstance(r, BaseException):
        raise r
    return r


def test_library_has_a_serialiser():
    assert SERMUX, "no flintmux_sermux_* cell in flintmux.library.CELLS: the eye checks have nothing to check"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SERMUX)
def test_sermux_beats_kitref(name, corner, sims):
    rate = read_claim(name)[corner]
    r = _get(sims, (name, corner))
    k = _get(sims, ("kit", corner, rate))
    print(r.line())
    print(k.line())
    # the stimulus as designed (checked on the kit run): data changes about UI/2 from its
    # capturing edge, clock near 50 %
    stim = eye.stimulus_problems(k)
    assert not stim, f"the bench's stimulus at {corner} {rate:g} Gb/s: {'; '.join(stim)}\n kit  {k.line()}"
    bad = worse_than_kit(r, k)
    assert not bad, f"{name} @ {corner} {rate:g} Gb/s (claimed in {claim_path(name).name}) worse than " \
                    f"{KITREF}: {'; '.join(bad)}\n ours {r.line()}\n kit  {k.line()}"


def test_worse_than_kit_can_fail():
    """The comparison itself: a cell with more DDJ, more |DCD|, or a bit error is worse."""
    base = _synthetic()
    kit = _synthetic(fall_skew=5e-12)                   # DDJ 5, DCD r/f +10
    assert not worse_than_kit(base, kit)
    assert worse_than_kit(_synthetic(even_skew=8e-12), kit)        # DDJ 8 > 5
    assert worse_than_kit(_synthetic(fall_skew=-6e-12), kit)       # |DCD| 12 > 10
    shut = _synthetic()
    shut.bit_errors = 1
    assert worse_than_kit(shut, kit)


# ------------------------------------------------------------ the gates at their limits (issue 32)
STEP_PS = Decimal("0.1")       # EyeResult.line prints DDJ and DCD to 0.1 ps
DUTY_STEP = Decimal("0.001")   # reports/eye.md prints the duty to 3 decimals


def _kit_like():
    """A synthetic result with the kit's kind of figures: DDJ ~5 ps, DCD r/f ~+10 ps, an open eye."""
    r = _synthetic(fall_skew=5e-12)
    return dataclasses.replace(r, ddj_ps=float(r.ddj_ps), dcd_rf_ps=float(r.dcd_rf_ps))


def test_worse_than_kit_at_its_limits():
    """DDJ and |DCD r/f| are compared with the kit's by 'not worse': equal passes, one printed
    step (0.1 ps) worse fails naming that figure alone, one step better passes; |DCD| with
    either sign of ours and of the kit's. Bit errors, extra crossings or a note: one fails."""
    wrong = []
    like = _kit_like()
    for kit_sign in (1, -1):
        kit = dataclasses.replace(like, dcd_rf_ps=kit_sign * abs(like.dcd_rf_ps))
        assert kit.bit_errors == 0 and kit.ddj_ps > 1 and abs(kit.dcd_rf_ps) > 1, kit.line()
        cases = []
        past, same = edge_values(kit.ddj_ps, kit.ddj_ps, STEP_PS)
        cases += [("DDJ", dict(ddj_ps=float(past)), True), ("DDJ", dict(ddj_ps=float(same)), False),
                  ("DDJ", dict(ddj_ps=float(Decimal(repr(kit.ddj_ps)) - STEP_PS)), False)]
        m = abs(kit.dcd_rf_ps)
        past, same = edge_values(m, m, STEP_PS)
        for sign in (1, -1):
            cases += [("|DCD r/f|", dict(dcd_rf_ps=sign * float(past)), True),
                      ("|DCD r/f|", dict(dcd_rf_ps=sign * float(same)), False),
                      ("|DCD r/f|", dict(dcd_rf_ps=sign * float(Decimal(repr(m)) - STEP_PS)), False)]
        for what, change, must_fail in cases:
            ours = dataclasses.replace(kit, **change)
            bad = worse_than_kit(ours, kit)
            if len(bad) != int(must_fail) or not all(b.startswith(what + " ") for b in bad):
                wrong.append(f"kit DDJ {kit.ddj_ps:.3f} DCD {kit.dcd_rf_ps:+.3f}, ours {change}: {bad or 'passed'}; "
                             f"must {'fail on ' + what + ' alone' if must_fail else 'pass'}")
    kit = like
    for change in (dict(bit_errors=1), dict(extra_crossings=1), dict(note="CK pin toggled 3 times")):
        if not worse_than_kit(dataclasses.replace(kit, **change), kit):
            wrong.append(f"ours with {change} passed")
    if worse_than_kit(dataclasses.replace(kit, ddj_ps=kit.ddj_ps + 20), dataclasses.replace(kit, bit_errors=1)):
        wrong.append("ours open against a shut kit eye failed on DDJ")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("name", SERMUX)
def test_stimulus_checks_at_their_limits(name):
    """eye.stimulus_problems at the UIs `name` claims: the D-CK pin margin one 0.1 ps step below
    PIN_MARGIN_UI of a UI, or exactly at it, fails; one step above passes. The CK duty one
    printed step (0.001) outside either end of DUTY_BAND, or exactly at it, fails; one step
    inside passes. Each fails on its own line only."""
    wrong = []
    like = _kit_like()
    for corner, rate in read_claim(name).items():
        ui = 1e3 / rate
        base = dataclasses.replace(like, rate_gbps=rate, ui_ps=ui, pin_margin_ps=ui / 2, ck_duty=0.5)
        assert not eye.stimulus_problems(base), eye.stimulus_problems(base)
        limits = [("D-CK", "pin_margin_ps", ui / 2, eye.PIN_MARGIN_UI * ui, STEP_PS)]
        limits += [("CK", "ck_duty", 0.5, d, DUTY_STEP) for d in eye.DUTY_BAND]
        for what, field, ref, edge, step in limits:
            past, inside = edge_values(ref, edge, step)
            for value, must_fail in ((past, True), (edge, True), (inside, False)):
                bad = eye.stimulus_problems(dataclasses.replace(base, **{field: float(value)}))
                if [b.split(" ")[0] for b in bad] != ([what] if must_fail else []):
                    wrong.append(f"{corner} {rate:g} Gb/s {field} {float(value):.4f} (limit {edge:.4f}): "
                                 f"{bad or 'passed'}; must {'fail on it alone' if must_fail else 'pass'}")
    assert not wrong, "\n".join(wrong)


def test_docstring_states_the_stimulus_limits():
    """bench/eye.py's docstring states PIN_MARGIN_UI and DUTY_BAND (moving one alone fails here)."""
    doc = " ".join(eye.__doc__.split())
    want = (f"above PIN_MARGIN_UI = {eye.PIN_MARGIN_UI:g} UI, the duty strictly between "
            f"{eye.DUTY_BAND[0]:g} and {eye.DUTY_BAND[1]:g}")
    assert want in doc, f"bench/eye.py's docstring does not say {want!r}"


def test_heavy_load_x2_beats_x1(sims):
    assert {"flintmux_sermux_1", "flintmux_sermux_2"} <= set(SERMUX), SERMUX
    x1 = _get(sims, ("flintmux_sermux_1", "heavy"))
    x2 = _get(sims, ("flintmux_sermux_2", "heavy"))
    print(x1.line())
    print(x2.line())
    assert x2.bit_errors == 0, x2.line()
    assert x2.eye_width_ui > x1.eye_width_ui, f"x2 eye not wider at {HEAVY_LOAD_F * 1e15:g} fF:\n{x1.line()}\n{x2.line()}"
    if x1.bit_errors == 0:
        assert x2.ddj_ps < x1.ddj_ps, f"x2 DDJ not smaller at {HEAVY_LOAD_F * 1e15:g} fF:\n{x1.line()}\n{x2.line()}"
