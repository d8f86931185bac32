"""The termination slice's measured sections of its datasheet (issue 19), from the committed
reports/term.toml (``python -m flintmux.verify.termreport --commit``); flintmux.views.slicesheet
appends them. ``table_rows`` reads the per-code table back from a datasheet (tests/test_term.py
compares it with a fresh measurement)."""
from __future__ import annotations

from pathlib import Path

from flintmux.verify import termbench as T
from flintmux.verify import termcal
from flintmux.verify.termreport import COMMAND, TOLERANCE, committed

HEAD = "## Resistance per trim code"
COLUMNS = ["code", "line typ ohm", "line min ohm", "line max ohm", "pull-down typ ohm", "pull-up typ ohm",
           "abs(Z) 4 GHz typ ohm"]
KEYS = ["typ", "low", "high", "pd", "pu", "z4g"]
DECIMALS = 2            # ohm: the per-code table's printed decimals


def switch_spread(path: Path | None = None) -> tuple[tuple[float, float], float, float] | None:
    """((NMOS, PMOS) base switch at tt 25 C, min, max over the MOS corners and temperatures), ohm,
    from the sizing report's table (bench/term_sizing.py); None when it has none."""
    from flintmux.layout.template import ROOT
    path = path or ROOT / "reports" / "term_sizing.md"
    if not path.is_file():
        return None
    vals, typ = [], None
    for ln in path.read_text().splitlines():
        f = [c.strip() for c in ln.strip().strip("|").split("|")]
        if f and f[0].startswith("mos_") and all("/" in c for c in f[1:]) and len(f) == 1 + len(T.TEMPS):
            pairs = [tuple(float(x) for x in c.split("/")) for c in f[1:]]
            vals += [v for p in pairs for v in p]
            if f[0].startswith("mos_tt"):
                typ = pairs[T.TEMPS.index(25.0)]
    return (typ, min(vals), max(vals)) if vals and typ else None


