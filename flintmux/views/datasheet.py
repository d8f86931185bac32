"""One-page datasheet per cell, generated from the cell's own views:

the description from the Verilog model's cell_description, the device count from
the hand-written CDL, function and pins from the CellSpec, size from the LEF, every
timing and power figure from our Liberty (typ and slow), the comparison from the
kit's Liberty at the same slew and load, the Monte Carlo spread from the bench's data
file (reports/mc.toml, `make mc`), and a layout picture rendered by KLayout from the
cell's GDS. Nothing here is typed by hand, so a datasheet can never
disagree with the views it describes.

    python -m flintmux.views.datasheet [CELL ...]            # writes build/views/cells/<name>/datasheet.md
    python -m flintmux.views.datasheet --commit [CELL ...]   # writes the committed cells/<name>/datasheet.md
    python -m flintmux.views.datasheet --pictures [CELL ...] # writes build/datasheets/<name>.png

The pictures are built (by `make`), not committed: the page links to
build/datasheets/<name>.png.
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
from pathlib import Path

from flintmux.views import libread as L
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS, CELLS_DIR, CellSpec, select
from flintmux.layout.template import ROOT, load as load_template
from flintmux.layout.tech import kit_file

SLEW_NS = 0.05      # datasheet point: 50 ps input slew (20-80 %) ...
LOAD_PF = 0.010     # ... and 10 fF load, the kit comparison point of FLOW_NOTES
CORNERS = (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"))
NAT_SLEW_NS = 0.100  # natural-load point (issue 13): 100 ps slew ...
NAT_UNIT_PF = 0.010  # ... and 10 fF per unit of drive (x1 10 fF, x2 20 fF, x4 40 fF, x16 160 fF)
PICTURES = ROOT / "build" / "datasheets"
PX_PER_UM = 60      # picture scale: the same for every cell, so pictures compare by eye
KIT_LYP = "libs.tech/klayout/tech/sg13g2.lyp"   # the kit's layer colours and names
# our pin -> kit pin, per kit family
KIT_PINS = {"einvn": {"Y": "Z"}, "ebufn": {"Y": "Z"}, "mux2": {}, "dlhq": {}}


def lib_path(name: str, corner: str) -> Path:
    return CELLS_DIR / name / f"{name}_{corner}.lib"


def kit_lib(corner: str) -> L.Group:
    return L.load(kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"))


def lef_size(lef: Path, macro: str) -> tuple[float, float]:
    from flintmux.layout.template import lef_macro_size
    return lef_macro_size(lef, macro)


def _ps(v: float | None) -> str:
    return "-" if v is None else f"{v * 1000:.1f}"


def _fmt_fn(spec: CellSpec) -> list[str]:
    rows = []
    if not spec.outputs:                 # a bias cell: analog only (issue 16)
        return [f"Analog: {', '.join(p for p in spec.analog if p not in spec.analog_out)} -> "
                f"{', '.join(spec.analog_out)} (DC levels; see DC figures). No logic function, "
                "no timing arc."]
    if spec.sequential:
        q = spec.sequential
        rows.append(f"| {q['clock']} | {spec.outputs[0]} |")
        rows.append("|---|---|")
        rows.append(f"| 1 | {q['rise']} captured at the last {q['clock']} rising edge |")
        rows.append(f"| 0 | {q['fall']} captured at the last {q['clock']} falling edge |")
        return rows
    ins = list(spec.inputs)
    rows.append("| " + " | ".join(ins + list(spec.outputs)) + " |")
    rows.append("|" + "---|" * (len(ins) + len(spec.outputs)))
    for vals in itertools.product((0, 1), repeat=len(ins)):
        env = dict(zip(ins, vals))
        outs = []
        for o in spec.outputs:
            tri = spec.three_state.get(o)
            if tri and _eval(tri, env):
                outs.append("Z")
            else:
                outs.append(str(int(_eval(spec.function[o], env))))
        rows.append("| " + " | ".join(str(v) for v in vals) + " | " + " | ".join(outs) + " |")
    return rows


def description(spec: CellSpec) -> str:
    """The cell_description of the cell's Verilog model (hand-written, one per cell)."""
    text = spec.verilog.read_text()
    m = re.search(r"cell_description\s*:\s*(.*?)\n//\*", text, re.S)
    if not m:
        raise FlowError(f"{spec.verilog}: no '//   cell_description : ...' header; add one")
    desc = " ".join(re.sub(r"^//\s*", "", ln).strip() for ln in m.group(1).splitlines())
    drive = re.search(r"_(\d+)$", spec.name)
    if drive and not re.search(r"\bdrive \d+\b", desc):
        desc = f"{desc.rstrip('.')}; drive {drive.group(1)}"
    return desc.rstrip(".") + "."


