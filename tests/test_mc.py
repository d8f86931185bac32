"""The Monte Carlo machinery (flintmux.char.mc, issue 16 phase 2) on one small cell: the kit's
statistical sections vary the delay, the spread is stable between two seeds, agrees with the
committed full run (reports/mc.toml, what the datasheets show), a seed reproduces its draws,
and the same run on the nominal section fails the check (sigma 0). Every committed run is of
the cell as drawn now (netlist digest), and a changed layout is caught."""
from __future__ import annotations

import math
from decimal import Decimal

import pytest

from flintmux.char import mc
from flintmux.char.core import prepare
from flintmux.layout.build import BUILD
from flintmux.layout.library import get
from flintmux.layout.template import ROOT

from edges import edge_values

CELL = "flintmux_dly2_1"
TYP = "typ_1p20V_25C"
N = 20
ROOT_MC = BUILD / "mc_check"     # own folder: never races `make mc` or the characterization


@pytest.fixture(scope="module")
def netlist():
    return prepare(get(CELL), ROOT_MC)


def _run(netlist, mode, seed, n=N):
    r = mc.run_cell(get(CELL), TYP, mode, n, seed, root=ROOT_MC / f"{mode}-{seed}".replace("+", "_"),
                    netlist=netlist)
    return {(a["arc"], a["edge"]): a for a in r["arcs"]}


@pytest.fixture(scope="module")
def two_seeds(netlist):
    return _run(netlist, mc.CORNER_MODE["typ"], 1), _run(netlist, mc.CORNER_MODE["typ"], 2)


def test_sigma_nonzero_and_stable_between_seeds(two_seeds):
    a, b = two_seeds
    assert set(a) == {("A -> X", "rise"), ("A -> X", "fall")}, sorted(a)
    for k in a:
        why = mc.stable(a[k]["sigma"], b[k]["sigma"])
        assert why is None, f"{CELL} {k}: {why}"


def test_small_run_agrees_with_the_committed_full_run(two_seeds):
    """The 20-draw sigma within STABLE_FACTOR of the committed one (the datasheet's), and
    the mean within 4 standard errors of a 20-draw mean."""
    rows, _ = mc.read_toml(ROOT / mc.REPORT_TOML)
    full = {(r["arc"], r["edge"]): r for r in rows if r["cell"] == CELL and r["corner"] == TYP}
    assert full, f"{mc.REPORT_TOML} has no {CELL} typ rows; run `make mc`"
    for k, r in two_seeds[0].items():
        f = full[k]
        assert f["mode"] == mc.CORNER_MODE["typ"] and f["samples"] > N
        why = mc.stable(r["sigma"], f["sigma_ps"] * 1e-12)
        assert why is None, f"{CELL} {k} against {mc.REPORT_TOML}: {why}"
        se = 4 * f["sigma_ps"] * 1e-12 / math.sqrt(N)
        assert abs(r["mean"] - f["mean_ps"] * 1e-12) <= se, \
            f"{CELL} {k}: mean {r['mean'] * 1e12:.1f} ps vs {f['mean_ps']:.1f} ps committed (> {se * 1e12:.1f} ps)"


def test_a_seed_reproduces_its_draws(netlist, two_seeds):
    again = _run(netlist, mc.CORNER_MODE["typ"], 1, n=5)
    first5 = _run(netlist, mc.CORNER_MODE["typ"], 1, n=5)
    assert again == first5
    assert again != _run(netlist, mc.CORNER_MODE["typ"], 2, n=5)


def test_nominal_section_fails_the_check(netlist, two_seeds):
    """The check can fail: the same run with the statistical section replaced by the nominal
    one draws nothing, sigma is 0, and stable() says so."""
    nom = _run(netlist, "nominal", 1)
    for k, r in nom.items():
        assert r["sigma"] == 0.0, f"{k}: the nominal section varied ({r['sigma']:.3g} s)"
        assert r["nominal"] == pytest.approx(r["mean"], rel=1e-9)
        why = mc.stable(r["sigma"], two_seeds[0][k]["sigma"])
        assert why is not None and "zero" in why, why


