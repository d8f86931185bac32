"""Pad-pitch slice generators: tap, fill, tie, decap.

Each is split into place (devices), route (wires) and add_pins, on the frame of
``flintmux.layout.slicecell`` (width from the kit IO LEF via ``template.slice_canvas``,
the rest from [slice] and ``tech.RULES``). No lengths are written here.
"""
from __future__ import annotations

from flintmux.layout.slicecell import SliceCell
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import Slice, slice_canvas


def _cell(name: str, canvas: Slice | None) -> SliceCell:
    if not name:
        raise ValueError("a slice needs a name")
    return SliceCell(name, canvas or slice_canvas())


def tap_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Tap slice: the frame with its substrate and NWell ties only (no devices)."""
    s = _cell(name, canvas)
    s.frame()
    s.ties()
    return s


def fill_slice(*, name: str, canvas: Slice | None = None) -> SliceCell:
    """Fill slice: straps, spines and the bias track only; no devices and no ties
    (it relies on tap-slice neighbours for latch-up, having nothing to protect)."""
    s = _cell(name, canvas)
    s.frame()
    return s