def devices(spec: CellSpec) -> str:
    """Transistor count and total gate width per device type, from the hand-written CDL."""
    count: dict[str, int] = {}
    fingers: dict[str, int] = {}
    width: dict[str, float] = {}
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
    for ln in spec.cdl.read_text().splitlines():
        f = ln.split()
        if not f or not f[0][:1].upper() == "M" or len(f) < 6:
            continue
        kw = dict(x.lower().split("=", 1) for x in f[6:] if "=" in x)
        m = re.fullmatch(r"([\d.eE+-]+)([unm]?)", kw.get("w", ""))
        if not m:
            raise FlowError(f"{spec.cdl}: device {f[0]} has no readable w=")
        mult = int(kw.get("m", "1"))
        count[f[5]] = count.get(f[5], 0) + mult
        fingers[f[5]] = fingers.get(f[5], 0) + mult * int(kw.get("ng", "1"))
        width[f[5]] = width.get(f[5], 0.0) + mult * float(m.group(1)) * scale[m.group(2)]
    if not count:
        raise FlowError(f"{spec.cdl}: no transistors")
    return ", ".join(f"{count[d]} {d} ({fingers[d]} gate fingers, total W {width[d]:.2f} um)"
                     for d in sorted(count))


def _why(spec: CellSpec) -> str:
    return re.sub(r"^PDKMaster/c4m-flexcell(?:'s)? canvas", "its canvas", spec.why.strip()).rstrip(".")


def picture_path(spec: CellSpec) -> Path:
    return PICTURES / f"{spec.name}.png"


def picture_link(spec: CellSpec) -> str:
    """The picture as seen from cells/<name>/datasheet.md."""
    import os
    return Path(os.path.relpath(picture_path(spec), spec.folder)).as_posix()


def render_picture(spec: CellSpec, gds: Path | None = None, out: Path | None = None) -> Path:
    """The cell's layout as a PNG: every layer in the kit's colours (sg13g2.lyp), pin
    labels shown, PX_PER_UM pixels per micrometre. The GDS is rebuilt from the
    generator unless given. Written through a temporary file: no half-written picture."""
    import os
    import tempfile

    import klayout.db as db
    import klayout.lay as lay
    from flintmux.layout.build import build_cell
    gds = gds or build_cell(spec)
    out = out or picture_path(spec)
    lyp = kit_file(KIT_LYP)
    if not lyp.is_file():
        raise FlowError(f"the kit's layer properties {lyp} are missing; check PDK_ROOT")
    view = lay.LayoutView()
    for key, val in (("background-color", "#ffffff"), ("grid-visible", "false"),
                     ("text-visible", "true"), ("text-font", "0"), ("text-color", "#000000"),
                     ("text-lazy-rendering", "false"), ("apply-text-trans", "false")):
        view.set_config(key, val)
    cv = view.cellview(view.load_layout(str(gds), True))
    top = cv.layout().cell(spec.name)
    if top is None:
        raise FlowError(f"{gds} has no cell {spec.name}")
    cv.cell = top
    view.load_layer_props(str(lyp))
    view.max_hier()
    # margin of a tenth of the height around the cell; the scale fixes the pixel size
    box = top.dbbox().enlarged(top.dbbox().height() * 0.05, top.dbbox().height() * 0.05)
    if box.empty() or box.width() <= 0:
        raise FlowError(f"{spec.name}: empty layout in {gds}")
    w, h = round(box.width() * PX_PER_UM), round(box.height() * PX_PER_UM)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".png", dir=out.parent)
    os.close(fd)
    try:
        view.save_image_with_options(tmp, w, h, 0, 1, 0, box, False)
        if os.path.getsize(tmp) == 0:
            raise FlowError(f"KLayout wrote an empty picture of {spec.name}")
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return out


