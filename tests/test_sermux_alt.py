"""The serialiser topology study (bench/sermux_alt.py) measures what its CDLs describe.

reports/sermux_sizing.md (sections 4 and 5) quotes extracted figures of study layouts drawn
from the stage blocks (cinv, t6, t7) and hand-placed (tg, generators/sermux_tg.py); each must
match its hand CDL in bench/sermux_alt/ (kit LVS), and a layout checked against another
study's CDL must fail (so the check can fail).
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import sermux_alt as alt  # noqa: E402
from flintmux.layout.build import BUILD  # noqa: E402
from flintmux.verify.kit import run_lvs  # noqa: E402

WORK = BUILD / "test_sermux_alt"


def _lvs(variant: str, cdl_variant: str):
    name = f"flintmux_sermux_{variant}"
    cell = alt.VARIANTS[variant](name=name)
    gds = WORK / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    cell.write(gds)
    cdl_text = (alt.CDL_DIR / f"flintmux_sermux_{cdl_variant}.cdl").read_text()
    cdl = WORK / f"{name}_vs_{cdl_variant}.cdl"
    cdl.write_text(cdl_text.replace(f"flintmux_sermux_{cdl_variant}", name))
    return run_lvs(name, gds, cdl, WORK / f"lvs_{variant}_{cdl_variant}")


@pytest.mark.parametrize("variant", sorted(alt.VARIANTS))
def test_study_layout_matches_its_cdl(variant):
    r = _lvs(variant, variant)
    assert r.ok, r.message


def test_study_layout_against_the_other_cdl_fails():
    r = _lvs("t6", "cinv")
    assert not r.ok, "the t6 layout matched the cinv CDL: the LVS check cannot tell them apart"
