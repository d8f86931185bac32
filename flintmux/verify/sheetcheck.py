"""A row cell's datasheet figures against a simulation of the Magic-extracted cell (issue 31).

    python -m flintmux.verify.sheetcheck [--jobs N] [--committed] [--json FILE] [CELL | FILE.md ...]

The datasheet (flintmux.views.datasheet) is rendered from the Liberty, and its own test only
compares the committed page with the same renderer's output: a renderer that swaps rise and
fall, scales a delay or reads the faster side state of an arc passes it. This check reads the
page as text and simulates what it states, with flintmux.verify.libcheck's bench (its driver
calibration, EdgeItem / ClkItem / LeakItem decks and result cache), never the renderer:

* every row of the timing table, at every corner it has a column for (typ and slow delays,
  typ transitions; rise and fall): at the slew and load the section heading states
  ("## Timing (50 ps input slew 20-80 %, 10 fF load; ...)"), the switching pin driven the
  Liberty's way (libcheck's calibrated kit-buf_1 stage), against the worst (largest) value
  over the side states that make the arc, as the Liberty's unconditional group states it;
  a three-state disable edge by the value it leaves, as libcheck reads it; a clocked cell's
  clock-to-output against the worst of its two data states;
* every row of the setup/hold table, by libcheck's bracket (the data edge at the figure + its
  tolerance captured, at the figure - its tolerance lost) at the stated slew on both pins;
* every arc the cell's function makes has its row, and every row is an arc of the function;
* the input pin capacitances (Pins table), the leakage or static power (Power) and our row of
  the kit comparison: figures of the page said to come from the Liberty that the bench
  simulates anyway.

Tolerance: libcheck's (libcheck.TOL: REL of the simulated value, with its absolute floors;
setup/hold its bracket). The committed Liberty of the cell is read only for the simulation's
window and step hints and for the pin-capacitance convention's ramp (its slew index 1), never
for a figure. Each sheet: per corner one Bench (one GDS build and extraction), one ngspice
batch for the pin capacitances, the driver calibration's, and one batch for every arc and
leakage state (rounds re-run what had not settled).
"""
from __future__ import annotations

import argparse
import bisect
import hashlib
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from flintmux.conditions import SHORT
from flintmux.errors import FlowError
from flintmux.layout.template import ROOT
from flintmux.verify import libcheck as lc

WORK = ROOT / "build" / "sheetcheck"      # work folders and the result cache (tests share it)
HEADING = re.compile(r"^## Timing \((?P<slew>[\d.]+) ps input slew 20-80 %, (?P<load>[\d.]+) fF load;.*\)$")
# a figure column of the timing tables: "<corner> rise / fall ps" (delay, constraint) or
# "<corner> trans r / f ps" (transition)
COLUMN = re.compile(r"^(?P<corner>\w+) (?P<what>rise / fall|trans r / f) ps$")
UNIT = {"timing": (1e3, "ps"), "capacitance": (1e3, "fF"), "leakage": (1.0, "pW")}


class SheetEntry(lc.Entry):
    """A datasheet figure (field `lib`, in the Liberty's units) against the simulation;
    libcheck's tolerance."""

    def __str__(self) -> str:
        k, u = UNIT[self.kind]
        dev = f", {100 * (self.lib / self.sim - 1):+.1f} %" if self.sim else ""
        return (f"{self.place}: datasheet {self.lib * k:.4g} {u}, simulated {self.sim * k:.4g} {u} "
                f"({'ok' if self.ok else 'FAIL'}, allowed +-{self.allowed * k:.3g} {u}{dev})")


# ------------------------------------------------------------------ the page --
@dataclass
class Row:
    """One table row: `figures` {(corner, "delay"|"trans", "rise"|"fall"): ns or None}."""
    label: str                  # "A -> Y | combinational" (the row's first two cells)
    a: str                      # related pin ("A -> Y": A; "D0 vs CK": D0)
    b: str                      # output or clock
    tt: str
    figures: dict


