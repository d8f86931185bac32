"""The serialisers composed from stage blocks (generators/blocks.py).

(The plain 2:1 muxes have their own compact generators: generators/mux2tg.py for the
transmission-gate cells, generators/mux2ti.py for the clocked-inverter cells.)

sermux   the thesis's dual-edge flip-flop as a half-rate serialiser: a C2MOS
         latch on D0 transparent while CK=0 and one on D1 transparent while
         CK=1, a clock-selected transmission-gate pair fed by the latch output
         inverters, then the output inverter. While CK=1 Y = D0 taken at the CK
         rising edge; while CK=0 Y = D1 taken at the falling edge (see sermux).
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


# Serialiser device groups (issue 12): (fingers or parallel blocks, wn, wp per finger, um).
# Chosen by bench/sermux_sizing.py (reports/sermux_sizing.md); the CDL repeats them.
SERMUX_SIZES = {
    "cbi": (6, 0.74, 1.12),    # CK pin -> ckn, the clock input buffer's first inverter (CK pin ~ the kit's)
    "cbo": (12, 0.74, 1.12),   # ckn -> cki, the local driver that owns the internal clock wire
    "ckb": (2, 0.74, 0.90),    # CK -> CKB inverter (narrow P: CKB rise matched to CKD's)
    "ckd": (1, 0.64, 0.90),    # CK -> CKD always-on transmission gates
    "ckl": (1, 0.74, 1.12),    # CK -> a latch's own complement clock (one per latch)
    "di": (1, 0.74, 1.12),     # D -> latch input inverter (hold margin, light D pin)
    "li": (2, 0.64, 0.90),     # latch input (C2MOS), parallel blocks
    "lk": (1, 0.30, 0.30),     # latch keeper (clocked, weak)
    "lf": (2, 0.74, 1.12),     # latch output inverter (drives the mux)
    "tg": (1, 0.64, 0.90),     # mux transmission gates
    "odrv": (2, 0.74, 0.90),   # yn -> Y, the drive (narrow P: equal rise and fall)
}
# drive 2: one more output finger; wins from about 40 fF (reports/eye.md)
SERMUX_X2 = {"odrv": (3, 0.74, 0.80)}


# The internal clock cki on the outermost Metal2 tracks (one Metal2 neighbour, the rail on the
# other side) and its inverted nets kept off the tracks beside it; the clock inverters' input
# bars low, so cki carries little wiring (reports/sermux_wiring.md).
CK_IN: dict = {"in_bar": "low"}
CKB_IN: dict = {"in_bar": "low"}
QUIET: tuple = ("cki",)


def sermux(*, name: str, sizes: dict | None = None, wn: float = WN, wp: float = WP):
    """Half-rate 2:1 serialiser (D0, D1, CK -> Y; issue 12 topology). The CK pin drives
    only a clock input buffer (CK -> ckn -> cki, in the middle of the row); every clock
    device below takes the internal clock cki, so a strong local inverter owns that wire
    (it runs on the outermost Metal2 tracks, its inverted nets off the tracks beside it).
    Left to right:

    * D0 -> d0b (input inverter: hold margin against the clock splitter's delay,
      and a light D pin);
    * latch 0: ckl0 = !CK (its own clock complement), a C2MOS input stage
      d0b -> l0 with the clock devices next to l0, transparent while CK=0, a
      weak clocked keeper, and the output inverter l0 -> l0b (= !D0);
    * the clock input buffer CK -> ckn -> cki;
    * clock splitter: CKB = !cki (inverter) and CKD = cki (always-on transmission
      gates), matched, so each mux gate opens on both halves at once;
    * the mux: transmission gates l0b -> yn while CK=1, l1b -> yn while CK=0
      (driven nodes, never a storage node: no charge sharing);
    * yn -> Y, the drive;
    * latch 1, mirrored, transparent while CK=1.

    CKB/CKD run only from the splitter to the mux beside it; the latches take cki
    and their own complement, so no long clock pair loads the splitter.
    sizes: group -> (count, wn, wp) overriding SERMUX_SIZES: inverter fingers, or
    parallel blocks for ckd, li and tg (their strips at most the cell plan's).
    """
    sz = {**SERMUX_SIZES, **(sizes or {})}
    unknown = set(sz) - set(SERMUX_SIZES)
    if unknown:
        raise ValueError(f"unknown sermux size groups {sorted(unknown)}; known {sorted(SERMUX_SIZES)}")
    for g, (n, _, _) in sz.items():
        if n < 1:
            raise ValueError(f"{g}: count {n} must be >= 1")
    if sz["lk"][0] != 1:
        raise ValueError("lk: one keeper per latch")

    def w(g):
        return {"wn": sz[g][1], "wp": sz[g][2]}

    def inv(g, flip=False, **kw):
        return {"nf": sz[g][0], **w(g), "flip": flip, **kw}

    nli = sz["li"][0]
    li = {"clock_out": True, **w("li")}
    # (on while CK=1, on while CK=0) for latch i: EN is the NMOS gate, ENB the PMOS gate
    lat = {i: ({"EN": "cki", "ENB": f"ckl{i}"}, {"EN": f"ckl{i}", "ENB": "cki"}) for i in (0, 1)}
    # flips make neighbouring rail columns (and the latch input/keeper outputs) shared
    named = [
        ("di0", ("inv", inv("di"), {"A": "D0", "Y": "d0b"})),
        ("ckl0", ("inv", inv("ckl", True, **CK_IN), {"A": "cki", "Y": "ckl0"})),
        *[("li0", ("cinv", {**li, "flip": i % 2 == 0}, {"A": "d0b", "Y": "l0", **lat[0][1]}))
          for i in range(nli)],
        ("lk0", ("cinv", {**w("lk"), "flip": nli % 2 == 0}, {"A": "l0b", "Y": "l0", **lat[0][0]})),
        ("lf0", ("inv", inv("lf"), {"A": "l0", "Y": "l0b"})),
        ("cbi", ("inv", inv("cbi"), {"A": "CK", "Y": "ckn"})),
        ("cbo", ("inv", inv("cbo"), {"A": "ckn", "Y": "cki"})),
        ("ckb", ("inv", inv("ckb", **CKB_IN), {"A": "cki", "Y": "CKB"})),
        *[("ckd", ("tgon", w("ckd"), {"A": "cki", "Y": "CKD"})) for _ in range(sz["ckd"][0])],
        *[("tg", ("tgpair", w("tg"), {"A0": "l0b", "A1": "l1b", "Y": "yn",
                                      "N1": "CKD", "P1": "CKB", "N2": "CKB", "P2": "CKD"}))
          for _ in range(sz["tg"][0])],
        ("odrv", ("inv", inv("odrv"), {"A": "yn", "Y": "Y"})),
        ("lf1", ("inv", inv("lf", True), {"A": "l1", "Y": "l1b"})),
        ("lk1", ("cinv", {**w("lk"), "flip": nli % 2 == 1}, {"A": "l1b", "Y": "l1", **lat[1][1]})),
        *[("li1", ("cinv", {**li, "flip": i % 2 == 1}, {"A": "d1b", "Y": "l1", **lat[1][0]}))
          for i in range(nli)],
        ("ckl1", ("inv", inv("ckl", **CK_IN), {"A": "cki", "Y": "ckl1"})),
        ("di1", ("inv", inv("di", True), {"A": "D1", "Y": "d1b"})),
    ]
    idx = {k: str(i) for i, (k, _) in enumerate(named)}
    pins = {"D0": (idx["di0"], "A"), "D1": (idx["di1"], "A"), "CK": (idx["cbi"], "A"), "Y": (idx["odrv"], "Y")}
    return compose(name, [st for _, st in named], wn=wn, wp=wp, pins=pins, outputs=("Y",), quiet=QUIET)
