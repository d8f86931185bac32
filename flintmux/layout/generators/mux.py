"""2:1 multiplexers composed from stage blocks (generators/blocks.py).

mux2ti   tri-state-inverter style: S -> SB; clocked inverters on A0 (on while
         S=0) and A1 (on while S=1) share their output n; n -> X by an output
         inverter with ``nf`` fingers (the drive). Ten sites at x1.
mux2tg   transmission-gate style: input inverters, a TG pair onto n, the
         output inverter; S -> SB by its own inverter. (x2, x4; the x1 cell has
         its own compact generator, generators/mux2tg.py.)
sermux   the thesis's dual-edge flip-flop as a half-rate serialiser: a latch on
         D0 transparent while CK=0, a latch on D1 transparent while CK=1 (each a
         clocked inverter, an inverter and a clocked keeper), and a
         clock-selected pair of clocked inverters onto yn, then the output
         inverter. While CK=1 Y = D0 taken at the CK rising edge; while CK=0
         Y = D1 taken at the falling edge. CK and its complement CKB (one
         two-finger inverter in the middle of the row) drive every clocked stage
         directly.
"""
from __future__ import annotations

from flintmux.layout.generators.blocks import compose

# Strip widths: the largest that keep both gate-contact tracks (blocks.plan);
# drive is set by output-inverter fingers.
WN, WP = 0.64, 0.90
# Output (and clock-complement) inverters use the widest strips an inverter block
# takes (blocks.widen), so the x1 output matches the kit's mux2_1 drive.
OUT = {"wn": 0.74, "wp": 1.12}

F = {"flip": True}


def _nf(nf: int) -> int:
    if nf < 1:
        raise ValueError(f"nf={nf} must be >= 1")
    return nf


def mux2ti(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """X = S ? A1 : A0, clocked-inverter style; nf output fingers (1, 2, 4 ...)."""
    stages = [
        ("inv", F, {"A": "S", "Y": "SB"}),
        ("cinv", {}, {"A": "A0", "EN": "SB", "ENB": "S", "Y": "n"}),
        ("cinv", F, {"A": "A1", "EN": "S", "ENB": "SB", "Y": "n"}),
        ("inv", {"nf": _nf(nf), **OUT}, {"A": "n", "Y": "X"}),
    ]
    pins = {"S": ("0", "A"), "A0": ("1", "A"), "A1": ("2", "A"), "X": ("3", "Y")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("X",))


def mux2tg(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """X = S ? A1 : A0, transmission-gate style; nf output fingers."""
    stages = [
        ("inv", F, {"A": "S", "Y": "SB"}),
        ("tgmux", {}, {"A0": "A0", "A1": "A1", "S1": "S", "S2": "S", "SB1": "SB", "SB2": "SB",
                       "Y": "n"}),
        ("inv", {"nf": _nf(nf), **OUT}, {"A": "n", "Y": "X"}),
    ]
    pins = {"S": ("0", "A"), "A0": ("1", "A0"), "A1": ("1", "A1"), "X": ("2", "Y")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("X",))


def sermux(*, name: str, nf: int = 1, wn: float = WN, wp: float = WP):
    """Half-rate 2:1 serialiser (D0, D1, CK -> Y); nf output-inverter fingers."""
    on_ck1 = {"EN": "CK", "ENB": "CKB"}      # clocked stage on while CK=1
    on_ck0 = {"EN": "CKB", "ENB": "CK"}      # on while CK=0
    stages = [
        ("inv", F, {"A": "l0", "Y": "l0b"}),                     # 0 latch 0 inverter
        ("inv", {"nf": 2, **OUT}, {"A": "CK", "Y": "CKB"}),      # 1 clock complement
        ("cinv", {}, {"A": "l0b", "Y": "l0", **on_ck1}),         # 2 latch 0 keeper
        ("cinv", F, {"A": "D0", "Y": "l0", **on_ck0}),           # 3 latch 0 input
        ("cinv", {}, {"A": "l0b", "Y": "yn", **on_ck1}),         # 4 mux leg: D0 while CK=1
        ("cinv", F, {"A": "l1b", "Y": "yn", **on_ck0}),          # 5 mux leg: D1 while CK=0
        ("inv", {"nf": _nf(nf), **OUT}, {"A": "yn", "Y": "Y"}),  # 6 output
        ("cinv", {}, {"A": "l1b", "Y": "l1", **on_ck0}),         # 7 latch 1 keeper
        ("cinv", F, {"A": "D1", "Y": "l1", **on_ck1}),           # 8 latch 1 input
        ("inv", {}, {"A": "l1", "Y": "l1b"}),                    # 9 latch 1 inverter
    ]
    pins = {"CK": ("1", "A"), "D0": ("3", "A"), "D1": ("8", "A"), "Y": ("6", "Y")}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("Y",))
