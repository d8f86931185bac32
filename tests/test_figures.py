"""Issue 25: measured figures quoted in prose are today's.

A figure copied into the README or a reason of reports/unmet.toml goes stale when the layout
or the library changes and the report or file that measures it is rewritten. QUOTES lists every
such figure (a pattern whose groups are the figures) with its source of truth, a committed
report or measurement file, or the computation a cheap reader does (no simulation): each match
must quote what the source gives today. A figure with no source here is either gone from the
prose (a pointer to its report instead) or marked as measured once, at a named commit.

reports/liberty_in_context.md (the README quotes its summary) is itself checked against the
committed Liberty: its Liberty column re-read at the row's pin slew and load, its errors and
summary lines against its own columns (bench.in_context.stale), so a re-characterized library
fails here until `python -m bench.in_context` has been run again.
"""
from __future__ import annotations

import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from typing import Callable

import pytest

from flintmux.layout.template import ROOT, load as load_template
from flintmux.verify import unmet

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench import in_context  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def _toml(rel: str) -> dict:
    return tomllib.loads((ROOT / rel).read_text())


def _md_rows(rel: str, first: str) -> list[list[str]]:
    """Table rows of a committed markdown report whose first cell is `first`."""
    out = []
    for ln in (ROOT / rel).read_text().splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and c[0] == first:
            out.append(c)
    if not out:
        raise AssertionError(f"{rel}: no table row for {first}")
    return out


# ----------------------------------------------------------------- sources of truth
def xor_range():
    """reports/xor.md (tests/test_not_kit_cell.py keeps it equal to the XOR): lowest and highest fraction."""
    f = [float(ln.split("|")[6]) for ln in (ROOT / "reports/xor.md").read_text().splitlines()
         if ln.startswith("| flintmux_")]
    return f"{min(f):.2f}", f"{max(f):.2f}"


def xor_sliver():
    """The XOR fraction of kit mux2_1 plus a separate 0.01 x 0.44 um Metal1 sliver (its whole XOR)."""
    from flintmux.layout.tech import kit_file
    from flintmux.verify.xor import DBU, load_library
    g = load_library(kit_file(load_template()["kit"]["stdcell_gds"]), "kit", ["sg13g2_mux2_1"])["sg13g2_mux2_1"]
    sliver = 0.01 * 0.44
    return (f"{sliver / (sum(g.area.values()) * DBU * DBU + sliver):.4f}",)


def tinv_1_sites():
    """flintmux_tinv_1's committed LEF width in CoreSite widths."""
    from flintmux.views.lef import parse_lef
    mac = parse_lef((ROOT / "cells/flintmux_tinv_1/flintmux_tinv_1.lef").read_text())["flintmux_tinv_1"]
    return (f"{mac.size[0] / load_template()['row']['site_width']:.0f}",)


def dly_delays():
    """reports/delay_vs_kit.md, typ (first table): each chain's mean delay, ps."""
    return tuple(_md_rows("reports/delay_vs_kit.md", f"flintmux_dly{n}_1")[0][2].split()[0] for n in (2, 4, 8))


def dlyt_range():
    """cells/flintmux_dlyt_1/figures.toml, typ: the delay at control 1.00 and 0.40 VDD."""
    t = _toml("cells/flintmux_dlyt_1/figures.toml")
    d = dict(zip(t["levels"], t["typ_1p20V_25C"]["delay_ps"]))
    return f"{d[1]:.0f}", f"{d[0.4]:.0f}"


def tie_lo_bound():
    """reports/slices.toml: TIE_LO at every corner below the quoted 0.1 uV (else the highest)."""
    v = max(_toml("reports/slices.toml")["flintmux_tieslice_1"]["corners"][c][2] for c in CORNERS) * 1e6
    return ("0.1",) if v < 0.1 else (f"{v:.2g}",)


def decap():
    """reports/slices.toml: the decap slice's capacitance (pF) and leakage (nA) per corner."""
    c = _toml("reports/slices.toml")["flintmux_decapslice_1"]["corners"]
    return tuple(f"{c[k][1]:.1f}" for k in CORNERS) + tuple(f"{c[k][2]:.0f}" for k in CORNERS)