def test_combined_section_is_built_from_the_kit():
    lines = mc.model_lines("process+mismatch", TYP)
    inc = [ln for ln in lines if ln.startswith(".include")]
    assert [i.rsplit("/", 1)[1].rstrip("'") for i in inc] == \
        ["sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"], inc
    assert any(ln.startswith(".param sg13g2_lv_pmos_ctl_norm") for ln in lines)
    with pytest.raises(Exception, match="only around"):
        mc.model_lines("process+mismatch", "slow_1p08V_125C")


@pytest.fixture(scope="module")
def digests():
    from flintmux.layout.library import CELLS
    _, runs = mc.read_toml(ROOT / mc.REPORT_TOML)
    return {n: mc.current_digest(CELLS[n], ROOT_MC / "digest") for n in sorted({r["cell"] for r in runs})}


def test_committed_runs_are_of_todays_layouts(digests):
    """reports/mc.toml (and the datasheets' sigma) describe the cells as drawn now."""
    _, runs = mc.read_toml(ROOT / mc.REPORT_TOML)
    assert runs
    bad = mc.stale_runs(runs, digests.__getitem__)
    assert not bad, "\n".join(bad)


def test_changed_layout_makes_its_runs_stale(digests):
    """The check can fail: flintmux_dly2_1 drawn with a wider first-stage NMOS extracts to
    another netlist, and its committed runs are reported stale (the others are not)."""
    import dataclasses
    spec = get(CELL)
    st = [tuple(s) for s in spec.params["stages"]]
    wider = dataclasses.replace(spec, params={**spec.params, "stages": [(st[0][0] + 0.1,) + st[0][1:]] + st[1:]})
    changed = mc.current_digest(wider, ROOT_MC / "digest_changed")
    _, runs = mc.read_toml(ROOT / mc.REPORT_TOML)
    bad = mc.stale_runs(runs, lambda n: changed if n == CELL else digests[n])
    assert len(bad) == 2 and all(b.startswith(CELL) for b in bad), bad


# ------------------------------------------------------------ STABLE_FACTOR at its limit (issue 32)
def test_stable_factor_bites_just_past_and_not_just_inside():
    """mc.stable on the committed sigmas of CELL at typ: one sigma STABLE_FACTOR times the other
    plus one step (0.01 in the ratio, as stable() prints it) is refused, naming the ratio; minus
    one step passes; either of the two the larger."""
    rows, _ = mc.read_toml(ROOT / mc.REPORT_TOML)
    sigmas = [r["sigma_ps"] * 1e-12 for r in rows if r["cell"] == CELL and r["corner"] == TYP]
    assert sigmas, f"{mc.REPORT_TOML} has no {CELL} typ rows"
    past, inside = edge_values(1.0, mc.STABLE_FACTOR, Decimal("0.01"))
    wrong = []
    for sig in sigmas:
        for ratio, must_fail in ((past, True), (inside, False)):
            for a, b in ((sig, sig * float(ratio)), (sig * float(ratio), sig)):
                why = mc.stable(a, b)
                if (why is not None) != must_fail or (must_fail and f"x{float(ratio):.2f}" not in why):
                    wrong.append(f"sigmas {a:.4g} s, {b:.4g} s (x{ratio}): {why or 'passed'}; "
                                 f"must {'be refused' if must_fail else 'pass'}")
    assert not wrong, "\n".join(wrong)


def test_readme_states_the_stable_factor():
    """The README states the factor the check applies (moving STABLE_FACTOR alone fails here)."""
    text = " ".join((ROOT / "README.md").read_text().split())
    want = f"sigmas within x{mc.STABLE_FACTOR:g} of each other"
    assert want in text, f"README does not say {want!r}"