@dataclass
class Sheet:
    path: Path
    cell: str
    slew: float | None = None   # ns, pF: the Timing heading's stated condition
    load: float | None = None
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)       # {(pin, corner): pF}
    leak: dict = field(default_factory=dict)       # {corner: pW}
    kit_row: tuple | None = None   # (arc "A -> Y", rise ns, fall ns, input cap pF): ours, typ

    @property
    def corners(self) -> list[str]:
        seen = [c for r in self.arcs + self.constraints for c, _, _ in r.figures]
        seen += [c for _, c in self.caps] + list(self.leak)
        return list(dict.fromkeys(seen))


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _num(text: str, where: str, scale: float) -> float | None:
    """A printed figure ('-': none) in the Liberty's units."""
    try:
        return None if text.strip() == "-" else float(text) * scale
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number (or '-')") from None


def _pair(text: str, where: str, scale: float) -> tuple:
    parts = text.split("/")
    if len(parts) != 2:
        raise FlowError(f"{where}: '{text}' is not 'rise / fall'")
    return tuple(_num(p, where, scale) for p in parts)


def _table(lines: list[str], k: int, path: Path) -> tuple[list[str], list[list[str]], int]:
    """The markdown table whose header is lines[k]: (header, rows, index after it)."""
    head = _cells(lines[k])
    rows, k = [], k + 2
    while k < len(lines) and lines[k].startswith("|"):
        r = _cells(lines[k])
        if len(r) != len(head):
            raise FlowError(f"{path}:{k + 1}: {len(r)} cells in a table of {len(head)} columns")
        rows.append(r)
        k += 1
    return head, rows, k


def _figure_rows(head, rows, path: Path, first: str) -> list[Row]:
    cols = []
    for n, h in enumerate(head[2:], 2):
        m = COLUMN.match(h)
        if not m or m.group("corner") not in SHORT:
            raise FlowError(f"{path}: timing column '{h}' is not '<corner> rise / fall ps' or '<corner> trans r / f "
                            f"ps' with a corner of {sorted(SHORT)}")
        cols.append((n, m.group("corner"), "delay" if m.group("what") == "rise / fall" else "trans"))
    out = []
    for r in rows:
        m = re.fullmatch(r"(\w+) (->|vs) (\w+)", r[0])
        if not m or m.group(2) != first:
            raise FlowError(f"{path}: row '{r[0]}' is not '<pin> {first} <pin>'")
        figs = {}
        for n, corner, what in cols:
            rise, fall = _pair(r[n], f"{path}: row '{r[0]} | {r[1]}'", 1e-3)
            figs[(corner, what, "rise")], figs[(corner, what, "fall")] = rise, fall
        out.append(Row(f"{r[0]} | {r[1]}", m.group(1), m.group(3), r[1], figs))
    return out


