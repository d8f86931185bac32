"""Every external tool call has a timeout and fails with one line naming the cell, the step
and the log (flintmux.tools.run). A hanging tool is planted as a fake executable that
sleeps, first on PATH; the kit's Python decks (DRC, LVS) are cut short by a limit
below their real run time."""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

import pytest

from flintmux.verify import vlint
from flintmux.layout.build import BUILD, build_cell
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.tools import run
from flintmux.verify.kit import extract, run_drc, run_lvs

CELL = "flintmux_tinv_1"
LIMIT = 1          # seconds, FLINTMUX_TIMEOUT for the planted hangs
HANG = 120         # the fake tools sleep this long
WORK = BUILD / "tools"
ONE_LINE = re.compile(r"^(?P<cell>\S.*?): (?P<step>[\w-]+): (?P<tool>\S+) did not finish within "
                      r"(?P<s>[\d.]+) s \(killed\); see (?P<log>\S+)$")


@pytest.fixture
def hanging(tmp_path, monkeypatch):
    """Fake magic, ngspice, iverilog, verilator, sta, openroad, netgen, yosys, klayout that hang."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for tool in ("magic", "ngspice", "iverilog", "vvp", "verilator", "sta", "openroad", "netgen",
                 "yosys", "klayout"):
        f = bin_ / tool
        f.write_text(f"#!/bin/sh\nsleep {HANG}\n")
        f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FLINTMUX_TIMEOUT", str(LIMIT))
    return bin_


def _line(exc: FlowError, cell: str, step: str, tool: str) -> Path:
    msg = str(exc)
    assert "\n" not in msg, f"not one line: {msg!r}"
    m = ONE_LINE.match(msg)
    assert m, f"not the timeout line: {msg!r}"
    assert (m["cell"], m["step"], m["tool"]) == (cell, step, tool), msg
    log = Path(m["log"])
    assert log.is_file(), f"the named log {log} does not exist"
    return log


def test_cli_hanging_magic_gives_one_line_within_the_limit(hanging):
    """The whole path a user takes: `python -m flintmux sim CELL` with a Magic that hangs."""
    t = time.monotonic()
    r = run([sys.executable, "-m", "flintmux", "sim", CELL], cell=CELL, step="cli", cwd=ROOT,
            log=WORK / "cli_hang.log", env=dict(os.environ, FLINTMUX_TIMEOUT=str(LIMIT)), timeout=60)
    dt = time.monotonic() - t
    assert r.returncode == 2, r.stdout
    err = [ln for ln in r.stdout.splitlines() if ln.startswith("flintmux: error:")]
    assert len(err) == 1 and r.stdout.count("Traceback") == 0, r.stdout
    m = ONE_LINE.match(err[0][len("flintmux: error: "):])
    assert m and (m["cell"], m["step"], m["tool"]) == (CELL, "extract", "magic"), err[0]
    assert dt < LIMIT + 20, f"took {dt:.0f} s with a {LIMIT} s limit"


def test_hanging_magic_extract(hanging):
    gds = build_cell(CELLS[CELL], WORK / "gds")
    t = time.monotonic()
    with pytest.raises(FlowError) as e:
        extract(CELL, gds, WORK / "ext")
    assert time.monotonic() - t < LIMIT + 5
    log = _line(e.value, CELL, "extract", "magic")
    assert "killed by flintmux" in log.read_text()


def test_hanging_iverilog_and_verilator(hanging):
    model = CELLS[CELL].verilog
    with pytest.raises(FlowError) as e:
        vlint.iverilog(model, WORK / "iv")
    _line(e.value, CELL, "iverilog", "iverilog")
    with pytest.raises(FlowError) as e:
        vlint.verilator(model, CELL, WORK / "vl")
    _line(e.value, CELL, "verilator", "verilator")


def test_hanging_ngspice_functional_sim(hanging, tmp_path):
    """iverilog is the real one here (its fake is taken off PATH): the hang is ngspice's."""
    from flintmux.verify.funcsim import functional_check
    for t in ("iverilog", "vvp"):
        (hanging / t).unlink()
    spec = CELLS[CELL]
    net = tmp_path / "dut.spice"
    net.write_text(f".subckt {CELL} " + " ".join(list(spec.inputs) + list(spec.outputs) + ["VDD", "VSS"])
                   + "\n.ends\n")
    vectors, warmup = spec.sim_vectors()
    with pytest.raises(FlowError) as e:
        functional_check(cell=CELL, spice_path=net, verilog_path=spec.verilog, inputs=list(spec.inputs),
                         outputs=list(spec.outputs), corner="typ", workdir=tmp_path / "sim",
                         vectors=vectors, warmup=warmup)
    _line(e.value, CELL, "sim-typ", "ngspice")


