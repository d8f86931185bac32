"""Design rules and GDS layers: the one place generators take them from.

Values come from c4m-pdk-ihpsg13g2's technology object (PDKMaster). Where the
kit's own DRC deck (sg13g2_maximal.drc) is stricter or has a rule the
technology object does not model, the kit value is used and the kit rule name
is given. Generators use ``RULES[...]`` and never write a rule value.
"""
from __future__ import annotations

import os
from pathlib import Path

from flintmux.errors import FlowError

try:
    from c4m.pdk import ihpsg13g2 as _c4m
except Exception as exc:  # pragma: no cover - set-up problem
    raise FlowError(f"c4m-pdk-ihpsg13g2 is not importable ({exc}); run `make setup`") from exc

_P = _c4m.tech.primitives

GRID = _c4m.tech.grid  # 0.005 um manufacturing grid

# GDS layer/datatype by the kit's layer names (c4m's table is the kit's map).
LAYERS: dict[str, tuple[int, int]] = dict(_c4m.gds_layers)
LAYERS.update({
    "Metal1.text": (8, 25),    # kit pin labels (sg13g2_stdcell.gds, read by run_lvs.py)
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 4),    # kit cells carry their boundary on 189/4 (c4m uses 189/0)
    "PolyRes": (128, 0),       # kit rppd body marker (LVS: polyres_drw; the kit's rppd PCell draws it)
})


