"""Every external tool call goes through ``run``: a timeout, a log, one clear error line.

A hanging tool (Magic's ext2spice on a broken layout sat at a 0-byte output for
10 minutes) must not hang the flow: ``run`` kills the tool's whole process group
when its time is up and raises ``FlowError`` with one line naming the cell, the
step, the tool, the limit and the log. A missing tool is the same kind of line.

Limits are per step (``TIMEOUTS``, seconds, several times the slowest run seen);
``FLINTMUX_TIMEOUT`` (seconds) overrides them all, e.g. to prove a hang is caught
quickly (tests/test_tools.py puts a sleeping fake ``magic`` on PATH).
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
from pathlib import Path

from flintmux.errors import FlowError

# seconds; the slowest run measured in brackets
TIMEOUTS = {
    "drc": 1800,          # kit run_drc.py over the batched gallery (30-75 s)
    "lvs": 300,           # kit run_lvs.py, one cell (4 s)
    "lvs-batch": 600,     # kit run_lvs.py on a batch: one deep extraction (11 s: 43 layouts), one comparison (4 s: 239 pairs)
    "extract": 120,       # Magic extract + ext2spice, one cell (0.3 s)
    "sim": 600,           # ngspice -b functional deck (5 s sermux)
    "iverilog": 120,      # compile (< 1 s)
    "vvp": 120,
    "verilator": 120,
    "sta": 300,           # OpenSTA read / time (seconds)
    "openroad": 300,      # read_lef (seconds)
    "yosys": 600,
    "netgen": 300,
    "ngspice-cmd": 1800,  # one command batch of the characterization pipe (a table row)
    "libcheck": 1800,     # one ngspice -b batch of the independent Liberty check (150 s: sermux_1's trials)
    "bench": 3600,        # one ngspice bench deck (eye at 1 Gb/s slow: minutes)
    "xor": 600,           # python -m flintmux.xor over every cell
    "make": 600,
    "sheetcheck": 1800,   # every committed datasheet against simulation, in the background (265 s alone on one core)
    "characterization": 3 * 3600,   # the whole library in the background of make check (46 min on 2 cores)
    "flow": 3600,         # one ORFS stage
}


def timeout_for(step: str) -> float:
    env = os.environ.get("FLINTMUX_TIMEOUT")
    if env:
        return float(env)
    return TIMEOUTS.get(step, 600)


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise FlowError(f"'{tool}' is not installed or not on PATH; install it (see README, make setup)")
    return path


def run(cmd: list, *, cell: str, step: str, log: Path, cwd: Path | None = None, env: dict | None = None,
        timeout: float | None = None, input: str | None = None) -> subprocess.CompletedProcess:
    """Run ``cmd`` with stdout and stderr streamed (interleaved) into ``log``; returns the
    CompletedProcess with that text as ``stdout``. Raises FlowError on a missing tool or on
    timeout. The exit status is the caller's to judge (it knows the tool)."""
    cmd = [str(c) for c in cmd]
    exe = cmd[0] if os.sep in cmd[0] else need(cmd[0])
    limit = timeout if timeout is not None else timeout_for(step)
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    tool = Path(cmd[0]).name
    with open(log, "w") as fh:
        p = subprocess.Popen([exe] + cmd[1:], stdout=fh, stderr=subprocess.STDOUT, text=True,
                             cwd=cwd, env=env, start_new_session=True,
                             stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL)
        try:
            p.communicate(input=input, timeout=limit)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(p.pid, signal.SIGKILL)     # the tool and anything it started
            except ProcessLookupError:
                pass
            p.wait()
            fh.write(f"\n*** killed by flintmux after {limit:g} s\n")
            raise FlowError(f"{cell}: {step}: {tool} did not finish within {limit:g} s (killed); "
                            f"see {log}") from None
    text = log.read_text(errors="replace")
    return subprocess.CompletedProcess(cmd, p.returncode, text, "")
