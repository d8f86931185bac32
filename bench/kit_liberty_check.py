"""Independent check: the kit's tri-state Liberty against the kit's own SPICE netlist.

    python -m bench.kit_liberty_check [--corners typ,slow]

Written apart from bench/tristate_compare.py (own deck, own measurement) to test its
claim that sg13g2_einvn_* Liberty is 29-39 % faster at 10 fF than the einvn netlist,
while other kit cells agree within ~11 %. Prints a markdown table (no file written:
reports/tristate_vs_kit.md quotes the outcome).

Per cell, corner and load (10 / 40 fF), A->Z (A->Y for the inverters), TE_B = 0:
* netlist: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, the
  kit models, one ngspice process per corner;
* input: an ideal ramp, 20-80 % slew as the Liberty defines it (slew_lower/upper_threshold
  20/80, slew_derate_from_library 1); delay 50 %-50 %, rise and fall each;
* three readings per cell:
  - `read at C`: 100 ps slew, C (10 / 40 fF) on Z; Liberty read at index C, as
    bench/peer_table.py reads it;
  - `grid`: a slew index of the table (96.6 ps) and the template's load points (1 fF,
    46.8 fF) on Z; Liberty = the table entry itself (no interpolation) in the column whose
    index is that load plus the cell's own Z rise_capacitance (see below);
  - `read at C + C(Z)`: 100 ps, C on Z; Liberty read at index C + C(Z).
* Finding it tests: the kit's tri-state cells carry a Z pin capacitance and their load
  index is the template's (0.001, 0.0468, ... pF; einvn_2 / ebufn_2 x2 of it) plus that
  capacitance, e.g. einvn_2 0.00556 = 0.001 + 0.00456; the plain cells (inv) use the
  template as is. If the table was simulated at the template load, reading it at 10 fF
  means a smaller real load (einvn_8: below its first index, extrapolated);
* OpenSTA column: the kit Liberty as OpenSTA itself reads it (`sta`, report_dcalc) with
  the cell driving an output port of set_load C.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.errors import FlowError  # noqa: E402
from flintmux.tools import run as tool_run  # noqa: E402
from flintmux.verify.funcsim import CORNERS  # noqa: E402
from flintmux.views import libread  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STD = KIT / "libs.ref/sg13g2_stdcell"
NG = KIT / "libs.tech/ngspice"
LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
CELLS = [("sg13g2_einvn_2", "Z", True), ("sg13g2_einvn_4", "Z", True), ("sg13g2_einvn_8", "Z", True),
         ("sg13g2_ebufn_2", "Z", False), ("sg13g2_ebufn_4", "Z", False),
         ("sg13g2_inv_2", "Y", True), ("sg13g2_inv_4", "Y", True)]
LOADS_FF = (10.0, 40.0)
SLEW = 100e-12
GRID_SLEW = 96.6e-12       # a slew index of the kit tables (no interpolation along slew)
T1, T2, TSTOP = 1.0003e-9, 4.0007e-9, 7e-9


def ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise FlowError(f"{cell} not in {STD / 'spice/sg13g2_stdcell.spice'}")
    return m.group(1).split()


def inst(text: str, cell: str, name: str, nets: dict[str, str]) -> str:
    return f"X{name} " + " ".join(nets[p] for p in ports(text, cell)) + f" {cell}"


def run(deck: str, wd: Path) -> str:
    shutil.copyfile(NG / ".spiceinit", wd / ".spiceinit")
    with open(wd / ".spiceinit", "a") as fh:
        fh.write("\nset num_threads=1\n")
    (wd / "d.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    return tool_run(["ngspice", "-b", "d.cir"], cell="kit_liberty_check", step="ngspice", log=wd / "ngspice.log",
                    cwd=wd, env=env, timeout=900).stdout


def deck(corner: str, text: str, subj: list[dict]) -> str:
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    lines = [f".lib '{NG / 'models/cornerMOSlv.lib'}' {c['lib']}",
             f".include '{STD / 'spice/sg13g2_stdcell.spice'}'", f".temp {c['temp']}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for i, slew in enumerate(sorted({s["slew"] for s in subj})):
        ramp = slew / 0.6
        lines.append(f"Vr{i} r{i} 0 PWL(0 0 {T1:.6e} 0 {T1 + ramp:.6e} {vdd} {T2:.6e} {vdd} {T2 + ramp:.6e} 0)")
    srcs = {slew: f"r{i}" for i, slew in enumerate(sorted({s["slew"] for s in subj}))}
    meas = []
    h = vdd / 2
    for k, s in enumerate(subj):
        a, z = srcs[s["slew"]], f"z{k}"
        lines.append(inst(text, s["cell"], f"U{k}", {"A": a, "TE_B": "vss", s["out"]: z,
                                                    "VDD": "vdd", "VSS": "vss"}))
        lines.append(f"C{k} {z} 0 {s['ext_ff']:.4f}f")
        zr, zf = ("fall", "rise") if s["inv"] else ("rise", "fall")
        meas += [f"meas tran d{k}r trig v({a}) val={h} rise=1 targ v({z}) val={h} {zr}=1",
                 f"meas tran d{k}f trig v({a}) val={h} fall=1 targ v({z}) val={h} {zf}=1"]
    lines += [".option noacct", ".control", "set num_threads=1", f"tran 0.5p {TSTOP:.3e}"]
    return "\n".join(lines + meas + [".endc", ".end"])


def values(out: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", out, re.M)}


def z_cap_ff(lib, cell: str, out: str) -> float:
    p = libread.cell(lib, cell).sub("pin", out)[0]
    return 1000 * float(p.attrs.get("rise_capacitance", 0.0))


def table_entry(lib, cell: str, out: str, kind: str, i_slew: int, j_load: int) -> tuple[float, float, float]:
    """(slew index ns, load index pF, value ns) of the A->out table, no interpolation."""
    tpl = libread.templates(lib)
    for o, r, _, t in libread.arcs(lib, cell):
        if o == out and r == "A" and t.sub(kind):
            x, y, v = libread.table(t.sub(kind)[0], tpl)
            return x[i_slew], y[j_load], v[i_slew][j_load]
    raise FlowError(f"{cell}: no A->{out} {kind} table")


def sta_delay(lib_path: Path, cell: str, out: str, load_ff: float, slew_s: float) -> tuple[float, float]:
    """(rise, fall) ps of A->out as OpenSTA computes it: the cell driving an output port
    with set_load load_ff and an input transition slew_s (OpenSTA adds the driver pin's
    own capacitance to the net: report_dcalc prints total_output_net_capacitance)."""
    with tempfile.TemporaryDirectory() as td:
        d = Path(td)
        (d / "t.v").write_text(f"module t(input a, output y);\n  {cell} u1(.A(a), .TE_B(1'b0), .{out}(y));\n"
                               "endmodule\n" if out == "Z" else
                               f"module t(input a, output y);\n  {cell} u1(.A(a), .{out}(y));\nendmodule\n")
        (d / "t.tcl").write_text(f"read_liberty {lib_path}\nread_verilog t.v\nlink_design t\n"
                                 f"set_load {load_ff / 1000} [get_ports y]\n"
                                 f"set_input_transition {slew_s * 1e9} [get_ports a]\n"
                                 f"report_dcalc -digits 6 -from u1/A -to u1/{out}\n")
        r = tool_run(["sta", "-no_splash", "-exit", "t.tcl"], cell=cell, step="OpenSTA", log=d / "sta.log",
                     cwd=d, timeout=120)
    got = {}
    for m in re.finditer(r"A ([v^]) -> \w+ ([v^]).*?Delay = ([\d.]+)", r.stdout, re.S):
        got["rise" if m.group(2) == "^" else "fall"] = float(m.group(3)) * 1000
    if set(got) != {"rise", "fall"}:
        raise FlowError(f"OpenSTA gave no A->{out} delays for {cell}: {r.stdout[-600:]}")
    return got["rise"], got["fall"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow")
    a = ap.parse_args(argv)
    text = (STD / "spice/sg13g2_stdcell.spice").read_text()
    print("| corner | kit cell | C(Z) Liberty fF | reading | slew ps | load on Z fF | Liberty index fF "
          "| netlist rise / fall ps | Liberty rise / fall ps | Liberty / netlist (mean) | OpenSTA rise / fall ps "
          "| OpenSTA / netlist (mean) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in a.corners.split(","):
        lib = libread.load(STD / "lib" / LIBS[corner])
        subj = []
        for cell, out, inv in CELLS:
            cz = z_cap_ff(lib, cell, out)
            for load in LOADS_FF:
                for reading, index in ((f"read at {load:.0f} fF", load), (f"read at {load:.0f} fF + C(Z)", load + cz)):
                    lr = libread.delay(lib, cell, out, "A", "cell_rise", SLEW * 1e9, index / 1000) * 1000
                    lf = libread.delay(lib, cell, out, "A", "cell_fall", SLEW * 1e9, index / 1000) * 1000
                    subj.append(dict(cell=cell, out=out, inv=inv, cz=cz, reading=reading, slew=SLEW,
                                     ext_ff=load, index=index, lib=(lr, lf)))
            for j in (0, 1):
                xs, yl, vr = table_entry(lib, cell, out, "cell_rise", 1, j)
                _, _, vf = table_entry(lib, cell, out, "cell_fall", 1, j)
                ext = 1000 * yl - cz
                subj.append(dict(cell=cell, out=out, inv=inv, cz=cz, reading=f"grid column {j + 1}",
                                 slew=xs * 1e-9, ext_ff=ext, index=1000 * yl, lib=(vr * 1000, vf * 1000)))
        with tempfile.TemporaryDirectory() as td:
            v = values(run(deck(corner, text, subj), Path(td)))
        for k, s in enumerate(subj):
            try:
                dr, df = v[f"d{k}r"] * 1e12, v[f"d{k}f"] * 1e12      # output edge for A rise / A fall
            except KeyError:
                raise FlowError(f"{corner} {s['cell']} {s['reading']}: a measurement failed") from None
            nr, nf = (df, dr) if s["inv"] else (dr, df)          # Liberty cell_rise = Z rising
            lr, lf = s["lib"]
            st = ""
            if s["reading"].startswith("read at") and "C(Z)" not in s["reading"]:
                sr, sf = sta_delay(STD / "lib" / LIBS[corner], s["cell"], s["out"], s["ext_ff"], s["slew"])
                st = f" {sr:.1f} / {sf:.1f} | {(sr + sf) / (nr + nf):.2f} |"
            else:
                st = " | |"
            print(f"| {corner} | {s['cell']} | {s['cz']:.2f} | {s['reading']} | {s['slew'] * 1e12:.1f} | "
                  f"{s['ext_ff']:.2f} | {s['index']:.2f} | {nr:.1f} / {nf:.1f} | {lr:.1f} / {lf:.1f} | "
                  f"{(lr + lf) / (nr + nf):.2f} |" + st)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
