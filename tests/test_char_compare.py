"""flintmux.char.compare: a new Liberty set against the committed one, within tolerances.
Equal sets pass; a group lost fails; every tolerance class fails just past each of its bounds
and passes just inside, above and below the reference (issue 26); the c-gate-edges files
(tests/fixtures/c-gate-edges/) get the verdicts their README gives."""
from __future__ import annotations

import functools
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from edges import edge_values, scaled_cell_rise, sig_step
from flintmux.char import compare
from flintmux.layout.build import BUILD
from flintmux.layout.template import ROOT
from flintmux.views import liberty, libread

CELL, CORNER = "flintmux_tinv_1", "typ_1p20V_25C"
REL = f"cells/{CELL}/{CELL}_{CORNER}.lib"
EDGES = Path(__file__).parent / "fixtures" / "c-gate-edges"


def _copy_with(text: str, tag: str):
    root = BUILD / "compare_case" / tag
    if root.exists():
        shutil.rmtree(root)
    p = root / REL
    p.parent.mkdir(parents=True)
    p.write_text(text)
    return root


def _run(root, ref: Path = ROOT):
    return compare.compare(root, ref, [CELL], [CORNER])


def test_equal_set_passes():
    diffs = _run(_copy_with((ROOT / REL).read_text(), "same"))
    assert diffs and all(d.ok for d in diffs)


def test_lost_group_fails():
    text = (ROOT / REL).read_text()
    cut = re.sub(r"\n    leakage_power \(\) \{.*?\n    \}", "", text, count=1, flags=re.S)
    assert cut != text
    diffs = _run(_copy_with(cut, "lost"))
    assert any(not d.ok and "leakage_power" in d.place for d in diffs)


# ----------------------------------------------------------------- c-gate-edges (issue 26)
def _edge_verdicts() -> dict[str, bool]:
    """{factor: must pass} from the fixture README's column for this gate."""
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")]
            for ln in (EDGES / "README.md").read_text().splitlines() if ln.startswith("|")]
    col = next(i for i, h in enumerate(rows[0]) if "flintmux.char.compare" in h)
    out = {}
    for r in rows[2:]:
        verdict = r[col].split()[:2]
        assert verdict in (["must", "pass"], ["must", "fail"]), r
        out.update({f: verdict[1] == "pass" for f in r[0].split(", ")})
    return out


def test_gate_edge_files_get_the_readme_verdicts():
    """Each file (A -> Y cell_rise scaled) against the file it was made from: the verdict its
    README gives on that table. The files were scaled from the library of 419ffc3, whose
    energies (issue 24) and slow-slew delays (issue 29) were re-measured since, so the reference
    is the case's own base (its table divided back by the factor, printed as the writer prints:
    419ffc3's table); the same factor applied to today's file against today's gives the verdict
    for the whole file, every failing value in that table."""
    verdicts = _edge_verdicts()
    files = sorted(EDGES.glob(f"x*__{CELL}_{CORNER}.lib"))
    assert sorted(f.name.split("__")[0][1:] for f in files) == sorted(verdicts)
    table = "pin(Y)/timing[related_pin=A,timing_type=combinational]/cell_rise/values["
    today = (ROOT / REL).read_text()
    wrong = []
    for f in files:
        factor = f.name.split("__")[0][1:]
        case = f.read_text()
        base = _copy_with(scaled_cell_rise(case, 1 / float(factor)), f"base_{factor}")
        for label, text, ref in ((f.name, case, base), (f"today x{factor}", scaled_cell_rise(today, float(factor)), ROOT)):
            diffs = _run(_copy_with(text, f"edge_{factor}_{label[:5]}"), ref)
            bad = [d for d in diffs if not d.ok]
            in_table = [d for d in bad if table in d.place]
            named = ", ".join(f"{d.place.rsplit('/', 1)[-1]} {d.ref} -> {d.new} ({d.err:.2f} x allowed)" for d in in_table)
            if bool(in_table) == verdicts[factor]:
                wrong.append(f"{label}: the table {'failed' if in_table else 'passed'} ({named or 'every value within'}); "
                             f"README: must {'pass' if verdicts[factor] else 'fail'}")
            if label.startswith("today") and len(in_table) != len(bad):
                wrong.append(f"{label}: a value outside A -> Y cell_rise failed: "
                             f"{[d.place for d in bad if table not in d.place][:3]}")
    assert not wrong, "\n".join(wrong)


# ----------------------------------------------------------------- each bound, both sides (issue 26)
# the files the places come from: the pilot at typ, at fast (leakage below 50 pW, where 1 pW
# governs) and a cell with setup/hold tables
REFS = [(CELL, CORNER), (CELL, "fast_1p32V_m40C"), ("flintmux_sermux_1", CORNER)]
BOUNDS = [(k, b) for k in compare.TOL for b in
          (("equal",) if k == "exact" else ("relative", "absolute") + (("load energy",) if k == "power" else ()))]
