"""Issue 16: the current-starved tunable delay against its control, through its bias cell,
on the Magic-extracted netlists, at typ, slow and fast.

* a fresh delay curve equals the datasheet's figures (cells/<name>/figures.toml, which the
  datasheet quotes) within biasdc.TOL_REL;
* the delay falls monotonically with the control at every corner;
* the tuning range (delay at the 'min' point over the 'max' point) covers the fixed
  chains' slow/fast spread (reports/delay_vs_kit.md) at every corner, and each fixed
  chain the demonstrator can match (flintmux_dly4_1, dly8_1) lies inside the range at every
  corner;
* the bias cell's VBN rises and VBP falls with the control, and its mirrored stage
  currents rise, at every corner (its DC figures against the datasheet: tests/test_cells.py).
Each check is shown to fail on a damaged copy of its input; the datasheet comparisons (TOL_MV,
TOL_REL) one printed step past their limits, above and below, and not one step inside.
"""
from __future__ import annotations

import re

import pytest

from conftest import record
from flintmux.layout.build import BUILD
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.verify import biasdc

from edges import edge_values, sig_step

TUNABLE = sorted(n for n, s in CELLS.items() if s.bias and s.bias.cell != n)
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
MATCHED = ("flintmux_dly4_1", "flintmux_dly8_1")     # chains the tunable cell can stand in for
WORK = BUILD / "tunable"


def chain_delays(path=ROOT / "reports" / "delay_vs_kit.md") -> dict[str, dict[str, float]]:
    """{corner: {chain: extracted delay ps}} from the fixed chains' kit report."""
    text = path.read_text()
    out = {}
    for head, corner in (("## Typical", CORNERS[0]), ("## Slow", CORNERS[1]), ("## Fast", CORNERS[2])):
        block = text.split(head, 1)[1].split("\n## ", 1)[0]
        out[corner] = {m.group(1): float(m.group(2)) for m in
                       re.finditer(r"^\|\s*(flintmux_dly\d_1)\s*\|\s*[\d.]+\s*\|\s*([\d.]+)", block, re.M)}
    return out


def spread() -> float:
    d = chain_delays()
    return max(d[CORNERS[1]][c] / d[CORNERS[2]][c] for c in d[CORNERS[1]])


def curve_problems(name: str, curves: dict[str, list[float]]) -> list[str]:
    """Monotonic fall, tuning ratio >= the chains' spread, matched chains inside the range."""
    spec = CELLS[name]
    levels = list(biasdc.CURVE)
    b = spec.bias
    lo, hi = levels.index(b.level("min")), levels.index(b.level("max"))
    need, chains, bad = spread(), chain_delays(), []
    for corner, d in curves.items():
        if not all(y < x for x, y in zip(d[lo:hi + 1], d[lo + 1:hi + 1])):
            bad.append(f"{corner}: delay not falling monotonically with the control: {[round(x) for x in d]}")
        ratio = d[lo] / d[hi]
        if not ratio >= need:
            bad.append(f"{corner}: tuning ratio {ratio:.2f} below the fixed chains' slow/fast spread {need:.2f}")
        for c in MATCHED:
            t = chains[corner][c]
            if not d[hi] <= t <= d[lo]:
                bad.append(f"{corner}: {c} ({t:.0f} ps) outside the range {d[hi]:.0f} .. {d[lo]:.0f} ps")
    return bad


@pytest.fixture(scope="module")
def fresh():
    return {n: {c: biasdc.delay_curve(CELLS[n], c, workdir=WORK) for c in CORNERS} for n in TUNABLE}


def test_there_is_a_tunable_cell():
    assert TUNABLE, "library.CELLS has no cell with bias inputs (issue 16)"


@pytest.mark.parametrize("name", TUNABLE)
def test_delay_curve_equals_datasheet(name, fresh):
    sheet = biasdc.load()[name]
    bad = [f"{c}: {b}" for c in CORNERS for b in biasdc.compare_curve(fresh[name][c], sheet[c]["delay_ps"])]
    record(name, "curve", "match" if not bad else "FAIL")
    assert not bad, f"{name}: " + "; ".join(bad) + f" (re-run {biasdc.COMMAND} if intended)"


@pytest.mark.parametrize("name", TUNABLE)
def test_delay_falls_with_control_and_covers_the_spread(name, fresh):
    bad = curve_problems(name, fresh[name])
    assert not bad, f"{name}: " + "; ".join(bad)


