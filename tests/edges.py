"""Values just past and just inside a gate's limit, as a file would print them (issue 26:
every tolerance gate shown to bite just past its limit and not just inside, on both sides)."""
from __future__ import annotations

import re
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal


def sig_step(x: float, sig: int) -> Decimal:
    """The step of the last digit of x printed with `sig` significant digits."""
    return Decimal(1).scaleb(Decimal(repr(abs(x))).adjusted() - (sig - 1))


def edge_values(ref: float, edge: float, step: Decimal) -> tuple[Decimal, Decimal]:
    """(just past, just inside) the limit `edge` of a value `ref` (on the side where edge lies):
    the nearest multiples of `step` beyond and within it, each at least a tenth of a step from
    it so the gate's float arithmetic cannot tip it. With edge == ref (nothing allowed) just
    past is one step beyond and just inside is ref itself."""
    if edge == ref:
        return Decimal(repr(ref)) + step, Decimal(repr(ref))
    sign = 1 if edge > ref else -1
    n = Decimal(repr(edge)) / step
    up, down = n.to_integral_value(ROUND_FLOOR) + 1, n.to_integral_value(ROUND_CEILING) - 1
    past, inside = (up, down) if sign > 0 else (down, up)
    past, inside = past * step, inside * step
    if abs(float(past) - edge) < float(step) / 10:
        past += sign * step
    if abs(float(inside) - edge) < float(step) / 10:
        inside -= sign * step
    return past, inside


def scaled_cell_rise(text: str, factor: float) -> str:
    """A Liberty text with every value of the first A -> Y cell_rise table (the first timing
    group related to A) times `factor`, printed as the writer prints: how shared case
    c-gate-edges made its files, applied to today's file."""
    from flintmux.views import liberty
    t0 = text.index('related_pin : "A";')
    v0 = text.index("values (", text.index("cell_rise (", t0)) + len("values (")
    v1 = text.index(");", v0)
    body = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: liberty.fmt(float(m.group(0)) * factor), text[v0:v1])
    return text[:v0] + body + text[v1:]
