"""Issue 7: the tx4 block (4:1 serialiser + every row cell) through OpenROAD-flow-scripts,
checked by the kit's DRC and LVS, OpenSTA at typ and slow, and a gate-level simulation
of the routed netlist. The flow runs once per session (fixture `tx4`); each check is
its own test. Nothing is left out: missing LEF/Liberty is a failure that names the files.
"""
from __future__ import annotations

import dataclasses
import re
import time

import pytest

from flintmux.block import flow as block
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS

# The flow runs once per session: the fixture `tx4` (and Tx4, TIMES) live in tests/conftest.py,
# so that tests/test_transmitter.py reuses this run instead of routing the block twice.
from conftest import Tx4  # noqa: E402


def _need(r: Tx4, what):
    if what is None:
        pytest.fail(f"block tx4 did not get this far: {r.error}")
    return what


# ------------------------------------------------------- no flow needed ----
def test_every_row_cell_has_block_views():
    miss = block.missing_views()
    assert not miss, ("the block needs LEF, CDL, Verilog and typ+slow Liberty for every row cell; missing:\n  "
                      + "\n  ".join(miss) + "\n(python -m flintmux.views.lef / python -m flintmux.char)")


def test_netlist_is_generated_from_the_library(monkeypatch):
    """A new row cell joins the block without editing the design: add a fake cell
    (a copy of an existing one under a new name) and it appears in the netlist."""
    src = next(s for s in CELLS.values() if s.kind == "row" and not s.sequential)
    fake = dataclasses.replace(src, name=src.name + "_newcell")
    monkeypatch.setitem(CELLS, fake.name, fake)
    d = block.design()
    assert fake.name in d.instances.values()
    for name, spec in CELLS.items():
        if spec.kind == "row":
            assert name in d.instances.values(), f"{name} missing from the generated netlist"


def test_function_evaluator():
    ev = block.evaluate
    assert ev("(!S&A0) | (S&A1)", dict(S=1, A0=0, A1=1)) == 1
    assert ev("(!S&A0) | (S&A1)", dict(S=0, A0=0, A1=1)) == 0
    assert ev("!A", dict(A=1)) == 0
    assert ev("A B + !A", dict(A=1, B=0)) == 0
    assert ev("A ^ B'", dict(A=1, B=1)) == 1
    with pytest.raises(FlowError):
        ev("A &", dict(A=1))


# --------------------------------------------------------------- flow -------
def test_flow_routes(tx4):
    _need(tx4, tx4.drc)
    assert (block.RESULTS / "6_final.gds").is_file()
    route_log = (block.LOGS / "5_2_route.log").read_text(errors="replace")
    last = re.findall(r"Number of violations = (\d+)", route_log)
    assert last and int(last[-1]) == 0, f"detailed router left {last[-1] if last else '?'} violations"


def test_every_row_cell_is_placed(tx4):
    _need(tx4, tx4.drc)
    final = (block.RESULTS / "6_final.v").read_text()
    placed = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", final, re.M))
    missing = [n for n, s in CELLS.items() if s.kind == "row" and n not in placed]
    assert not missing, f"row cells not in the routed netlist: {missing}"


def test_drc_zero(tx4):
    r = _need(tx4, tx4.drc)
    assert r.total == 0, (f"kit DRC (--no_density) on 6_final.gds: {r.total} violations {r.by_rule}:\n  "
                          + "\n  ".join(block.drc_lines(r)[:40]) + f"\n(reports: {r.run_dir})")


def test_lvs_match(tx4):
    r = _need(tx4, tx4.lvs)
    assert r.ok, f"kit LVS (deep) on 6_final.gds: {r.message} ({r.run_dir})"


def test_lvs_can_fail(tx4):
    """The block LVS sees a wrong netlist: swap the final serialiser's data inputs."""
    _need(tx4, tx4.lvs)
    cdl = block.OUT / f"{block.TOP}_lvs.cdl"
    bad = block.OUT / "damage" / f"{block.TOP}_swapped.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    text = cdl.read_text()
    # the nets ya and yb trade places on the instance line (write_cdl orders its nets by the
    # master's .SUBCKT line; the swap does not depend on that order)
    swapped = re.sub(r"^Xu_ser_f .*$", lambda m: " ".join({"ya": "yb", "yb": "ya"}.get(t, t)
                                                          for t in m.group(0).split()),
                     text, count=1, flags=re.M)
    assert swapped != text, "could not find Xu_ser_f ... ya ... yb in the block CDL"
    bad.write_text(swapped)
    r = block.run_lvs(cdl=bad, run_dir=block.OUT / "damage" / "lvs")
    assert not r.ok and "don't match" in r.message, r.message


def test_lvs_sees_a_misordered_master(tx4):
    """Issue 30: one of our masters with two ports swapped on its .SUBCKT line, in a copy of the
    block's LVS CDL. Had the hand CDL been so, write_cdl would have wired the instances by that
    same line and the deck would match; the block's LVS refuses the line by its order."""
    _need(tx4, tx4.lvs)
    text = (block.OUT / f"{block.TOP}_lvs.cdl").read_text()
    m = re.search(rf"^(\.SUBCKT\s+({'|'.join(CELLS)})\s+)(\S+)\s+(\S+)", text, re.M | re.I)
    assert m, "no flintmux master in the block's LVS CDL"
    bad = block.OUT / "damage" / f"{block.TOP}_master_ports.cdl"
    bad.write_text(text[:m.start()] + f"{m.group(1)}{m.group(4)} {m.group(3)}" + text[m.end():])
    r = block.run_lvs(cdl=bad, run_dir=block.OUT / "damage" / "lvs_ports")
    assert not r.ok and r.message.startswith(f"{m.group(2)}: .SUBCKT port order '{m.group(4)} {m.group(3)} "), \
        r.message


