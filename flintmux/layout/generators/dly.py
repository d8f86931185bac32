"""Fixed delay chains (flintmux_dly2_1 / dly4_1 / dly8_1): place / route / add_pins.

The thesis's delay element (section 4.7): an even number of inverters, delay set by
sizing and device choice. Here: inner stages with long, narrow sg13_lv devices
(delay ~ L^2 per stage for area ~ L; sized by bench/delay_sizing.py) and an output
inverter with the kit's x1 sizes.

Row plan, stages in pairs that share one rail column:

    [Y0 g0 R g1 Y1] gap [Y2 g2 R g3 Y3] ...      stage 2k mirrored, stage 2k+1 natural

Each stage is a blocks.inv with its own gate length; stage i's output bar joins stage
i+1's input bar on a horizontal Metal2 track (blocks.route_m2). Every length comes
from the rules (blocks.cont_to_gate, blocks.block_gap, draw.END_EXT) and the template.
"""
from __future__ import annotations

import math

from flintmux.layout.draw import END_EXT, RowCell
from flintmux.layout.generators.blocks import (block_gap, cont_to_gate, inv, m2_tracks, plan,
                                               route_m2)
from flintmux.layout.tech import RULES as R, snap
from flintmux.layout.template import row as _row

Stage = tuple[float, float, float]        # (wn, wp, L) in um


def pair_gap() -> float:
    """Distance added between two stage pairs beyond their Activ ends."""
    return snap(2 * END_EXT + block_gap())


def _check(stages: list[Stage]) -> None:
    if len(stages) < 2 or len(stages) % 2:
        raise ValueError(f"{len(stages)} stages: a delay chain needs an even number >= 2")
    for i, (wn, wp, l) in enumerate(stages):
        if l < R["Gat.a"] - 1e-9:
            raise ValueError(f"stage {i}: L={l} um below the minimum {R['Gat.a']} um")
        if abs(snap(l / 2) * 2 - l) > 1e-9:
            raise ValueError(f"stage {i}: L={l} um is not twice a grid step (gate centred on a column)")


def stage_x(stages: list[Stage]) -> tuple[list[float], float]:
    """Leftmost column centre of each stage (from 0) and the span of all Activ."""
    xs, x = [], 0.0
    for k in range(0, len(stages), 2):
        if k:
            x = snap(x + pair_gap())
        xs.append(x)                                        # mirrored: Y g R
        x = snap(x + 2 * cont_to_gate(stages[k][2]))
        xs.append(x)                                        # natural: R g Y
        x = snap(x + 2 * cont_to_gate(stages[k + 1][2]))
    return xs, snap(x + 2 * END_EXT)


# --------------------------------------------------------------------- place ----
def place(name: str, stages: list[Stage]):
    _check(stages)
    r = _row()
    xs, span = stage_x(stages)
    sites = math.ceil((span + 2 * R["pSD.c"]) / r.site_width - 1e-9)
    c = RowCell(name, sites)
    c.frame()
    # the cell plan: the narrowest strips; wider stages widen their own (blocks.widen)
    y = plan(min(s[0] for s in stages), min(s[1] for s in stages))
    x0 = snap((c.width - span) / 2 + END_EXT)
    blocks = []
    for i, ((wn, wp, l), xc) in enumerate(zip(stages, xs)):
        wide = (wn, wp) != (y["wn"], y["wp"])
        # a wider stage sharing its rail column with a narrower one keeps that column narrow:
        # the wider Activ would come within Gat.d of the neighbour's (long) gate
        shared = i % 2 == 1 and (wn, wp) != stages[i - 1][:2]
        blocks.append(inv(c, snap(x0 + xc), y, flip=(i % 2 == 0),
                          wn=wn if wide else None, wp=wp if wide else None, l=l,
                          narrow_rail=shared, in_bar="low" if i == 0 else "pad",
                          thin_out=i < len(stages) - 1))
    c.pmos_implant(min([y["p0"]] + [b.p0 for b in blocks]))
    return c, y, blocks


# --------------------------------------------------------------------- route ----
def route(c: RowCell, y: dict, blocks) -> None:
    """Stage i's output column to stage i+1's input on a horizontal Metal2 track.

    Inner inputs rise from their gate contact on a Via1-landing-wide Metal1 bar only as far as
    the third Metal2 track of the upper band, and inner outputs are minimum-width columns:
    pin-width bars side by side would add input-to-output coupling (Miller-doubled) to every
    stage. The lowest track is left out: it sits at the gate contacts' height, where a Via1
    landing would come within M1.b of a contact landing. Nets inside a pair and nets between
    pairs do not overlap in x among themselves, so two tracks suffice; each Via1 gets its
    own Metal1 landing (V1 enclosure, endcaps along the bar).
    """
    tracks = m2_tracks(y)[1:3]
    v, e, ec = R["V1.a"] / 2, R["V1.c"], R["V1.c1"]
    m = v + e                      # bar as wide as its Via1 landing: no notch between them
    top = snap(tracks[-1] + v + ec)
    for b in blocks[1:]:
        x0, y0, x1, _ = b.pins["A"]
        xc = snap((x0 + x1) / 2)
        b.pins["A"] = (snap(xc - m), y0, snap(xc + m), top)
        c.rect("Metal1", *b.pins["A"])
    nets = {f"n{i + 1}": [b.pins["Y"], blocks[i + 1].pins["A"]] for i, b in enumerate(blocks[:-1])}
    route_m2(c, nets, tracks)
    for pts in c.vias.values():
        for xv, yv in pts:
            c.rect("Metal1", xv - v - e, yv - v - ec, xv + v + e, yv + v + ec)


# ------------------------------------------------------------------ add_pins ----
def add_pins(c: RowCell, blocks) -> None:
    c.label("A", "Metal1", blocks[0].pins["A"], "INPUT")
    c.label("X", "Metal1", blocks[-1].pins["Y"], "OUTPUT")


def dly(*, name: str, stages: list[Stage]) -> RowCell:
    """X = A after len(stages) inverters; stages = [(wn, wp, L) ...] from input to output."""
    c, y, blocks = place(name, list(stages))
    route(c, y, blocks)
    add_pins(c, blocks)
    return c
