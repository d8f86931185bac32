"""Views against each other and against the build:

* every Liberty arc (path and constraint, with its edge) has its specify counterpart in
  the Verilog model and the specify block has nothing extra;
* every Liberty `function` / `three_state` (per-cell and library files, all corners)
  equals the Verilog model over the truth table (iverilog);
* `make build` never writes a committed view, so a template change shows up as a stale
  committed LEF after `make build` (run in a copy of the repository).
Each check is shown to fail on a damage planted in a copy (tests/cases/plants.toml).
"""
from __future__ import annotations

import hashlib
import os
import shutil
import tomllib
from functools import lru_cache
from pathlib import Path

import pytest

from flintmux.verify import crossviews as V
from flintmux.views import libread as L
from flintmux.layout.build import BUILD
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.tools import run

CASES = Path(__file__).parent / "cases"
PLANTS = tomllib.loads((CASES / "plants.toml").read_text())
WORK = BUILD / "viewcheck"
LIB_FILES = sorted(p.relative_to(ROOT) for p in list((ROOT / "cells").glob("*/*.lib"))
                   + list((ROOT / "lib").glob("*.lib")))


def planted(key: str, tmp: Path) -> Path:
    """A copy of the plant's file with its damage, under `tmp` with the same name."""
    p = PLANTS[key]
    src = (ROOT / p["file"]).read_text()
    assert p["old"] in src, f"plant {key}: {p['file']} no longer has {p['old']!r}; update tests/cases/plants.toml"
    out = tmp / Path(p["file"]).name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(src.replace(p["old"], p["new"], 1))
    return out


@lru_cache(maxsize=None)
def lib(rel: Path) -> L.Group:
    return L.load(ROOT / rel)


def cells_in(rel: Path) -> list[str]:
    return [g.name for g in lib(rel).sub("cell")]


def test_liberty_files_cover_every_cell():
    for n in CELLS:
        assert any(n in cells_in(r) for r in LIB_FILES if r.parts[0] == "cells"), f"{n}: no per-cell Liberty"
    assert sum(r.parts[0] == "lib" for r in LIB_FILES) == 3, LIB_FILES


# ----------------------------------------------------------------- specify vs Liberty
@pytest.mark.parametrize("rel", LIB_FILES, ids=str)
def test_specify_matches_liberty(rel):
    bad = []
    for name in cells_in(rel):
        assert name in CELLS, f"{rel}: cell {name} is not in the cell list"
        bad += [f"{name}: {b}" for b in V.specify_vs_liberty(lib(rel), name, CELLS[name].verilog)]
    assert not bad, f"{rel} vs the Verilog specify blocks:\n" + "\n".join(bad)


@pytest.mark.parametrize("key,cell,expect", [
    ("specify_hold_d1", "flintmux_sermux_1", "Liberty arc without specify counterpart: $hold(negedge CK, D1, ..)"),
    ("specify_path_d1", "flintmux_sermux_1",
     "Liberty arc without specify counterpart: (negedge CK => (Y +: D1))"),
    ("specify_extra_path", "flintmux_mux2tg_1", "specify entry without Liberty arc: (posedge S => (X +: A0))"),
])
def test_specify_damage_is_caught(key, cell, expect, tmp_path):
    bad_v = planted(key, tmp_path)
    rel = Path("cells") / cell / f"{cell}_typ_1p20V_25C.lib"
    assert V.specify_vs_liberty(lib(rel), cell, CELLS[cell].verilog) == []
    assert expect in V.specify_vs_liberty(lib(rel), cell, bad_v)


def test_unknown_specify_statement_is_reported(tmp_path):
    m = CELLS["flintmux_tinv_1"].verilog
    bad = tmp_path / m.name
    bad.write_text(m.read_text().replace("endspecify", "\t$width(posedge A, 0.0);\n\tendspecify"))
    rel = Path("cells/flintmux_tinv_1/flintmux_tinv_1_typ_1p20V_25C.lib")
    assert any("not understood" in b for b in V.specify_vs_liberty(lib(rel), "flintmux_tinv_1", bad))


