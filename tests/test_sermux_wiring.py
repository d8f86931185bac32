"""The wiring-budget bench (bench/sermux_wiring.py) edits the extracted capacitors it claims to.

Runs no simulation: the capacitor sums and the edits on tests/cases/sermux_wiring_caps.spice
(a Magic-style fragment written for this test), where the answers are known by hand.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import sermux_wiring as w  # noqa: E402

LINES = (ROOT / "tests/cases/sermux_wiring_caps.spice").read_text().splitlines()


def test_net_caps_count_coupling_on_both_nets():
    c = w.net_caps(LINES)
    assert c["CK"] == pytest.approx(3.0)
    assert c["Y"] == pytest.approx(0.5)
    assert c["VSS"] == pytest.approx(2.5)


def test_drop_removes_every_capacitor_on_the_net_and_nothing_else():
    out = w.edited(LINES, drop=("CK",)).splitlines()
    c = w.net_caps(out)
    assert c["CK"] == 0 and c["VSS"] == 0 and c["Y"] == 0
    assert any(l.startswith("X0 ") for l in out), "a device line was edited away"


def test_scale_scales_every_capacitor():
    c = w.net_caps(w.edited(LINES, scale=0.4).splitlines())
    assert c["CK"] == pytest.approx(1.2)


def test_bad_value_and_scale_refused():
    with pytest.raises(ValueError):
        w.cap_ff("2.5q")
    with pytest.raises(ValueError):
        w.edited(LINES, scale=-1)