CLEAR = 1.25        # the chosen place's bound is at least this much above the class's other bounds


@functools.lru_cache(maxsize=None)
def _flat(cell: str, corner: str) -> dict[str, object]:
    return compare.flatten(libread.parse((ROOT / "cells" / cell / f"{cell}_{corner}.lib").read_text()))


def _load_energy(a: dict[str, object], place: str) -> float:
    """LOAD_ENERGY_FRAC x C VDD^2 at an energy table's point, worked out here (not taken from
    compare): C its column's load (the table's index_2), VDD the library's nom_voltage."""
    m = re.fullmatch(r"(.*)/values\[\d+\]\[(\d+)\]", place)
    loads = str(a.get(m.group(1) + "/index_2", "")).replace(",", " ").split()
    j = int(m.group(2))
    return compare.LOAD_ENERGY_FRAC * float(loads[j]) * float(a["nom_voltage"]) ** 2 if j < len(loads) else 0.0


def _bounds(a: dict[str, object], d: compare.Diff) -> dict[str, float]:
    rel, ab = compare.TOL[d.kind]
    return {"relative": rel * abs(d.ref), "absolute": ab,
            "load energy": _load_energy(a, d.place) if d.kind == "power" else 0.0}


def _place(kind: str, bound: str) -> tuple[dict, compare.Diff, float]:
    """(reference file flattened, the place, the deviation it allows): a non-zero value of the
    class where `bound` governs most clearly (compare's TOL and LOAD_ENERGY_FRAC)."""
    best = None
    for cell, corner in REFS:
        a = _flat(cell, corner)
        for d in compare.compare_values(a, a, f"{cell} {corner}"):
            if d.kind != kind or not isinstance(d.ref, float) or d.ref == 0:
                continue
            if bound == "equal":
                return a, d, 0.0
            b = _bounds(a, d)
            others = max(v for n, v in b.items() if n != bound)
            if b[bound] > CLEAR * others and (best is None or b[bound] / others > best[0]):
                best = (b[bound] / others, a, d, b[bound])
    assert best, f"no {kind} value in {REFS} where the {bound} bound governs by {CLEAR}x"
    return best[1:]


def _written(x: Decimal) -> float:
    """x as the writer prints it (liberty.fmt), read back; x must print without rounding."""
    s = liberty.fmt(float(x))
    assert Decimal(s) == x, f"{x} prints as {s}"
    return float(s)


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("kind,bound", BOUNDS)
def test_bound_bites_just_past_and_not_just_inside(kind, bound, side):
    a, d, allowed = _place(kind, bound)
    assert float(liberty.fmt(d.ref)) == d.ref, f"{d.place}: {d.ref} is not as the writer prints it"
    edge = d.ref + (allowed if side == "above" else -allowed)
    past, inside = (_written(x) for x in edge_values(d.ref, edge, sig_step(edge, liberty.SIG)))
    if allowed:
        # just: the failing value at most 20 % of the bound beyond it, the passing one a real
        # deviation within 20 % of it
        assert abs(past - d.ref) <= 1.2 * allowed and 0.8 * allowed <= abs(inside - d.ref) < allowed, \
            (d.ref, allowed, past, inside)
    for value, ok in ((past, False), (inside, True)):
        b = dict(a)
        b[d.place] = value
        got = {x.place: x for x in compare.compare_values(a, b, d.file)}
        x = got[d.place]
        assert x.kind == kind and x.ok is ok, \
            (f"{d.file} {d.place} ({kind}, {bound} bound {allowed:g}): {d.ref} -> {value} "
             f"{'passed' if x.ok else 'failed'} ({x.err:.3f} x allowed); must {'pass' if ok else 'fail'}")
        assert all(y.ok for p, y in got.items() if p != d.place)


# the docstring is the one place the tolerances are written out (the README points to it)
UNITS = {"timing": (1e3, "ps"), "constraint": (1e3, "ps"), "power": (1e3, "fJ"), "leakage": (1.0, "pW"),
         "capacitance": (1e3, "fF")}


def test_docstring_states_the_tolerances():
    doc = compare.__doc__
    bad = []
    for kind, (rel, ab) in compare.TOL.items():
        k = doc.index(f"* [{kind}]")
        text = " ".join(doc[k:doc.index("\n*", k + 1) if "\n*" in doc[k + 1:] else None].split())
        if kind == "exact":
            want = ["equal"]
        else:
            scale, unit = UNITS[kind]
            want = [f"{rel * 100:g} % or {round(ab * scale, 9):g} {unit}"]
            if kind == "power":
                want.append(f"{compare.LOAD_ENERGY_FRAC * 100:g} % of the point's load energy")
        bad += [f"[{kind}] does not say {w!r}: {text}" for w in want if w not in text]
    assert not bad, bad
