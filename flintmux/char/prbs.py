"""PRBS7 pattern generator: polynomial x^7 + x^6 + 1, seed 0b1111111 (all ones).

Fibonacci LFSR, 7-bit state ``s``; every step

    new = bit6(s) XOR bit5(s)        (taps 7 and 6, counted from 1)
    s   = ((s << 1) | new) & 0x7f
    output bit = new

From a non-zero seed the state runs through all 127 non-zero values, so the
output has period 127 with 64 ones and 63 zeros.

``python -m flintmux.char.prbs`` regenerates tests/cases/prbs7.txt (one period).
"""
from __future__ import annotations

import sys
from pathlib import Path

ORDER = 7
TAPS = (7, 6)          # x^7 + x^6 + 1
SEED = 0x7F            # all ones
PERIOD = 2 ** ORDER - 1
CASE_FILE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "prbs7.txt"


def lfsr_states(n: int, seed: int = SEED):
    """Yield (state_after_step, output_bit) for n steps."""
    if not 0 < seed < 2 ** ORDER:
        raise ValueError(f"seed must be a non-zero {ORDER}-bit value, got {seed}")
    s = seed
    for _ in range(n):
        new = ((s >> (TAPS[0] - 1)) ^ (s >> (TAPS[1] - 1))) & 1
        s = ((s << 1) | new) & (2 ** ORDER - 1)
        yield s, new


def prbs7(n: int = PERIOD, seed: int = SEED) -> list[int]:
    return [b for _, b in lfsr_states(n, seed)]


def render(bits: list[int] | None = None) -> str:
    bits = prbs7() if bits is None else bits
    return ("# PRBS7, x^7 + x^6 + 1, Fibonacci LFSR, seed 0b1111111 (all ones)\n"
            "# one period (127 bits), first bit first; written by `python -m flintmux.char.prbs`\n"
            + "".join(str(b) for b in bits) + "\n")


def load(path: Path = CASE_FILE) -> list[int]:
    """Bits of a pattern file: '#' lines are comments, whitespace is ignored."""
    bits: list[int] = []
    for line in Path(path).read_text().splitlines():
        if line.lstrip().startswith("#"):
            continue
        for ch in line.strip():
            if ch.isspace():
                continue
            if ch not in "01":
                raise ValueError(f"{path}: unexpected character {ch!r} in pattern")
            bits.append(int(ch))
    return bits


def main(argv: list[str] | None = None) -> int:
    CASE_FILE.parent.mkdir(parents=True, exist_ok=True)
    CASE_FILE.write_text(render())
    print(f"wrote {CASE_FILE} ({PERIOD} bits)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