def test_curve_check_can_fail():
    """Damage: one point of the committed curve raised (not monotonic), the range narrowed
    (ratio below the spread, a chain outside): each is named."""
    name = TUNABLE[0]
    data = biasdc.load()[name]
    levels = list(biasdc.CURVE)
    b = CELLS[name].bias
    lo, hi = levels.index(b.level("min")), levels.index(b.level("max"))
    good = {c: list(data[c]["delay_ps"]) for c in CORNERS}
    assert curve_problems(name, good) == []
    bump = {c: list(v) for c, v in good.items()}
    bump[CORNERS[0]][hi] = bump[CORNERS[0]][hi - 1] * 1.01
    assert any("not falling" in p for p in curve_problems(name, bump))
    narrow = {c: list(v) for c, v in good.items()}
    narrow[CORNERS[2]][lo] = narrow[CORNERS[2]][hi] * 1.5
    probs = curve_problems(name, narrow)
    assert any("tuning ratio" in p for p in probs) and any("outside the range" in p for p in probs), probs


@pytest.mark.parametrize("name", sorted({CELLS[n].bias.cell for n in TUNABLE}))
def test_bias_moves_the_right_way(name):
    data = biasdc.load()[name]
    bad = []
    for c in CORNERS:
        r = data[c]
        for key, sign in (("vbn", 1), ("vbp", -1), ("in_uA", 1), ("ip_uA", 1), ("idd_uA", 1)):
            v = r[key]
            if not all(sign * (y - x) > 0 for x, y in zip(v, v[1:])):
                bad.append(f"{c}: {key} not {'rising' if sign > 0 else 'falling'} with the control")
    assert not bad, f"{name}: " + "; ".join(bad)


# ----------------------------------------------------------------- the tolerances at their limits (issue 32)
SIDES = {"above": 1, "below": -1}
FIG_SIG = 6            # figures.toml prints 6 significant digits (biasdc.toml_text)
BIAS = sorted({CELLS[n].bias.cell for n in TUNABLE})


def _edge(a: float, volts: bool, sign: int) -> float:
    """The limit of value a on one side: TOL_MV for a voltage, TOL_REL of the larger value else."""
    if volts:
        return a + sign * biasdc.TOL_MV * 1e-3
    assert a > 0, a
    return a / (1 - biasdc.TOL_REL) if sign > 0 else a * (1 - biasdc.TOL_REL)


def _edge_problems(values: list[float], label: str, volts: bool, sign: int, judge) -> list[str]:
    """Each value of `values` (a committed figure at each control level) set, as figures.toml
    prints it, one printed step past its limit (must be named, alone) and one step inside (must
    pass), the others as committed: judge(sheet values) -> problems. What went otherwise."""
    wrong = []
    for j, a in enumerate(values):
        edge = _edge(a, volts, sign)
        allowed = abs(edge - a)
        for value, must_fail in zip(edge_values(a, edge, sig_step(edge, FIG_SIG)), (True, False)):
            sheet = list(values)
            sheet[j] = float(f"{value:.{FIG_SIG}g}")
            dev = abs(sheet[j] - a) / (allowed if volts else max(a, sheet[j]) * biasdc.TOL_REL)
            bad = judge(sheet)
            want = [f"{label} at VCTRL = {biasdc.CURVE[j]:g} VDD"] if must_fail else []
            if [b.split(":")[0] for b in bad] != want or not (1 < dev <= 1.2 if must_fail else 0.8 <= dev < 1):
                wrong.append(f"{label} at {biasdc.CURVE[j]:g} VDD {a:.6g} -> {sheet[j]} ({dev:.3f} x the tolerance): "
                             f"{bad or 'passed'}; must {'be named alone' if must_fail else 'pass'}")
    return wrong


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", ["vbn", "vbp", "idd_uA", "in_uA", "ip_uA"])
@pytest.mark.parametrize("name", BIAS)
def test_bias_dc_check_bites_just_past_its_tolerance(name, key, side):
    """biasdc.compare_dc on the committed figures: every level of `key` at every corner set one
    printed step past TOL_MV (voltages) or TOL_REL (currents) of the committed value, above or
    below: that level of that key is named alone; one step inside: passes."""
    data = biasdc.load()[name]
    wrong = []
    for c in CORNERS:
        r = data[c]
        assert not biasdc.compare_dc(r, r)
        wrong += [f"{c}: {w}" for w in _edge_problems(
            r[key], key, key in ("vbn", "vbp"), SIDES[side],
            lambda sheet, r=r: biasdc.compare_dc(r, {**r, key: sheet}))]
    assert not wrong, "\n".join(wrong[:20])


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", TUNABLE)
def test_curve_check_bites_just_past_its_tolerance(name, side):
    """biasdc.compare_curve on the committed curve: every level at every corner set one printed
    step past TOL_REL of the committed delay, above or below: that level is named alone; one
    step inside: passes."""
    data = biasdc.load()[name]
    wrong = []
    for c in CORNERS:
        d = data[c]["delay_ps"]
        wrong += [f"{c}: {w}" for w in _edge_problems(
            d, "delay", False, SIDES[side], lambda sheet, d=d: biasdc.compare_curve(d, sheet))]
    assert not wrong, "\n".join(wrong[:20])


