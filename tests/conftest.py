"""Shared, session-wide results: every cell built once, DRC batched once."""
from __future__ import annotations

import subprocess
import sys
import time

import pytest

from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.library import CELLS

SUMMARY: dict[tuple[str, str], str] = {}


DAMAGE: dict[tuple[str, str], str] = {}


def record(cell: str, step: str, verdict: str) -> None:
    SUMMARY[(cell, step)] = verdict


def record_damage(cell: str, damage: str, caught_by: str) -> None:
    DAMAGE[(cell, damage.split()[0])] = caught_by


# The library's Liberty is regenerated in the background from the start of the session
# (tests/test_liberty.py waits for it): the other checks run mostly one process at a
# time, so the characterization's ngspice processes use the cores they leave idle.
REGEN = BUILD / "char" / "regen"
REGEN_LOG = BUILD / "char" / "regen.log"
_CHAR: dict[str, subprocess.Popen] = {}


def start_characterization() -> subprocess.Popen:
    if "proc" not in _CHAR:
        REGEN_LOG.parent.mkdir(parents=True, exist_ok=True)
        log = REGEN_LOG.open("w")
        _CHAR["proc"] = subprocess.Popen([sys.executable, "-m", "flintmux.char", "--out", str(REGEN)],
                                         stdout=log, stderr=subprocess.STDOUT)
    return _CHAR["proc"]


def pytest_collection_modifyitems(session, config, items):
    """The Liberty tests run last: they wait for the background characterization, and
    every other check runs beside it meanwhile."""
    items.sort(key=lambda item: item.nodeid.startswith("tests/test_liberty.py"))


def pytest_collection_finish(session):
    if any(item.nodeid.startswith("tests/test_liberty.py") for item in session.items):
        start_characterization()
        print(f"\n[check] Liberty characterization started in the background (log {REGEN_LOG})")


def pytest_sessionfinish(session):
    p = _CHAR.get("proc")
    if p and p.poll() is None:
        p.terminate()


@pytest.fixture(scope="session")
def gds():
    return {name: build_cell(spec) for name, spec in CELLS.items()}


@pytest.fixture(scope="session")
def drc(gds):
    from flintmux.verify.kit import run_drc
    t = time.monotonic()
    res = run_drc(gds)
    res.seconds = time.monotonic() - t
    return res


def pytest_terminal_summary(terminalreporter):
    if DAMAGE:
        kinds = sorted({d for _, d in DAMAGE})
        tr = terminalreporter
        tr.section("damaged copies: which check caught which damage")
        tr.write_line(f"{'cell':26s}" + "".join(f"{k:>12s}" for k in kinds))
        for c in sorted({c for c, _ in DAMAGE}):
            tr.write_line(f"{c:26s}" + "".join(f"{DAMAGE.get((c, k), '-'):>12s}" for k in kinds))
    if not SUMMARY:
        return
    steps = sorted({s for _, s in SUMMARY}, key=["drc", "lvs", "ext", "sim-typ", "sim-slow"].index
                   if all(s in ["drc", "lvs", "ext", "sim-typ", "sim-slow"] for _, s in SUMMARY) else str)
    cells = sorted({c for c, _ in SUMMARY})
    tr = terminalreporter
    tr.section("flintmux cell summary")
    tr.write_line(f"{'cell':26s}" + "".join(f"{s:>10s}" for s in steps))
    for c in cells:
        tr.write_line(f"{c:26s}" + "".join(f"{SUMMARY.get((c, s), '-'):>10s}" for s in steps))
