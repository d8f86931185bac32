"""A small reader for Liberty files (ours and the kit's): groups, attributes,
NLDM tables, and bilinear lookup the way STA interpolates them."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from flintmux.errors import FlowError

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


def parse(text: str) -> Group:
    toks = _TOKEN.findall(_strip_comments(text))
    pos = 0

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group(kind: str, name: str) -> Group:
        nonlocal pos
        g = Group(kind, name)
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            if t == ";":
                pos += 1
                continue
            key = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs[key] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group(key, ",".join(args)))
                else:
                    g.complex[key] = args
        return g

    if len(toks) < 4 or toks[1] != "(":
        raise FlowError("not a Liberty file (no library group)")
    pos = 0
    kind = toks[pos]
    pos += 2
    name = unq(toks[pos])
    pos += 3
    return group(kind, name)


@lru_cache(maxsize=16)
def load(path: Path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"Liberty file missing: {p}; run `make build` (python -m flintmux.char)")
    return parse(p.read_text(errors="replace"))


def cell(lib: Group, name: str) -> Group:
    c = lib.sub("cell", name)
    if not c:
        raise FlowError(f"cell {name} not in Liberty library {lib.name}")
    return c[0]


def _floats(s: str) -> list[float]:
    return [float(v) for v in s.replace(",", " ").split()]


def table(g: Group, templates: dict[str, Group]) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values rows) of an NLDM table, axes from its template if absent."""
    tpl = templates.get(g.name)
    i1 = g.complex.get("index_1") or (tpl.complex.get("index_1") if tpl else None)
    i2 = g.complex.get("index_2") or (tpl.complex.get("index_2") if tpl else None)
    vals = g.complex["values"]
    rows = [_floats(v) for v in vals]
    x = _floats(" ".join(i1)) if i1 else [0.0]
    y = _floats(" ".join(i2)) if i2 else [0.0]
    if len(rows) == 1 and len(x) > 1 and len(rows[0]) == len(x) * len(y):
        rows = [rows[0][i * len(y):(i + 1) * len(y)] for i in range(len(x))]
    return x, y, rows


def _interp1(xs: list[float], x: float) -> tuple[int, float]:
    if len(xs) == 1:
        return 0, 0.0
    i = max(0, min(len(xs) - 2, next((k for k in range(len(xs) - 1) if x <= xs[k + 1]), len(xs) - 2)))
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def lookup(tab, slew: float, load: float) -> float:
    """Bilinear interpolation (extrapolation at the ends), as STA does."""
    x, y, v = tab
    i, fx = _interp1(x, slew)
    j, fy = _interp1(y, load)
    if len(x) == 1:
        return v[0][j] + fy * (v[0][j + 1] - v[0][j]) if len(y) > 1 else v[0][0]
    if len(y) == 1:
        return v[i][0] + fx * (v[i + 1][0] - v[i][0])
    a = v[i][j] + fy * (v[i][j + 1] - v[i][j])
    b = v[i + 1][j] + fy * (v[i + 1][j + 1] - v[i + 1][j])
    return a + fx * (b - a)


def templates(lib: Group) -> dict[str, Group]:
    return {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}


def arcs(lib: Group, cellname: str):
    """Yield (output pin, related pin, timing_type, timing group) of a cell."""
    c = cell(lib, cellname)
    for pin in c.sub("pin"):
        for t in pin.sub("timing"):
            yield pin.name, t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational"), t


def delay(lib: Group, cellname: str, out: str, rel: str, kind: str, slew: float, load: float,
          timing_type: str | None = None) -> float | None:
    """cell_rise / cell_fall / rise_transition / fall_transition at (slew ns, load pF)."""
    tpl = templates(lib)
    vals = []
    for o, r, tt, t in arcs(lib, cellname):
        if o == out and r == rel and (timing_type is None or tt == timing_type):
            g = t.sub(kind)
            if g:
                vals.append(lookup(table(g[0], tpl), slew, load))
    return max(vals) if vals else None


def pin_cap(lib: Group, cellname: str, pin: str) -> float | None:
    c = cell(lib, cellname)
    p = c.sub("pin", pin)
    return float(p[0].attrs["capacitance"]) if p and "capacitance" in p[0].attrs else None
