"""Per cell: kit DRC (batched abutment arrays), kit LVS against the hand CDL,
Magic extraction, and the extracted netlist against the Verilog model."""
from __future__ import annotations

import pytest

from conftest import record
from flintmux.layout.build import BUILD
from flintmux.verify.funcsim import functional_check
from flintmux.layout.library import CELLS
from flintmux.verify.kit import extract, run_lvs

NAMES = sorted(CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(name, drc):
    mine = {k: n for k, n in drc.by_block.items() if k.startswith(name + ":") or k.startswith("?:")}
    record(name, "drc", "0" if not mine else str(sum(mine.values())))
    assert not mine, f"DRC violations in {name} array: {mine} (report in {drc.run_dir})"


@pytest.mark.parametrize("name", NAMES)
def test_lvs_match(name, gds):
    spec = CELLS[name]
    res = run_lvs(name, gds[name], spec.cdl, BUILD / "lvs" / name)
    record(name, "lvs", "match" if res.ok else "FAIL")
    assert res.ok, f"LVS {name}: {res.message} (run dir {res.run_dir})"


@pytest.fixture(scope="module")
def extracted(gds):
    return {n: extract(n, gds[n], BUILD / "ext" / n) for n in NAMES}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", NAMES)
def test_extracted_matches_verilog(name, corner, extracted):
    spec = CELLS[name]
    record(name, "ext", "magic-C")
    vectors, warmup = spec.sim_vectors()
    res = functional_check(cell=name, spice_path=extracted[name], verilog_path=spec.verilog,
                           inputs=list(spec.inputs), outputs=list(spec.outputs), corner=corner,
                           workdir=BUILD / "sim" / name / corner, vectors=vectors, warmup=warmup)
    record(name, f"sim-{corner}", "match" if res.ok else "FAIL")
    assert res.ok, f"{name} @ {corner}:\n{res.table()}"
