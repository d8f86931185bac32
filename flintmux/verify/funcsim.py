"""Functional check: transistor-level SPICE subcircuit vs. Verilog model.

For a combinational cell, drive every input vector (default: exhaustive, Gray
order) into

* the Verilog model (iverilog -g2012 + vvp), and
* the SPICE subcircuit (one ``ngspice -b`` process per call / corner),

and compare the settled output values (0/1/z/x).

Tri-state detection on the SPICE side uses two copies of the DUT in one deck:
copy "u" has a weak pull-up (50 kOhm to VDD) on every output, copy "d" a weak
pull-down (to VSS); both carry the load capacitor.  Per sample:

    both > 0.8*VDD -> 1,  both < 0.2*VDD -> 0,
    up-copy high and down-copy low -> z,  anything else -> x.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flintmux.conditions import CORNERS as KIT_CORNERS, PDK_NAME, SHORT
from flintmux.errors import FlowError
from flintmux.tools import run, timeout_for


# the functional checks run at the typical and the slow corner of flintmux.conditions
CORNERS = {short: KIT_CORNERS[SHORT[short]] for short in ("typ", "slow")}
SLOT_S = 2e-9          # time each vector is held
EDGE_S = 50e-12        # input ramp
SAMPLE_BEFORE_S = 100e-12  # sample this long before the end of a slot
PULL_OHM = 50e3
HI_FRAC, LO_FRAC = 0.8, 0.2

_POWER = {"vdd", "vpwr", "vcc"}
_GROUND = {"vss", "vgnd", "gnd"}
_KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

__all__ = ["CORNERS", "CheckResult", "FlowError", "functional_check", "judge", "main"]


@dataclass
class CheckResult:
    ok: bool
    rows: list = field(default_factory=list)  # (vector, verilog_outs, spice_outs)
    message: str = ""
    volts: list = field(default_factory=list)  # per row: {out: (v_pullup_copy, v_pulldown_copy)}
    runtime_s: float = 0.0

    def table(self) -> str:
        if not self.rows:
            return self.message
        ins = list(self.rows[0][0])
        outs = list(self.rows[0][1])
        hdr = ins + [f"{o}(v)" for o in outs] + [f"{o}(spice)" for o in outs] + [""]
        lines = ["  ".join(hdr)]
        for vec, vo, so in self.rows:
            cells = [str(vec[i]).rjust(len(i)) for i in ins]
            cells += [vo[o].rjust(len(o) + 3) for o in outs]
            cells += [so[o].rjust(len(o) + 7) for o in outs]
            cells.append("" if vo == so else "MISMATCH")
            lines.append("  ".join(cells))
        lines.append(self.message)
        return "\n".join(lines)


# --------------------------------------------------------------------------
# helpers

def _pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _pdk_dir() -> Path:
    return _pdk_root() / PDK_NAME


def _need_tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise FlowError(f"required tool '{name}' not found on PATH; install it or add its bin directory to PATH")
    return p


def _need_file(p: Path, what: str) -> Path:
    if not p.is_file():
        raise FlowError(f"missing {what}: {p} (check PDK_ROOT={_pdk_root()} points at an install containing {PDK_NAME})")
    return p


def gray_vectors(inputs: list[str]) -> list[dict[str, int]]:
    n = len(inputs)
    out = []
    for k in range(2 ** n):
        g = k ^ (k >> 1)
        out.append({name: (g >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)})
    return out


def _strip_comment(line: str) -> str:
    # '$' and ';' start inline comments in ngspice; '*' only at line start
    for c in ("$", ";"):
        i = line.find(c)
        if i >= 0:
            line = line[:i]
    return line


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop full-line comments."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def subckt_ports(text: str, cell: str) -> list[str]:
    for line in _logical_lines(text):
        tok = _strip_comment(line).split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    raise ValueError(f"no '.subckt {cell} ...' line found in the SPICE file")


_MLINE = re.compile(r"^(\s*)([mM]\S*)(\s+.*)$")


def rewrite_spice(text: str) -> tuple[str, int]:
    """Turn 'M... d g s b sg13_lv_nmos ...' into 'XM...' subckt calls; drop '.end'.

    Returns (new_text, number_of_rewritten_devices)."""
    lines = text.splitlines()
    out: list[str] = []
    n = 0
    i = 0
    while i < len(lines):
        line = lines[i]
        # gather continuation block to find the model name
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            j += 1
        block = lines[i:j]
        m = _MLINE.match(line)
        if m:
            joined = " ".join([_strip_comment(block[0])] + [_strip_comment(b.lstrip()[1:]) for b in block[1:]])
            toks = joined.split()
            if len(toks) >= 6 and toks[5].lower() in _KIT_DEVICES:
                block = [m.group(1) + "X" + m.group(2) + m.group(3)] + block[1:]
                n += 1
        for b in block:
            if b.strip().lower() == ".end":
                continue
            out.append(b)
        i = j
    return "\n".join(out) + "\n", n


def judge(vectors: list[dict[str, int]], v_rows: list[dict[str, str]], volts: list[dict[str, tuple[float, float]]],
          vdd: float, warmup: int = 0) -> tuple[list, int]:
    """The SPICE side's samples, per row {output: (V of the pull-up copy, V of the pull-down
    copy)}, classified at HI_FRAC / LO_FRAC of vdd, beside the Verilog model's rows:
    (rows (vector, verilog outs, spice outs), the mismatches from row `warmup` on). The
    check's whole verdict on measured voltages (tests give it constructed ones)."""
    s_rows = [{o: _classify(vu, vd, vdd) for o, (vu, vd) in vr.items()} for vr in volts]
    rows = list(zip(vectors, v_rows, s_rows))
    return rows, sum(1 for _, vo, so in rows[warmup:] if vo != so)


