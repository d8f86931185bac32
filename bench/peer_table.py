"""Area x delay against the kit, read from the Liberty as a user's STA sees it (issue 13).

    python -m bench.peer_table [--report reports/peer_table.md] [--corners typ,slow]

Sources: our per-cell Liberty (cells/<cell>/<cell>_<corner>.lib, characterized on the
Magic-extracted layout) and the kit's own Liberty
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib).
No simulation: this is what synthesis and STA will believe.

Figure per cell and corner:
* natural load: 10 fF per unit of drive (datasheet convention: x1 10 fF, x2 20 fF,
  x4 40 fF, x16 160 fF; the drive is the name suffix);
* delay: the data arc (mux A0->X, tri-state A->Y / kit A->Z), mean of cell_rise and
  cell_fall at 100 ps input slew and the natural load on the net, bilinear in the NLDM
  tables (flintmux.libread.lookup, extrapolating like STA beyond the last index). Like
  OpenSTA, the table is read at the net's load plus the driving pin's own capacitance
  (driver_cap: the kit's einvn/ebufn Z pins carry one and index their tables by it; ours
  and the kit's other cells carry none). Reading the kit tri-state tables at the bare load
  made them 29-39 % faster than OpenSTA computes (bench/kit_liberty_check.py);
* area x delay (um2 x ps) against the best kit cell of the family at the same load (the
  one with the lowest area x delay there: sg13g2_mux2_1/_2, sg13g2_einvn_2/4/8,
  sg13g2_ebufn_2/4/8). Goal: ratio <= 1 at typ and slow; moonshot <= 0.8;
* the select arc (mux S->X) ratio is shown beside it for information;
* drive: effective output resistance = slope of the mean delay over the load between
  0.5 and 1.5 x the natural load; drive relative to the family's x1 = R(x1) / R(xN),
  goal within 15 % of N;
* input capacitance per unit of drive (Liberty ``capacitance``) beside the kit peer's
  (CellSpec.kit_peer[0] at its own drive);
* order: delay at the family's largest natural load must fall with every step up in drive.

``figures()`` returns the rows for the unmet list's goal checks (flintmux/verify/unmet.py).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.views import libread as L  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402

CORNER_FILES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
SLEW_NS = 0.100
UNIT_LOAD_PF = 0.010
GOAL, MOONSHOT, DRIVE_TOL = 1.0, 0.8, 0.15
CELLS_DIR = ROOT / "cells"


@dataclass(frozen=True)
class Family:
    name: str
    styles: tuple[tuple[str, tuple[int, ...]], ...]   # (our cell prefix, drives)
    kit: tuple[str, ...]
    out: str
    kit_out: str
    data: str                  # data input (the arc in the figure)
    other: str | None          # second arc shown for information (mux S)
    cap_pins: tuple[str, ...]


FAMILIES = (
    Family("mux", (("flintmux_mux2tg", (1, 2, 4)), ("flintmux_mux2ti", (1, 2, 4))),
           ("sg13g2_mux2_1", "sg13g2_mux2_2"), "X", "X", "A0", "S", ("A0", "S")),
    Family("tinv", (("flintmux_tinv", (1, 4, 16)),),
           ("sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8"), "Y", "Z", "A", None, ("A", "TE_B")),
    Family("tbuf", (("flintmux_tbuf", (1, 4, 16)),),
           ("sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8"), "Y", "Z", "A", None, ("A", "TE_B")),
)


def kit_lib(corner: str) -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    p = root / f"sg13g2_stdcell_{CORNER_FILES[corner]}.lib"
    if not p.is_file():
        raise FlowError(f"kit Liberty missing: {p}; set PDK_ROOT to the IHP SG13G2 kit")
    return p


def our_lib(cell: str, corner: str) -> Path:
    p = CELLS_DIR / cell / f"{cell}_{CORNER_FILES[corner]}.lib"
    if not p.is_file():
        raise FlowError(f"Liberty missing: {p}; run `taskset -c <cpus> python -m flintmux.char {cell}`")
    return p


def drive_of(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise FlowError(f"cell {cell} has no _<drive> suffix")
    return int(m.group(1))


def driver_cap(lib, cell: str, out: str, kind: str) -> float:
    """pF that STA adds to the net for the driving pin itself: OpenSTA counts every pin's
    capacitance on the net, the driver's too (rise_capacitance for a rising output,
    fall_capacitance for a falling one, else capacitance). The kit's tri-state cells carry
    a Z pin capacitance and index their tables by it (einvn_2 index 0.00556 = 0.001 +
    rise_capacitance 0.00456; bench/kit_liberty_check.py); a pin without one adds 0."""
    pin = L.cell(lib, cell).sub("pin", out)
    if not pin:
        raise FlowError(f"{cell}: no pin {out} in {lib.name}")
    a = pin[0].attrs
    v = a.get("rise_capacitance" if kind == "cell_rise" else "fall_capacitance", a.get("capacitance", 0.0))
    return float(v)


def mean_delay(lib, cell: str, out: str, rel: str, load_pf: float, slew_ns: float = SLEW_NS) -> float:
    """Mean of cell_rise and cell_fall, ps, with ``load_pf`` on the net and the table read at
    load_pf + the driver's own pin capacitance, as OpenSTA reads it (driver_cap)."""
    v = [L.delay(lib, cell, out, rel, k, slew_ns, load_pf + driver_cap(lib, cell, out, k))
         for k in ("cell_rise", "cell_fall")]
    if any(x is None for x in v):
        raise FlowError(f"{cell}: no {rel}->{out} cell_rise/cell_fall tables in {lib.name}")
    return 1000.0 * (v[0] + v[1]) / 2