# ----------------------------------------------------------------- function vs Verilog
@lru_cache(maxsize=None)
def model_rows(name: str) -> tuple:
    """The Verilog model's outputs over the stimulus (one iverilog run per cell)."""
    cell = L.cell(lib(Path("cells") / name / f"{name}_typ_1p20V_25C.lib"), name)
    ins, outs = V._pins(cell)
    return tuple(V.verilog_outputs(CELLS[name].verilog, name, ins, outs, V.stimulus(cell), WORK / name))


@pytest.mark.parametrize("rel", LIB_FILES, ids=str)
def test_liberty_function_matches_verilog(rel):
    bad = []
    for name in cells_in(rel):
        bad += [f"{name}: {b}" for b in V.function_vs_verilog(lib(rel), name, CELLS[name].verilog,
                                                              WORK / name, list(model_rows(name)))]
    assert not bad, f"{rel} function vs Verilog:\n" + "\n".join(bad)


@pytest.mark.parametrize("key", ["function_a0_a1", "function_three_state", "function_sermux_edge"])
def test_function_damage_is_caught(key, tmp_path):
    bad_lib = L.load(planted(key, tmp_path))
    found = []
    for c in bad_lib.sub("cell"):
        found += V.function_vs_verilog(bad_lib, c.name, CELLS[c.name].verilog, WORK / c.name,
                                       list(model_rows(c.name)))
    assert found, f"plant {key} ({PLANTS[key]['new']}) passed the function check"


def test_expression_reader():
    assert V.evaluate("(!S&A0) | (S&A1)", dict(S=1, A0=0, A1=1)) == 1
    assert V.evaluate("A' B + C", dict(A=0, B=1, C=0)) == 1
    assert V.evaluate("A ^ B", dict(A=1, B=1)) == 0
    with pytest.raises(Exception, match="'Q', which is not an input"):
        V.evaluate("A & Q", dict(A=1))


# ----------------------------------------------------------------- build never writes views
def _tree_digest(root: Path, folders=("cells", "lib")) -> dict[str, str]:
    return {str(p.relative_to(root)): hashlib.sha1(p.read_bytes()).hexdigest()
            for f in folders for p in sorted((root / f).rglob("*")) if p.is_file()}


def test_make_build_keeps_committed_views_and_lef_check_sees_a_template_change(tmp_path):
    """In a copy of the repository with the template's rail_width 0.44 -> 0.40: `make build`
    leaves cells/ and lib/ untouched, and the LEF check then fails for every cell."""
    repo = tmp_path / "repo"
    # reports/: the slice datasheets and the Monte Carlo section read measured data from it
    for f in ("flintmux", "template", "cells", "lib", "reports"):
        shutil.copytree(ROOT / f, repo / f, ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / f, repo / f)
    p = PLANTS["template_rail_width"]
    t = repo / p["file"]
    assert p["old"] in t.read_text()
    t.write_text(t.read_text().replace(p["old"], p["new"], 1))
    before = _tree_digest(repo)
    venv = ROOT / ".venv"
    env = dict(os.environ)
    r = run(["make", "build", f"VENV={venv}"], cell="repo copy", step="make", log=WORK / "make_build.log",
            cwd=repo, env=env)
    assert r.returncode == 0, r.stdout[-2000:]
    assert (repo / "build/views/cells/flintmux_tinv_1/flintmux_tinv_1.lef").is_file(), r.stdout[-2000:]
    assert _tree_digest(repo) == before, "make build changed committed files in cells/ or lib/"
    r = run([venv / "bin/python", "-m", "flintmux.views.lef", "--check"], cell="repo copy", step="lef-check",
            log=WORK / "lef_check.log", cwd=repo, env=env)
    assert r.returncode == 1, r.stdout
    stale = {ln.split()[1] for ln in r.stdout.splitlines() if "STALE" in ln}
    assert stale == set(CELLS), f"LEF check missed {sorted(set(CELLS) - stale)}:\n{r.stdout}"
    # and the same command on the real repository passes
    r = run([venv / "bin/python", "-m", "flintmux.views.lef", "--check"], cell="repo", step="lef-check",
            log=WORK / "lef_check_real.log", cwd=ROOT, env=env)
    assert r.returncode == 0, r.stdout
