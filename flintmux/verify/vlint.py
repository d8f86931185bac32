"""Verilog model checks: iverilog compile, Verilator lint, kit style markers.

Both tools read our model together with the kit's sg13g2_stdcell.v and
sg13g2_udp.v. The kit files carry their own warnings (Verilator -Wall: BLKSEQ,
UNDRIVEN, UNUSEDSIGNAL, IMPLICIT, SPECIFYIGN, ...; iverilog: "sorry: ifnone with
an edge-sensitive path", one implicit wire). They are waived BY FILE, never by
rule:

* iverilog (-gspecify, so specify paths are elaborated and a path naming a
  missing port is an error; without it iverilog skips specify blocks): every diagnostic is collected; the check fails on any line naming
  our file (or naming no file at all), and on a non-zero exit.
  One message is waived in our file, and only on lines of the specify block:
  "warning: Timing checks are not supported." ($setup/$hold are parsed but not
  simulated by iverilog; the kit's models draw the same warning).
* Verilator (-Wall, --top-module <our cell>, kit files as libraries with -v): a
  config file turns lint off for the two kit files only. In our file exactly one
  rule is waived, SPECIFYIGN ("Ignoring unsupported: specify block construct"),
  and only on the lines of the specify block: Verilator does not model specify
  paths at all, and the kit's Verilog style requires them. Any other warning in
  our file fails the check.

``tests/test_verilog.py`` proves both checks still fail on a damaged model.
"""
from __future__ import annotations

import re
from pathlib import Path

from flintmux.layout.tech import kit_file
from flintmux.tools import run
from flintmux.verify.kit import need_tool

KIT_V = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
KIT_UDP = "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
MARKERS = ("// Function", "// Timing", "specify", "endspecify", "`celldefine", "`endcelldefine")


def kit_files() -> list[Path]:
    return [kit_file(KIT_V), kit_file(KIT_UDP)]


def markers(path: Path, module: str) -> list[str]:
    """Kit-style markers missing from a model (empty list: all present)."""
    text = path.read_text()
    bad = [f"missing '{m}'" for m in MARKERS if not re.search(rf"(^|\s){re.escape(m)}\b", text, re.M)]
    if not re.search(rf"^\s*module\s+{re.escape(module)}\s*\(", text, re.M):
        bad.append(f"no 'module {module} (' declaration")
    if len(re.findall(r"^\s*module\b", text, re.M)) != 1:
        bad.append("not exactly one module in the file")
    # order: celldefine .. module .. // Function .. // Timing .. specify .. endmodule .. endcelldefine
    order = ["`celldefine", f"module {module}", "// Function", "// Timing", "specify",
             "endspecify", "endmodule", "`endcelldefine"]
    pos = [text.find(m) for m in order]
    if all(p >= 0 for p in pos) and pos != sorted(pos):
        bad.append("markers out of order (expected " + " < ".join(order) + ")")
    return bad


def specify_ports(path: Path, ports: list[str]) -> list[str]:
    """Ports that no specify path or timing check of the model mentions."""
    m = re.search(r"^\s*specify\b(.*?)^\s*endspecify\b", path.read_text(), re.S | re.M)
    if not m:
        return list(ports)
    body = re.sub(r"//[^\n]*", "", m.group(1))
    words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", body))
    return [p for p in ports if p not in words]


def iverilog(path: Path, workdir: Path) -> tuple[list[str], str]:
    """(problems in our file, full log) from iverilog -g2012 -Wall with the kit files."""
    need_tool("iverilog")
    workdir.mkdir(parents=True, exist_ok=True)
    cmd = ["iverilog", "-g2012", "-gspecify", "-Wall", "-o", str(workdir / f"{path.stem}.vvp"), str(path),
           *map(str, kit_files())]
    r = run(cmd, cell=path.stem, step="iverilog", log=workdir / "iverilog.log")
    log = r.stdout + r.stderr
    kit = {str(p) for p in kit_files()}
    span = _specify_lines(path)
    bad = []
    for ln in log.splitlines():
        if not ln.strip():
            continue
        f = ln.split(":", 1)[0]
        if f in kit:
            continue                    # the kit's own diagnostics
        m = re.match(r"[^:]+:(\d+): warning: Timing checks are not supported\.", ln)
        if m and span and span[0] <= int(m.group(1)) <= span[1]:
            continue                    # tool limitation on $setup/$hold inside specify
        bad.append(ln)                  # ours, or a diagnostic with no file
    if r.returncode:
        bad.append(f"iverilog exit status {r.returncode}")
    return bad, log


def _specify_lines(path: Path) -> tuple[int, int] | None:
    lines = path.read_text().splitlines()
    s = next((i for i, l in enumerate(lines, 1) if re.match(r"\s*specify\b", l)), None)
    e = next((i for i, l in enumerate(lines, 1) if re.match(r"\s*endspecify\b", l)), None)
    return (s, e) if s and e and s < e else None


def verilator(path: Path, module: str, workdir: Path) -> tuple[list[str], str]:
    """(problems, full log) from verilator --lint-only -Wall on our model, kit files as libraries."""
    need_tool("verilator")
    workdir.mkdir(parents=True, exist_ok=True)
    vlt = ["`verilator_config"]
    for k in kit_files():
        vlt.append(f'lint_off -file "{k}"')
        # a rule-less lint_off does not cover SPECIFYIGN (not a lint-class warning)
        vlt.append(f'lint_off -rule SPECIFYIGN -file "{k}"')
    span = _specify_lines(path)
    if span:
        vlt.append(f'lint_off -rule SPECIFYIGN -file "{path.resolve()}" -lines {span[0]}-{span[1]}')
    cfg = (workdir / f"{path.stem}.vlt").resolve()
    cfg.write_text("\n".join(vlt) + "\n")
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", module, str(cfg), str(path.resolve())]
    for k in kit_files():
        cmd += ["-v", str(k)]
    r = run(cmd, cell=module, step="verilator", log=workdir / "verilator.log", cwd=workdir)
    log = r.stdout + r.stderr
    bad = [ln for ln in log.splitlines() if ln.startswith("%")]
    if r.returncode and not bad:
        bad.append(f"verilator exit status {r.returncode}")
    return bad, log
