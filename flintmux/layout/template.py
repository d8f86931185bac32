"""The slice/row template: geometry every generator reads (template/flintmux.toml)."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from flintmux.errors import FlowError
from flintmux.layout.tech import kit_file

ROOT = Path(__file__).resolve().parents[2]   # the repository: flintmux/layout/template.py
TEMPLATE = ROOT / "template" / "flintmux.toml"


def load(path: Path = TEMPLATE) -> dict:
    if not path.exists():
        raise FlowError(f"template file missing: {path}")
    with path.open("rb") as fh:
        return tomllib.load(fh)


def lef_macro_size(lef: Path, macro: str) -> tuple[float, float]:
    """SIZE w BY h of one MACRO (or SITE) in a LEF file."""
    text = lef.read_text(errors="replace")
    m = re.search(rf"^\s*(?:MACRO|SITE)\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\b",
                  text, re.S | re.M)
    if not m:
        raise FlowError(f"{macro} not found in {lef}; check io_reference_macro in {TEMPLATE.name}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise FlowError(f"{macro} in {lef} has no SIZE statement")
    return float(s.group(1)), float(s.group(2))


@dataclass(frozen=True)
class Row:
    """Row-cell canvas: the numbers of one CoreSite row (c4m-flexcell's canvas idea)."""
    site_width: float
    height: float
    rail_width: float
    pin_width: float
    tap_active_half: float
    nmos_bottom: float
    pmos_top: float
    nwell_bottom: float
    rail_layer: str                 # the VDD/VSS rails (draw.RowCell.frame)
    pin_layer: str                  # every signal pin (draw.RowCell.label refuses another layer)
    tap_policy: str                 # draw.RowCell.frame draws "taps-in-rails" and refuses any other


@dataclass(frozen=True)
class Slice:
    """Pad-pitch slice canvas; width follows the kit's IO pad LEF."""
    width: float
    height: float
    supply_layer: str
    supply_width: float
    bias_layer: str
    bias_width: float
    bias_offset: float
    pin_layer: str
    tap_policy: str                 # slices.SliceCell.frame draws "tie-ring" and refuses any other
    decap_length: float
    tie_width: float
    ref_length: float
    ref_nwidth: float
    ref_pwidth: float
    io_lef: Path
    io_reference_macro: str


@lru_cache(maxsize=None)
def row(path: Path = TEMPLATE) -> Row:
    t = load(path)["row"]
    missing = [k for k in Row.__dataclass_fields__ if k not in t]
    if missing:
        raise FlowError(f"{path}: [row] lacks {', '.join(missing)}")
    return Row(**{k: (str if f.type == "str" else float)(t[k]) for k, f in Row.__dataclass_fields__.items()})


def slice_canvas(path: Path = TEMPLATE, io_lef: Path | None = None) -> Slice:
    """Slice numbers; ``io_lef`` overrides the kit LEF (tests feed a modified copy)."""
    t = load(path)
    lef = io_lef or kit_file(t["kit"]["io_lef"])
    s = t["slice"]
    missing = [k for k in Slice.__dataclass_fields__ if k not in s and k not in ("width", "io_lef")]
    if missing:
        raise FlowError(f"{path}: [slice] lacks {', '.join(missing)}")
    width, _ = lef_macro_size(lef, s["io_reference_macro"])
    return Slice(width=width, height=float(s["height"]), supply_layer=s["supply_layer"],
                 supply_width=float(s["supply_width"]), bias_layer=s["bias_layer"],
                 bias_width=float(s["bias_width"]), bias_offset=float(s["bias_offset"]),
                 pin_layer=s["pin_layer"], tap_policy=s["tap_policy"],
                 decap_length=float(s["decap_length"]), tie_width=float(s["tie_width"]),
                 ref_length=float(s["ref_length"]), ref_nwidth=float(s["ref_nwidth"]),
                 ref_pwidth=float(s["ref_pwidth"]),
                 io_lef=lef, io_reference_macro=s["io_reference_macro"])


@dataclass(frozen=True)
class Term:
    """Termination slice numbers (issue 19): template [term]."""
    r_nominal: float
    bits: int
    unit_width: float
    unit_length: float
    unit_space: float
    base_width: float
    base_length: float
    base_units: int
    nfinger: float
    pfinger: float
    pad_width: float
    bar_height: float


@lru_cache(maxsize=None)
def term(path: Path = TEMPLATE) -> Term:
    t = load(path).get("term", {})
    missing = [k for k in Term.__dataclass_fields__ if k not in t]
    if missing:
        raise FlowError(f"{path}: [term] lacks {', '.join(missing)}")
    return Term(**{k: (int if f.type == "int" else float)(t[k]) for k, f in Term.__dataclass_fields__.items()})