def area(lib, cell: str) -> float:
    return float(L.cell(lib, cell).attrs["area"])


def r_eff(lib, cell: str, out: str, rel: str, load_pf: float) -> float:
    """ps per fF: slope of the mean delay between 0.5 and 1.5 x load."""
    lo, hi = 0.5 * load_pf, 1.5 * load_pf
    return (mean_delay(lib, cell, out, rel, hi) - mean_delay(lib, cell, out, rel, lo)) / ((hi - lo) * 1000)


@dataclass
class Row:
    cell: str
    family: str
    style: str
    corner: str
    drive: int
    load_ff: float
    area: float
    delay_ps: float
    ad: float
    best_kit: str
    best_kit_ad: float
    ratio: float
    other_ratio: float | None
    drive_rel: float | None = None
    cin: dict = field(default_factory=dict)         # pin -> fF per unit drive (ours)
    cin_kit: dict = field(default_factory=dict)     # pin -> fF per unit drive (kit peer)
    kit_peer: str = ""
    order_ok: bool | None = None                    # faster than the next lower drive at the top load
    delay_top_ps: float | None = None               # delay at the family's largest natural load


def _kit_peer(cell: str) -> str:
    from flintmux.layout.library import CELLS
    spec = CELLS.get(cell)
    return spec.kit_peer[0] if spec and spec.kit_peer else ""


def figures(corners=("typ", "slow")) -> list[Row]:
    rows: list[Row] = []
    for corner in corners:
        klib = L.load(kit_lib(corner))
        for fam in FAMILIES:
            for style, drives in fam.styles:
                top_load = UNIT_LOAD_PF * max(drives)
                x1_r = None
                prev_top = None
                for d in drives:
                    cell = f"{style}_{d}"
                    olib = L.load(our_lib(cell, corner))
                    load = UNIT_LOAD_PF * d
                    a = area(olib, cell)
                    dl = mean_delay(olib, cell, fam.out, fam.data, load)
                    kits = {k: area(klib, k) * mean_delay(klib, k, fam.kit_out, fam.data, load) for k in fam.kit}
                    best = min(kits, key=kits.get)
                    other = None
                    if fam.other:
                        ko = min(area(klib, k) * mean_delay(klib, k, fam.kit_out, fam.other, load) for k in fam.kit)
                        other = a * mean_delay(olib, cell, fam.out, fam.other, load) / ko
                    r = r_eff(olib, cell, fam.out, fam.data, load)
                    if x1_r is None:
                        x1_r = r * d       # the x1 (first drive) resistance, scaled to drive 1
                    peer = _kit_peer(cell)
                    cin = {p: 1000 * L.pin_cap(olib, cell, p) / d for p in fam.cap_pins}
                    cin_kit = ({p: 1000 * L.pin_cap(klib, peer, p) / drive_of(peer) for p in fam.cap_pins}
                               if peer else {})
                    top = mean_delay(olib, cell, fam.out, fam.data, top_load)
                    rows.append(Row(cell, fam.name, style, corner, d, 1000 * load, a, dl, a * dl, best,
                                    kits[best], a * dl / kits[best], other, x1_r / r, cin, cin_kit, peer,
                                    None if prev_top is None else top < prev_top, top))
                    prev_top = top
    return rows