@pytest.mark.parametrize("name", TUNABLE + BIAS)
def test_figures_state_the_tolerances(name):
    """Each committed figures.toml (which the datasheets quote) states the tolerances the check
    applies: moving TOL_MV or TOL_REL alone fails here."""
    import tomllib
    d = tomllib.loads((CELLS[name].folder / biasdc.FIGURES).read_text())
    assert (d["tol_mv"], d["tol_rel"]) == (biasdc.TOL_MV, biasdc.TOL_REL), \
        f"{name}: {biasdc.FIGURES} states {d['tol_mv']} mV / {d['tol_rel']}, the check applies " \
        f"{biasdc.TOL_MV} mV / {biasdc.TOL_REL}"


def test_block_drives_every_bias_input_from_its_bias_cell(monkeypatch):
    """In the tx4 netlist (generated from the cell list) each bias input of a chain cell is
    the matching output net of one instance of its bias cell, whose control is a block
    port; a cell naming a bias cell that is not in the list is refused with one line."""
    import dataclasses
    from flintmux.block import flow
    from flintmux.errors import FlowError
    d = flow.design()
    masters = d.instances
    for st in d.chain:
        s = st.spec
        if not (s.bias and s.bias.cell != s.name):
            continue
        drivers = [i for i, m in masters.items() if m == s.bias.cell]
        assert len(drivers) == 1, f"{s.name}: {len(drivers)} instances of {s.bias.cell}"
        for p in s.analog:
            net = st.conns[p]
            assert re.search(rf"\b{drivers[0]} \(.*\.{p}\({re.escape(net)}\)", d.verilog), \
                f"{st.inst}.{p} on {net}, not an output of {drivers[0]}"
        assert re.search(rf"\b{drivers[0]} \(\.{s.bias.control}\(vctrl\)", d.verilog)
        assert "input vctrl;" in d.verilog and d.ctrl_ports == ["vctrl"]
    bad = {**CELLS, TUNABLE[0]: dataclasses.replace(
        CELLS[TUNABLE[0]], bias=dataclasses.replace(CELLS[TUNABLE[0]].bias, cell="flintmux_nobias_1"))}
    monkeypatch.setattr(flow, "CELLS", bad)
    with pytest.raises(FlowError, match="bias cell flintmux_nobias_1 is not a row cell"):
        flow.design()


def test_verilog_delay_parameter(tmp_path):
    """The tunable model's documented DELAY parameter (ns) delays X behind A in a simulation
    without SDF; left at 0 (as every model) X follows A at once. A model that ignored the
    parameter would fail the first half."""
    from flintmux.tools import run
    for name in TUNABLE:
        tb = tmp_path / f"tb_{name}.v"
        tb.write_text("`timescale 1ns/10ps\n"
                      "module tb; reg a = 0; wire x0, x1;\n"
                      f"  {name} #(.DELAY(0.75)) u1 (.X(x1), .A(a), .VBN(1'b1), .VBP(1'b0));\n"
                      f"  {name} u0 (.X(x0), .A(a), .VBN(1'b1), .VBP(1'b0));\n"
                      "  initial begin #1 a = 1; #0.5 $display(\"T1 %b %b\", x0, x1); "
                      "#0.5 $display(\"T2 %b %b\", x0, x1); $finish; end\nendmodule\n")
        exe = tmp_path / f"{name}.vvp"
        r = run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(CELLS[name].verilog)], cell=name,
                step="iverilog", log=tmp_path / "iverilog.log", cwd=tmp_path)
        assert r.returncode == 0, r.stdout + r.stderr
        out = run(["vvp", "-n", str(exe)], cell=name, step="vvp", log=tmp_path / "vvp.log", cwd=tmp_path).stdout
        assert "T1 1 0" in out and "T2 1 1" in out, f"{name}: DELAY 0.75 ns not applied:\n{out}"