def read(path: Path) -> Sheet:
    """The figures a row cell's datasheet states. One FlowError line for an unreadable page."""
    from flintmux.layout.library import CELLS, SLICES
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such datasheet (a committed one: cells/<cell>/datasheet.md; "
                        "or name the cell)")
    lines = path.read_text(errors="replace").splitlines()
    m = re.fullmatch(r"# (\S+)", lines[0].strip()) if lines else None
    if not m:
        raise FlowError(f"{path}: the first line is not '# <cell>'; not a flintmux datasheet")
    name = m.group(1)
    if name in SLICES:
        raise FlowError(f"{path}: {name} is a pad slice; its sheet (views/slicesheet.py) states no Liberty "
                        "figures; this check reads row-cell datasheets")
    if name not in CELLS:
        raise FlowError(f"{path}: cell {name} is not a flintmux row cell (flintmux/layout/library.py)")
    sh = Sheet(path, name)
    k, section = 0, ""
    while k < len(lines):
        ln = lines[k]
        if ln.startswith("## "):
            section = ln
            if ln.startswith("## Timing"):
                h = HEADING.match(ln)
                if not h:
                    raise FlowError(f"{path}:{k + 1}: timing heading '{ln}' states no readable "
                                    "'<N> ps input slew 20-80 %, <N> fF load'")
                sh.slew, sh.load = float(h.group("slew")) * 1e-3, float(h.group("load")) * 1e-3
        elif ln.startswith("| ") and k + 1 < len(lines) and lines[k + 1].startswith("|---"):
            head, rows, k = _table(lines, k, path)
            if section.startswith("## Timing") and head[0] == "arc":
                sh.arcs += _figure_rows(head, rows, path, "->")
            elif section.startswith("## Timing") and head[0] == "constraint":
                sh.constraints += _figure_rows(head, rows, path, "vs")
            elif section == "## Pins":
                cm = re.fullmatch(r"capacitance fF \((.*)\)", head[2]) if len(head) > 2 else None
                if not cm:
                    raise FlowError(f"{path}: Pins table column '{head[2:]}' is not 'capacitance fF (<corners>)'")
                corners = [c.strip() for c in cm.group(1).split("/")]
                if not set(corners) <= set(SHORT):
                    raise FlowError(f"{path}: Pins table corners {corners} are not of {sorted(SHORT)}")
                for r in rows:
                    if r[1] == "input":
                        vals = [v.strip() for v in r[2].split("/")]
                        if len(vals) != len(corners):
                            raise FlowError(f"{path}: pin {r[0]}: '{r[2]}' is not one value per corner {corners}")
                        for c, v in zip(corners, vals):
                            if _num(v, f"{path}: pin {r[0]}", 1e-3) is not None:
                                sh.caps[(r[0], c)] = _num(v, f"{path}: pin {r[0]}", 1e-3)
            elif section.startswith("## Against the kit") and head[:4] == ["cell", "area um2", "arc", "rise / fall ps"]:
                for r in rows:
                    if r[0] == name:
                        rf = _pair(r[3], f"{path}: kit comparison row {name}", 1e-3)
                        sh.kit_row = (r[2], *rf, _num(r[4], f"{path}: kit comparison row {name}", 1e-3))
            continue
        elif section == "## Power" and ln.startswith("- "):
            pm = re.match(r"- (Leakage \(mean over input states\)|Static power \(Liberty cell_leakage_power\) "
                          r"at the nominal control): (.*?)\.( |$)", ln)
            if pm:
                for v, unit, c in re.findall(r"([\d.]+) (pW|uW) (\w+)", pm.group(2)):
                    if c not in SHORT:
                        raise FlowError(f"{path}:{k + 1}: power figure for '{c}', not a corner of {sorted(SHORT)}")
                    sh.leak[c] = float(v) * (1e6 if unit == "uW" else 1.0)
        k += 1
    return sh


# ---------------------------------------------------------------- the check ---
def _near(axis: list[float], x: float) -> list[int]:
    """The indices of the axis points either side of x (one at an end)."""
    k = bisect.bisect_left(axis, x)
    return sorted({max(0, k - 1), min(len(axis) - 1, k)})


def _hint(view: lc.LibView, groups: list, slew: float, load: float) -> tuple[float, float]:
    """Window hint (delay, transition) at (slew, load) from the Liberty's groups of the arc
    (all of the cell's if it has none): libcheck's at the grid points around it, the longest
    delay and the shortest transition."""
    slews, loads = lc._axes(view)
    hs = [lc._hint(view, g, i, j) for g in groups for i in _near(slews, slew) for j in _near(loads, load)]
    return (max(h[0] for h in hs), min(h[1] for h in hs)) if hs else (0.3, 0.1)


def _entry(entries: list, place: str, kind: str, stated, sims: list) -> None:
    """One figure against the worst of `sims`; a figure for no simulated edge, or none for
    one, is a failure."""
    sims = [s for s in sims if s is not None]
    if stated is None and not sims:
        return
    if stated is None or not sims:
        entries.append(lc.Verdict(place, False, "the datasheet gives no figure for an edge the cell makes"
                                  if stated is None else f"datasheet {stated:.4g}: the cell makes no such edge"))
        return
    entries.append(SheetEntry(place, kind, stated, max(sims)))


def _edges(res: dict, keys: list, tt: str, edge: str, k: int) -> list:
    """Measurement k (0 delay, 1 transition) of the output `edge` in each side state's result:
    a disable edge by the value it leaves (libcheck's z0 / z1), a clocked cell's by its clock
    edge; None where that state makes no such edge."""
    at = f"z{0 if edge == 'rise' else 1}" if tt == "three_state_disable" else \
        (tt, edge) if tt.endswith("_edge") else edge
    return [res[x][at][k] if at in res[x] else None for x in keys]