def verdict(rs: list[Row]) -> str:
    """rs: one cell's rows (all corners)."""
    worst = max(r.ratio for r in rs)
    v = "moonshot" if worst <= MOONSHOT else "meets" if worst <= GOAL else "LOSES"
    bad = []
    if any(r.order_ok is False for r in rs):
        bad.append("not faster than the lower drive")
    r0 = rs[0]
    if r0.drive_rel is not None and abs(r0.drive_rel / r0.drive - 1) > DRIVE_TOL:
        bad.append(f"drive {r0.drive_rel:.2f} of x{r0.drive}")
    cin_bad = [f"{p} x{r0.cin[p] / r0.cin_kit[p]:.1f}" for p in r0.cin
               if p in r0.cin_kit and r0.cin[p] > r0.cin_kit[p] + 1e-9]
    if cin_bad:
        bad.append("C/drive above the kit peer's: " + ", ".join(cin_bad))
    return v + ("; " + "; ".join(bad) if bad else "")


def report(rows: list[Row]) -> str:
    out = ["# Area x delay against the best kit cell of each family (Liberty, as STA sees it)", "",
           "Generated by `python -m bench.peer_table` (definitions in its docstring). Ours: "
           "cells/<cell>/<cell>_<corner>.lib (characterized post-layout, Magic C extraction); kit: "
           "its own sg13g2_stdcell Liberty. 100 ps input slew, natural load = 10 fF x drive, delay = "
           "mean of cell_rise and cell_fall (bilinear NLDM). Ratio = our area x delay / the lowest kit "
           "area x delay of the family at the same load; goal <= 1.00 at typ and slow, moonshot <= 0.80. "
           "`S ratio` is the same figure for the select arc (information, not the goal). Drive = "
           "R_eff(x1) / R_eff(cell) from the delay-vs-load slope (goal within 15 % of the name). "
           "C/drive = Liberty input capacitance per unit of drive, fF; kit peer's in brackets.", ""]
    corners = sorted({r.corner for r in rows}, key=list(CORNER_FILES).index)
    for corner in corners:
        out += [f"## {corner}", "",
                "| cell | load fF | area um2 | delay ps | area x delay | best kit (area x delay) | ratio | "
                "S ratio | drive | C/drive fF (kit peer) | delay at top load ps |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in (r for r in rows if r.corner == corner):
            cin = ", ".join(f"{p} {v:.2f} ({r.cin_kit.get(p, float('nan')):.2f})" for p, v in r.cin.items())
            out.append(f"| {r.cell} | {r.load_ff:.0f} | {r.area:.2f} | {r.delay_ps:.1f} | {r.ad:.0f} | "
                       f"{r.best_kit} ({r.best_kit_ad:.0f}) | {r.ratio:.2f} | "
                       f"{'-' if r.other_ratio is None else f'{r.other_ratio:.2f}'} | "
                       f"{r.drive_rel:.2f} | {cin} | {r.delay_top_ps:.1f}"
                       f"{'' if r.order_ok is None else (' (faster)' if r.order_ok else ' (NOT faster)')} |")
        out.append("")
    out += ["## Verdict (worst corner)", "", "| cell | worst ratio | verdict |", "|---|---|---|"]
    for cell in dict.fromkeys(r.cell for r in rows):
        rs = [r for r in rows if r.cell == cell]
        out.append(f"| {cell} | {max(r.ratio for r in rs):.2f} | {verdict(rs)} |")
    out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.peer_table", description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "peer_table.md")
    ap.add_argument("--corners", default="typ,slow")
    a = ap.parse_args(argv)
    try:
        corners = tuple(c for c in a.corners.split(",") if c)
        for c in corners:
            if c not in CORNER_FILES:
                raise FlowError(f"unknown corner '{c}'; use {', '.join(CORNER_FILES)}")
        text = report(figures(corners))
    except FlowError as exc:
        print(f"peer_table: error: {exc}", file=sys.stderr)
        return 2
    tmp = a.report.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
