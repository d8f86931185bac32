"""Verilog models: every cells/<name>/<name>.v compiles with iverilog and lints clean
with Verilator together with the kit's sg13g2_stdcell.v / sg13g2_udp.v, and is in
the kit's style (celldefine, // Function, // Timing, specify). Damaged copies prove
the kit waivers do not hide problems in our models."""
from __future__ import annotations

from pathlib import Path

import pytest

from flintmux.verify import vlint
from flintmux.layout.build import BUILD
from flintmux.layout.library import CELLS, CELLS_DIR

MODELS = sorted(p for p in CELLS_DIR.glob("*/*.v") if p.stem == p.parent.name)
IDS = [p.stem for p in MODELS]
WORK = BUILD / "vlint"
DMG = BUILD / "damage" / "verilog"


def test_models_found():
    assert MODELS, f"no cells/<name>/<name>.v under {CELLS_DIR}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_cell_has_a_model(name):
    assert CELLS[name].verilog.is_file(), f"{name}: Verilog model {CELLS[name].verilog} missing"


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_kit_style_markers(model):
    bad = vlint.markers(model, model.stem)
    assert not bad, f"{model.name}: " + "; ".join(bad)


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_iverilog_compiles(model):
    bad, log = vlint.iverilog(model, WORK / model.stem)
    assert not bad, f"iverilog on {model.name} with the kit models:\n" + "\n".join(bad)


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_verilator_lint(model):
    bad, log = vlint.verilator(model, model.stem, WORK / model.stem)
    assert not bad, f"verilator --lint-only -Wall on {model.name}:\n{log}"


# ---- the checks can fail ------------------------------------------------------
def _damaged(model: Path, tag: str, old: str, new: str) -> Path:
    text = model.read_text()
    assert old in text, f"{model.name}: no '{old}' to damage"
    out = DMG / tag / model.name          # same file name: the module still matches it
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(old, new, 1))
    return out


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_implicit_net_is_caught_by_both(model):
    """An implicit net in our module: kit-file waivers must not hide it."""
    bad = _damaged(model, "implicit", "endmodule", "\tbuf (dmg_implicit_net, 1'b0);\n\nendmodule")
    iv, _ = vlint.iverilog(bad, DMG / "implicit" / "iverilog")
    assert any("implicit" in ln and "dmg_implicit_net" in ln for ln in iv), iv
    vl, log = vlint.verilator(bad, model.stem, DMG / "implicit" / "verilator")
    assert any("dmg_implicit_net" in ln for ln in vl), log


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_bad_specify_path_is_caught(model):
    """A path to a port that does not exist, inside the specify block (where the
    Verilator SPECIFYIGN waiver applies): iverilog must reject it."""
    bad = _damaged(model, "specify", "endspecify", "\t(DMG_NO_SUCH_PORT => DMG_NO_OUT) = (0.0, 0.0);\n\tendspecify")
    iv, log = vlint.iverilog(bad, DMG / "specify" / "iverilog")
    assert iv, f"iverilog accepted a specify path to a missing port:\n{log}"


@pytest.mark.parametrize("model", MODELS, ids=IDS)
def test_missing_marker_is_caught(model):
    bad = _damaged(model, "marker", "// Timing", "// timing notes")
    assert "missing '// Timing'" in vlint.markers(bad, model.stem)


@pytest.mark.parametrize("name", sorted(n for n in CELLS if CELLS[n].verilog.is_file()))
def test_specify_covers_every_pin(name):
    """Every logic pin of the cell list has a path or timing check in the specify block."""
    spec = CELLS[name]
    missing = vlint.specify_ports(spec.verilog, list(spec.inputs) + list(spec.outputs))
    assert not missing, f"{name}: no specify path or check mentions {missing}"