def swingref():
    """reports/slices.toml: VBIAS/VDD and the mean |dV| for a 1 uA step per corner."""
    c = _toml("reports/slices.toml")["flintmux_swingrefslice_1"]["corners"]
    return (tuple(f"{c[k][2]:.3f}" for k in CORNERS)
            + tuple(f"{(abs(c[k][4]) + abs(c[k][5])) / 2:.1f}" for k in CORNERS))


def drv_codes():
    """reports/driver_impedance.toml: target, tolerance and each corner's code (legs)."""
    t = _toml("reports/driver_impedance.toml")
    return (f"{t['target_ohm']:g}", f"{t['tolerance'] * 100:g}") + tuple(str(t[k]["code"]) for k in CORNERS)


def _term():
    return _toml("reports/term.toml")


def term_typ():
    """reports/term.toml: the typ code's resistance and the typ table's ends."""
    t = _term()
    return str(t["typ_code"]), f"{t['typ'][t['typ_code']]:.2f}", f"{t['typ'][0]:.2f}", f"{t['typ'][-1]:.2f}"


def term_spread():
    """reports/term.toml: lowest and highest resistance over every condition; steps at typ."""
    t = _term()
    steps = [a - b for a, b in zip(t["typ"], t["typ"][1:])]
    return f"{min(t['low']):.2f}", f"{max(t['high']):.2f}", f"{min(steps):.2f}", f"{max(steps):.2f}"


def term_z4g():
    """reports/term.toml: abs(Z) at 4 GHz at the typ code, and PAD's capacitance (RC netlist)."""
    t = _term()
    pad = next(c for c in t["caps_fF"] if c[0] == "PAD")
    return f"{t['z4g'][t['typ_code']]:.2f}", str(t["typ_code"]), f"{pad[1]:.0f}"


def term_cal():
    """reports/term.toml: uncalibrated and calibrated spread (ohm, % of 50) and the codes used."""
    t = _term()
    pct = [f"{(v / 50 - 1) * 100:+.1f}" for v in t["uncal"] + t["cal"]]
    return (str(t["typ_code"]), f"{t['uncal'][0]:.2f}", f"{t['uncal'][1]:.2f}", pct[0], pct[1],
            f"{t['cal'][0]:.2f}", f"{t['cal'][1]:.2f}", pct[2], pct[3], *map(str, t["pd_codes"] + t["pu_codes"]))


def in_context_ranges():
    """reports/liberty_in_context.md summary: our error range, the kit's."""
    _, lines = in_context.read_report()
    text = "\n".join(lines)
    ours = re.search(r"^- ours: error (\S+) % \.\. (\S+) %", text, re.M).groups()
    kit = re.search(r"^- kit: error (\S+) % \.\. (\S+) %", text, re.M).groups()
    return (*ours, *kit)


def in_context_x16_worst():
    """reports/liberty_in_context.md summary: the x16 cells' worst |error| and its goal."""
    _, lines = in_context.read_report()
    m = re.search(r"^- x16 cells: worst \|error\| (\S+) % \(goal <= (\S+) %\)", "\n".join(lines), re.M)
    return m.groups()


def in_context_x16_split():
    """reports/liberty_in_context.md, x16 rows: the ideal ramp's worst (shape) and our worst error."""
    rows, _ = in_context.read_report()
    x16 = [r for r in rows if r["kind"] == "ours" and r["cell"].endswith("_16")]
    return f"{min(r['shape'] for r in x16) * 100:+.1f}", f"{max(r['err'] for r in x16) * 100:+.1f}"


def in_context_x16_rows():
    """reports/liberty_in_context.md: tinv_16 behind inv_1 (fall), behind inv_4 (rise / fall) and
    tbuf_16's worst |error|."""
    rows, _ = in_context.read_report()
    t = {(r["driver"], r["arc"]): r["err"] for r in rows if r["cell"] == "flintmux_tinv_16"}
    b = max(abs(r["err"]) for r in rows if r["cell"] == "flintmux_tbuf_16")
    return (f"{t[('sg13g2_inv_1', 'cell_fall')] * 100:.1f}", f"{t[('sg13g2_inv_4', 'cell_rise')] * 100:+.1f}",
            f"{t[('sg13g2_inv_4', 'cell_fall')] * 100:+.1f}", f"{b * 100:.1f}")


