"""Compare a freshly characterized Liberty set with another one (by default the committed one),
value by value, within stated tolerances.

    python -m flintmux.char.compare [--new ROOT] [--ref ROOT] [--corner C ...] [--common] [CELL ...]

--new (default build/views, where ``python -m flintmux.char`` writes) and --ref (default
the repository) hold cells/<cell>/<cell>_<corner>.lib. Every number of every group below the
library's header is matched by its place (cell, pin, timing group keyed by related_pin /
timing_type / when, table name, row, column); a group or value that is in one set and not in
the other is reported as a structural difference (--common: counted, not judged). The header's
own attributes (units, thresholds, defaults) are not compared: the writer fixes them.

Tolerances (``TOL``; a value passes if |new - ref| is at most the larger of the relative bound
times |ref| and the absolute bound, so it passes within EITHER; the absolute bound keeps values
near zero from failing on noise). Each class [in brackets] is shown to bite just past each of
its bounds, above and below the reference, in tests/test_char_compare.py:

* [timing] delays and transitions (cell_*, *_transition): 1 % or 1 ps;
* [constraint] setup/hold constraints: 3 % or 5 ps. The search resolves 2 ps, but the limit
  (clock-to-output pushed out by 10 %) sits where the pushout changes ~2 %/ps, so a 1 % change
  of the reference delay (step pattern, netlist order) moves it ~5 ps: flintmux_sermux_1 moved
  up to 7.3 ps (2.3 %) with the step limit (issue 8) and 10.9 ps (2.2 %) with this search;
* [power] internal energy tables: 3 % or 0.02 fJ, the absolute bound raised to 0.5 % of the
  point's load energy C VDD^2 where that is larger (``LOAD_ENERGY_FRAC``; C the table's load,
  VDD the library's nom_voltage; the internal energy is the supply energy minus the load's,
  both ~C VDD^2: a 4x finer time step moved committed values of flintmux_tinv_16 by up to
  0.23 % of it, several times their own size where the internal energy is near zero);
* [leakage] leakage: 2 % or 1 pW;
* [capacitance] pin capacitances: 2 % or 0.05 fF;
* [exact] anything else (areas, limits, axes, strings): equal to the printed digit.

Exit status 0 if every value passes, 1 otherwise; the worst values are listed either way.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from flintmux.conditions import CORNERS
from flintmux.errors import FlowError
from flintmux.views import libread

LOAD_ENERGY_FRAC = 0.005
# (relative, absolute) in the Liberty's own units (ns, pF, pJ, pW)
TOL = {
    "timing": (0.01, 0.001),
    "constraint": (0.03, 0.005),
    "power": (0.03, 2e-5),            # absolute part: at least LOAD_ENERGY_FRAC * C VDD^2
    "leakage": (0.02, 1.0),
    "capacitance": (0.02, 5e-5),
    "exact": (0.0, 0.0),
}


def quantity(path: str) -> str:
    """The tolerance class of a value from its place."""
    last = re.sub(r"\[\d+\]$", "", path.rsplit("/", 1)[-1])
    if re.match(r"(cell_(rise|fall)|(rise|fall)_transition)\b", last):
        return "timing"
    if last.startswith(("rise_constraint", "fall_constraint")):
        return "constraint"
    if last.startswith(("rise_power", "fall_power")):
        return "power"
    if "leakage" in path:
        return "leakage"
    if "capacitance" in last and "max_" not in last and "min_" not in last:
        return "capacitance"
    return "exact"


def _num(s: str) -> float | None:
    try:
        return float(s)
    except ValueError:
        return None


def flatten(g: libread.Group, prefix: str = "") -> dict[str, object]:
    """{place: value} for every attribute and table entry below `g` (numbers as floats)."""
    out: dict[str, object] = {}
    for k, v in g.attrs.items():
        n = _num(v)
        out[f"{prefix}{k}"] = n if n is not None else v
    for k, args in g.complex.items():
        if k == "values":
            rows = [libread._floats(a) for a in args]
            for i, row in enumerate(rows):
                for j, x in enumerate(row):
                    out[f"{prefix}values[{i}][{j}]"] = x
        elif args and all(_num(x) is not None for x in args):
            for j, x in enumerate(args):
                out[f"{prefix}{k}[{j}]"] = float(x)
        else:
            out[f"{prefix}{k}"] = " ".join(args)
    seen: dict[str, int] = {}
    for sub in g.groups:
        # named groups that identify a place (cells, pins, flops); a table's template name
        # only says its size, and the axes are compared as values
        key = sub.kind + (f"({sub.name})" if sub.name and sub.kind in ("cell", "pin", "bus", "ff", "latch")
                          else "")
        if sub.kind in ("timing", "internal_power", "leakage_power"):
            key += "[" + ",".join(f"{a}={sub.attrs[a]}" for a in ("related_pin", "timing_type", "when")
                                  if a in sub.attrs) + "]"
        n = seen.get(key, 0)
        seen[key] = n + 1
        if n:
            key += f"#{n}"
        out.update(flatten(sub, f"{prefix}{key}/"))
    return out


@dataclass
class Diff:
    file: str
    place: str
    ref: object
    new: object
    kind: str
    ok: bool
    floor: float = 0.0          # an absolute tolerance from the place (energies: load energy)

    @property
    def err(self) -> float:
        """Deviation in units of the allowed one (<= 1 passes)."""
        if not isinstance(self.ref, float) or not isinstance(self.new, float):
            return 0.0 if self.ref == self.new else float("inf")
        rel, ab = TOL[self.kind]
        ab = max(ab, self.floor)
        d = abs(self.new - self.ref)
        allowed = max(rel * abs(self.ref), ab)
        return 0.0 if d == 0 else (d / allowed if allowed else float("inf"))


def compare_files(ref: Path, new: Path, label: str) -> list[Diff]:
    return compare_values(flatten(libread.parse(ref.read_text())), flatten(libread.parse(new.read_text())), label)


def compare_values(a: dict[str, object], b: dict[str, object], label: str) -> list[Diff]:
    """Every place of two flattened files (``flatten``: `a` the reference, `b` the new one) judged
    within its tolerance class."""
    out = []
    for place in sorted(set(a) | set(b)):
        if place.startswith("comment") or "/" not in place:
            continue                      # library header: not a characterized value
        # a table value's quantity is its table's name (e.g. .../cell_rise/values[0][1])
        kind = quantity(place.rsplit("/", 2)[-2] if "/values[" in place else place)
        if place not in a or place not in b:
            out.append(Diff(label, place, a.get(place), b.get(place), "exact", False))
            continue
        d = Diff(label, place, a[place], b[place], kind, True)
        if kind == "power":
            m = re.search(r"/values\[\d+\]\[(\d+)\]$", place)
            axis = str(a.get(place[:m.start()] + "/index_2", ""))
            loads = [float(x) for x in axis.replace(",", " ").split()]
            vdd = float(a.get("nom_voltage", 0.0) or 0.0)
            if m and int(m.group(1)) < len(loads):
                d.floor = LOAD_ENERGY_FRAC * loads[int(m.group(1))] * vdd ** 2
        d.ok = d.err <= 1.0
        out.append(d)
    return out


def compare(new_root: Path, ref_root: Path, cells: list[str], corners: list[str]) -> list[Diff]:
    diffs = []
    for c in cells:
        for k in corners:
            rel = Path("cells") / c / f"{c}_{k}.lib"
            r, n = ref_root / rel, new_root / rel
            if not r.is_file() or not n.is_file():
                diffs.append(Diff(str(rel), "(file)", r.is_file(), n.is_file(), "exact", False))
                continue
            diffs += compare_files(r, n, str(rel))
    return diffs


def summary(diffs: list[Diff], worst: int = 12) -> str:
    lines = []
    kinds = sorted({d.kind for d in diffs})
    for k in kinds:
        ds = [d for d in diffs if d.kind == k and isinstance(d.ref, float) and isinstance(d.new, float)]
        if not ds:
            continue
        rel = max((abs(d.new - d.ref) / abs(d.ref) for d in ds if d.ref), default=0.0)
        ab = max(abs(d.new - d.ref) for d in ds)
        bad = sum(not d.ok for d in ds)
        r, a = TOL[k]
        lines.append(f"{k:12s} {len(ds):6d} values  max |diff| {ab:.4g}  max rel {rel * 100:.2f} %  "
                     f"(tolerance {r * 100:g} % or {a:g})  failing {bad}")
    struct = [d for d in diffs if not d.ok and d.kind == "exact"]
    if struct:
        lines.append(f"structure/exact: {len(struct)} differing")
    lines.append("worst (deviation / allowed):")
    for d in sorted(diffs, key=lambda d: -d.err)[:worst]:
        lines.append(f"  {d.err:8.2f}  {d.file} {d.place}: {d.ref} -> {d.new}")
    return "\n".join(lines)


def main(argv=None) -> int:
    from flintmux.layout.library import CELLS
    from flintmux.layout.template import ROOT
    ap = argparse.ArgumentParser(prog="python -m flintmux.char.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--new", type=Path, default=None,
                    help="root of the new set (cells/<cell>/<cell>_<corner>.lib; default build/views)")
    ap.add_argument("--ref", type=Path, default=ROOT, help="root of the reference set (default: the repo)")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--common", action="store_true",
                    help="judge only the places both sets have (e.g. after a load column or an "
                         "attribute was added; max_capacitance follows the load axis); the others are "
                         "counted, not failed")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a file in the new set)")
    a = ap.parse_intermixed_args(argv)
    if a.new is None:
        from flintmux.layout.build import BUILD
        a.new = BUILD / "views"
    corners = a.corner or list(CORNERS)
    cells = a.cells or sorted(n for n in CELLS if any((a.new / "cells" / n / f"{n}_{k}.lib").is_file()
                                                      for k in corners))
    try:
        if not cells:
            raise FlowError(f"no characterized cell under {a.new}/cells; run python -m flintmux.char --out {a.new}")
        diffs = compare(a.new, a.ref, cells, corners)
        if a.common:
            one = [d for d in diffs if d.ref is None or d.new is None or
                   (d.place.endswith(("index_1", "index_2", "max_capacitance")) and not d.ok)]
            diffs = [d for d in diffs if d not in one]
            print(f"--common: {len(one)} places in one set only (or axes that grew) not judged")
    except FlowError as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    print(f"{len(cells)} cells x {len(corners)} corners: {a.new} against {a.ref}")
    print(summary(diffs))
    bad = [d for d in diffs if not d.ok]
    print(f"{'FAIL' if bad else 'PASS'}: {len(bad)} of {len(diffs)} values outside the tolerance")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
