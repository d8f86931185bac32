"""Cross-checks between a cell's views that no single view's check can see.

* ``specify_vs_liberty``: the timing arcs of a Liberty cell and the specify block of
  its Verilog model are the same set. Liberty ``combinational`` /
  ``three_state_enable`` / ``three_state_disable`` from pin P to output O is the path
  ``(P => O)``; ``rising_edge`` / ``falling_edge`` from CK is ``(posedge CK => (O +: D))``
  / ``negedge``, D being the ``next_state`` of the ff clocked on that edge;
  ``setup_rising`` on D is ``$setup(D, posedge CK, ..)``, ``hold_falling`` is
  ``$hold(negedge CK, D, ..)`` (``$setuphold`` counts as both). Missing and extra
  entries on either side are reported; a specify statement that is not understood is
  reported too (never ignored).

* ``function_vs_verilog``: every output's Liberty ``function`` (and ``three_state``)
  evaluated over the whole truth table against the Verilog model run in iverilog.
  A sequential cell (``ff`` groups) is driven through a fixed pseudo-random sequence
  of clock and data changes; the Liberty side keeps each ff's state (``next_state``
  captured on ``clocked_on`` rising) and evaluates the function after every step.

Both read our Liberty through flintmux.libread and evaluate Liberty expressions with
their own small parser (independent of the characterizer's).
"""
from __future__ import annotations

import itertools
import random
import re
from pathlib import Path

from flintmux.views import libread as L
from flintmux.errors import FlowError
from flintmux.logic import Expr
from flintmux.tools import run

# ----------------------------------------------------------------- Liberty expressions
def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Liberty boolean expression (flintmux.logic.Expr: ! ' & * | + ^,
    parentheses, 0, 1). An unknown name is an error."""
    return Expr(expr)(values)


# ----------------------------------------------------------------- Liberty arcs
def _cell(lib: L.Group, name: str) -> L.Group:
    return L.cell(lib, name)


def ffs(cell: L.Group) -> list[tuple[str, str, str]]:
    """(state name, clocked_on, next_state) of each ff group."""
    out = []
    for g in cell.sub("ff"):
        state = g.name.split(",")[0].strip()
        out.append((state, g.attrs.get("clocked_on", ""), g.attrs.get("next_state", "")))
    return out


def _edge_data(cell: L.Group, clock: str, edge: str) -> str | None:
    """The data pin launched by `clock` at `edge` (posedge/negedge): the next_state of
    the ff clocked on that edge."""
    want = clock if edge == "posedge" else f"!{clock}"
    for _, on, nxt in ffs(cell):
        if on.replace(" ", "") == want:
            return nxt.strip()
    return None


def liberty_arcs(lib: L.Group, name: str) -> set[tuple]:
    """The cell's timing arcs in specify terms (see module doc)."""
    cell = _cell(lib, name)
    arcs = set()
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            rel = t.attrs.get("related_pin", "")
            tt = t.attrs.get("timing_type", "combinational")
            if tt in ("combinational", "three_state_enable", "three_state_disable"):
                arcs.add(("path", None, rel, pin.name, None))
            elif tt in ("rising_edge", "falling_edge"):
                edge = "posedge" if tt == "rising_edge" else "negedge"
                arcs.add(("path", edge, rel, pin.name, _edge_data(cell, rel, edge)))
            elif m := re.fullmatch(r"(setup|hold)_(rising|falling)", tt):
                edge = "posedge" if m.group(2) == "rising" else "negedge"
                arcs.add((m.group(1), edge, rel, pin.name, None))
            else:
                raise FlowError(f"{name}: Liberty timing_type {tt} has no specify rule here; add one")
    return arcs


# ----------------------------------------------------------------- specify
_PATH = re.compile(r"^(?:if\s*\(.*?\)\s*)?\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[=*]>\s*"
                   r"(?:\(\s*(\w+)\s*[+-]?:\s*(\w+)\s*\)|(\w+))\s*\)\s*=\s*\(.*\)$")
