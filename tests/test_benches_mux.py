"""Quick checks of the comparison benches (bench/mux_compare.py, bench/thesis_detff.py).

* The mux bench reproduces the FLOW_NOTES figure for the kit's sg13g2_mux2_1
  (schematic, typ, A0->X at 50 ps / 10 fF: 117.9 / 141.5 ps) within 5 %: the bench
  (slew, thresholds, load, models) is trusted only while this holds.
* The thesis DETFF bench runs on flintmux_sermux_1 (built, Magic-extracted) at typ and
  reports finite, positive clock-to-output delays for both CK edges, with every bit right.

Work goes to pytest's tmp_path; kit netlists are copied there at run time.
"""
from __future__ import annotations

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import mux_compare, thesis_detff  # noqa: E402



@pytest.fixture(autouse=True)
def kit_and_tools():
    """A missing kit or tool is a failure that names it."""
    assert mux_compare.KIT_SPICE.is_file(), f"kit netlist {mux_compare.KIT_SPICE} missing; set PDK_ROOT"
    for tool in ("ngspice", "magic"):
        assert shutil.which(tool), f"'{tool}' not on PATH; install it (see README, make setup)"


def test_kit_mux2_1_matches_flow_notes(tmp_path):
    rise, fall = mux_compare.sanity(tmp_path)
    want_r, want_f = mux_compare.FLOW_NOTES_MUX2_1
    assert abs(rise / want_r - 1) < 0.05, f"A0->X rise {rise:.1f} ps vs FLOW_NOTES {want_r} ps"
    assert abs(fall / want_f - 1) < 0.05, f"A0->X fall {fall:.1f} ps vs FLOW_NOTES {want_f} ps"


def test_thesis_bench_runs_on_sermux_1(tmp_path):
    out = thesis_detff.run(["flintmux_sermux_1"], ["typ"], kit=False, kit_ext=False,
                           freqs=(thesis_detff.FREQ,), workdir=tmp_path, hold=5e-6)
    r = out["results"][f"{thesis_detff.FREQ:g}"]["typ"]["flintmux_sermux_1"]
    assert r["wrong_bits"] == 0 and r["rest_wrong"] == 0, r
    for key in ("ck2y_rise_ps", "ck2y_fall_ps"):
        assert math.isfinite(r[key]) and r[key] > 0, f"{key} = {r[key]}"
    n_rise, n_fall = r["n_delay"]
    assert n_rise > 0 and n_fall > 0
    assert math.isfinite(r["i_avg_ua"]) and r["i_avg_ua"] > 0
    assert math.isfinite(r["leak_na"]) and r["leak_na"] > 0
