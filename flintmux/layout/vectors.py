"""Input sequences for the functional check of sequential cells."""
from __future__ import annotations

import itertools

# Warm-up rows before the model's state is known: one full clock period.
SERIALISER_WARMUP = 3


def serialiser(*, clock: str = "CK", rise: str = "D0", fall: str = "D1") -> list[dict[str, int]]:
    """Half-rate serialiser sequence: never changes data and clock in one step.

    Per data pair (a, b): with CK=0 set rise-data to a; CK rises (Y = a); with
    CK=1 set fall-data to b and flip rise-data (Y must hold a); CK falls
    (Y = b); flip fall-data (Y must hold b). All four (a, b) pairs, then again
    in reverse order so every transition of Y is exercised.
    """
    pairs = list(itertools.product((0, 1), repeat=2))
    pairs += pairs[::-1]
    v = {clock: 0, rise: 0, fall: 1}
    seq = [dict(v)]
    for a, b in pairs:
        v[rise] = a; seq.append(dict(v))
        v[clock] = 1; seq.append(dict(v))
        v[fall] = b; v[rise] = 1 - a; seq.append(dict(v))
        v[clock] = 0; seq.append(dict(v))
        v[fall] = 1 - b; seq.append(dict(v))
    return seq