_CHECK = re.compile(r"^\$(setup|hold|setuphold)\s*\((.*)\)$")


def specify_arcs(verilog: Path) -> tuple[set[tuple], list[str]]:
    """(arcs, statements not understood) of a model's specify block."""
    text = verilog.read_text()
    m = re.search(r"^\s*specify\b(.*?)^\s*endspecify\b", text, re.S | re.M)
    if not m:
        return set(), ["no specify block"]
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", m.group(1), flags=re.S)
    arcs, odd = set(), []
    for st in (s.strip() for s in body.split(";")):
        if not st:
            continue
        st = " ".join(st.split())
        if p := _PATH.match(st):
            edge, src, dst1, data, dst2 = p.groups()
            arcs.add(("path", edge, src, dst1 or dst2, data))
            continue
        if c := _CHECK.match(st):
            kind, args = c.group(1), [a.strip() for a in c.group(2).split(",")]
            ref_of = lambda a: re.fullmatch(r"(posedge|negedge)\s+(\w+)", a)  # noqa: E731
            if kind == "setup" and len(args) >= 2 and (r := ref_of(args[1])):
                arcs.add(("setup", r.group(1), r.group(2), args[0], None))
                continue
            if kind in ("hold", "setuphold") and len(args) >= 2 and (r := ref_of(args[0])):
                if kind == "setuphold":
                    arcs.add(("setup", r.group(1), r.group(2), args[1], None))
                arcs.add(("hold", r.group(1), r.group(2), args[1], None))
                continue
        odd.append(st)
    return arcs, odd


def arc_text(a: tuple) -> str:
    kind, edge, src, dst, data = a
    if kind == "path":
        if edge:
            return f"({edge} {src} => ({dst} +: {data}))"
        return f"({src} => {dst})"
    if kind == "setup":
        return f"$setup({dst}, {edge} {src}, ..)"
    return f"$hold({edge} {src}, {dst}, ..)"


def specify_vs_liberty(lib: L.Group, name: str, verilog: Path) -> list[str]:
    """Problems (empty: the two agree)."""
    lib_arcs = liberty_arcs(lib, name)
    v_arcs, odd = specify_arcs(verilog)
    bad = [f"specify statement not understood: {s}" for s in odd]
    bad += [f"Liberty arc without specify counterpart: {arc_text(a)}" for a in sorted(lib_arcs - v_arcs, key=str)]
    bad += [f"specify entry without Liberty arc: {arc_text(a)}" for a in sorted(v_arcs - lib_arcs, key=str)]
    return bad


# ----------------------------------------------------------------- function vs Verilog
def _pins(cell: L.Group) -> tuple[list[str], list[str]]:
    """Logic inputs and outputs; a cell's analog pins (CellSpec.analog: bias levels, issue 16)
    carry no logic function and are left out."""
    from flintmux.layout.library import CELLS
    analog = set(CELLS[cell.name].analog) if cell.name in CELLS else set()
    ins, outs = [], []
    for p in cell.sub("pin"):
        if p.name in analog:
            continue
        d = p.attrs.get("direction", "")
        (ins if d == "input" else outs if d == "output" else []).append(p.name)
    return ins, outs


def stimulus(cell: L.Group) -> list[dict[str, int]]:
    """Input vectors: the whole truth table, or for a cell with ff groups a fixed
    pseudo-random walk (clock toggles and data changes, 200 steps)."""
    ins, _ = _pins(cell)
    if not cell.sub("ff"):
        return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    rnd = random.Random(14)
    clocks = sorted({re.sub(r"[!\s]", "", on) for _, on, _ in ffs(cell)})
    cur = {p: 0 for p in ins}
    seq = [dict(cur)]
    for k in range(200):
        if k % 2:
            c = rnd.choice(clocks)
            cur[c] = 1 - cur[c]
        else:
            for p in ins:
                if p not in clocks:
                    cur[p] = rnd.randint(0, 1)
        seq.append(dict(cur))
    return seq