def _calibrate(b: lc.Bench, need: dict) -> None:
    """libcheck.calibrate of the (pin, slew) pairs not calibrated yet, each from libcheck's
    fixed first guess rather than from what this process calibrated before (libcheck seeds
    from its earlier files): a page gets the same driver, so the same decks and cache entries,
    in any process (the background run and the tests' copies of a page)."""
    need = {k: c for k, c in need.items() if k not in b.cal}
    key = (b.corner, b.section)
    saved = lc._CAL_SEEN.pop(key, None)
    try:
        lc.calibrate(b, need)
    finally:
        lc._CAL_SEEN.pop(key, None)
        if saved is not None:
            lc._CAL_SEEN[key] = saved


def _check_corner(sh: Sheet, spec, short: str, root: Path, tag: str, entries: list) -> int:
    """Every figure of corner `short`; returns the number of transients simulated."""
    from flintmux.views.liberty import cell_lib_path
    corner = SHORT[short]
    view = lc.LibView.read(cell_lib_path(ROOT, spec.name, corner))
    b = lc.Bench(spec, corner, None, root, f"{tag}.sheet")
    b.cap_means = lc.check_caps(b, view, []) if b.ins else {}      # its Liberty entries: libcheck's
    for p in b.ins:
        if (p, short) in sh.caps:
            _entry(entries, f"{short} pin {p} capacitance", "capacitance", sh.caps[(p, short)],
                   [sum(b.cap_means[p]) / 2])
        else:
            entries.append(lc.Verdict(f"{short} pin {p} capacitance", False, "not in the Pins table"))
    _, loads = lc._axes(view)
    groups = list(lc._groups(view))
    rows = [r for r in sh.arcs if any(c == short for c, _, _ in r.figures)]
    items, plan, need = {}, [], set()
    seq = spec.sequential
    for r in rows:
        place = f"{short} row \"{r.label}\""
        out, pin = r.b, r.a
        mine = [g for o, g in groups if o == out and g.attrs.get("related_pin") == pin
                and g.attrs.get("timing_type", "combinational") == r.tt]
        hint = _hint(view, mine or [g for _, g in groups], sh.slew, sh.load)
        if seq and r.tt in ("rising_edge", "falling_edge") and pin == seq["clock"] and out in b.outs:
            its = [lc.ClkItem(b, a, sh.slew, sh.load, hint) for a in (0, 1)]
        elif r.tt in lc._KIND and pin in b.ins and out in b.outs and not seq:
            kind = lc._KIND[r.tt]
            sides = [s for s in lc._states([q for q in b.ins if q != pin])
                     if lc._sensitizes(spec, out, pin, s, kind)]
            its = [lc.EdgeItem(b, out, pin, s, kind, sh.slew, sh.load, hint) for s in sides]
        else:
            its = []
        if not its:
            entries.append(lc.Verdict(place, False, "no input state of the cell makes this arc"))
            continue
        for it in its:
            items.setdefault(it.key, it)
        need.add(pin)
        plan.append((r, place, [it.key for it in its]))
    leak = [(lc.SeqLeakItem if seq else lc.LeakItem)(b, vec, loads[0]) for vec in lc._states(b.ins)]
    _calibrate(b, {(p, sh.slew): b.cap_means[p] for p in need})
    res = b.solve(list(items.values()) + leak, "sheet")
    for r, place, keys in plan:
        for what, k in (("delay", 0), ("trans", 1)):
            for edge in ("rise", "fall"):
                if (short, what, edge) not in r.figures:
                    continue
                _entry(entries, f"{place} {edge} {'delay' if what == 'delay' else 'transition'}", "timing",
                       r.figures[(short, what, edge)], _edges(res, keys, r.tt, edge, k))
    if short == "typ" and sh.kit_row:
        arc, rise, fall, cap = sh.kit_row
        same = [x for x in plan if x[0].label.startswith(arc + " |")]
        pick = next((x for x in same if x[0].tt == "combinational"), same[0] if same else None)
        if pick is None:
            entries.append(lc.Verdict(f"kit comparison {arc}", False, "no timing row of this arc"))
        else:
            for edge, val in (("rise", rise), ("fall", fall)):
                _entry(entries, f"kit comparison {arc} ({pick[0].tt}) {edge} delay", "timing", val,
                       _edges(res, pick[2], pick[0].tt, edge, 0))
            pin = arc.split()[0]
            if cap is not None and pin in b.cap_means:
                _entry(entries, f"kit comparison {arc} input cap", "capacitance", cap, [sum(b.cap_means[pin]) / 2])
    if short in sh.leak:
        _entry(entries, f"{short} leakage", "leakage", sh.leak[short], [sum(res[it.key] for it in leak) / len(leak)])
    elif spec.outputs or spec.analog:
        entries.append(lc.Verdict(f"{short} leakage", False, "no leakage / static power figure in Power"))
    if sh.constraints and short in {c for r in sh.constraints for c, _, _ in r.figures}:
        _check_constraints(sh, b, view, short, [g for _, g in groups], res, entries)
    return b.transients


