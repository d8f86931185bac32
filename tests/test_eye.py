"""PRBS7 eye bench (bench/eye.py): definitions, the kit reference, and our serialisers.

* test_analysis_*: the measurement definitions on synthetic waveforms with
  known DCD / D0-D1 skew (no simulator), so a wrong definition fails here.
* test_kitref_eye_open: the bench on the kit reference serialiser
  (sg13g2_dlhq_1 x2 + sg13g2_mux2_1) at a low rate: eye open, no bit errors,
  stimulus timing as designed.
* test_sermux_within_limits: every flintmux_sermux_* in library.CELLS, Magic
  extracted, at the rate and against the limits in cells/<name>/eye_limits.toml
  (the one source of truth; the datasheet quotes it).  Fails if the file is
  missing, or if |DCD|, DDJ or |mismatch| exceed it, or on any bit error.

All simulations run once per module, two at a time (one ngspice each).
"""
from __future__ import annotations

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench import eye
from flintmux.layout.library import CELLS

SERMUX = sorted(n for n in CELLS if n.startswith("flintmux_sermux_"))
CORNERS = ("typ", "slow")
KITREF = "kitref_sermux"
KITREF_CORNER, KITREF_RATE = "typ", 3.0
LIMIT_KEYS = ("dcd_rf_ps", "dcd_slot_ps", "ddj_ps", "mismatch_ps")
WORK = eye.BUILD_EYE / "test"
JOBS = 2


def limits_path(name):
    return CELLS[name].folder / "eye_limits.toml"


def read_limits(name) -> dict:
    p = limits_path(name)
    if not p.is_file():
        raise AssertionError(
            f"{p} missing: the eye limits of {name} (one source of truth, quoted by the datasheet). "
            f"Format: rate_gbps = <Gb/s>, then [typ] and [slow] tables with {', '.join(LIMIT_KEYS)} "
            f"(absolute limits, ps); optional min_eye_width_ui")
    lim = tomllib.loads(p.read_text())
    missing = ["rate_gbps"] * ("rate_gbps" not in lim) + [
        f"[{c}].{k}" for c in CORNERS for k in LIMIT_KEYS if k not in lim.get(c, {})]
    if missing:
        raise AssertionError(f"{p}: missing {', '.join(missing)}")
    return lim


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
    """{key: EyeResult or Exception}: the kit reference and every sermux x corner, run two at a time."""
    def fail(e):
        def f():
            raise e
        return f

    # the kit reference only proves the bench: one period is enough (and halves its run)
    jobs = {("kitref", KITREF_CORNER): lambda: eye.run(eye.kitref(KITREF), KITREF_CORNER, KITREF_RATE,
                                                        periods=1, workroot=WORK / "kitref")}
    for name in SERMUX:                 # limits and extraction first (cheap, serial)
        try:
            lim = read_limits(name)
            ser = eye.from_library(name, WORK / "ext")
        except Exception as e:          # noqa: BLE001 - re-raised in that cell's tests
            for c in CORNERS:
                jobs[(name, c)] = fail(e)
            continue
        for c in CORNERS:
            jobs[(name, c)] = (lambda ser=ser, c=c, rate=float(lim["rate_gbps"]):
                               eye.run(ser, c, rate, workroot=WORK))

    def safe(f):
        try:
            return f()
        except Exception as e:          # noqa: BLE001 - re-raised in the test
            return e
    with ThreadPoolExecutor(JOBS) as ex:      # kit reference last: the shortest run fills the gap
        futs = {k: ex.submit(safe, f) for k, f in sorted(jobs.items(), key=lambda kv: kv[0][0] == "kitref")}
        return {k: f.result() for k, f in futs.items()}


def _get(sims, key):
    r = sims[key]
    if isinstance(r, BaseException):
        raise r
    return r


def test_kitref_eye_open(sims):
    r = _get(sims, ("kitref", KITREF_CORNER))
    print(r.line())
    assert r.bit_errors == 0, r.line()
    assert r.extra_crossings == 0, r.line()
    assert r.open, f"eye width {r.eye_width_ui:.2f} UI <= {eye.OPEN_UI} UI: {r.line()}"
    # stimulus as designed: data changes about UI/2 from its capturing edge, clock near 50 %
    assert r.pin_margin_ps > 0.35 * r.ui_ps, r.line()
    assert 0.45 < r.ck_duty < 0.55, r.line()
    assert r.png is not None and r.png.is_file()


def test_library_has_a_serialiser():
    assert SERMUX, "no flintmux_sermux_* cell in flintmux.library.CELLS: the eye checks have nothing to check"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SERMUX)
def test_sermux_within_limits(name, corner, sims):
    lim = read_limits(name)
    r = _get(sims, (name, corner))
    print(r.line())
    L = lim[corner]
    assert r.bit_errors == 0 and r.extra_crossings == 0, f"{name} @ {corner}: {r.line()}"
    got = dict(dcd_rf_ps=abs(r.dcd_rf_ps), dcd_slot_ps=abs(r.dcd_slot_ps), ddj_ps=r.ddj_ps,
               mismatch_ps=abs(r.mismatch_ps))
    over = {k: (round(float(v), 1), L[k]) for k, v in got.items() if math.isnan(v) or v > L[k]}
    assert not over, f"{name} @ {corner} {lim['rate_gbps']} Gb/s over {limits_path(name).name}: " \
                     f"{over} (measured, limit): {r.line()}"
    if "min_eye_width_ui" in L:
        assert r.eye_width_ui >= L["min_eye_width_ui"], r.line()