def _eval(expr: str, env: dict[str, int]) -> bool:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"\b([A-Z_][A-Z0-9_]*)\b", lambda m: str(env[m.group(1)]) if m.group(1) in env else m.group(1), py)
    return bool(eval(py, {"__builtins__": {}}))


def _arcs(lib: L.Group, name: str) -> list[tuple[str, str, str]]:
    seen, out = set(), []
    for o, r, tt, _ in L.arcs(lib, name):
        if tt in ("setup_rising", "setup_falling", "hold_rising", "hold_falling"):
            continue
        key = (o, r, tt)
        if key not in seen:
            seen.add(key)
            out.append(key)
    return out


def render(spec: CellSpec) -> str:
    name = spec.name
    libs = {c: L.load(lib_path(name, full)) for c, full in CORNERS}
    w, h = lef_size(spec.folder / f"{name}.lef", name)
    t = load_template()
    lines = [f"# {name}", ""]
    lines += [description(spec), ""]
    lines += ["## Function", ""] + _fmt_fn(spec) + [""]
    lines += ["## Pins", "", "| pin | direction | capacitance fF (typ / slow) |", "|---|---|---|"]
    for p in spec.inputs:
        caps = [L.pin_cap(libs[c], name, p) for c, _ in CORNERS]
        lines.append(f"| {p} | input | " + " / ".join("-" if v is None else f"{v * 1000:.2f}" for v in caps) + " |")
    for p in spec.outputs:
        kind = "output, tri-state" if p in spec.three_state else "output"
        caps = [L.pin_cap(libs[c], name, p) for c, _ in CORNERS]
        cap = " / ".join(f"{v * 1000:.2f}" for v in caps) + " (in Z)" if all(v is not None for v in caps) else "-"
        lines.append(f"| {p} | {kind} | {cap} |")
    for p in spec.analog:
        d = "analog output" if p in spec.analog_out else "analog input"
        src = f", from {spec.bias.cell}" if spec.bias and spec.bias.cell != name else ""
        lines.append(f"| {p} | {d} (bias, a routed net of its own, never a rail{src}) | - |")
    lines += ["| VDD, VSS | supply (Metal1 rails, abutting) | - |", ""]
    lines += _limits(spec, libs["typ"])
    site = float(t["row"]["site_width"])
    lines += ["## Physical", "",
              f"- Size {w:.2f} x {h:.2f} um = {w * h:.2f} um2 ({round(w / site)} CoreSites), "
              f"row cell on {t['row']['site_name']}, taps in the rails.",
              f"- Devices (hand-written CDL, the LVS reference): {devices(spec)}.",
              f"- Drawn by `{spec.make.__module__}.{spec.make.__name__}` with {spec.generator}; "
              f"not with PDKMaster/c4m-flexcell: {_why(spec)}.",
              "- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, "
              "kit LVS against the hand-written CDL, "
              + ("Magic-extracted netlist against the Verilog model at typ and slow"
                 if spec.outputs else "Magic-extracted netlist's DC figures against this datasheet at "
                 "typ, slow and fast (no logic: the stated DC test)")
              + ", Liberty and LEF equal to regenerated, "
              + ("this page's timing, input capacitances and leakage" if spec.outputs else "this page's static power")
              + " within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).", "",
              f"![layout of {name}]({picture_link(spec)})", "",
              f"Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), "
              f"{PX_PER_UM} pixels per um; `make` builds it from the generator into "
              f"{picture_path(spec).relative_to(ROOT)} (not committed).", ""]
    if _arcs(libs["typ"], name):
        lines += [f"## Timing ({SLEW_NS * 1000:.0f} ps input slew 20-80 %, {LOAD_PF * 1000:.0f} fF load; "
                  "from the Liberty, post-layout)", "",
                  "| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |",
                  "|---|---|---|---|---|"]
    for o, r, tt in _arcs(libs["typ"], name):
        d = {c: (L.delay(libs[c], name, o, r, "cell_rise", SLEW_NS, LOAD_PF, tt),
                 L.delay(libs[c], name, o, r, "cell_fall", SLEW_NS, LOAD_PF, tt)) for c, _ in CORNERS}
        tr = (L.delay(libs["typ"], name, o, r, "rise_transition", SLEW_NS, LOAD_PF, tt),
              L.delay(libs["typ"], name, o, r, "fall_transition", SLEW_NS, LOAD_PF, tt))
        lines.append(f"| {r} -> {o} | {tt} | {_ps(d['typ'][0])} / {_ps(d['typ'][1])} | "
                     f"{_ps(tr[0])} / {_ps(tr[1])} | {_ps(d['slow'][0])} / {_ps(d['slow'][1])} |")
    if _arcs(libs["typ"], name):
        lines.append("")
    checks = [(o, r, tt) for o, r, tt, _ in L.arcs(libs["typ"], name) if tt.startswith(("setup", "hold"))]
    if checks:
        lines += ["| constraint | type | typ rise / fall ps | slow rise / fall ps |", "|---|---|---|---|"]
        for o, r, tt in dict.fromkeys(checks):
            v = {c: tuple(L.delay(libs[c], name, o, r, k, SLEW_NS, SLEW_NS, tt)
                          for k in ("rise_constraint", "fall_constraint")) for c, _ in CORNERS}
            lines.append(f"| {o} vs {r} | {tt} | {_ps(v['typ'][0])} / {_ps(v['typ'][1])} | "
                         f"{_ps(v['slow'][0])} / {_ps(v['slow'][1])} |")
        lines.append("")
    leak = {c: float(L.cell(libs[c], name).attrs.get("cell_leakage_power", "nan")) for c, _ in CORNERS}
    if spec.outputs:
        lines += ["## Power", "", f"- Leakage (mean over input states): {leak['typ']:.1f} pW typ, "
                  f"{leak['slow']:.1f} pW slow. Internal energy tables are in the Liberty.", ""]
    else:                    # a bias cell: its static current is its power (Liberty leakage)
        lines += ["## Power", "", f"- Static power (Liberty cell_leakage_power) at the nominal control: "
                  f"{leak['typ'] / 1e6:.1f} uW typ, {leak['slow'] / 1e6:.1f} uW slow.", ""]
    eye = spec.folder / "eye_claim.toml"
    if eye.is_file():
        import tomllib
        e = tomllib.loads(eye.read_text())
        lines += ["## Eye (PRBS7, Magic-extracted, bench/eye.py, 10 fF + kit sg13g2_inv_2 on Y)", "",
                  f"- Claimed rate: {e['typ']['rate_gbps']:g} Gb/s typ, {e['slow']['rate_gbps']:g} Gb/s slow. "
                  "`make check` (tests/test_eye.py) runs the eye bench there at both corners beside the "
                  "kit-built serialiser `kitref_sermux_ebufn` (2 x sg13g2_dlhq_1 + sg13g2_mux2_1 + "
                  "sg13g2_ebufn_2) and fails on a bit error, or where this cell's DDJ or |DCD rise/fall| "
                  "is worse than the kit's.",
                  "- Measured figures, maximum rates, energy per bit and the comparison: reports/eye.md; "
                  "goal figures not met: reports/unmet.toml.", ""]
    lines += _control_section(spec)
    lines += _mc_section(spec)
    lines += _kit_section(spec, libs["typ"], w * h)
    return "\n".join(lines).rstrip() + "\n"


