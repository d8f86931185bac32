"""Functional checks of flintmux.verify.funcsim against IHP SG13G2 kit cells.

Kit netlists/models are extracted into tmp_path at test time (never committed).
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from flintmux.verify import funcsim
from flintmux.verify.funcsim import FlowError, functional_check
from flintmux.tools import run

from edges import edge_values

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_VERILOG = STDCELL / "verilog" / "sg13g2_stdcell.v"



@pytest.fixture(autouse=True)
def kit_and_tools():
    """A missing kit or tool is a failure that names it."""
    for f in (KIT_SPICE, KIT_VERILOG):
        assert f.is_file(), f"kit file {f} missing; set PDK_ROOT"
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"'{tool}' not on PATH; install it (see README, make setup)"


def _extract_subckt(cell: str) -> str:
    lines, on = [], False
    for line in KIT_SPICE.read_text().splitlines():
        toks = line.split()
        if toks[:2] and toks[0].lower() == ".subckt" and len(toks) > 1 and toks[1] == cell:
            on = True
        if on:
            lines.append(line)
            if toks and toks[0].lower() == ".ends":
                break
    assert lines, f"{cell} not in kit spice"
    return "\n".join(lines) + "\n"


def _extract_module(cell: str) -> str:
    text = KIT_VERILOG.read_text()
    m = re.search(rf"^module {cell}\b.*?^endmodule", text, re.S | re.M)
    assert m, f"{cell} not in kit verilog"
    return "`timescale 1ns/10ps\n" + m.group(0) + "\n"


def _cell_files(tmp_path: Path, cell: str, spice_text: str | None = None):
    sp = tmp_path / f"{cell}.spice"
    vp = tmp_path / f"{cell}.v"
    sp.write_text(spice_text if spice_text is not None else _extract_subckt(cell))
    vp.write_text(_extract_module(cell))
    return sp, vp


EINV = dict(cell="sg13g2_einvn_2", inputs=["A", "TE_B"], outputs=["Z"])


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_einvn_2_passes(tmp_path, corner):
    sp, vp = _cell_files(tmp_path, EINV["cell"])
    res = functional_check(**EINV, spice_path=sp, verilog_path=vp, corner=corner,
                           workdir=tmp_path / "work")
    assert res.ok, res.table()
    assert len(res.rows) == 4
    # tri-state really exercised: Z when TE_B=1, A inverted when TE_B=0
    for vec, vo, so in res.rows:
        assert so["Z"] == ("z" if vec["TE_B"] else str(1 - vec["A"]))


def _swap_a_te_b(text: str) -> str:
    """Damage: the port labelled A is wired to what the devices use as TE_B and vice versa.

    Only renaming the two names on the .subckt line would be a no-op for a
    name-connected check (the body follows the names), so the labels are swapped
    relative to the device connections: same as a port line that lists the pins
    under each other's names while the internal nets keep their positions."""
    head, *body = text.splitlines()
    swap = {"A": "TE_B", "TE_B": "A"}
    body = [" ".join(swap.get(t, t) for t in line.split()) for line in body]
    return "\n".join([head] + body) + "\n"


def test_einvn_2_swapped_ports_fails(tmp_path):
    good = _extract_subckt(EINV["cell"])
    bad = _swap_a_te_b(good)
    assert bad != good
    sp, vp = _cell_files(tmp_path, EINV["cell"], bad)
    res = functional_check(**EINV, spice_path=sp, verilog_path=vp, corner="typ",
                           workdir=tmp_path / "work")
    assert not res.ok
    assert "mismatch" in res.message


def test_mux2_1_passes(tmp_path):
    sp, vp = _cell_files(tmp_path, "sg13g2_mux2_1")
    res = functional_check(cell="sg13g2_mux2_1", inputs=["A0", "A1", "S"], outputs=["X"],
                           spice_path=sp, verilog_path=vp, corner="typ",
                           workdir=tmp_path / "work")
    assert res.ok, res.table()
    assert len(res.rows) == 8


def test_m_lines_and_continuation_accepted(tmp_path):
    """Magic-style netlist: 'M' devices, '+' continuation on the .subckt line."""
    text = _extract_subckt(EINV["cell"])
    text = re.sub(r"^X([NP]\d)", r"M\1", text, flags=re.M)
    text = text.replace("Z A TE_B VDD VSS", "Z A\n+ TE_B VDD VSS")
    sp, vp = _cell_files(tmp_path, EINV["cell"], text)
    res = functional_check(**EINV, spice_path=sp, verilog_path=vp, corner="typ",
                           workdir=tmp_path / "work")
    assert res.ok, res.table()
    dut = (tmp_path / "work" / "sg13g2_einvn_2_dut.spice").read_text()
    assert "XMN0 " in dut and "XMP2 " in dut


def test_unknown_input_is_value_error(tmp_path):
    sp, vp = _cell_files(tmp_path, EINV["cell"])
    with pytest.raises(ValueError, match="EN"):
        functional_check(cell=EINV["cell"], inputs=["A", "EN"], outputs=["Z"],
                         spice_path=sp, verilog_path=vp, corner="typ", workdir=tmp_path / "w")


