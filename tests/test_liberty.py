"""Liberty views: committed = regenerated (byte for byte), OpenSTA reads every file and
times a one-cell netlist, a damaged copy is caught, and the characterization's input driver
makes its index slews. Every entry against an independent simulation: tests/test_libcheck.py.

The whole library is characterized once per session into build/char/regen/
(flintmux.char, one ngspice process per cell and corner, cells in parallel).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from conftest import REGEN, REGEN_LOG, record, start_characterization
from flintmux.char import core as char
from flintmux.views import liberty
from flintmux.layout.build import BUILD
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.tools import run, timeout_for

PILOT = "flintmux_tinv_1"
CORNERS = list(char.CORNERS)
TYP = "typ_1p20V_25C"
NAMES = sorted(n for n, s in CELLS.items() if not s.sequential)
SEQ = sorted(n for n, s in CELLS.items() if s.sequential)
CHECK = BUILD / "libtest"

FILES = ([liberty.cell_lib_path(Path(), n, c, p) for n in NAMES + SEQ for c in CORNERS
          for p in char.points(CELLS[n])]
         + [liberty.library_path(Path(), c) for c in CORNERS])


# ----------------------------------------------------------------- helpers ---
def first_difference(a: bytes, b: bytes) -> str | None:
    """None if equal, else where the first differing line is."""
    if a == b:
        return None
    la, lb = a.decode(errors="replace").splitlines(), b.decode(errors="replace").splitlines()
    for k, (x, y) in enumerate(zip(la, lb), 1):
        if x != y:
            return f"line {k}: committed {x.strip()!r} vs regenerated {y.strip()!r}"
    return f"lengths differ ({len(la)} vs {len(lb)} lines)"


def checked_arc(spec):
    """The arc re-simulated for a cell: first output, first input with a combinational
    arc to it; every side state that sensitizes it; the middle slew and load."""
    for out in spec.outputs:
        for pin in spec.inputs:
            sides = [a.side for a in char.plan_arcs(spec)
                     if a.kind == "combinational" and a.out == out and a.pin == pin]
            if sides:
                loads = char.loads_for(spec)
                return dict(out=out, pin=pin, sides=sides, slew=char.SLEWS[2], load=loads[2])
    return None


def driver_sizes(cell: str, pin: str, slew: float, corner: str) -> tuple[float, float, float]:
    """The input driver's device multipliers (pull-up, pull-down) and net capacitor (pF) that
    the characterization calibrated for `pin` at `slew` (its raw json, written beside the
    regenerated Liberty)."""
    r = json.loads((char.char_root() / cell / f"{corner}.json").read_text())
    mp, mn, _, net = r["driver"]["per_pin"][pin][f"{slew:g}"]
    return mp, mn, net * 1e12


def driven_pin(tag: str, node: str, points: list[tuple[float, float]], sizes) -> list[str]:
    """The Liberty's input convention (flintmux.char: DRIVER_CELL's output stage, scaled):
    `points` (ns, V) are the levels the pin is driven to; the stage's gate takes the inverse."""
    vdd_of = max(v for _, v in points)
    pwl = " ".join(f"{t:.6f}n {vdd_of - v:g}" for t, v in points)
    mp, mn = sizes[:2]
    lines = [f"Vg{tag} g{tag} 0 PWL({pwl})"]
    for ln in char.driver_stage(tag, f"g{tag}", node):
        lines.append(ln + f" m={mp if ln.split()[0].endswith('P') else mn:.6g}")
    return lines


def run_sta(tcl: str, workdir: Path) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.tcl").write_text(tcl)
    sta = shutil.which("sta")
    assert sta, "OpenSTA ('sta') is not on PATH; see README, make setup"
    r = run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cell=workdir.name, step="sta",
            log=workdir / "sta.log", cwd=workdir)
    out = r.stdout
    bad = [line for line in out.splitlines() if re.match(r"^\s*(Error|Warning)\b", line)]
    assert r.returncode == 0 and not bad, f"OpenSTA: {bad[:3] or out[-300:]} (see {workdir / 'sta.log'})"
    return out


# ----------------------------------------------------------------- fixtures --
@pytest.fixture(scope="session")
def regen():
    """Every cell (combinational, tri-state, sequential) at every corner, characterized into
    build/char/regen by the background run that conftest started (started here if not)."""
    t = time.monotonic()
    limit = timeout_for("characterization")
    try:
        rc = start_characterization().wait(timeout=limit)
    except subprocess.TimeoutExpired:
        start_characterization().kill()
        raise AssertionError(f"library: characterization did not finish within {limit:g} s (killed); "
                             f"see {REGEN_LOG}") from None
    tail = REGEN_LOG.read_text().strip().splitlines()[-3:] if REGEN_LOG.is_file() else []
    assert rc == 0, f"characterization failed (exit {rc}): {' | '.join(tail)} (log {REGEN_LOG})"
    print(f"\n[check] characterization: waited {time.monotonic() - t:.0f}s; {tail[-1] if tail else ''}")
    for n in NAMES + SEQ:
        r = char.char_root() / n / f"{TYP}.json"
        if r.is_file():
            record(n, "char-typ", f"{json.loads(r.read_text())['seconds']:.0f}s")
    return REGEN