def _rules() -> dict[str, float]:
    lv = _P["lvmosgate"]
    cont = _P["Cont"]
    via1 = _P["Via1"]
    r = {
        "Act.a": _P["Activ"].min_width,
        "Act.b": _P["Activ"].min_space,
        "Act.c": lv.min_sd_width,                       # S/D extension beyond gate
        "Gat.a": lv.min_width,                          # lv gate length
        "Gat.b": _P["GatPoly"].min_space,
        "Gat.c": lv.min_polyactive_extension,           # end cap
        "Gat.d": 0.07,                                  # kit Gat.d: GatPoly space to Activ
        "Cnt.a": cont.width,
        "Cnt.b": cont.min_space,
        "Cnt.c": cont.min_bottom_enclosure[0].max(),    # Activ enclosure of Cont
        "Cnt.d": cont.min_bottom_enclosure[1].max(),    # GatPoly enclosure of Cont
        "Cnt.e": 0.14,                                  # kit Cnt.e: Cont on GatPoly space to Activ
        "Cnt.f": lv.min_contactgate_space,
        "M1.a": _P["Metal1"].min_width,
        "M1.b": _P["Metal1"].min_space,
        "M1.c1": cont.min_top_enclosure[0].max(),       # endcap enclosure of Cont
        "M1.d": _P["Metal1"].min_area,
        "V1.a": via1.width,
        "V1.b": via1.min_space,
        "V1.c": via1.min_bottom_enclosure[0].min(),
        "V1.c1": via1.min_bottom_enclosure[0].max(),
        "M2.a": _P["Metal2"].min_width,
        "M2.c1": via1.min_top_enclosure[0].max(),       # Metal2 endcap enclosure of Via1
        # upper metals and vias (pad-pitch slices: supply straps, bias track)
        "V2.a": _P["Via2"].width,
        "V2.b": _P["Via2"].min_space,
        "V2.c1": _P["Via2"].min_bottom_enclosure[0].max(),   # Metal2 endcap enclosure of Via2
        "M3.c1": _P["Via2"].min_top_enclosure[0].max(),      # Metal3 endcap enclosure of Via2
        "V3.a": _P["Via3"].width,
        "V3.b": _P["Via3"].min_space,
        "V3.c1": _P["Via3"].min_bottom_enclosure[0].max(),   # Metal3 endcap enclosure of Via3
        "M4.c1": _P["Via3"].min_top_enclosure[0].max(),      # Metal4 endcap enclosure of Via3
        # issue 20 (transmitter top): the supply stack from a slice strap (Metal3) up to the
        # routed block's TopMetal power ring
        "V4.a": _P["Via4"].width,
        "V4.b": _P["Via4"].min_space,
        "V4.c1": _P["Via4"].min_bottom_enclosure[0].max(),   # Metal4 endcap enclosure of Via4
        "M5.c1": _P["Via4"].min_top_enclosure[0].max(),      # Metal5 endcap enclosure of Via4
        "Vn.b1": 0.29,                                  # kit V2.b1..V4.b1: via space in arrays of 4 x 4 and more
        "TV1.a": _P["TopVia1"].width,
        "TV1.b": _P["TopVia1"].min_space,
        "TV1.c": 0.10,                                  # kit TV1.c: Metal5 enclosure of TopVia1 (c4m: 0.01)
        "TV1.d": _P["TopVia1"].min_top_enclosure[0].max(),   # TopMetal1 enclosure of TopVia1
        "TV2.a": _P["TopVia2"].width,
        "TV2.b": _P["TopVia2"].min_space,
        "TV2.c": _P["TopVia2"].min_bottom_enclosure[0].max(),  # TopMetal1 enclosure of TopVia2
        "TV2.d": _P["TopVia2"].min_top_enclosure[0].max(),     # TopMetal2 enclosure of TopVia2
        "TM1.a": _P["TopMetal1"].min_width,
        "TM1.b": _P["TopMetal1"].min_space,
        "TM2.a": _P["TopMetal2"].min_width,
        "TM2.b": _P["TopMetal2"].min_space,
        "M3.a": _P["Metal3"].min_width,
        "M3.b": _P["Metal3"].min_space,
        "M4.a": _P["Metal4"].min_width,
        "M4.b": _P["Metal4"].min_space,
        "NW.b": _P["NWell"].min_space,
        "NW.b1": 1.80,                                  # kit NW.b1: PWell between NWells of different nets
        "pSD.b": _P["pSD"].min_space,
        "M2.b": _P["Metal2"].min_space,
        "NW.a": _P["NWell"].min_width,
        "NW.c": 0.31,                                   # kit NW.c: NWell enclosure of P+Activ
        "NW.d": 0.31,                                   # kit NW.d (c4m has 0.24): space to N+Activ
        "NW.e": 0.24,                                   # kit NW.e: enclosure of NWell tie
        "pSD.a": _P["pSD"].min_width,
        "pSD.c": 0.18,                                  # kit pSD.c: enclosure of P+Activ in NWell
        "pSD.c1": _P["Activ"].min_implant_enclosure_same_type[0].max(),  # tie in substrate
        "pSD.d": 0.18,                                  # kit pSD.d: space to N+Activ in PWell
        "pSD.d1": 0.03,                                 # kit pSD.d1: space to N+Activ in NWell
        "pSD.i": _P["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].max(),
        "pSD.j": 0.30,                                  # kit pSD.j: space to NFET gate
        # kit M1.e (Metal1 wider than 0.3 um) and Mn.e (Metal2..5 wider than 0.39 um): space
        # of a wide line over a parallel run of more than 1 um (the driver slice's risers
        # beside the supply spines and its PAD riser)
        "M1.e": 0.22,
        "M2.e": 0.24,
        "M3.e": 0.24,
    }
    return {k: round(float(v), 4) for k, v in r.items()}


RULES = _rules()


def _rppd_rules() -> dict[str, float]:
    """rppd (issue 19: the termination slice), from c4m's Rppd resistor primitive."""
    r, sal = _P["Rppd"], _P["SalBlock"]
    return {k: round(float(v), 4) for k, v in {
        "Rppd.a": r.min_width,                          # body width
        "Rppd.e": r.min_length,                         # body (SalBlock) length
        "Rppd.c": r.min_contact_space,                  # SalBlock to Cont, min AND max (kit Rppd.c)
        "Sal.c": r.min_indicator_extension[0],          # SalBlock over the body's sides
        "Rppd.b": r.min_implant_enclosure[0].max(),     # pSD enclosure of the poly
        "Rppd.d": r.min_implant_enclosure[1].max(),     # EXTBlock enclosure of the poly
        "Sal.a": sal.min_width,
        "Sal.b": sal.min_space,
    }.items()}


RULES.update(_rppd_rules())


def snap(v: float) -> float:
    """Round to the manufacturing grid (generators compute, then snap)."""
    return round(round(v / GRID) * GRID, 4)


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, or a one-line FlowError saying how to set it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set; export PDK_ROOT=/opt/pdk (the folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise FlowError(f"IHP SG13G2 kit not found at {kit}; set PDK_ROOT to the folder holding ihp-sg13g2")
    return kit


def kit_file(rel: str) -> Path:
    p = kit_root() / rel
    if not p.exists():
        raise FlowError(f"kit file missing: {p}; check the IHP SG13G2 install under PDK_ROOT")
    return p
