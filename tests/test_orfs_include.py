"""Issue 15: a stock OpenROAD-flow-scripts design picks up our cells through the
shipped include, lib/flintmux.mk.

The platform's own gcd design ($FLOW_HOME/designs/ihp-sg13g2/gcd, copied outside
$FLOW_HOME at test time) gets the README's three lines (FLINTMUX_HOME, the include, the
kit's mux2/einvn/ebufn on DONT_USE) and runs through synthesis only: our cells must
appear in the netlist. The same design with plain ADDITIONAL_LIBS instead of the
include (the trap this include exists for) synthesises none of them, which shows the
count can fail. A clone without built GDS stops make with one line.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.tools import run

INCLUDE = ROOT / "lib" / "flintmux.mk"
TIMES: dict[str, float] = {}


def flow_home() -> Path:
    fh = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    assert (fh / "Makefile").is_file(), \
        f"OpenROAD-flow-scripts not found at FLOW_HOME={fh}; set FLOW_HOME to ORFS's flow/ folder"
    return fh


def copy_gcd(dst: Path, lines: str) -> Path:
    """The stock gcd design under dst/designs (config, SDC, source), with `lines`
    appended to its config.mk. Returns the config."""
    fh = flow_home()
    src_cfg, src_rtl = fh / "designs" / "ihp-sg13g2" / "gcd", fh / "designs" / "src" / "gcd"
    assert src_cfg.is_dir() and src_rtl.is_dir(), f"ORFS's gcd design is missing under {fh}/designs"
    shutil.copytree(src_cfg, dst / "designs" / "ihp-sg13g2" / "gcd")
    shutil.copytree(src_rtl, dst / "designs" / "src" / "gcd")
    cfg = dst / "designs" / "ihp-sg13g2" / "gcd" / "config.mk"
    cfg.write_text(cfg.read_text() + "\n" + lines)
    return cfg


def orfs_make(dst: Path, cfg: Path, *targets: str, timeout: float = 600) -> subprocess.CompletedProcess:
    fh = flow_home()
    env = dict(os.environ, FLOW_HOME=str(fh), NUM_CORES="1", TMPDIR="/tmp")
    env.pop("PDK", None)          # ORFS's ihp-sg13g2 platform sets its own
    env.pop("FLINTMUX_HOME", None)
    # through flintmux.tools.run: a timeout and one line naming the step and the log
    return run(["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={cfg}",
                f"DESIGN_HOME={dst / 'designs'}", f"WORK_HOME={dst / 'work'}", *targets],
               cell="gcd", step="orfs-" + "-".join(t.split("/")[-1] for t in targets)[:40],
               log=dst / f"orfs_{len(list(dst.glob('orfs_*.log')))}.log", cwd=dst, env=env, timeout=timeout)


def synth_cells(dst: Path, lines: str) -> dict[str, int]:
    """Synthesise gcd with `lines` in its config; our cells in the netlist, by name."""
    cfg = copy_gcd(dst, lines)
    r = orfs_make(dst, cfg, "synth")
    net = dst / "work" / "results" / "ihp-sg13g2" / "gcd" / "base" / "1_synth.v"
    if not net.is_file():
        net = net.with_name("1_2_yosys.v")
    assert r.returncode == 0 and net.is_file(), \
        f"ORFS synthesis of gcd failed (rc {r.returncode}):\n{(r.stdout + r.stderr)[-3000:]}"
    found: dict[str, int] = {}
    for m in re.finditer(r"^\s*(flintmux_\w+)\s+\S+\s*\(", net.read_text(), re.M):
        found[m.group(1)] = found.get(m.group(1), 0) + 1
    return found


README_LINES = f"""export FLINTMUX_HOME = {ROOT}
include $(FLINTMUX_HOME)/lib/flintmux.mk
export DONT_USE_CELLS += $(FLINTMUX_KIT_PEERS)
"""


def test_readme_shows_the_three_lines():
    """The README's example is the one this test runs."""
    text = (ROOT / "README.md").read_text()
    for ln in README_LINES.splitlines():
        ln = ln.replace(str(ROOT), "/path/to/flintmux")
        assert ln in text, f"README lacks the include example line: {ln}"


def test_stock_gcd_synthesises_onto_our_cells(gds, tmp_path):
    t = time.monotonic()
    found = synth_cells(tmp_path, README_LINES)
    TIMES["synth with include"] = time.monotonic() - t
    print(f"\n[orfs include] gcd synthesis with lib/flintmux.mk: {TIMES['synth with include']:.0f} s, "
          f"our cells {found}")
    assert sum(found.values()) > 0, "gcd synthesised with lib/flintmux.mk has none of our cells"
    assert set(found) <= set(CELLS), f"unknown cells in the netlist: {set(found) - set(CELLS)}"