# ----------------------------------------------------------------- checks ----
@pytest.mark.parametrize("rel", FILES, ids=[str(f) for f in FILES])
def test_committed_liberty_equals_regenerated(rel, regen):
    committed, fresh = ROOT / rel, regen / rel
    assert committed.is_file(), f"{rel} is not committed; run `make views-liberty` (python -m flintmux.char --commit)"
    assert fresh.is_file(), f"characterization wrote no {rel}"
    diff = first_difference(committed.read_bytes(), fresh.read_bytes())
    assert diff is None, f"{rel} differs from the regenerated one at {diff}; re-run `make views-liberty` (python -m flintmux.char --commit)"


@pytest.mark.parametrize("rel", FILES, ids=[str(f) for f in FILES])
def test_opensta_reads_liberty(rel):
    path = ROOT / rel
    assert path.is_file(), f"{rel} is not committed"
    out = run_sta(f"read_liberty {path}\nputs \"read [get_name [lindex [get_libs *] 0]]\"\n",
                  CHECK / "sta_read" / rel.name.replace(".lib", ""))
    assert "read " in out


@pytest.mark.parametrize("name", NAMES)
def test_opensta_times_one_cell_netlist(name):
    """Our typ library next to the kit's: link a one-cell netlist, report a path per arc, and
    see OpenSTA's delay equal our own interpolation of the table (the arcs read as written)."""
    spec = CELLS[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    ours = liberty.library_path(ROOT, TYP)
    pins = list(spec.inputs) + list(spec.outputs)
    v = (f"module top ({', '.join(pins)});\n"
         + "".join(f"  input {p};\n" for p in spec.inputs)
         + "".join(f"  output {p};\n" for p in spec.outputs)
         + f"  {name} u0 ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")
    wd = CHECK / "sta_top" / name
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "top.v").write_text(v)
    arc = checked_arc(spec)
    tcl = [f"read_liberty {kit}", f"read_liberty {ours}", "read_verilog top.v", "link_design top",
           "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
           "set_output_delay 0 -clock vclk [all_outputs]", "set_input_transition 0.05 [all_inputs]",
           "set_load 0.01 [all_outputs]"]
    for p in spec.inputs:
        for o in spec.outputs:
            tcl.append(f"report_checks -from [get_ports {p}] -rise_to [get_ports {o}] -digits 5")
    out = run_sta("\n".join(tcl) + "\n", wd)
    paths = out.count("data arrival time")
    assert paths >= len(spec.inputs), f"OpenSTA found {paths} paths for {len(spec.inputs)} inputs (see {wd})"
    if arc:
        m = re.search(rf"^\s*(-?[0-9.]+)\s+[0-9.]+\s+\^\s+u0/{arc['out']} \({name}\)",
                      _section(out, arc["pin"]), re.M)
        assert m, f"no u0/{arc['out']} rise in the {arc['pin']} path (see {wd / 'sta.log'})"
        i1, i2, rows = liberty.read_table(ours.read_text(), name, arc["out"], arc["pin"], "cell_rise")
        want = liberty.interpolate(i1, i2, rows, 0.05, 0.01)
        got = float(m.group(1))
        assert abs(got - want) <= 0.01 * want + 5e-4, \
            f"OpenSTA {arc['pin']}->{arc['out']} rise {got} ns, table interpolation {want:.5f} ns"


def _section(out: str, pin: str) -> str:
    """The report_checks text of the path that starts at input `pin`."""
    parts = re.split(r"(?=^Startpoint: )", out, flags=re.M)
    for part in parts:
        if re.match(rf"^Startpoint: {re.escape(pin)} ", part):
            return part
    return ""


def test_damaged_liberty_is_caught(regen):
    """Halve one delay (the checked arc's middle cell_rise) in a copy: the committed-equals-
    regenerated check fails on it (tests/test_libcheck.py shows the simulation check failing too)."""
    spec = CELLS[PILOT]
    arc = checked_arc(spec)
    good_path = liberty.cell_lib_path(ROOT, PILOT, TYP)
    bad_text = halve_table_entry(good_path.read_text(), spec, arc)
    fresh = liberty.cell_lib_path(regen, PILOT, TYP)
    assert first_difference(good_path.read_bytes(), fresh.read_bytes()) is None
    diff = first_difference(bad_text.encode(), fresh.read_bytes())
    assert diff is not None, "the byte comparison passed a halved delay"