def tunable_figures() -> dict:
    """Every biased cell's cells/<name>/figures.toml (written by `python -m flintmux.verify.biasdc
    --commit`; read here, not through flintmux.verify, a layer beside views), merged:
    {"levels", "tol_mv", "tol_rel", <cell>: {corner: {...}}}."""
    import tomllib
    out: dict = {}
    for s in CELLS.values():
        if not s.bias:
            continue
        path = s.folder / "figures.toml"
        if not path.is_file():
            raise FlowError(f"{path} missing; run python -m flintmux.verify.biasdc --commit")
        d = tomllib.loads(path.read_text())
        for k in ("levels", "tol_mv", "tol_rel"):
            out[k] = d.pop(k)
        out[s.name] = d
    return out


def _control_section(spec: CellSpec) -> list[str]:
    """Issue 16: a tunable cell's delay against its control, a bias cell's DC figures, both
    from cells/<name>/figures.toml (python -m flintmux.verify.biasdc --commit, extracted)."""
    if not spec.bias:
        return []
    data = tunable_figures()
    b = spec.bias
    pts = ", ".join(f"{p} = {k:.2f}" for p, k in b.points)
    levels = data["levels"]
    cols = [levels.index(k) for _, k in b.points]
    out = []
    if b.cell != spec.name:
        out += [f"## Delay against control ({b.control} / VDD, through {b.cell}; Magic-extracted, 50 ps, "
                "10 fF, mean of rise and fall, ps)", "",
                "| corner | " + " | ".join(f"{k:g}" for k in levels) + " |", "|---|" + "---|" * len(levels)]
        for c, full in CORNERS + (("fast", "fast_1p32V_m40C"),):
            d = data[spec.name][full]["delay_ps"]
            out.append(f"| {c} | " + " | ".join(f"{x:.0f}" for x in d) + " |")
        out += ["", f"- Operating points ({b.control} / VDD): {pts}. The per-corner Liberty is at '{b.nominal}' "
                f"(the block's STA and the functional check use it); "
                f"cells/{spec.name}/{spec.name}_<corner>_vctrl_<point>.lib hold the others.",
                f"- {', '.join(spec.analog)} are held during characterization by {b.cell} (extracted) at the "
                "point's control, on a supply source of its own. Verilog: parameter DELAY (ns) for a "
                "simulation without SDF; read it from this table.",
                f"- Plot: {(PICTURES / (spec.name + '_control.png')).relative_to(ROOT)} (`make`, not committed). "
                "Figures: `python -m flintmux.verify.biasdc --commit` (cells/<name>/figures.toml).", ""]
    else:
        out += [f"## DC figures (Magic-extracted; {b.control} / VDD at the tunable cell's points {pts})", "",
                "| corner | control | VBN V | VBP V | IDD uA | stage In uA | stage Ip uA |", "|---|---|---|---|---|---|---|"]
        for c, full in CORNERS + (("fast", "fast_1p32V_m40C"),):
            r = data[spec.name][full]
            for (p, k), j in zip(b.points, cols):
                out.append(f"| {c} | {p} {k:.2f} | {r['vbn'][j]:.3f} | {r['vbp'][j]:.3f} | {r['idd_uA'][j]:.2f} | "
                           f"{r['in_uA'][j]:.2f} | {r['ip_uA'][j]:.2f} |")
        out += ["", "- IDD: the cell's supply current; stage In / Ip: the current a starving NMOS / PMOS of "
                "flintmux_dlyt_1 (0.3 / 0.6 um, L 0.13 um) carries at VBN / VBP with VDD/2 across it. "
                f"`make check` re-measures every level of figures.toml: voltages within "
                f"{data['tol_mv']:g} mV, currents within {data['tol_rel'] * 100:g} %.",
                f"- Static power above: at the nominal point ({b.nominal} {b.level():.2f} x VDD), the bias "
                "current; one bias cell serves every tunable cell on its nets.", ""]
    return out