def peer(cell: str) -> Callable[[], tuple[str, ...]]:
    def source():
        rows, _ = unmet.peer_rows()
        return tuple(f"{rows[(cell, c)].ratio:.2f}" for c in ("typ", "slow"))
    source.__doc__ = f"bench.peer_table over the committed Liberty: {cell}'s ratio, typ / slow"
    return source


def dly2_cap_slow():
    """cells/flintmux_dly2_1 slow Liberty: C(A), fF."""
    from flintmux.views import libread
    _, pt = unmet.peer_rows()
    return (f"{1000 * libread.pin_cap(libread.load(pt.our_lib('flintmux_dly2_1', 'slow')), 'flintmux_dly2_1', 'A'):.2f}",)


def kit_dlygate_cap():
    """The kit's typ Liberty: the smallest C(A) of its dlygates (unmet.DLY_KIT)."""
    from flintmux.views import libread
    _, pt = unmet.peer_rows()
    lib = libread.load(pt.kit_lib("typ"))
    return (f"{min(1000 * libread.pin_cap(lib, n, 'A') for n in unmet.DLY_KIT):.2f}",)


def driver_alone(corner: str) -> Callable[[], tuple[str, ...]]:
    def source():
        m = re.search(rf"^\|\s*drvonly code \d+\s*\|\s*{corner}\s*\|\s*([\d.]+) Gb/s\s*\|",
                      (ROOT / "reports/driver.md").read_text(), re.M)
        return (m.group(1),)
    source.__doc__ = f"reports/driver.md max-rate table: the driver alone at {corner}"
    return source


def _tx_run(corner: str) -> dict:
    """The longest committed eye run at the corner's max rate (the one unmet's checks read)."""
    t = unmet._tx()
    rate = float(t[f"max_rate_{corner}"])
    return max((r for r in t["eye"] if r["corner"] == corner and abs(r["rate_gbps"] - rate) < 1e-9),
               key=lambda r: r.get("periods", 0))


def tx_eye(corner: str) -> Callable[[], tuple[str, ...]]:
    def source():
        r = _tx_run(corner)
        return f"{r['eye_width_ui']:.2f}", str(r["bits"])
    source.__doc__ = f"reports/tx4_transmitter.toml: eye width and bits of the longest run at the {corner} max rate"
    return source


def tx_eye_full_period():
    """reports/tx4_transmitter.toml: eye width of the typ max-rate run, which must span all 127 PRBS7 bits."""
    r = _tx_run("typ")
    return (f"{r['eye_width_ui']:.2f}",) if r["bits"] == 127 else (f"{r['eye_width_ui']:.2f} over {r['bits']} bits",)


def tx_energy_split():
    """reports/tx4_transmitter.toml: the energy per bit at the typ max rate by supply (pJ)."""
    r = _tx_run("typ")
    return tuple(f"{r[k] / 1e3:.2f}" for k in ("energy_term_fj", "energy_drv_fj", "energy_blk_fj"))


def drv_z_legs():
    """unmet's driver impedance check over reports/driver_impedance.toml: % off and legs per corner."""
    text = unmet._drv_z_op()[1]
    return re.search(r"typ (\d+) % \((\d+) legs\), slow (\d+) % \((\d+) legs\), fast (\d+) % \((\d+) legs\)",
                     text).groups()


def drv_rppd_study():
    """reports/driver_sizing.md, series-rppd study: stacks x 2 with 0.8 x 0.5 um rppd, % off per corner."""
    r = next(x for x in _md_rows("reports/driver_sizing.md", "2") if x[1] == "0.8 x 0.5")
    return tuple(x.split()[0] for x in r[2:5])


def mux2ti_4_ceiling():
    """reports/mux_sizing.md: the drawn x4's schematic row (tir4_st0.60/0.90_o0.74/1.12), typ and slow."""
    rows = _md_rows("reports/mux_sizing.md", "tir4_st0.60/0.90_o0.74/1.12")
    return rows[0][4], rows[-1][4], rows[0][1]