def halve_table_entry(text: str, spec, arc) -> str:
    """Copy of `text` with the checked arc's cell_rise value at the middle point halved."""
    i1, i2, rows = liberty.read_table(text, spec.name, arc["out"], arc["pin"], "cell_rise")
    r, c = i1.index(arc["slew"]), i2.index(round(arc["load"], 6))
    old_row = '"' + ", ".join(liberty.fmt(v) for v in rows[r]) + '"'
    new_vals = list(rows[r])
    new_vals[c] = new_vals[c] / 2
    new_row = '"' + ", ".join(liberty.fmt(v) for v in new_vals) + '"'
    # the first occurrence after this arc's cell_rise header
    start = text.index(f"cell ({spec.name})")
    pin_at = text.index(f"pin ({arc['out']})", start)
    rel_at = text.index(f'related_pin : "{arc["pin"]}";', pin_at)
    cr_at = text.index("cell_rise (", rel_at)
    k = text.index(old_row, cr_at)
    return text[:k] + new_row + text[k + len(old_row):]


@pytest.mark.parametrize("name", SEQ)
def test_opensta_times_sequential_cell(name):
    """A kit flop drives each data pin, the cell's output goes to a port: OpenSTA must see
    the data pins as timing endpoints (setup and hold checks against the right clock edge,
    with our constraint values) and the clock -> output arc as a path startpoint with our
    table's delay."""
    spec = CELLS[name]
    q = spec.sequential
    ck, out, d_r, d_f = q["clock"], spec.outputs[0], q["rise"], q["fall"]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    ours = liberty.library_path(ROOT, TYP)
    v = ("module top (clk, a, b, y);\n  input clk, a, b;\n  output y;\n  wire qa, qb;\n"
         "  sg13g2_dfrbpq_1 fa (.CLK(clk), .D(a), .RESET_B(1'b1), .Q(qa));\n"
         "  sg13g2_dfrbpq_1 fb (.CLK(clk), .D(b), .RESET_B(1'b1), .Q(qb));\n"
         f"  {name} u0 (.{ck}(clk), .{d_r}(qa), .{d_f}(qb), .{out}(y));\nendmodule\n")
    wd = CHECK / "sta_seq" / name
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "top.v").write_text(v)
    tcl = [f"read_liberty {kit}", f"read_liberty {ours}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 4 [get_ports clk]", "set_input_transition 0.05 [all_inputs]",
           "set_clock_transition 0.05 [get_clocks clk]",
           "set_input_delay 0 -clock clk [get_ports {a b}]", "set_output_delay 0 -clock clk [get_ports y]",
           "set_load 0.01 [get_ports y]",
           f"report_checks -to u0/{d_r} -format full -digits 5",
           f"report_checks -to u0/{d_r} -path_delay min -format full -digits 5",
           f"report_checks -to u0/{d_f} -format full -digits 5",
           f"report_checks -to u0/{d_f} -path_delay min -format full -digits 5",
           f"report_checks -through [get_pins u0/{out}] -rise_to [get_ports y] "
           "-digits 5"]
    out_txt = run_sta("\n".join(tcl) + "\n", wd)
    parts = [x for x in re.split(r"(?=^Startpoint: )", out_txt, flags=re.M) if x.startswith("Startpoint")]
    assert len(parts) == 5, f"OpenSTA reported {len(parts)} of 5 paths (see {wd / 'sta.log'})"
    edge = {d_r: "rising", d_f: "falling"}
    text = ours.read_text()
    for k, (pin, setup) in enumerate(((d_r, True), (d_r, False), (d_f, True), (d_f, False))):
        part = parts[k]
        assert re.search(rf"^Endpoint: u0 \({edge[pin]} edge-triggered flip-flop clocked by clk\)", part, re.M), \
            f"{pin} is not a {edge[pin]}-edge timing endpoint:\n{part[:400]}"
        lab = "library setup time" if setup else "library hold time"
        m = re.search(rf"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+{lab}", part, re.M)
        assert m, f"no {lab} at u0/{pin} (see {wd / 'sta.log'})"
        # OpenSTA's value lies within the constraint table's range (both data edges)
        tt = f"{'setup' if setup else 'hold'}_{edge[pin]}"
        vals = []
        for tab in ("rise_constraint", "fall_constraint"):
            _, _, rows = liberty.read_table(text, name, pin, ck, tab, timing_type=tt)
            vals += [x for row in rows for x in row]
        # OpenSTA prints the setup time negated, the hold time as is; either lies within
        # the range of the pin's constraint tables (rise and fall data edges)
        got = -float(m.group(1)) if setup else float(m.group(1))
        assert min(vals) - 1e-4 <= got <= max(vals) + 1e-4, \
            f"{lab} {got} ns is outside the {tt} tables of {pin} ({min(vals)} .. {max(vals)})"
    last = parts[4]
    st = re.search(r"^Startpoint: u0 \((rising|falling) edge-triggered flip-flop clocked by clk\)", last, re.M)
    assert st, f"the path through u0/{out} does not start at the cell's clock:\n{last[:400]}"
    m = re.search(rf"^\s*(-?[0-9.]+)\s+[0-9.]+\s+\^\s+u0/{out} \({name}\)", last, re.M)
    assert m, f"no u0/{out} rise after the clock in the path (see {wd / 'sta.log'})"
    i1, i2, rows = liberty.read_table(text, name, out, ck, "cell_rise", timing_type=f"{st.group(1)}_edge")
    want = liberty.interpolate(i1, i2, rows, 0.05, 0.01)
    got = float(m.group(1))
    assert abs(got - want) <= 0.01 * want + 5e-4, f"OpenSTA {ck}->{out} rise {got} ns, table {want:.5f} ns"