def _check_constraints(sh: Sheet, b: lc.Bench, view: lc.LibView, short: str, groups, res, entries) -> None:
    """Each setup/hold figure by libcheck's bracket at the stated slew on both pins; the
    reference clock-to-output is the timing rows' (res), at the stated load."""
    q, slew = b.spec.sequential, sh.slew
    b.loads0 = sh.load
    slews, _ = lc._axes(view)
    asks, plan = [], []
    for r in sh.constraints:
        place = f"{short} row \"{r.label}\""
        m = re.fullmatch(r"(setup|hold)_(rising|falling)", r.tt)
        e = "rise" if m and m.group(2) == "rising" else "fall"
        if not q or not m or r.b != q["clock"] or q.get(e) != r.a:
            entries.append(lc.Verdict(place, False, f"not a constraint of the cell (data {q.get('rise')} at the "
                                                    f"rising, {q.get('fall')} at the falling clock edge)"
                                      if q else "the cell has no clock"))
            continue
        for dd in ("rise", "fall"):
            val = r.figures.get((short, "delay", dd))
            if val is None:
                entries.append(lc.Verdict(f"{place} {dd}", False, "no figure"))
                continue
            tol = lc._constraint_tol(val)
            x = (round(val + tol - lc.PLACE, 6), round(val - tol + lc.PLACE, 6))     # inset, as libcheck
            asks += [(m.group(1), e, dd, slew, slew, y) for y in x]
            plan.append((f"{place} {dd}", m.group(1), e, dd, val, tol, x))
    if not plan:
        return
    _calibrate(b, {(p, slew): b.cap_means[p] for p in (q["clock"], q["rise"], q["fall"]) if p})
    got = lc._trials(b, sorted(set(asks)), lc._trial_hint(view, groups, slews, slew))
    for place, kind, e, dd, val, tol, (hi_x, lo_x) in plan:
        hi, lo = got[(kind, e, dd, slew, slew, hi_x)], got[(kind, e, dd, slew, slew, lo_x)]
        d_ref = lc._reference(res, kind, e, dd, slew, sh.load)
        if not (val - tol - 1e-6 <= lo[0] and hi[0] <= val + tol + 1e-6):
            entries.append(lc.Verdict(place, False, f"trials not placed within +-{tol * 1e3:.0f} ps of the figure"))
            continue
        cap_hi, cap_lo = lc._captured(hi, d_ref), lc._captured(lo, d_ref)
        entries.append(lc.Verdict(place, cap_hi and not cap_lo,
                                  f"datasheet {val * 1e3:.1f} ps: data edge at {hi[0] * 1e3:.1f} ps "
                                  f"{'captured' if cap_hi else 'LOST'}, at {lo[0] * 1e3:.1f} ps "
                                  f"{'CAPTURED' if cap_lo else 'lost'} (bracket +-{tol * 1e3:.0f} ps)"))