# ----------------------------------------------------------------- the table
@dataclass(frozen=True)
class Quote:
    where: str                          # the file, relative to the repository
    says: str                           # regex on its text (whitespace collapsed); the groups are the figures
    source: Callable[[], tuple[str, ...]]
    row: str | None = None              # reports/unmet.toml: only the `measured` of rows whose figure matches

    def texts(self) -> list[str]:
        path = ROOT / self.where
        if self.row is None:
            return [" ".join(path.read_text().split())]
        return [" ".join(r["measured"].split()) for r in unmet.load(path) if re.search(self.row, r["figure"])]


N = r"([-+]?\d+(?:\.\d+)?)"
README, UNMET = "README.md", "reports/unmet.toml"
QUOTES = [
    Quote(README, rf"ours sit at {N} \.\. {N}", xor_range),
    Quote(README, rf"0\.01 x 0\.44 um sliver at {N}", xor_sliver),
    Quote(README, rf"generators/tinv\.py \(x1, {N} sites\)", tinv_1_sites),
    Quote(README, rf"{N} / {N} / {N} ps typ at 10 fF, extracted", dly_delays),
    Quote(README, rf"\({N} \.\. {N} ps typ over VCTRL = 1\.00 \.\. 0\.40 VDD", dlyt_range),
    Quote(README, rf"TIE_LO < {N} uV", tie_lo_bound),
    Quote(README, rf"{N} / {N} / {N} pF; {N} / {N} / {N} nA", decap),
    Quote(README, rf"{N} / {N} / {N} VDD; {N} / {N} / {N} mV per uA", swingref),
    Quote(README, rf"{N} ohm \+-{N} % at {N} / {N} / {N} legs", drv_codes),
    Quote(README, rf"code {N} = {N} ohm at typ; {N} \.\. {N} ohm over the codes at typ", term_typ),
    Quote(README, rf"{N} \.\. {N} ohm over every condition; steps {N} \.\. {N} ohm", term_spread),
    Quote(README, rf"abs\(Z\) at 4 GHz {N} ohm \(code {N}, typ; PAD {N} fF\)", term_z4g),
    Quote(README, rf"Uncalibrated \(code {N} kept\): {N} \.\. {N} ohm \({N} \.\. {N} %\); calibrated: {N} \.\. {N} "
                  rf"ohm \({N} \.\. {N} %\), codes PD {N} \.\. {N}, PU {N} \.\. {N}", term_cal),
    Quote(README, rf"our tables read {N} \.\. {N} % against simulation, the kit's own {N} \.\. {N} %", in_context_ranges),
    Quote(README, rf"the x16 cells' worst, {N} %, misses its {N} % goal", in_context_x16_worst),
    Quote(UNMET, rf"our tables read {N} \.\. {N} % against simulation, the kit's own {N} \.\. {N} %", in_context_ranges,
          row=r"area x delay"),
    Quote(UNMET, rf"neither an ideal ramp \({N} %\) nor this driver \({N} %\)", in_context_x16_split,
          row=r"^x16 Liberty error in context"),
    Quote(UNMET, rf"behind inv_1, rise; fall {N} %; {N} / {N} % behind inv_4; tbuf_16 {N} %", in_context_x16_rows,
          row=r"^x16 Liberty error in context"),
    Quote(UNMET, rf"area x delay {N} / {N} of the best kit einvn", peer("flintmux_tinv_16"),
          row=r"^x16 Liberty error in context"),
    Quote(UNMET, rf"flintmux_mux2ti_1 \({N} / {N}\) is the x1 that wins", peer("flintmux_mux2ti_1"),
          row=r"area x delay"),
    Quote(UNMET, rf"\({N} slow\) against the kit dlygates' {N} fF",
          lambda: dly2_cap_slow() + kit_dlygate_cap(), row=r"^flintmux_dly2_1 input capacitance"),
    Quote(UNMET, rf"against the kit dlygates' {N} fF", kit_dlygate_cap, row=r"^flintmux_dly\d_1 input capacitance"),
    Quote(UNMET, rf"the driver alone {N} Gb/s", driver_alone("typ"), row=r"^flintmux_drvslice_1 max rate .* typ"),
    Quote(UNMET, rf"the driver alone {N} Gb/s", driver_alone("slow"), row=r"^flintmux_drvslice_1 max rate .* slow"),
    Quote(UNMET, rf"eye width {N} UI over the full PRBS7 period", tx_eye_full_period,
          row=r"^tx4 transmitter max rate at typ"),
    Quote(UNMET, rf"eye width {N} UI over {N} PRBS7 bits", tx_eye("slow"), row=r"^tx4 transmitter max rate at slow"),
    Quote(UNMET, rf"termination {N} \(its static VDD / 200 ohm\), driver {N}, block {N}", tx_energy_split,
          row=r"^tx4 transmitter energy per bit"),
    Quote(UNMET, rf"typ {N} % \({N} legs\), slow {N} % \({N} legs\), fast {N} % \({N} legs\)", drv_z_legs,
          row=r"^flintmux_drvslice_1 output impedance"),
    Quote(UNMET, rf"an rppd 0\.8 x 0\.5 um per leg with stacks twice as wide reaches {N} / {N} / {N} %", drv_rppd_study,
          row=r"^flintmux_drvslice_1 output impedance"),
    Quote(UNMET, rf"schematic ceiling {N} typ, {N} slow at {N} sites", mux2ti_4_ceiling,
          row=r"^flintmux_mux2ti_4 area x delay"),
]


