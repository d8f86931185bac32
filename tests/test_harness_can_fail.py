"""The harness must be able to fail: damaged copies of the pilot cell are caught."""
from __future__ import annotations

import shutil

from conftest import spacing_copy
from flintmux.layout.build import BUILD
from flintmux.verify.damage import change_gate_net
from flintmux.layout.library import get
from flintmux.verify.kit import run_lvs

PILOT = "flintmux_tinv_1"
DMG = BUILD / "damage"


def test_spacing_cut_fails_drc(spacing_drc):
    """The pilot's Metal1 gap one grid step below M1.b is flagged, the same gap at M1.b is not
    (its copies in the batched damaged-copy DRC run, conftest's spacing_drc)."""
    dmg, atrule = spacing_copy(PILOT, "Metal1"), spacing_copy(PILOT, "GatPoly")
    got = {k: n for k, n in spacing_drc.by_block.items() if k.startswith(PILOT + "_")}
    assert got.get(f"{dmg}:M1.b", 0) > 0, f"DRC missed the Metal1 gap one grid step below M1.b: {got}"
    assert f"{atrule}:M1.b" not in got, f"DRC flagged the Metal1 gap at exactly M1.b: {got}"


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
