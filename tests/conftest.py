"""Shared, session-wide results: every cell built once, DRC batched once."""
from __future__ import annotations

import json
import subprocess
import sys
import time

import dataclasses
from pathlib import Path

import pytest

from flintmux.block import flow as block
from flintmux.errors import FlowError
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


# The independent check of every committed Liberty file (flintmux.verify.libcheck, issue 24)
# runs in the background too, from the start; tests/test_libcheck.py reads its report.
LIBCHECK = BUILD / "libcheck"
LIBCHECK_REPORT = LIBCHECK / "committed.json"
LIBCHECK_LOG = LIBCHECK / "committed.log"


def _start_check(key: str, module: str, folder: Path, report: Path, log_path: Path) -> subprocess.Popen:
    """`python -m <module> --committed` in the background (half the usable CPUs), its json
    report at `report`, once per session."""
    if key not in _CHAR:
        from flintmux import usable_cpus
        folder.mkdir(parents=True, exist_ok=True)
        report.unlink(missing_ok=True)
        log = log_path.open("w")
        _CHAR[key] = subprocess.Popen(
            [sys.executable, "-m", module, "--committed", "--jobs", str(max(1, usable_cpus() // 2)),
             "--json", str(report)], stdout=log, stderr=subprocess.STDOUT)
    return _CHAR[key]


def start_libcheck() -> subprocess.Popen:
    return _start_check("libcheck", "flintmux.verify.libcheck", LIBCHECK, LIBCHECK_REPORT, LIBCHECK_LOG)


def background_report(proc: subprocess.Popen, what: str, limit: float, report: Path, log: Path) -> dict:
    """{absolute file: record} of a background check's json report, once `proc` has ended
    (killed after `limit` s)."""
    try:
        rc = proc.wait(timeout=limit)
    except subprocess.TimeoutExpired:
        proc.kill()
        raise AssertionError(f"{what}: the committed files were not checked within {limit:g} s (killed); "
                             f"see {log}") from None
    assert report.is_file(), f"{what} wrote no report (exit {rc}); see {log}"
    return {r["file"]: r for r in json.loads(report.read_text())}


# The committed datasheets' figures against simulation (flintmux.verify.sheetcheck, issue 31),
# in the background too; tests/test_sheetcheck.py reads its report, and its copies of a page
# re-use these simulations through the check's cache.
SHEETCHECK = BUILD / "sheetcheck"
SHEETCHECK_REPORT = SHEETCHECK / "committed.json"
SHEETCHECK_LOG = SHEETCHECK / "committed.log"


def start_sheetcheck() -> subprocess.Popen:
    return _start_check("sheetcheck", "flintmux.verify.sheetcheck", SHEETCHECK, SHEETCHECK_REPORT, SHEETCHECK_LOG)


_LAST = ("tests/test_liberty.py", "tests/test_libcheck.py", "tests/test_sheetcheck.py")


def pytest_collection_modifyitems(session, config, items):
    """The Liberty tests run last: they wait for the background characterization and the
    background Liberty check, and every other check runs beside them meanwhile."""
    items.sort(key=lambda item: item.nodeid.startswith(_LAST))


def pytest_collection_finish(session):
    if any(item.nodeid.startswith("tests/test_liberty.py") for item in session.items):
        start_characterization()
        print(f"\n[check] Liberty characterization started in the background (log {REGEN_LOG})")
    if any(item.nodeid.startswith("tests/test_libcheck.py") for item in session.items):
        start_libcheck()
        print(f"\n[check] independent Liberty check started in the background (log {LIBCHECK_LOG})")
    if any(item.nodeid.startswith("tests/test_sheetcheck.py") for item in session.items):
        start_sheetcheck()
        print(f"\n[check] datasheet figures against simulation started in the background (log {SHEETCHECK_LOG})")


def pytest_sessionfinish(session):
    for p in _CHAR.values():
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


# The space rules the damaged-copy DRC run is shown to bite at: layer -> (its space rule, the
# rules of other layers a closed gap keeps clear of: flintmux.verify.damage.spacing_cut).
SPACING = {"Metal1": ("M1.b", {}), "GatPoly": ("Gat.b", {"Activ": "Gat.d"})}


def spacing_copy(cell: str, layer: str) -> str:
    """The name of `cell`'s copy in spacing_drc whose `layer` gap is closed one grid step below
    its space rule (every other SPACING layer's gap closed to exactly its rule)."""
    return f"{cell}_{SPACING[layer][0].split('.')[0].lower()}"


@pytest.fixture(scope="session")
def spacing_drc(gds):
    """One kit DRC run over damaged copies of every cell (flintmux.verify.damage.spacing_cut),
    one copy per SPACING layer: that layer's gap closed one grid step below its space rule, and
    in the same copy every other layer's gap closed to exactly its rule (tests/test_damage.py,
    tests/test_harness_can_fail.py). So each copy has one layer that must be flagged and one at
    its rule that must not, and no copy more than before (issue 32: a layer failing alone)."""
    from flintmux.layout.tech import GRID
    from flintmux.verify.damage import spacing_cut
    from flintmux.verify.kit import run_drc
    dmg = BUILD / "damage" / "matrix" / "spacing"
    bad = {}
    for n in sorted(CELLS):
        for broken in SPACING:
            name = spacing_copy(n, broken)
            src = gds[n]
            for layer, (rule, clear) in SPACING.items():
                out = dmg / f"{name}.{layer}.gds"
                spacing_cut(src, n, out, layer=layer, rule=rule, clear=clear,
                            short_by=GRID if layer == broken else 0.0)
                src = out
            bad[name] = src
    return run_drc(bad, run_dir=dmg / "drc")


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


# ----------------------------------------------------------- the tx4 block ----
# Issue 7's block flow, once per session: tests/test_block.py checks it, and
# tests/test_transmitter.py (issue 20) builds the transmitter top on the same routed block.
TIMES: dict[str, float] = {}


def _timed(name, fn, *a, **k):
    t = time.monotonic()
    try:
        return fn(*a, **k)
    finally:
        TIMES[name] = time.monotonic() - t


@dataclasses.dataclass
class Tx4:
    design: block.Design | None = None
    error: str | None = None          # the first stage that failed, and why
    drc: block.DrcResult | None = None
    lvs: block.LvsResult | None = None
    sta: dict = dataclasses.field(default_factory=dict)
    sim: dict = dataclasses.field(default_factory=dict)     # label -> (period, must pass, SimResult)


@pytest.fixture(scope="session")
def tx4():
    """The whole block flow, once. A failing stage stops the later ones; the tests
    that need them fail with the stage's message."""
    r = Tx4()
    t0 = time.monotonic()
    try:
        r.design = _timed("netlist", block.write_inputs)
        _timed("flow", block.run_flow)
        r.drc = _timed("drc", block.run_drc)
        r.lvs = _timed("lvs", block.run_lvs)
        sdf = block.OUT / f"{block.TOP}_typ.sdf"
        r.sta[block.CORNER_TYP] = _timed("sta_typ", block.run_sta, block.CORNER_TYP, sdf)
        r.sta[block.CORNER_SLOW] = _timed("sta_slow", block.run_sta, block.CORNER_SLOW)
        t = time.monotonic()
        for label, per, want in block.sim_plan(r.sta[block.CORNER_TYP]):
            r.sim[label] = (per, want, block.run_sim(r.design, sdf, per, simdir=block.OUT / f"sim_{label}"))
        TIMES["sim"] = time.monotonic() - t
    except FlowError as e:
        r.error = str(e)
    TIMES["total"] = time.monotonic() - t0
    print("\n[block tx4] runtime: " + ", ".join(f"{k} {v:.0f} s" for k, v in TIMES.items())
          + f" on {block.ncores()} cores")
    return r