def test_plain_additional_libs_is_not_enough(gds, tmp_path):
    """The trap: ADDITIONAL_LIBS (with LEFs) alone gives no flintmux cell, so the
    count above is a real measurement that can read 0."""
    libs = " ".join(str(ROOT / "lib" / f"flintmux_{c}.lib")
                    for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"))
    lefs = " ".join(str(p) for p in sorted(ROOT.glob("cells/flintmux_*/flintmux_*.lef")))
    t = time.monotonic()
    found = synth_cells(tmp_path, f"export ADDITIONAL_LEFS += {lefs}\nexport ADDITIONAL_LIBS += {libs}\n"
                                  "export DONT_USE_CELLS += sg13g2_mux2_1 sg13g2_mux2_2\n")
    TIMES["synth without include"] = time.monotonic() - t
    assert found == {}, f"plain ADDITIONAL_LIBS picked up our cells {found}: the include's reason is gone"


def test_include_sets_every_view(gds, tmp_path):
    """LEF, GDS, three Liberty corners and the masters CDL for every cell with a LEF."""
    cfg = copy_gcd(tmp_path, README_LINES)
    r = orfs_make(tmp_path, cfg, *(f"print-{v}" for v in (
        "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES",
        "CDL_FILE", "FLINTMUX_CELLS")), timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    val = {m.group(1): m.group(2).split() for m in re.finditer(r"^(\w+): ?(.*)$", r.stdout, re.M)}
    cells = val["FLINTMUX_CELLS"]
    assert sorted(cells) == sorted(CELLS), f"include lists {cells}, library.CELLS {sorted(CELLS)}"
    for c in cells:
        assert str(ROOT / "cells" / c / f"{c}.lef") in val["ADDITIONAL_LEFS"]
        assert str(ROOT / "build" / "gds" / f"{c}.gds") in val["ADDITIONAL_GDS"]
    for corner, var in (("typ_1p20V_25C", "TYP_LIB_FILES"), ("slow_1p08V_125C", "SLOW_LIB_FILES"),
                        ("fast_1p32V_m40C", "FAST_LIB_FILES")):
        lib = ROOT / "lib" / f"flintmux_{corner}.lib"
        assert str(lib) in val[var], f"{var} lacks {lib}"
        text = lib.read_text()
        missing = [c for c in cells if not re.search(rf"\bcell\s*\(\s*\"?{c}\"?\s*\)", text)]
        assert not missing, f"{lib.name} has no Liberty for {missing}"
    # the masters CDL: the platform's stdcells and every one of ours
    cdl = Path(val["CDL_FILE"][0])
    r = orfs_make(tmp_path, cfg, str(cdl), timeout=60)
    assert r.returncode == 0 and cdl.is_file(), r.stdout + r.stderr
    subckts = set(re.findall(r"^\.SUBCKT\s+(\S+)", cdl.read_text(), re.M | re.I))
    assert set(cells) <= subckts and "sg13g2_inv_1" in subckts


def test_missing_gds_is_one_clear_line(tmp_path):
    """A clone where `make` has not run: make stops at once, naming the GDS and the fix."""
    clone = tmp_path / "clone"
    (clone / "lib").mkdir(parents=True)
    shutil.copy(INCLUDE, clone / "lib")
    for f in [*ROOT.glob("lib/*.lib"), *ROOT.glob("cells/flintmux_*/flintmux_*.lef"),
              *ROOT.glob("cells/flintmux_*/flintmux_*.cdl"), *ROOT.glob("cells/flintmux_*/flintmux_*.v")]:
        dst = clone / f.relative_to(ROOT)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, dst)
    cfg = copy_gcd(tmp_path, f"export FLINTMUX_HOME = {clone}\ninclude $(FLINTMUX_HOME)/lib/flintmux.mk\n")
    r = orfs_make(tmp_path, cfg, "synth", timeout=60)
    errs = [ln for ln in (r.stdout + r.stderr).splitlines() if "flintmux.mk" in ln]
    assert r.returncode != 0, "make ran on a clone without GDS"
    assert len(errs) == 1 and "no GDS build/gds/" in errs[0] and "run `make`" in errs[0], errs
    assert not (tmp_path / "work" / "results").exists(), "the flow started without GDS"


@pytest.fixture(scope="module", autouse=True)
def _report_times():
    yield
    if TIMES:
        print("\n[orfs include] " + ", ".join(f"{k} {v:.0f} s" for k, v in TIMES.items()))