def disagreements(q: Quote, texts: list[str] | None = None) -> list[str]:
    """Where the text quotes other figures than the source gives today (empty: it is current)."""
    texts = q.texts() if texts is None else texts
    found = [m.groups() for t in texts for m in re.finditer(q.says, t)]
    if not found:
        return [f"{q.where}: nothing matches {q.says!r}{f' in rows {q.row!r}' if q.row else ''} (reworded or "
                "removed? update QUOTES in tests/test_figures.py)"]
    want = tuple(q.source())
    return [f"{q.where} quotes {', '.join(g)} where today's source gives {', '.join(want)} "
            f"({(q.source.__doc__ or '').strip()})" for g in found if g != want]


def _id(q: Quote) -> str:
    return f"{q.where.split('/')[-1]}:{q.row or ''}:{re.sub(r'[^A-Za-z0-9]+', '_', q.says)[:40]}"


@pytest.mark.parametrize("q", QUOTES, ids=[_id(q) for q in QUOTES])
def test_quoted_figure_is_todays(q):
    bad = disagreements(q)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("q", QUOTES, ids=[_id(q) for q in QUOTES])
def test_a_changed_figure_is_caught(q):
    """Every entry can fail: its first quoted figure, changed in a copy of the text, disagrees."""
    texts = q.texts()
    t = next(t for t in texts if re.search(q.says, t))
    m = re.search(q.says, t)
    planted = t[:m.start(1)] + m.group(1) + "1" + t[m.end(1):]
    assert disagreements(q, [planted]), f"{q.where}: {m.group(1)} -> {m.group(1)}1 passed"


def test_in_context_report_follows_the_committed_liberty():
    bad = in_context.stale()
    assert not bad, (f"{in_context.REPORT} no longer holds for the committed Liberty or its own table; rerun "
                     "python -m bench.in_context (about 3 min):\n" + "\n".join(bad))


def test_in_context_report_is_caught_when_the_liberty_changes(tmp_path):
    """The check can fail: the report read against a Liberty tree where flintmux_tinv_16's typ file
    is its slow one (a library re-characterized under the report), and a copy of the report whose
    summary names another range."""
    for cell in in_context.OURS:
        d = tmp_path / "cells" / cell
        d.mkdir(parents=True)
        src = ROOT / "cells" / cell / f"{cell}_{'slow_1p08V_125C' if cell == 'flintmux_tinv_16' else 'typ_1p20V_25C'}.lib"
        shutil.copy(src, d / f"{cell}_typ_1p20V_25C.lib")
    bad = in_context.stale(liberty_root=tmp_path)
    assert bad and all("flintmux_tinv_16" in b for b in bad), bad
    rep = tmp_path / "report.md"
    text = in_context.REPORT.read_text()
    changed = re.sub(r"- ours: error (-?\d+\.\d) %", lambda m: f"- ours: error {float(m.group(1)) - 0.1:.1f} %", text)
    assert changed != text
    rep.write_text(changed)
    assert [b for b in in_context.stale(rep) if b.startswith("summary lines")]
