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


# Serialiser device groups (issue 12): (fingers or parallel blocks, wn, wp per finger, um).
# Chosen by bench/sermux_sizing.py (reports/sermux_sizing.md); the CDL repeats them.
SERMUX_SIZES = {
    "ckb": (1, 0.74, 1.12),    # CK -> CKB inverter
    "ckd": (1, 0.64, 0.90),    # CK -> CKD always-on transmission gate
    "li": (1, 0.64, 0.90),     # latch input (C2MOS)
    "lk": (1, 0.30, 0.30),     # latch keeper (clocked, weak)
    "lf": (1, 0.74, 1.12),     # latch output inverter (drives the mux)
    "tg": (1, 0.64, 0.90),     # mux transmission gates
    "di": (1, 0.74, 1.12),     # D -> latch input inverter (hold margin, light D pin)
    "odrv": (1, 0.74, 1.12),   # ynb -> Y (the drive)
}
_PARALLEL = ("ckd", "li", "lk", "tg")      # blocks repeated side by side; the others are inverter fingers


def sermux(*, name: str, sizes: dict | None = None, wn: float = WN, wp: float = WP):
    """Half-rate 2:1 serialiser (D0, D1, CK -> Y), issue 12 topology.

    * clock splitter: CKB = !CK (inverter), CKD = CK through an always-on
      transmission gate, so CKB and CKD switch together;
    * two C2MOS latches, clock devices next to the storage node: l0 = !D0
      transparent while CK=0, l1 = !D1 while CK=1; each with an output
      inverter (l0 -> l0b) and a weak clocked keeper;
    * a transmission-gate pair driven by the latch output inverters onto yn
      (l0b while CK=1, l1b while CK=0): no TG touches a storage node;
    * yn -> ynb -> Y.

    sizes: group -> (count, wn, wp) overriding SERMUX_SIZES (see there).
    """
    sz = {**SERMUX_SIZES, **(sizes or {})}
    unknown = set(sz) - set(SERMUX_SIZES)
    if unknown:
        raise ValueError(f"unknown sermux size groups {sorted(unknown)}; known {sorted(SERMUX_SIZES)}")
    for g, (n, gwn, gwp) in sz.items():
        if n < (0 if g == "ckd" else 1):
            raise ValueError(f"{g}: count {n} must be >= 1")
    # ckd count 0: no transmission gate, the clocked stages take CK itself
    ckd = "CKD" if sz["ckd"][0] else "CK"
    on_ck1 = {"EN": ckd, "ENB": "CKB"}        # clocked stage on while CK=1
    on_ck0 = {"EN": "CKB", "ENB": ckd}        # on while CK=0

    def w(g):
        return {"wn": sz[g][1], "wp": sz[g][2]}

    def inv(g, flip=False):
        return {"nf": sz[g][0], **w(g), "flip": flip}

    nli, nck = sz["li"][0], sz["ckb"][0]
    li = {"clock_out": True, **w("li")}
    # left to right: clock splitter, latch 0, mux, latch 1, output. The latch
    # output inverters sit either side of the mux, so l0b and l1b end at its two
    # outer columns and share one Metal2 track; CKB, CKD, l0b/l1b and yn fill the
    # upper band.
    named = [
        ("di0", ("inv", inv("di"), {"A": "D0", "Y": "d0b"})),
        *[("li0", ("cinv", {**li, "flip": i % 2 == 0}, {"A": "d0b", "Y": "l0", **on_ck0})) for i in range(nli)],
        ("lk0", ("cinv", {**w("lk"), "flip": nli % 2 == 0}, {"A": "l0b", "Y": "l0", **on_ck1})),
        ("lf0", ("inv", inv("lf"), {"A": "l0", "Y": "l0b"})),
        ("ckb", ("inv", inv("ckb"), {"A": "CK", "Y": "CKB"})),
        *[("ckd", ("tgon", w("ckd"), {"A": "CK", "Y": "CKD"})) for _ in range(sz["ckd"][0])],
        *[("tg", ("tgpair", w("tg"), {"A0": "l0b", "A1": "l1b", "Y": "yn",
                                      "N1": ckd, "P1": "CKB", "N2": "CKB", "P2": ckd}))
          for _ in range(sz["tg"][0])],
        ("odrv", ("inv", inv("odrv"), {"A": "yn", "Y": "Y"})),
        ("lf1", ("inv", inv("lf", True), {"A": "l1", "Y": "l1b"})),
        ("lk1", ("cinv", {**w("lk"), "flip": nli % 2 == 1}, {"A": "l1b", "Y": "l1", **on_ck0})),
        *[("li1", ("cinv", {**li, "flip": i % 2 == 1}, {"A": "d1b", "Y": "l1", **on_ck1})) for i in range(nli)],
        ("di1", ("inv", inv("di", True), {"A": "D1", "Y": "d1b"})),
    ]
    if sz["lk"][0] != 1:
        raise ValueError("lk: one keeper per latch")
    stages = [s for _, s in named]
    idx = {k: str(i) for i, (k, _) in enumerate(named)}
    pins = {"D0": (idx["di0"], "A"), "D1": (idx["di1"], "A"), "CK": (idx["ckb"], "A"), "Y": (idx["odrv"], "Y")}
    # CKD and CKB switch against each other: top and bottom of each Metal2 band
    # (blocks.m2_tracks order: upper band bottom-up, then lower band bottom-up)
    prefer = {ckd: (3, 6), "CKB": (0, 4)}
    return compose(name, stages, wn=wn, wp=wp, pins=pins, outputs=("Y",), prefer=prefer)
