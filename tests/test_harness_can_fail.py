"""The harness must be able to fail: damaged copies of the pilot cell are caught."""
from __future__ import annotations

import shutil

from flintmux.layout.build import BUILD
from flintmux.verify.damage import change_gate_net, spacing_cut
from flintmux.layout.library import get
from flintmux.verify.kit import run_drc, run_lvs

PILOT = "flintmux_tinv_1"
DMG = BUILD / "damage"


def test_spacing_cut_fails_drc(gds):
    bad = DMG / f"{PILOT}_spacing.gds"
    spacing_cut(gds[PILOT], PILOT, bad)
    res = run_drc({PILOT: bad}, run_dir=DMG / "drc")
    assert res.by_rule.get("M1.b", 0) > 0, f"DRC missed the Metal1 spacing cut: {res.by_rule}"


def test_gate_net_changed_fails_lvs(gds):
    spec = get(PILOT)
    bad = DMG / f"{PILOT}_gate.cdl"
    change_gate_net(spec.cdl, bad, "MP1", "A")
    res = run_lvs(PILOT, gds[PILOT], bad, DMG / "lvs")
    assert not res.ok, "LVS passed a CDL whose MP1 gate moved from TE_B to A"


def test_good_copy_still_passes_lvs(gds):
    """Control: the same harness call on the undamaged CDL matches."""
    spec = get(PILOT)
    good = DMG / f"{PILOT}_good.cdl"
    good.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(spec.cdl, good)
    assert run_lvs(PILOT, gds[PILOT], good, DMG / "lvs_good").ok