@pytest.mark.parametrize("tool", ["sta", "openroad", "netgen", "yosys", "klayout"])
def test_hanging_flow_tools(hanging, tool):
    with pytest.raises(FlowError) as e:
        run([tool, "-exit", "x.tcl"], cell=CELL, step=tool, log=WORK / f"{tool}.log")
    _line(e.value, CELL, tool, tool)


def test_kit_lvs_deck_cut_short(monkeypatch):
    """run_lvs.py takes ~4 s: a 0.5 s limit must end it with the line, not a verdict."""
    monkeypatch.setenv("FLINTMUX_TIMEOUT", "0.5")
    gds = build_cell(CELLS[CELL], WORK / "gds")
    with pytest.raises(FlowError) as e:
        run_lvs(CELL, gds, CELLS[CELL].cdl, WORK / "lvs")
    _line(e.value, CELL, "lvs", Path(sys.executable).name)


def test_kit_drc_deck_cut_short(monkeypatch):
    monkeypatch.setenv("FLINTMUX_TIMEOUT", "0.5")
    gds = build_cell(CELLS[CELL], WORK / "gds")
    with pytest.raises(FlowError) as e:
        run_drc({CELL: gds}, WORK / "drc")
    _line(e.value, "1 cells", "drc", Path(sys.executable).name)


def test_every_tool_call_goes_through_run():
    """No subprocess call outside flintmux.tools, except the characterization's ngspice pipe
    (a watchdog per command, flintmux.char.Ngspice) and the test session's background
    characterization (a Python process, waited on with a limit in tests/test_liberty.py)."""
    allowed = {Path("flintmux/tools.py"), Path("flintmux/char/core.py"), Path("tests/conftest.py")}
    bad = []
    for folder in ("flintmux", "bench", "tests"):
        for p in sorted((ROOT / folder).rglob("*.py")):
            rel = p.relative_to(ROOT)
            for k, ln in enumerate(p.read_text().splitlines(), 1):
                if re.search(r"subprocess\.(run|Popen|call|check_call|check_output)\b|os\.system\(", ln) \
                        and rel not in allowed:
                    bad.append(f"{rel}:{k}: {ln.strip()}")
    assert not bad, "tool calls without flintmux.tools.run:\n" + "\n".join(bad)


def test_hanging_ngspice_in_characterization(hanging, tmp_path):
    """The characterization's interactive ngspice pipe: its watchdog ends a hung command."""
    from flintmux.char.core import Ngspice
    work = tmp_path / CELL / "typ_1p20V_25C"
    work.mkdir(parents=True)
    (work / "deck.cir").write_text("* empty\n")
    t = time.monotonic()
    with pytest.raises(FlowError) as e:
        Ngspice(work / "deck.cir", work, work / "ngspice.log")
    assert time.monotonic() - t < LIMIT + 5
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{CELL} typ_1p20V_25C: characterization: ngspice did not finish"), msg
    assert str(work / "ngspice.log") in msg


def test_no_test_is_left_out():
    """No pytest marker or call that passes a test over: a missing kit, tool or cell fails."""
    words = ("sk" + "ip", "xf" + "ail")          # spelled apart so this file does not match itself
    bad = [f"{p.relative_to(ROOT)}:{k}: {ln.strip()}" for p in sorted((ROOT / "tests").rglob("*"))
           if p.is_file() and p.suffix in (".py", ".toml", ".txt", ".ini")
           for k, ln in enumerate(p.read_text(errors="replace").splitlines(), 1) if any(w in ln for w in words)]
    bad += [f"pytest.ini: {ln}" for ln in (ROOT / "pytest.ini").read_text().splitlines() if any(w in ln for w in words)]
    assert not bad, "\n".join(bad)