def render_control_plot(spec: CellSpec, out: Path | None = None) -> Path | None:
    """The delay-versus-control curve at three corners (PNG into build/datasheets/)."""
    if not spec.bias or spec.bias.cell == spec.name:
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = tunable_figures()
    out = out or PICTURES / f"{spec.name}_control.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        ax.plot(data["levels"], data[spec.name][c]["delay_ps"], marker="o", ms=3, label=c)
    for _, k in spec.bias.points:
        ax.axvline(k, color="grey", lw=0.6, ls=":")
    ax.set_yscale("log")
    ax.set_xlabel(f"{spec.bias.control} / VDD")
    ax.set_ylabel("A -> X delay, ps (10 fF)")
    ax.set_title(f"{spec.name}: delay against control (extracted)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


MC_DATA = ROOT / "reports" / "mc.toml"     # written by the Monte Carlo bench (make mc)


def _mc_section(spec: CellSpec) -> list[str]:
    """Mean, sigma and 3-sigma per arc (rise / fall) from the Monte Carlo bench's data file, if
    it has the cell. Compact (a mux page is near its one-page limit): the table follows the
    heading, which carries the sample counts, seed and point, with no blank line between."""
    import tomllib
    if not MC_DATA.is_file():
        return []
    rows = [r for r in tomllib.loads(MC_DATA.read_text()).get("arc", []) if r["cell"] == spec.name]
    if not rows:
        return []
    by = {(r["arc"], r["edge"], r["corner"]): r for r in rows}
    runs = {c: next((r for r in rows if r["corner"] == full), None) for c, full in CORNERS}
    what = ", ".join(f"{c} {r['mode'].replace('+', ' + ')} {r['samples']} draws" for c, r in runs.items() if r)
    seeds = sorted({r["seed"] for r in rows})
    r0 = rows[0]
    out = [f"## Monte Carlo ({what}, seed {', '.join(map(str, seeds))}; {r0['slew_ns'] * 1000:.0f} ps, "
           f"{r0['load_pf'] * 1000:.0f} fF, post-layout; reports/mc.md)",
           "| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | "
           "slow sigma r / f ps (3-sigma) |", "|---|---|---|---|---|"]
    for arc in dict.fromkeys(r["arc"] for r in rows):
        cells = []
        for _, full in CORNERS:
            rf = [by.get((arc, e, full)) for e in ("rise", "fall")]
            if None in rf:
                cells += ["-", "-"]
                continue
            cells.append(" / ".join(f"{r['mean_ps']:.1f}" for r in rf))
            cells.append(" / ".join(f"{r['sigma_ps']:.2f}" for r in rf) +
                         " (" + " / ".join(f"{3 * r['sigma_ps']:.1f}" for r in rf) + ")")
        out.append(f"| {arc} | " + " | ".join(cells) + " |")
    # no blank line after the table either: the next heading ends it, and a mux page with
    # three arcs stays on its one page (80 lines)
    return out


def _limits(spec: CellSpec, lib: L.Group) -> list[str]:
    """Each Liberty limit and where it comes from (the kit's conventions, read from its .lib)."""
    c = L.cell(lib, spec.name)
    kit = kit_lib("typ_1p20V_25C")
    out = ["## Limits (Liberty, typ)", ""]
    fp = c.attrs.get("cell_footprint")
    if fp:
        out.append(f"- cell_footprint \"{fp}\": the cell name without prefix and drive, the kit's rule "
                   "(sg13g2_mux2_1/_2 share \"mux2\"); the resizer swaps only among drives of one family, "
                   "never between our mux styles (tg inputs are diffusions, ti inputs gates).")
    pins = {p.name: p for p in c.sub("pin")}
    mt = {pins[p].attrs.get("max_transition") for p in spec.inputs if p in pins}
    if mt:
        out.append(f"- max_transition {', '.join(sorted(mt))} ns on every input: the top of the slew axis, "
                   "the kit's value (sg13g2_stdcell max_transition 2.5074 ns).")
    for o in spec.outputs:
        p = pins.get(o)
        if not p or "max_capacitance" not in p.attrs:
            continue
        peer = ""
        for k in spec.kit_peer:
            kc = L.cell(kit, k)
            kp = [q for q in kc.sub("pin") if q.attrs.get("direction") == "output"]
            if kp and "max_capacitance" in kp[0].attrs:
                peer = f" (kit {k}: {float(kp[0].attrs['max_capacitance']) * 1000:.0f} fF)"
        out.append(f"- max_capacitance on {o}: {float(p.attrs['max_capacitance']) * 1000:.0f} fF = the top of "
                   f"the characterized load axis, 0.3 pF x drive as in the kit{peer}; no table value is "
                   "extrapolated. min_capacitance: the first load point.")
        if "rise_capacitance" in p.attrs:
            out.append(f"- {o} while disabled (Z): rise / fall capacitance "
                       f"{float(p.attrs['rise_capacitance']) * 1000:.2f} / "
                       f"{float(p.attrs['fall_capacitance']) * 1000:.2f} fF (charge into the pin over a "
                       "ramp / VDD, as the kit gives on its einvn/ebufn Z pins).")
    out.append("")
    return out


def _kit_section(spec: CellSpec, lib: L.Group, area: float) -> list[str]:
    if not spec.kit_peer:
        return []
    kit = kit_lib("typ_1p20V_25C")
    name = spec.name
    out = ["## Against the kit (typ, same slew and load)", "",
           "Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout "
           "(schematic). Extracted-against-extracted comparisons are in reports/.", "",
           "| cell | area um2 | arc | rise / fall ps | input cap fF |", "|---|---|---|---|---|"]
    ours = _arcs(lib, name)
    first = next(((o, r, tt) for o, r, tt in ours if tt == "combinational"), ours[0] if ours else None)
    if first:
        o, r, tt = first
        out.append(f"| {name} | {area:.2f} | {r} -> {o} | "
                   f"{_ps(L.delay(lib, name, o, r, 'cell_rise', SLEW_NS, LOAD_PF, tt))} / "
                   f"{_ps(L.delay(lib, name, o, r, 'cell_fall', SLEW_NS, LOAD_PF, tt))} | "
                   f"{(L.pin_cap(lib, name, r) or 0) * 1000:.2f} |")
    for peer in spec.kit_peer:
        kc = L.cell(kit, peer)
        fam = re.sub(r"^sg13g2_|_\d+$", "", peer)
        pmap = KIT_PINS.get(fam, {})
        if first and not spec.sequential:
            o, r, tt = first
            ko, kr = pmap.get(o, o), pmap.get(r, r)
            dr = L.delay(kit, peer, ko, kr, "cell_rise", SLEW_NS, LOAD_PF, tt)
            df = L.delay(kit, peer, ko, kr, "cell_fall", SLEW_NS, LOAD_PF, tt)
            cap = L.pin_cap(kit, peer, kr)
            out.append(f"| {peer} | {float(kc.attrs['area']):.2f} | {kr} -> {ko} | {_ps(dr)} / {_ps(df)} | "
                       f"{'-' if cap is None else f'{cap * 1000:.2f}'} |")
        else:
            out.append(f"| {peer} | {float(kc.attrs['area']):.2f} | (building block of the kit "
                       f"serialiser; see reports/thesis_detff.md) | - | - |")
    out.append("")
    # area x delay at the natural load: the drive families of issue 13 (a delay cell wants delay)
    if first and not spec.sequential and re.match(r"sg13g2_(mux2|einvn|ebufn)_", spec.kit_peer[0]):
        out += _natural_section(spec, lib, kit, area, first)
    return out


def _natural_section(spec: CellSpec, lib: L.Group, kit: L.Group, area: float, arc) -> list[str]:
    """Area x delay at the natural load against every kit cell of the peer's family."""
    m = re.search(r"_(\d+)$", spec.name)
    drive = int(m.group(1)) if m else 1
    load = NAT_UNIT_PF * drive
    o, r, tt = arc
    fam = re.sub(r"_\d+$", "", spec.kit_peer[0])
    pmap = KIT_PINS.get(re.sub(r"^sg13g2_", "", fam), {})

    def own_cap(lb, cell, oo, kind):
        """The driving pin's own capacitance, which OpenSTA adds to the net (the kit's
        einvn/ebufn Z pins carry one; bench/peer_table.driver_cap, tests/test_sta_reading.py)."""
        p = L.cell(lb, cell).sub("pin", oo)
        at = p[0].attrs if p else {}
        return float(at.get("rise_capacitance" if kind == "cell_rise" else "fall_capacitance",
                            at.get("capacitance", 0.0)))

    def mean(lb, cell, oo, rr):
        v = [L.delay(lb, cell, oo, rr, k, NAT_SLEW_NS, load + own_cap(lb, cell, oo, k), tt)
             for k in ("cell_rise", "cell_fall")]
        return None if None in v else 500 * (v[0] + v[1])
    rows = [(spec.name, area, mean(lib, spec.name, o, r))]
    for kc in kit.sub("cell"):
        if re.fullmatch(rf"{re.escape(fam)}_\d+", kc.name):
            rows.append((kc.name, float(kc.attrs["area"]), mean(kit, kc.name, pmap.get(o, o), pmap.get(r, r))))
    kits = [a * d for n, a, d in rows[1:] if d is not None]
    best = min(kits) if kits else None
    out = [f"## At the natural load ({NAT_SLEW_NS * 1000:.0f} ps slew, {load * 1000:.0f} fF = "
           f"{NAT_UNIT_PF * 1000:.0f} fF x drive {drive}; typ, Liberty)", "",
           f"Delay = mean of {r} -> {o} rise and fall, each table read at the load plus the driving pin's "
           "own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.", "",
           "| cell | area um2 | delay ps | area x delay | ratio |", "|---|---|---|---|---|"]
    for n, a, d in rows:
        ratio = f"{a * d / best:.2f}" if best and d is not None else "-"
        out.append(f"| {n} | {a:.2f} | {'-' if d is None else f'{d:.1f}'} | "
                   f"{'-' if d is None else f'{a * d:.0f}'} | {ratio} |")
    out.append("")
    return out


def write(spec: CellSpec, commit: bool = False) -> Path:
    """Render into build/views/cells/<name>/datasheet.md, or (commit) the committed cells/<name>/."""
    from flintmux.layout.build import VIEWS
    path = spec.folder / "datasheet.md" if commit else VIEWS / "cells" / spec.name / "datasheet.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(spec))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.views.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--commit", action="store_true",
                    help="write the committed cells/<name>/datasheet.md (default: build/views/)")
    ap.add_argument("--pictures", action="store_true",
                    help="render the layout pictures into build/datasheets/ (make does this)")
    a = ap.parse_args(argv)
    try:
        for spec in select(a.cells):
            p = render_picture(spec) if a.pictures else write(spec, commit=a.commit)
            if a.pictures and render_control_plot(spec):
                print(f"[sheet] {spec.name:24s} {PICTURES / (spec.name + '_control.png')}")
            print(f"[sheet] {spec.name:24s} {p}")
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