def _coverage(sh: Sheet, spec, entries: list) -> None:
    """Every arc the function makes (as libcheck reads it) has its timing row."""
    have = {(r.b, r.a, r.tt) for r in sh.arcs} | {(r.b, r.a, r.tt) for r in sh.constraints}
    want = []
    q = spec.sequential
    if q:
        for e, edge in (("rise", "rising"), ("fall", "falling")):
            if q.get(e):
                want += [(spec.outputs[0], q["clock"], f"{edge}_edge"), (q["clock"], q[e], f"setup_{edge}"),
                         (q["clock"], q[e], f"hold_{edge}")]
    else:
        for out in spec.outputs:
            for pin in spec.inputs:
                others = [p for p in spec.inputs if p != pin]
                for tt, kind in lc._KIND.items():
                    if any(lc._sensitizes(spec, out, pin, s, kind) for s in lc._states(others)):
                        want.append((out, pin, tt))
    for o, p, tt in want:
        if (o, p, tt) not in have:
            arc = f"{p} vs {o}" if tt.startswith(("setup", "hold")) else f"{p} -> {o}"
            entries.append(lc.Verdict(f"row \"{arc} | {tt}\"", False, "the cell has this arc; the datasheet "
                                                                     "has no row for it"))
    if want and sh.slew is None:
        entries.append(lc.Verdict("Timing", False, "no '## Timing (<slew> ps input slew ..., <load> fF load; ...)' "
                                                   "section"))


def _tag(path: Path) -> str:
    return hashlib.sha256(str(Path(path).resolve()).encode()).hexdigest()[:8]


def check_sheet(path: Path, root: Path | None = None) -> lc.Report:
    """Every figure of the datasheet `path` that the bench simulates (module docstring);
    FlowError when the page or its cell is unusable."""
    from flintmux.layout.library import CELLS
    t = time.monotonic()
    sh = read(path)
    spec = CELLS[sh.cell]
    rep = lc.Report(str(path), sh.cell, "/".join(sh.corners))
    _coverage(sh, spec, rep.entries)
    root = Path(root or WORK).resolve()
    for short in sh.corners:
        rep.transients += _check_corner(sh, spec, short, root, _tag(path), rep.entries)
    rep.seconds = time.monotonic() - t
    return rep


def committed_sheets() -> list[Path]:
    """Every row cell's committed datasheet (cells/<cell>/datasheet.md)."""
    from flintmux.layout.library import CELLS
    return [spec.folder / "datasheet.md" for _, spec in sorted(CELLS.items())]


def resolve(arg: str) -> Path:
    """A datasheet path, or a row cell's committed datasheet by the cell's name."""
    from flintmux.layout.library import CELLS, SLICES
    if arg in SLICES:
        raise FlowError(f"{arg} is a pad slice; its sheet (views/slicesheet.py) states no Liberty figures; "
                        "name a row cell")
    if arg.endswith(".md") or "/" in arg:
        if not Path(arg).is_file():
            raise FlowError(f"{arg}: no such datasheet (a committed one: cells/<cell>/datasheet.md; or name the cell)")
        return Path(arg)
    if arg not in CELLS:
        raise FlowError(f"{arg}: not a flintmux row cell (flintmux/layout/library.py) and not a datasheet "
                        "file (<path>.md)")
    return CELLS[arg].folder / "datasheet.md"


def _one(path: str, root: str | None) -> tuple[str, lc.Report | None, str]:
    try:
        return path, check_sheet(Path(path), Path(root) if root else None), ""
    except FlowError as exc:
        return path, None, str(exc)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.sheetcheck", description=__doc__.splitlines()[0])
    ap.add_argument("sheets", nargs="*", help="datasheet files, or row cell names (their committed datasheet)")
    ap.add_argument("--committed", action="store_true", help="every row cell's committed cells/<cell>/datasheet.md")
    ap.add_argument("--jobs", type=int, default=1, help="datasheets checked in parallel (default 1)")
    ap.add_argument("--all", action="store_true", help="list every figure, not only the failing ones")
    ap.add_argument("--json", type=Path, help="also write every sheet's verdict and entries here")
    a = ap.parse_args(argv)
    try:
        paths = [str(resolve(s)) for s in a.sheets] + [str(p) for p in (committed_sheets() if a.committed else [])]
    except FlowError as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    if not paths:
        print("flintmux: error: no datasheet given; name cells or files, or pass --committed", file=sys.stderr)
        return 2
    if a.jobs > 1 and len(paths) > 1:
        with ProcessPoolExecutor(max_workers=a.jobs) as ex:
            results = list(ex.map(_one, paths, [None] * len(paths)))
    else:
        results = [_one(p, None) for p in paths]
    return lc.report(results, a.json, a.all, "datasheets", "figures")


if __name__ == "__main__":
    sys.exit(main())