# ------------------------------------------------------------- input driver --
@pytest.mark.parametrize("name", [PILOT, "flintmux_tinv_16"] + SEQ[:1])
def test_input_driver_makes_the_index_slew(name, regen):
    """The Liberty's input convention, re-simulated on its own: the driver stage with the
    multipliers the characterization calibrated (json; never below the kit's stage, M_MIN,
    a slower slew from a net capacitor), its gate a ramp of slew/0.6, into a capacitor of the
    pin's rise (fall) capacitance as the regenerated Liberty states it plus that net, makes
    a 20-80 % rising (falling) slew within 1 % of every index slew, for every input pin
    (one ngspice -b deck per slew, steps of slew/50)."""
    from flintmux.views import libread
    spec = CELLS[name]
    vdd = char.CORNERS[TYP]["vdd"]
    lib = libread.parse(liberty.cell_lib_path(regen, name, TYP).read_text())
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    bad = []
    for k, s in enumerate(char.SLEWS):
        wd = CHECK / name / "driver" / str(k)
        if wd.exists():
            shutil.rmtree(wd)
        wd.mkdir(parents=True)
        (wd / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
        lines = [f"* input driver check {name} slew {s}", f".lib '{kit / 'models/cornerMOSlv.lib'}' mos_tt",
                 ".temp 25", f"Vddd vddd 0 {vdd}"]
        meas, ramp = [], s / 0.6
        for pin in spec.inputs:
            p = libread.cell(lib, name).sub("pin", pin)[0]
            cap = {"r": float(p.attrs["rise_capacitance"]), "f": float(p.attrs["fall_capacitance"])}
            for e, pts in (("r", [(0, 0), (0.02, 0), (0.02 + ramp, vdd)]),
                           ("f", [(0, vdd), (0.02, vdd), (0.02 + ramp, 0)])):
                tag = f"{pin}{e}".lower()
                sizes = driver_sizes(name, pin, s, TYP)
                # never weaker than the kit's stage (char.M_MIN): a slower slew is its net's
                if sizes[2] > 0 and abs(max(sizes[:2]) / char.M_MIN - 1) > 0.05 or max(sizes[:2]) < 0.95 * char.M_MIN:
                    bad.append(f"{pin}{e} at {s} ns: multipliers {sizes[:2]}, net {sizes[2]:.4g} pF: "
                               f"the driver is not the kit's stage (x{char.M_MIN:g}) with a net")
                lines += driven_pin(tag, f"o{tag}", pts, sizes)
                lines.append(f"C{tag} o{tag} 0 {cap[e] + sizes[2]:.6g}p")
                a, b, d = (0.2, 0.8, "RISE") if e == "r" else (0.8, 0.2, "FALL")
                meas.append(f".meas tran s{tag} TRIG v(o{tag}) VAL={a * vdd} {d}=1 "
                            f"TARG v(o{tag}) VAL={b * vdd} {d}=1")
        lines += [f".tran {s / 50:.5g}n {0.02 + 2 * ramp + 8 * s:.5g}n 0 {s / 50:.5g}n"] + meas + [".end"]
        (wd / "check.cir").write_text("\n".join(lines) + "\n")
        r = run(["ngspice", "-b", "check.cir"], cell=name, step="driver", log=wd / "check.log", cwd=wd, env=env,
                timeout=timeout_for("sim"))
        got = {m.lower(): float(v) * 1e9 for m, v in re.findall(r"^(s\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
        bad += [f"{pin}{e} at {s} ns: {got.get(f's{pin}{e}'.lower())} ns" for pin in spec.inputs for e in "rf"
                if f"s{pin}{e}".lower() not in got or abs(got[f"s{pin}{e}".lower()] / s - 1) > 0.01]
    assert not bad, f"{name}: the calibrated input driver misses the index slew: {bad[:6]} (see {CHECK / name})"