def _classify(vu: float, vd: float, vdd: float) -> str:
    hi, lo = HI_FRAC * vdd, LO_FRAC * vdd
    if vu > hi and vd > hi:
        return "1"
    if vu < lo and vd < lo:
        return "0"
    if vu > hi and vd < lo:
        return "z"
    return "x"


def _pwl(values: list[int], vdd: float, offset: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] == values[k - 1]:
            continue
        t0 = k * SLOT_S + offset
        pts.append((t0, values[k - 1] * vdd))
        pts.append((t0 + EDGE_S, values[k] * vdd))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


# --------------------------------------------------------------------------
# Verilog side

def _run_verilog(cell, verilog_path, inputs, outputs, vectors, workdir) -> list[dict[str, str]]:
    iverilog = _need_tool("iverilog")
    vvp = _need_tool("vvp")
    udp = _need_file(_pdk_dir() / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v", "kit UDP file")
    tb = workdir / f"tb_{cell}.v"
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    body = []
    for k, vec in enumerate(vectors):
        assigns = " ".join(f"{p} = 1'b{vec[p]};" for p in inputs)
        fmt = " ".join("%b" for _ in outputs)
        body.append(f"    {assigns} #10; $display(\"VEC {k} {fmt}\", {', '.join(outputs)});")
    tb.write_text(
        "`timescale 1ns/10ps\n"
        f"module tb_funcsim;\n"
        + "".join(f"  reg {p};\n" for p in inputs)
        + "".join(f"  wire {p};\n" for p in outputs)
        + f"  {cell} dut ({conns});\n"
        "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n"
    )
    exe = workdir / f"tb_{cell}.vvp"
    r = run([iverilog, "-g2012", "-s", "tb_funcsim", "-o", str(exe), str(tb), str(verilog_path), str(udp)],
            cell=cell, step="iverilog", log=workdir / "iverilog.log", cwd=workdir)
    if r.returncode != 0:
        first = (r.stderr or r.stdout).strip().splitlines()
        raise FlowError(f"iverilog failed for {cell}: {first[0] if first else 'no output'} (see {workdir/'iverilog.log'})")
    r = run([vvp, "-n", str(exe)], cell=cell, step="vvp", log=workdir / "vvp.log", cwd=workdir)
    res: dict[int, dict[str, str]] = {}
    for line in r.stdout.splitlines():
        t = line.split()
        if len(t) == 2 + len(outputs) and t[0] == "VEC":
            res[int(t[1])] = {o: v.lower() for o, v in zip(outputs, t[2:])}
    if len(res) != len(vectors):
        raise FlowError(f"vvp produced {len(res)} of {len(vectors)} vector lines (see {workdir/'vvp.log'})")
    return [res[k] for k in range(len(vectors))]


# --------------------------------------------------------------------------
# SPICE side

def _run_spice(cell, spice_text, ports, inputs, outputs, vectors, corner, workdir, load_ff, hold=None):
    ngspice = _need_tool("ngspice")
    c = CORNERS[corner]
    vdd = float(c["vdd"])
    ngdir = _pdk_dir() / "libs.tech/ngspice"
    spiceinit = _need_file(ngdir / ".spiceinit", "kit ngspice .spiceinit")
    cornerlib = _need_file(ngdir / "models/cornerMOSlv.lib", "kit model library cornerMOSlv.lib")
    for osdi in ("psp103.osdi",):
        _need_file(ngdir / "osdi" / osdi, "kit OSDI model")
    shutil.copyfile(spiceinit, workdir / ".spiceinit")
    # ngspice defaults to 2 busy-waiting OpenMP threads: on 2 cores parallel runs crawl
    with open(workdir / ".spiceinit", "a") as fh:
        fh.write("\nset num_threads=1\n")

    dut_file = workdir / f"{cell}_dut.spice"
    dut_file.write_text(spice_text)

    lower_in = {p.lower(): p for p in inputs}
    lower_out = {p.lower(): p for p in outputs}
    held = {p.lower(): n for p, n in (hold.nodes if hold else {}).items()}

    def conn(copy: str) -> str:
        nodes = []
        for p in ports:
            pl = p.lower()
            if pl in lower_in:
                nodes.append(f"in_{pl}")
            elif pl in lower_out:
                nodes.append(f"o{copy}_{pl}")
            elif pl in _POWER:
                nodes.append("vdd")
            elif pl in _GROUND:
                nodes.append("0")
            elif pl in held:
                nodes.append(held[pl])
            else:  # validated earlier
                raise ValueError(f"port {p} of {cell} is not an input, output, or supply")
        return " ".join(nodes)

    n = len(vectors)
    tstop = n * SLOT_S
    deck = [f"* funcsim {cell} corner={corner}",
            f".lib '{cornerlib}' {c['lib']}",
            f".include '{dut_file}'",
            f".temp {c['temp']}",
            ".option noacct",
            f"Vdd vdd 0 {vdd}"]
    if hold:
        deck += hold.lines
    for i, p in enumerate(inputs):
        vals = [int(v[p]) for v in vectors]
        # fractional-ps offsets so no two sources share breakpoints on round times
        deck.append(f"Vin_{p.lower()} in_{p.lower()} 0 PWL({_pwl(vals, vdd, 0.37e-12 + i * 0.11e-12)})")
    deck.append(f"Xu {conn('u')} {cell}")
    deck.append(f"Xd {conn('d')} {cell}")
    for o in outputs:
        ol = o.lower()
        deck += [f"Rpu_{ol} ou_{ol} vdd {PULL_OHM:g}", f"Cu_{ol} ou_{ol} 0 {load_ff}f",
                 f"Rpd_{ol} od_{ol} 0 {PULL_OHM:g}", f"Cd_{ol} od_{ol} 0 {load_ff}f"]
    deck.append(f".tran 10p {tstop:.6e}")
    for k in range(n):
        ts = (k + 1) * SLOT_S - SAMPLE_BEFORE_S
        for o in outputs:
            ol = o.lower()
            for cp in ("u", "d"):
                deck.append(f".meas tran m{cp}_{k}_{ol} FIND v(o{cp}_{ol}) AT={ts:.6e}")
    deck.append(".end")
    deck_path = workdir / f"{cell}_{corner}.cir"
    deck_path.write_text("\n".join(deck) + "\n")

    env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(_pdk_root()))
    log = workdir / f"{cell}_{corner}.log"
    r = run([ngspice, "-b", deck_path.name], cell=cell, step=f"sim-{corner}", log=log, cwd=workdir, env=env,
            timeout=timeout_for("sim"))
    text = r.stdout + "\n" + r.stderr
    meas: dict[str, float] = {}
    for mm in re.finditer(r"^\s*(m[ud]_\d+_\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text, re.M):
        meas[mm.group(1).lower()] = float(mm.group(2))
    want = 2 * n * len(outputs)
    if len(meas) < want:
        err = next((l.strip() for l in text.splitlines()
                    if re.search(r"error|too small|failed|could not", l, re.I)), f"exit code {r.returncode}")
        raise FlowError(f"ngspice run for {cell} at {corner} gave {len(meas)} of {want} samples: {err} (see {log})")
    return [{o: (meas[f"mu_{k}_{o.lower()}"], meas[f"md_{k}_{o.lower()}"]) for o in outputs} for k in range(n)]


# --------------------------------------------------------------------------

def functional_check(*, cell: str, spice_path: Path, verilog_path: Path, inputs: list[str],
                     outputs: list[str], corner: str, workdir: Path,
                     vectors: list[dict[str, int]] | None = None, load_ff: float = 5.0,
                     warmup: int = 0, hold=None) -> CheckResult:
    """Compare the SPICE netlist with the Verilog model vector by vector.

    Vectors are applied in order, so a sequence also checks sequential cells;
    the first ``warmup`` rows (state still unknown in the model) are simulated
    but not compared. ``hold`` (flintmux.verify.biasdc.Hold): analog bias ports held at
    DC by extra deck lines (a bias cell at a stated control), its ``nodes`` {port: node}.
    """
    import time
    t0 = time.monotonic()
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}'; choose one of {', '.join(CORNERS)}")
    spice_path, verilog_path = Path(spice_path).resolve(), Path(verilog_path).resolve()
    workdir = Path(workdir).resolve()
    if not inputs or not outputs:
        raise ValueError("need at least one input and one output pin")
    for p, what in ((spice_path, "SPICE netlist"), (verilog_path, "Verilog model")):
        if not p.is_file():
            raise ValueError(f"{what} not found: {p}")
    workdir.mkdir(parents=True, exist_ok=True)

    raw = spice_path.read_text()
    ports = subckt_ports(raw, cell)
    pl = {p.lower() for p in ports}
    for p in inputs:
        if p.lower() not in pl:
            raise ValueError(f"input pin '{p}' is not a port of .subckt {cell} (ports: {' '.join(ports)})")
    for p in outputs:
        if p.lower() not in pl:
            raise ValueError(f"output pin '{p}' is not a port of .subckt {cell} (ports: {' '.join(ports)})")
    if not pl & _POWER or not pl & _GROUND:
        raise ValueError(f".subckt {cell} needs VDD and VSS ports (ports: {' '.join(ports)})")
    known = {p.lower() for p in inputs + outputs} | _POWER | _GROUND
    known |= {p.lower() for p in (hold.nodes if hold else {})}
    extra = [p for p in ports if p.lower() not in known]
    if extra:
        raise ValueError(f"ports {' '.join(extra)} of .subckt {cell} are neither listed inputs/outputs nor VDD/VSS"
                         + ("" if hold else " (an analog bias port needs a hold: flintmux.verify.biasdc.hold)"))

    if vectors is None:
        vectors = gray_vectors(inputs)
    else:
        for v in vectors:
            if set(v) != set(inputs) or any(int(x) not in (0, 1) for x in v.values()):
                raise ValueError(f"vector {v} must give 0/1 for exactly the inputs {inputs}")
        vectors = [{p: int(v[p]) for p in inputs} for v in vectors]
    if not vectors:
        raise ValueError("empty vector list")

    spice_text, _ = rewrite_spice(raw)
    v_rows = _run_verilog(cell, verilog_path, inputs, outputs, vectors, workdir)
    volts = _run_spice(cell, spice_text, ports, inputs, outputs, vectors, corner, workdir, load_ff, hold)
    rows, bad = judge(vectors, v_rows, volts, float(CORNERS[corner]["vdd"]), warmup)
    dt = time.monotonic() - t0
    msg = (f"{cell} @ {corner}: {len(rows)} vectors, " +
           ("all match" if not bad else f"{bad} mismatch(es)") + f" ({dt:.1f}s)")
    return CheckResult(ok=bad == 0, rows=rows, message=msg, volts=volts, runtime_s=dt)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.funcsim",
                                 description="Compare a cell's SPICE subckt against its Verilog model.")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--spice", required=True, type=Path)
    ap.add_argument("--verilog", required=True, type=Path)
    ap.add_argument("--inputs", required=True, help="comma-separated, e.g. A,TE_B")
    ap.add_argument("--outputs", required=True, help="comma-separated, e.g. Z")
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--workdir", required=True, type=Path)
    ap.add_argument("--load-ff", type=float, default=5.0)
    a = ap.parse_args(argv)
    split = lambda s: [x.strip() for x in s.split(",") if x.strip()]
    try:
        res = functional_check(cell=a.cell, spice_path=a.spice, verilog_path=a.verilog,
                               inputs=split(a.inputs), outputs=split(a.outputs), corner=a.corner,
                               workdir=a.workdir, load_ff=a.load_ff)
    except (FlowError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(res.table())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