def section(path: Path | None = None) -> list[str]:
    m = committed(path) if path else committed()
    n = len(m["conditions"])
    typ = m["typ"]
    steps = [a - b for a, b in zip(typ, typ[1:])]
    mono = all(b < a for key in ("typ", "low", "high", "pd", "pu") for a, b in zip(m[key], m[key][1:])) and all(
        b < a for c in m["conditions"].values() for key in ("both", "pd", "pu") for a, b in zip(c[key], c[key][1:]))
    k = m["typ_code"]
    nom = T.R_NOM
    un0, un1 = m["uncal"]
    c0, c1 = m["cal"]
    wires = m["wiring"]
    caps = {n_: (a, b) for n_, a, b in m["caps_fF"]}
    L = ["", HEAD, "",
         f"Command: `{COMMAND}` (the Magic RC-extracted layout: {wires[0]} wiring resistors, {wires[1]} "
         f"capacitors, {wires[2]} rppd bodies, {wires[3]} MOS fingers; kit models). Small-signal resistance "
         f"at PAD held at VDD/2, {T.F_LOW:g} Hz; 'line' = both halves on at the code (PD_EN = 1, PU_EN_B = 0, "
         f"PD code = PU code); typ = res_typ, mos_tt, 1.20 V, 25 C; min / max over all {n} conditions "
         f"(resistor corners {', '.join(T.RES_CORNERS)} x MOS corners "
         f"{', '.join(f'{c} {v:g} V' for c, v in T.MOS_CORNERS.items())} x {' / '.join(f'{t:g}' for t in T.TEMPS)} C).",
         "",
         "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for code in T.CODES:
        L.append(f"| {code} | " + " | ".join(f"{m[key][code]:.{DECIMALS}f}" for key in KEYS) + " |")
    L += ["",
          "| figure | value |", "|---|---|",
          f"| range at typ (code 0 .. {T.CODES[-1]}) | {typ[0]:.2f} .. {typ[-1]:.2f} ohm |",
          f"| step at typ | {min(steps):.2f} .. {max(steps):.2f} ohm ({min(steps) / nom * 100:.1f} .. "
          f"{max(steps) / nom * 100:.1f} % of {nom:g} ohm) |",
          f"| covered over every condition | {min(m['low']):.2f} .. {max(m['high']):.2f} ohm |",
          f"| monotonic (falls with every code, every condition) | {'yes' if mono else 'NO'} |",
          f"| code nearest {nom:g} ohm at typ | {k} ({typ[k]:.2f} ohm) |",
          f"| abs(Z) at {T.F_HIGH / 1e9:g} GHz, typ, code {k} | {m['z4g'][k]:.2f} ohm |",
          f"| PAD capacitance (extracted, RC / C-only netlist) | {caps['PAD'][0]:.1f} / {caps['PAD'][1]:.1f} fF |",
          *([f"| base-leg switch alone, NMOS / PMOS (reports/term_sizing.md) | {sw[0][0]:g} / {sw[0][1]:g} ohm "
              f"at typ; {sw[1]:g} .. {sw[2]:g} ohm over the MOS corners and temperatures (the trim range "
              "covers it) |"] if (sw := switch_spread()) else []),
          f"| DC current VDD to VSS, both halves on, PAD open | about VDD / {4 * nom:g} ohm (the halves in "
          f"series) = {1.2 / (4 * nom) * 1e3:.0f} mA at 1.2 V |",
          "",
          "## Calibration (flintmux.verify.termcal)", "",
          f"Each half against an external {T.R_EXT:g} ohm (0.1 %) to the opposite rail, on a replica slice; a "
          f"comparator against VDD/2 from a matched pair of resistors (trip at R = {1 + termcal.TRIP:.4g} x the external: "
          f"the external less the pad wiring the two halves share, {termcal.R_SHARED:g} ohm, which carries both "
          "halves' current on the line); "
          f"4-step successive approximation. Comparator offset assumed +-{termcal.OFFSET * 1e3:g} mV (both signs "
          "replayed). The replica is assumed to equal the line's slice (same layout, same die): "
          "mismatch between the two slices is not in these figures.", "",
          "| figure | value |", "|---|---|",
          f"| uncalibrated: code {k} kept at every condition | {un0:.2f} .. {un1:.2f} ohm "
          f"({(un0 / nom - 1) * 100:+.1f} .. {(un1 / nom - 1) * 100:+.1f} %) |",
          f"| calibrated: the line, both halves on at the codes picked; every condition, both offsets | {c0:.2f} .. {c1:.2f} ohm "
          f"({(c0 / nom - 1) * 100:+.1f} .. {(c1 / nom - 1) * 100:+.1f} %) |",
          f"| codes picked | PD {m['pd_codes'][0]} .. {m['pd_codes'][1]}, PU {m['pu_codes'][0]} .. {m['pu_codes'][1]} |",
          "",
          f"Tolerance of the check (tests/test_term.py): every table value, and every calibrated figure of "
          f"reports/term.toml, within {TOLERANCE * 100:g} % of a fresh measurement (the bench is deterministic; the "
          "tolerance covers the table's rounding)."]
    return L


def table_rows(datasheet: Path) -> dict[str, list[float]]:
    """{key: [value per code]} from the datasheet's per-code table."""
    out = {k: [] for k in KEYS}
    inside = False
    for ln in datasheet.read_text().splitlines():
        if ln.startswith(HEAD):
            inside = True
            continue
        if inside and ln.startswith("## "):
            break
        if inside and ln.startswith("| ") and ln[2:3].isdigit():
            f = [c.strip() for c in ln.strip("|").split("|")]
            for key, v in zip(KEYS, f[1:]):
                out[key].append(float(v))
    return out


def compare(fresh: dict[str, list[float]], sheet: dict[str, list[float]], tolerance: float = TOLERANCE) -> list[str]:
    """Where the datasheet's table departs from a fresh measurement by more than `tolerance` of
    the measured value (or has another number of codes), one line each."""
    bad = []
    for key in KEYS:
        if len(sheet.get(key, [])) != len(fresh[key]):
            bad.append(f"{key}: the datasheet has {len(sheet.get(key, []))} codes, the measurement {len(fresh[key])}")
            continue
        for code, (a, b) in enumerate(zip(fresh[key], sheet[key])):
            if abs(a - b) > tolerance * abs(a):
                bad.append(f"{key} code {code}: measured {a:.3f} ohm, datasheet {b:.2f} ohm")
    return bad
