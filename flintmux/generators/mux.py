"""2:1 multiplexers composed from stage blocks (generators/blocks.py).

mux2ti   tri-state-inverter style: S -> SB; tinv(A0, TE_B=S), tinv(A1, TE_B=SB)
         onto node n; output inverter n -> X with ``nf`` fingers (the drive).
sermux   the thesis's dual-edge flip-flop as a half-rate serialiser: a latch on
         D0 transparent while CK=0, a latch on D1 transparent while CK=1, each a
         clocked inverter plus a clocked keeper, and a clock-selected tri-state
         mux. While CK=1 Y = D0 taken at the CK rising edge; while CK=0 Y = D1
         taken at the falling edge.
"""
from __future__ import annotations

from .blocks import compose

# The inner stages use the template's largest widths that keep both gate-contact
# tracks (see blocks.plan); drive is set by output-inverter fingers.
WN, WP = 0.64, 0.90


def mux2ti(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """X = S ? A1 : A0, tri-state-inverter style; nf output fingers (1, 2, 4 ...)."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    stages = [
        ("inv", {}, {"A": "S", "Y": "SB"}),
        ("tinv", {}, {"A": "A0", "TE_B": "S", "Y": "n"}),
        ("tinv", {}, {"A": "A1", "TE_B": "SB", "Y": "n"}),
        ("inv", {"nf": nf}, {"A": "n", "Y": "X"}),
    ]
    pins = {"S": ("0", "A"), "A0": ("1", "A"), "A1": ("2", "A"), "X": ("3", "Y")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("X",))


def sermux(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """Half-rate 2:1 serialiser (D0, D1, CK -> Y); nf output-inverter fingers."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    stages = [
        ("inv", {}, {"A": "CK", "Y": "CKB"}),
        ("tinv", {}, {"A": "D0", "TE_B": "CK", "Y": "l0"}),      # latch 0 in, open while CK=0
        ("inv", {}, {"A": "l0", "Y": "l0b"}),
        ("tinv", {}, {"A": "l0b", "TE_B": "CKB", "Y": "l0"}),    # latch 0 keeper, CK=1
        ("tinv", {}, {"A": "l0b", "TE_B": "CKB", "Y": "yn"}),    # mux: D0 while CK=1
        ("inv", {"nf": nf}, {"A": "yn", "Y": "Y"}),
        ("tinv", {}, {"A": "l1b", "TE_B": "CK", "Y": "yn"}),     # mux: D1 while CK=0
        ("tinv", {}, {"A": "l1b", "TE_B": "CK", "Y": "l1"}),     # latch 1 keeper, CK=0
        ("inv", {}, {"A": "l1", "Y": "l1b"}),
        ("tinv", {}, {"A": "D1", "TE_B": "CKB", "Y": "l1"}),     # latch 1 in, open while CK=1
    ]
    pins = {"CK": ("0", "A"), "D0": ("1", "A"), "Y": ("5", "Y"), "D1": ("9", "A")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("Y",))


def mux2tg(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """X = S ? A1 : A0, transmission-gate style: input inverters, a TG pair,
    an output inverter with nf fingers; S -> SB by its own inverter."""
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    stages = [
        ("inv", {}, {"A": "S", "Y": "SB"}),
        ("tgmux", {}, {"A0": "A0", "A1": "A1", "S1": "S", "S2": "S", "SB1": "SB", "SB2": "SB",
                       "Y": "n"}),
        ("inv", {"nf": nf}, {"A": "n", "Y": "X"}),
    ]
    pins = {"S": ("0", "A"), "A0": ("1", "A0"), "A1": ("1", "A1"), "X": ("2", "Y")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("X",))