@pytest.mark.parametrize("corner", [block.CORNER_TYP, block.CORNER_SLOW])
def test_sta(tx4, corner):
    s = _need(tx4, tx4.sta.get(corner))
    bad = [w for w in s.warnings if "flintmux" in w or w.startswith("Error")]
    assert not bad, f"OpenSTA at {corner} complains about our Liberty/netlist:\n  " + "\n  ".join(bad[:20])
    print(f"\n[block tx4] STA {corner}: setup WNS {s.setup_wns:.3f} ns, hold WNS {s.hold_wns:.3f} ns "
          f"at clk {s.period} ns; min clk period {s.min_period:.3f} ns -> max {s.max_bit_rate_gbps:.2f} Gb/s")
    assert s.min_period == s.min_period and s.min_period < 50, f"no clock period meets timing at {corner}"
    if corner == block.CORNER_SLOW:
        assert s.setup_wns >= 0 and s.hold_wns >= 0, (
            f"the flow's clk period {s.period} ns does not meet timing at {corner} "
            f"(setup {s.setup_wns}, hold {s.hold_wns}); see {s.report}")


@pytest.mark.parametrize("label", ["flow", "typ_limit"])
def test_gate_level_sim(tx4, label):
    """Routed netlist + typ SDF: the word stream comes out 4:1 serialised (d[0] first) and
    the exercise chain follows every cell's library function; at the flow's clock and
    5 % above the typ STA limit."""
    per, want, r = _need(tx4, tx4.sim.get(label))
    assert want
    print(f"\n[block tx4] sim {label}: clk {per:.3f} ns ({2 / per:.2f} Gb/s), {r.words} words, "
          f"{r.bit_errors} bit errors, latency {r.latency_bits} bits")
    assert r.ok, (f"gate-level sim at clk {per} ns ({r.log}): {r.bit_errors} bit errors over {r.words} words; "
                  f"chain: {r.chain_errors[:10]}; SDF: {r.sdf_problems[:10]}")


def test_gate_level_sim_sees_timing(tx4):
    """30 % faster than the typ STA limit the annotated netlist must drop bits: the SDF
    delays are really in the simulation (a zero-delay model would still pass)."""
    per, want, r = _need(tx4, tx4.sim.get("too_fast"))
    assert not want
    assert r.bit_errors > 0, f"the stream survived clk {per} ns, 30 % under the STA limit: SDF not applied?"


def test_gate_level_sim_can_fail(tx4):
    """The same bench on a netlist with the final serialiser's inputs swapped must fail."""
    _need(tx4, tx4.sim.get("flow"))
    final = (block.RESULTS / "6_final.v").read_text()
    bad = re.sub(r"(u_ser_f\s*\([^;]*?)\.D0\(ya\)([^;]*?)\.D1\(yb\)", r"\1.D0(yb)\2.D1(ya)", final, flags=re.S)
    assert bad != final, "could not find u_ser_f's D0(ya)/D1(yb) in 6_final.v"
    path = block.OUT / "damage" / "6_final_swapped.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bad)
    r = block.run_sim(tx4.design, None, block.SIM_PERIOD, netlist=path, simdir=block.OUT / "damage" / "sim")
    assert not r.ok and r.bit_errors > 0


def test_sim_plan_refuses_no_period():
    """An STA that found no period (min_period inf) is one clear error, never a bench
    with `localparam real P = inf` (Icarus: "Unable to bind parameter `inf'")."""
    s = block.StaCorner(block.CORNER_TYP, block.FLOW_PERIOD, 0.3, -0.06, float("inf"), [], block.OUT / "x.log")
    with pytest.raises(FlowError, match="no clock period"):
        block.sim_plan(s)
    with pytest.raises(ValueError):
        block.run_sim(None, None, float("inf"))


def test_sim_samples_the_window_ends():
    """The SDF handed to Icarus moves each checked data pin to one end of its setup/hold
    window (Icarus ignores TIMINGCHECK): +setup on the setup run, -hold on the hold run."""
    sdf = ('(CELL (CELLTYPE "c") (INSTANCE u)\n (DELAY (ABSOLUTE (IOPATH CK Y (0.2::0.2) (0.2::0.2))))\n'
           ' (TIMINGCHECK (SETUP (posedge D) (posedge CK) (0.2:0.2:0.2))'
           ' (HOLD (negedge D) (posedge CK) (-0.1:-0.1:-0.1))))\n'
           '(INTERCONNECT v.Y u.D (0.001:0.001:0.001) (0.002:0.002:0.002))\n')
    su, miss = block.apply_window_skew(sdf, "setup")
    assert not miss and "(0.2010:0.2010:0.2010) (0.0020:0.0020:0.0020)" in su
    ho, miss = block.apply_window_skew(sdf, "hold")
    assert not miss and "(0.0010:0.0010:0.0010) (0.1020:0.1020:0.1020)" in ho
    _, miss = block.apply_window_skew(sdf.replace("u.D", "w.D"), "hold")
    assert miss == ["u.D"]
