"""Functional checks of flintmux.verify.funcsim against IHP SG13G2 kit cells.

Kit netlists/models are extracted into tmp_path at test time (never committed).
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from flintmux.verify import funcsim
from flintmux.verify.funcsim import FlowError, functional_check
from flintmux.tools import run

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