def liberty_outputs(cell: L.Group, vectors: list[dict[str, int]]) -> list[dict[str, str]]:
    """'0', '1' or 'z' per output per vector, from function/three_state (and ff states)."""
    _, outs = _pins(cell)
    regs = {s: 0 for s, _, _ in ffs(cell)}
    known = set()                        # ff states are unknown until their first capture
    prev = None
    res = []
    for vec in vectors:
        if prev is not None:
            for s, on, nxt in ffs(cell):
                if evaluate(on, prev) == 0 and evaluate(on, vec) == 1:
                    regs[s] = evaluate(nxt, prev)    # data as set before the edge
                    known.add(s)
        row = {}
        for o in outs:
            pin = cell.sub("pin", o)[0]
            fn = pin.attrs.get("function")
            if fn is None:
                raise FlowError(f"{cell.name}: output {o} has no function")
            ts = pin.attrs.get("three_state")
            names = set(re.findall(r"[A-Za-z_]\w*", fn))
            if ts and evaluate(ts, vec):
                row[o] = "z"
            elif names & (set(regs) - known):
                row[o] = "x"
            else:
                row[o] = str(evaluate(fn, {**vec, **regs}))
        res.append(row)
        prev = vec
    return res


def verilog_outputs(verilog: Path, module: str, ins: list[str], outs: list[str],
                    vectors: list[dict[str, int]], workdir: Path) -> list[dict[str, str]]:
    """The model's outputs after each vector (iverilog, 10 ns per vector)."""
    from flintmux.verify.vlint import kit_files
    workdir.mkdir(parents=True, exist_ok=True)
    body = []
    for k, vec in enumerate(vectors):
        sets = " ".join(f"{p} = 1'b{vec[p]};" for p in ins)
        body.append(f"    {sets} #10; $display(\"VEC {k} {' '.join('%b' for _ in outs)}\", {', '.join(outs)});")
    tb = workdir / "tb.v"
    tb.write_text("`timescale 1ns/10ps\nmodule tb;\n" + "".join(f"  reg {p};\n" for p in ins)
                  + "".join(f"  wire {o};\n" for o in outs)
                  + f"  {module} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});\n"
                  + "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    exe = workdir / "tb.vvp"
    r = run(["iverilog", "-g2012", "-o", exe, "-s", "tb", tb, verilog, kit_files()[1]], cell=module,
            step="function-iverilog", log=workdir / "iverilog.log")
    if r.returncode:
        raise FlowError(f"{module}: iverilog could not compile the function bench; see {workdir / 'iverilog.log'}")
    r = run(["vvp", "-n", exe], cell=module, step="function-vvp", log=workdir / "vvp.log")
    got = {}
    for ln in r.stdout.splitlines():
        t = ln.split()
        if len(t) == 2 + len(outs) and t[0] == "VEC":
            got[int(t[1])] = {o: v.lower() for o, v in zip(outs, t[2:])}
    if len(got) != len(vectors):
        raise FlowError(f"{module}: the function bench printed {len(got)} of {len(vectors)} vectors; "
                        f"see {workdir / 'vvp.log'}")
    return [got[k] for k in range(len(vectors))]


def function_vs_verilog(lib: L.Group, name: str, verilog: Path, workdir: Path,
                        model_rows: list | None = None) -> list[str]:
    """Problems (empty: the Liberty function agrees with the model on every vector).
    ``model_rows`` reuses an earlier simulation of the same model and stimulus."""
    cell = _cell(lib, name)
    ins, outs = _pins(cell)
    vecs = stimulus(cell)
    want = liberty_outputs(cell, vecs)
    got = model_rows if model_rows is not None else verilog_outputs(verilog, name, ins, outs, vecs, workdir)
    bad = []
    for vec, w, g in zip(vecs, want, got):
        for o in outs:
            if w[o] != "x" and w[o] != g[o]:
                ins_txt = " ".join(f"{p}={vec[p]}" for p in ins)
                bad.append(f"{o} at {ins_txt}: Liberty function gives {w[o]}, Verilog model {g[o]}")
    return bad[:5]