def test_missing_ngspice_is_flow_error(tmp_path, monkeypatch):
    sp, vp = _cell_files(tmp_path, EINV["cell"])
    real_which = shutil.which
    monkeypatch.setattr(funcsim.shutil, "which",
                        lambda name, *a, **k: None if name == "ngspice" else real_which(name, *a, **k))
    with pytest.raises(FlowError, match="ngspice"):
        functional_check(**EINV, spice_path=sp, verilog_path=vp, corner="typ",
                         workdir=tmp_path / "w")


def test_cli_exit_codes(tmp_path):
    root = Path(__file__).resolve().parents[1]
    sp, vp = _cell_files(tmp_path, EINV["cell"])
    args = [sys.executable, "-m", "flintmux.verify.funcsim", "--cell", EINV["cell"], "--spice", str(sp),
            "--verilog", str(vp), "--inputs", "A,TE_B", "--outputs", "Z", "--corner", "typ",
            "--workdir", str(tmp_path / "w")]
    r = run(args, cell=EINV["cell"], step="funcsim-cli", log=tmp_path / "cli.log", cwd=root)
    assert r.returncode == 0, r.stdout
    assert "all match" in r.stdout
    sp.write_text(_swap_a_te_b(sp.read_text()))
    r = run(args, cell=EINV["cell"], step="funcsim-cli", log=tmp_path / "cli2.log", cwd=root)
    assert r.returncode == 1, r.stdout
    assert "MISMATCH" in r.stdout


# ------------------------------------------------------------ the levels at their limits (issue 32)
STEP = Decimal("0.001")        # V: one step of a sampled output (ngspice prints it to more digits)
# the model's value of each row, and where both copies sit when the cell drives it cleanly
RAILS = {"1": lambda vdd: (vdd, vdd), "0": lambda vdd: (0.0, 0.0), "z": lambda vdd: (vdd, 0.0)}
# (model value, copy moved: 0 pull-up copy / 1 pull-down copy, level it is judged against)
LEVELS = [("1", (0,), "hi"), ("1", (1,), "hi"), ("1", (0, 1), "hi"),
          ("0", (0,), "lo"), ("0", (1,), "lo"), ("0", (0, 1), "lo"),
          ("z", (0,), "hi"), ("z", (1,), "lo")]


@pytest.mark.parametrize("corner", funcsim.CORNERS)
@pytest.mark.parametrize("value,copies,level", LEVELS,
                         ids=[f"{v}-{'+'.join('ud'[c] for c in cs)}" for v, cs, _ in LEVELS])
def test_levels_bite_just_past_and_not_just_inside(value, copies, level, corner):
    """judge() (the functional check's verdict on the sampled voltages) on three rows, a 1, a 0
    and a Z, all driven to the rails but one copy (or both) of one row set one STEP past the
    level it is judged against (HI_FRAC or LO_FRAC of the corner's VDD): that row, and only it,
    mismatches; one STEP inside: every row matches."""
    vdd = float(funcsim.CORNERS[corner]["vdd"])
    frac = funcsim.HI_FRAC if level == "hi" else funcsim.LO_FRAC
    ref = vdd if level == "hi" else 0.0        # the rail the copy is judged near
    past, inside = edge_values(ref, frac * vdd, STEP)
    assert abs(float(past) - frac * vdd) <= 1.2 * float(STEP) and abs(float(inside) - frac * vdd) <= 1.2 * float(STEP)
    kinds = list(RAILS)
    vectors = [{"A": k % 2, "B": k // 2} for k in range(len(kinds))]
    model = [{"Y": k} for k in kinds]
    for v, must_fail in ((past, True), (inside, False)):
        volts = [{"Y": RAILS[k](vdd)} for k in kinds]
        row = kinds.index(value)
        pair = list(volts[row]["Y"])
        for c in copies:
            pair[c] = float(v)
        volts[row]["Y"] = tuple(pair)
        rows, bad = funcsim.judge(vectors, model, volts, vdd)
        wrong = [k for k, (_, vo, so) in enumerate(rows) if vo != so]
        assert wrong == ([row] if must_fail else []) and bad == len(wrong), \
            (f"{corner} {value} row, copies {copies} at {v} V ({level} level {frac * vdd:.4f} V): "
             f"judged {[so['Y'] for _, _, so in rows]}; must {'mismatch alone' if must_fail else 'match'}")


def test_docstring_states_the_levels():
    """The module's docstring is where the levels are written out: it must say what HI_FRAC and
    LO_FRAC are (moving a constant alone fails here; the edge cases above follow the constants)."""
    doc = " ".join(funcsim.__doc__.split())
    want = f"both > {funcsim.HI_FRAC:g}*VDD -> 1, both < {funcsim.LO_FRAC:g}*VDD -> 0"
    assert want in doc, f"funcsim's docstring does not say {want!r}"
