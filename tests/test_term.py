"""Termination slice (issue 19): its sizing source, its rppd as the kit recognises them, the
resistance table of its datasheet against a fresh measurement on the RC-extracted layout
(within flintmux.verify.termreport.TOLERANCE, strictly falling with the code), the calibration
landing within +-5 % at every condition, every calibrated figure of the report against the line
measured with both halves on at its codes (issue 33, case tests/fixtures/c-term-calibrated);
each check shown to fail on a damage.

(kit DRC in a tap column, kit LVS, LEF, datasheet regeneration and XOR: tests/test_slices.py,
which covers every slice; beside the kit pad: tests/test_padstack.py.)
"""
from __future__ import annotations

import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from conftest import record_damage
from edges import edge_values, sig_step

from flintmux.layout.build import BUILD, build_cell
from flintmux.layout.library import get
from flintmux.layout.tech import LAYERS, kit_root
from flintmux.layout.template import load as load_template, term
from flintmux.verify import termbench as T
from flintmux.verify import termcal, termreport
from flintmux.verify.kit import run_lvs
from flintmux.verify.slices import slice_lvs
from flintmux.verify.unmet import key_read
from flintmux.views import termsheet

NAME = T.CELL
OUT = BUILD / "term_test"
BAND = 0.05                   # calibrated resistance within +-5 % of nominal (issue 19)


# ----------------------------------------------------------------- sizing source
def test_template_is_the_benchs_choice():
    """The template's [term] numbers are what bench/term_sizing.py computes for its chosen candidate."""
    from bench.term_sizing import CHOSEN
    lg, t = CHOSEN.legs(), term()
    assert (lg["unit"]["w"], lg["unit"]["l"], lg["unit"]["fn"], lg["unit"]["fp"]) == \
        (t.unit_width, t.unit_length, t.nfinger, t.pfinger), (lg, t)
    assert (lg["base"]["w"], lg["base"]["l"], lg["base"]["units"]) == (t.base_width, t.base_length, t.base_units)
    assert t.r_nominal == T.R_NOM and t.bits == T.BITS


def test_every_term_key_read():
    unread = [k for k in load_template()["term"] if not key_read(k)]
    assert not unread, f"[term] keys nothing reads: {unread}"


# ----------------------------------------------------------------- rppd values and the kit LVS
def kit_rppd() -> tuple[float, float, float]:
    """(sheet resistance at res_typ, width bias um, end resistance ohm um) from the kit's model files."""
    models = kit_root() / "libs.tech/ngspice/models"
    corner = (models / "cornerRES.lib").read_text()
    rsh = float(re.search(r"\.LIB res_typ\b.*?rsh_rppd\s*=\s*([\d.]+)", corner, re.S).group(1))
    mod = (models / "resistors_mod.lib").read_text()
    sub = mod[mod.index(".subckt rppd"):mod.index(".ends rppd")]
    xw = float(re.search(r"weff=w\+([\d.e-]+)", sub).group(1)) * 1e6
    rz = float(re.search(r"rzspec=([\d.e-]+)", sub).group(1)) * 1e6
    return rsh, xw, rz


def cdl_resistors(cdl: Path) -> list[dict]:
    out = []
    for ln in cdl.read_text().splitlines():
        f = ln.split()
        if f and f[0].startswith("R") and "rppd" in f:
            kv = dict(x.split("=") for x in f if "=" in x)
            out.append(dict(name=f[0], value=float(f[f.index("rppd") + 1]), w=float(kv["w"].rstrip("u")),
                            l=float(kv["l"].rstrip("u")), m=int(kv.get("m", 1))))
    return out


def value_problems(cdl: Path, tolerance: float = 0.001) -> list[str]:
    rsh, xw, rz = kit_rppd()
    bad = []
    for r in cdl_resistors(cdl):
        kit = rsh * r["l"] / (r["w"] + xw) + 2 * rz / r["w"]
        if abs(r["value"] - kit) > tolerance * kit:
            bad.append(f"{r['name']}: CDL value {r['value']:g} ohm, kit formula {kit:.1f} ohm for W {r['w']} L {r['l']}")
    return bad


def test_cdl_values_follow_the_kit_formula():
    spec = get(NAME)
    assert len(cdl_resistors(spec.cdl)) == 2 * (T.BITS + 1)
    assert not value_problems(spec.cdl), value_problems(spec.cdl)


def test_cdl_value_check_can_fail(tmp_path):
    bad = tmp_path / "x.cdl"
    bad.write_text(get(NAME).cdl.read_text().replace("rppd 3487 ", "rppd 3650 ", 1))
    assert any("RD0" in b for b in value_problems(bad))


@pytest.fixture(scope="module")
def gds():
    return build_cell(get(NAME), OUT / "gds")


@pytest.fixture(scope="module")
def lvs(gds):
    return slice_lvs(get(NAME), gds, OUT / "lvs")


def extracted_rppd(run_dir: Path) -> list[tuple[float, float, int]]:
    text = next(run_dir.glob("*_extracted.cir")).read_text().replace("\n+", " ")
    return sorted((float(m.group(1)), float(m.group(2)), int(m.group(3)))
                  for m in re.finditer(r" rppd w=([\d.]+)u l=([\d.]+)u ps=\S+ b=\S+ m=(\d+)", text))


def test_kit_lvs_recognises_every_rppd(lvs):
    assert lvs.ok, lvs.message
    want = sorted((r["w"], r["l"], r["m"]) for r in cdl_resistors(get(NAME).cdl))
    assert extracted_rppd(lvs.run_dir) == want


def test_kit_lvs_catches_a_wrong_rppd_length(gds, tmp_path):
    spec = get(NAME)
    cdl = tmp_path / f"{NAME}.cdl"
    cdl.write_text(spec.cdl.read_text().replace("l=13.22u m=8", "l=13.5u m=8", 1))
    res = run_lvs(NAME, gds, cdl.resolve(), OUT / "lvs_len")
    record_damage(NAME, "rppd-L", "LVS" if not res.ok else "MISSED")
    assert not res.ok and "rppd" in res.message, res.message


def _cut_head(gds: Path, out: Path) -> Path:
    """Damage: the GatPoly head of one unit rppd at the PAD side removed (the body loses a port,
    so the kit no longer extracts it: one unit missing from the MSB leg)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(NAME)
    li = ly.layer(*LAYERS["GatPoly"])
    pr = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["PolyRes"])))
    gp = db.Region(c.shapes(li))
    # the MSB group: the 1 um bodies of the leftmost pull-down unit group; its first body's upper head
    units = sorted((p for p in pr.each() if abs(p.bbox().width() * ly.dbu - term().unit_width) < 1e-6),
                   key=lambda p: (p.bbox().bottom, p.bbox().left))
    body = units[0].bbox()
    head = gp.interacting(db.Region(db.Box(body.left, body.top, body.right, body.top + 10))).bbox()
    c.shapes(li).clear()
    c.shapes(li).insert(gp - db.Region(head))
    ly.write(str(out))
    return out


def test_kit_lvs_catches_a_missing_unit(gds, tmp_path):
    bad = _cut_head(gds, tmp_path / f"{NAME}.gds")
    res = slice_lvs(get(NAME), bad, OUT / "lvs_unit")
    record_damage(NAME, "rppd-cut", "LVS" if not res.ok else "MISSED")
    assert not res.ok, res.message


def test_kit_lvs_catches_a_removed_gate_contact(gds, tmp_path):
    """The only contact of the PD0 switch's gate removed."""
    from flintmux.layout.generators.termslice import term_place
    from flintmux.layout.slicecell import SliceCell
    from flintmux.verify.damage import remove_via
    s = SliceCell("probe")
    s.frame()
    plan = term_place(s, term())
    x, y = next(sw["pad"] for sw, sl in zip(plan["nrow"], plan["nslots"]) if sl["name"] == "0")
    bad = tmp_path / f"{NAME}.gds"
    remove_via(gds, NAME, bad, x, y, layer="Cont")
    res = slice_lvs(get(NAME), bad, OUT / "lvs_cont")
    record_damage(NAME, "contact", "LVS" if not res.ok else "MISSED")
    assert not res.ok, res.message


# ----------------------------------------------------------------- the table against the datasheet
def check_conditions() -> list[T.Condition]:
    """typ and, per code, the conditions that give the minimum and the maximum in the committed
    full sweep (reports/term.toml): the conditions the datasheet's table comes from."""
    m = termreport.committed()
    names = {T.TYP.name}
    conds = m["conditions"]
    for k in T.CODES:
        names.add(min(conds, key=lambda n: conds[n]["both"][k]))
        names.add(max(conds, key=lambda n: conds[n]["both"][k]))
    by_name = {c.name: c for c in T.CONDITIONS}
    return [by_name[n] for n in sorted(names)]


CAN_FAIL_OFFSET = 0.06       # V: a comparator this far off lands outside the band somewhere
CASE = Path(__file__).parent / "fixtures" / "c-term-calibrated" / "README.md"


def case_rows() -> list[dict]:
    """The table of shared case c-term-calibrated (issue 33): condition, codes, the report's
    figure then, the line measured with both halves on, the parallel of the halves alone."""
    rows = []
    for ln in CASE.read_text().splitlines():
        f = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(f) == 5 and f[0].startswith("res_"):
            res, mos, temp = (x.strip() for x in f[0].split(",")[:3])
            pd, pu = (int(x) for x in f[1].split(","))
            num = [float(re.search(r"([\d.]+) ohm", x).group(1)) for x in f[2:]]
            rows.append(dict(cond=T.Condition(res, mos, float(temp.split()[0])), pd=pd, pu=pu, report=num[0],
                             both_on=num[1], parallel=num[2], calibrated=not f[2].startswith("`both`")))
    return rows


def planned_pairs() -> dict[T.Condition, set[tuple[int, int]]]:
    """Per condition, the code pairs at which the line is measured with both halves on: the
    committed report's calibrated codes, the case's, and (from the committed replica voltages)
    the picks of a comparator CAN_FAIL_OFFSET off; one run per condition holds them all."""
    m = termreport.committed()
    by_name = {c.name: c for c in T.CONDITIONS}
    out: dict[T.Condition, set] = {c: set() for c in T.CONDITIONS}
    for name, _, pd, pu, _ in m["calibrated"]:
        out[by_name[name]].add((pd, pu))
    for r in case_rows():
        out[r["cond"]].add((r["pd"], r["pu"]))
    for c in check_conditions():
        out[c] |= set(termcal.calibrate(m["conditions"][c.name], c.vdd, CAN_FAIL_OFFSET))
    return out


@pytest.fixture(scope="module")
def fresh():
    net, ports = termreport.extracted(OUT)
    return termreport.measure_all(net, ports, OUT, check_conditions(), pairs=planned_pairs(),
                                  offsets=(termcal.OFFSET, CAN_FAIL_OFFSET))


@pytest.fixture(scope="module")
def lines(fresh) -> dict[str, dict[tuple[int, int], float]]:
    """{condition name: {(PD code, PU code): ohm}}, the line with both halves on at every pair
    of planned_pairs: batched into the `fresh` runs for their conditions, one short run (those
    pairs only) for each other condition."""
    net, ports = termreport.extracted(OUT)
    out = {c.name: dict(m["line"]) for c, m in fresh.items()}
    for c, pairs in planned_pairs().items():
        if c not in fresh and pairs:
            out[c.name] = T.measure(net, ports, c, OUT / "sim", tag="cal", codes=(), pairs=pairs)["line"]
    return out


def fresh_table(fresh: dict) -> dict[str, list[float]]:
    typ = fresh[T.TYP]
    both = [m["both"] for m in fresh.values()]
    return dict(typ=list(typ["both"]), low=[min(b[k] for b in both) for k in T.CODES],
                high=[max(b[k] for b in both) for k in T.CODES], pd=list(typ["pd"]), pu=list(typ["pu"]),
                z4g=list(typ["z4g"]))


def sheet() -> dict[str, list[float]]:
    return termsheet.table_rows(get(NAME).folder / "datasheet.md")


def test_table_matches_datasheet(fresh):
    bad = termsheet.compare(fresh_table(fresh), sheet())
    assert not bad, f"{NAME} datasheet vs a fresh measurement (tolerance {termreport.TOLERANCE:.1%}): {bad[:5]}"


def test_resistance_falls_with_every_code(fresh):
    bad = [p for c, m in fresh.items() for key in ("pd", "pu", "both")
           for p in T.monotonic_problems(m[key], f"{c.name} {key}")]
    bad += [p for key in ("typ", "low", "high", "pd", "pu") for p in T.monotonic_problems(sheet()[key], f"datasheet {key}")]
    assert not bad, bad


def test_monotonic_check_can_fail(fresh):
    t = fresh_table(fresh)["typ"]
    t[7], t[8] = t[8], t[7]                   # two codes out of order
    assert T.monotonic_problems(t, "typ")


SIDES = {"above": 1, "below": -1}


def _edge_problems(fresh: dict[str, list[float]], key: str, sign: int, step, fmt: str, judge,
                   name=lambda key, code: f"{key} code {code}") -> list[str]:
    """Each code of row `key` moved, as a file prints it (`fmt`, printing step `step(x)`), just
    past termreport.TOLERANCE of the fresh value (must be named `name(key, code)`, alone) and
    just inside it (must pass); every other value the fresh one as printed. What went otherwise,
    one line each."""
    base = {k: [float(format(x, fmt)) for x in v] for k, v in fresh.items()}
    wrong = []
    for code, a in enumerate(fresh[key]):
        allowed = termreport.TOLERANCE * abs(a)
        edge = a + sign * allowed
        for value, must_fail in zip(edge_values(a, edge, step(edge)), (True, False)):
            assert Decimal(format(value, fmt)) == value, (value, fmt)
            written = float(format(value, fmt))
            dev = abs(written - a) / allowed
            if not (1 < dev <= 1.2 if must_fail else 0.8 <= dev < 1):
                wrong.append(f"{key} code {code}: {written} is {dev:.3f} x the tolerance from {a}")
            b = {k: list(v) for k, v in base.items()}
            b[key][code] = written
            found = judge(b)
            if [x.split(":")[0] for x in found] != ([name(key, code)] if must_fail else []):
                wrong.append(f"{key} code {code} {a:.6g} -> {written}: {found or 'passed'}; must "
                             f"{'be named alone' if must_fail else 'pass'}")
    return wrong


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", termsheet.KEYS)
def test_table_check_bites_just_past_its_tolerance(fresh, key, side):
    """Issue 26: every value of each row of the datasheet's table one printed step (0.01 ohm)
    past the tolerance of the fresh measurement is named; just inside, passes."""
    t = fresh_table(fresh)
    q = Decimal(1).scaleb(-termsheet.DECIMALS)
    wrong = _edge_problems(t, key, SIDES[side], lambda x: q, f".{termsheet.DECIMALS}f",
                           lambda sheet_: termsheet.compare(t, sheet_))
    assert not wrong, "\n".join(wrong)


def test_missing_unit_departs_from_the_datasheet():
    """One unit rppd removed from the extracted netlist: the half it belonged to, measured at
    typ, departs from the datasheet."""
    net, ports = termreport.extracted(OUT)
    unit = f"l={term().unit_length:g}u w={term().unit_width:g}u"
    lines = net.read_text().splitlines()
    hit = next(i for i, ln in enumerate(lines) if " rppd " in ln and unit in ln)
    bad = net.with_name("missing_unit.spice")
    bad.write_text("\n".join(lines[:hit] + lines[hit + 1:]) + "\n")
    m = T.measure(bad, ports, T.TYP, OUT / "sim_damage", tag="dmg")
    s = sheet()
    found = termsheet.compare(dict(typ=m["both"], low=s["low"], high=s["high"], pd=m["pd"], pu=m["pu"],
                                   z4g=m["z4g"]), s)
    record_damage(NAME, "unit-gone", "R table" if any(b.startswith(("pd ", "pu ")) for b in found) else "MISSED")
    assert any(b.startswith(("pd ", "pu ")) for b in found), found


# ----------------------------------------------------------------- calibration (phase 2)
def calibrated(results: dict, offset: float = termcal.OFFSET) -> list[tuple[str, float]]:
    out = []
    for c, m in results.items():
        for o in (offset, -offset):
            pd, pu = termcal.sar(m["rep_pd"], c.vdd, "pd", o), termcal.sar(m["rep_pu"], c.vdd, "pu", o)
            out.append((f"{c.name} offset {o * 1e3:+g} mV", termcal.line_resistance(m, pd, pu)))
    return out


def test_calibration_lands_within_band_everywhere():
    """Every one of the 45 conditions of the committed sweep, both comparator offsets."""
    m = termreport.committed()
    assert len(m["calibrated"]) == 2 * len(T.CONDITIONS)
    bad = [(n, o, r) for n, o, _, _, r in m["calibrated"] if abs(r / T.R_NOM - 1) > BAND]
    assert not bad, bad
    # the uncalibrated spread is what calibration is for: it leaves the band
    lo, hi = m["uncal"]
    assert lo < T.R_NOM * (1 - BAND) or hi > T.R_NOM * (1 + BAND)


def test_calibration_fresh_within_band(fresh):
    bad = [(n, r) for n, r in calibrated(fresh) if abs(r / T.R_NOM - 1) > BAND]
    assert not bad, bad


def test_calibration_check_can_fail(fresh):
    """A comparator 60 mV off lands outside the band somewhere."""
    assert any(abs(r / T.R_NOM - 1) > BAND for _, r in calibrated(fresh, offset=CAN_FAIL_OFFSET))


def test_calibrated_figures_are_the_line_both_halves_on(lines):
    """Issue 33: every calibrated figure of reports/term.toml (each condition and offset, and the
    range the datasheet and README quote) is the line measured with both halves on at its codes,
    within termreport.TOLERANCE, as the code table is; not the parallel of the halves alone."""
    bad = termreport.calibration_problems(lines, termreport.committed())
    assert not bad, f"reports/term.toml calibrated figures vs both halves on: {bad[:5]}; run {termreport.COMMAND}"


def test_case_c_term_calibrated(lines):
    """Shared case c-term-calibrated: our line with both halves on at its codes reads what the
    case measured; the check names each figure the report gave then (the parallel of the halves
    alone, ~0.2 ohm low) and passes the code table's figure it quotes for reference."""
    rows = case_rows()
    assert len(rows) == 3 and sum(r["calibrated"] for r in rows) == 2, rows
    off = [(r["cond"].name, r["pd"], r["pu"], lines[r["cond"].name][r["pd"], r["pu"]], r["both_on"]) for r in rows
           if abs(lines[r["cond"].name][r["pd"], r["pu"]] - r["both_on"]) > termreport.TOLERANCE * r["both_on"]]
    assert not off, off
    for col in ("report", "parallel"):
        report = dict(calibrated=[[r["cond"].name, "+", r["pd"], r["pu"], r[col]] for r in rows])
        named = [b.split(":")[0] for b in termreport.calibration_problems(lines, report)]
        want = [f"calibrated {r['cond'].name} +" for r in rows if col == "parallel" or r["calibrated"]]
        assert named == want, (col, named)


def _calibrated_measured(lines) -> tuple[list, dict[str, list[float]]]:
    """(the report's calibrated rows, {"calibrated": the line measured at each row's codes,
    "cal": their minimum and maximum})."""
    rows = termreport.committed()["calibrated"]
    meas = [lines[n][pd, pu] for n, _, pd, pu, _ in rows]
    return rows, {"calibrated": meas, "cal": [min(meas), max(meas)]}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", ["calibrated", "cal"])
def test_calibrated_check_bites_just_past_its_tolerance(lines, key, side):
    """Issue 26 for issue 33's check: every calibrated figure (and each end of the range), as the
    report prints it (6 significant digits), one printed step past termreport.TOLERANCE of the
    line measured with both halves on is named, alone; one step inside passes."""
    rows, meas = _calibrated_measured(lines)

    def judge(b):
        report = dict(calibrated=[[n, o, pd, pu, r] for (n, o, pd, pu, _), r in zip(rows, b["calibrated"])],
                      cal=b["cal"])
        return termreport.calibration_problems(lines, report)

    def name(key_, i):
        return f"calibrated {rows[i][0]} {rows[i][1]}" if key_ == "calibrated" else f"cal {('min', 'max')[i]}"

    wrong = _edge_problems(meas, key, SIDES[side], lambda x: sig_step(x, 6), ".6g", judge, name)
    assert not wrong, "\n".join(wrong[:10])


def shared_wiring(report: dict) -> list[float]:
    """2 x (line with both halves on - parallel of the halves alone) at every condition and code
    of a report: the pad wiring the halves share, ohm (termcal's module docstring)."""
    return [2 * (b - 1 / (1 / d + 1 / u)) for m in report["conditions"].values()
            for b, d, u in zip(m["both"], m["pd"], m["pu"])]


def test_trip_allowance_is_the_layouts_shared_wiring():
    """termcal.R_SHARED, by which the comparator's trip sits below the external resistor, lies
    within the shared pad wiring of the committed extracted sweep (a layout change that moves
    that wiring asks for a new trip point)."""
    rs = shared_wiring(termreport.committed())
    assert min(rs) <= termcal.R_SHARED <= max(rs), (termcal.R_SHARED, min(rs), max(rs))


def test_trip_allowance_check_can_fail():
    """The same report with the line 1 ohm higher at every code (1 ohm more shared wiring)."""
    m = termreport.committed()
    for c in m["conditions"].values():
        c["both"] = [b + 1.0 for b in c["both"]]
    rs = shared_wiring(m)
    assert not min(rs) <= termcal.R_SHARED <= max(rs)


def test_committed_report_is_current_for_typ(fresh):
    """reports/term.toml (the datasheet's source) holds today's typ measurement."""
    bad = termreport.stale(fresh[T.TYP], termreport.committed()["conditions"][T.TYP.name])
    assert not bad, f"reports/term.toml typ vs a fresh measurement: {bad[:5]}; run {termreport.COMMAND}"


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", termreport.STATED)
def test_report_check_bites_just_past_its_tolerance(fresh, key, side):
    """Issue 26: every value of the report's typ figures (printed to 6 significant digits) one
    printed step past the tolerance of the fresh measurement is named; just inside, passes."""
    m = {k: fresh[T.TYP][k] for k in termreport.STATED}
    wrong = _edge_problems(m, key, SIDES[side], lambda x: sig_step(x, 6), ".6g", lambda rep: termreport.stale(m, rep))
    assert not wrong, "\n".join(wrong)


# ----------------------------------------------------------------- Verilog behaviour
CASES = Path(__file__).parent / "cases"
# expected PAD per step of tests/cases/term_tb.v: off, PD_EN, PD0, PU_EN_B, both, driver 1, driver 0
EXPECTED = ["off z", "pd 0", "pd0 0", "pu 1", "both x", "drv1 1", "drv0 0"]


def verilog_states(model: Path, work: Path) -> list[str]:
    from flintmux.tools import run
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "term_tb.vvp"
    run(["iverilog", "-o", str(exe), str(CASES / "term_tb.v"), str(model)], cell=NAME, step="iverilog",
        log=work / "iverilog.log")
    r = run(["vvp", str(exe)], cell=NAME, step="vvp", log=work / "vvp.log")
    return [ln.strip() for ln in r.stdout.splitlines() if ln.strip() and not ln.startswith(("VCD", "tb.v", "term_tb"))
            and "$finish" not in ln]


def test_verilog_pulls_as_the_circuit():
    assert verilog_states(get(NAME).verilog, OUT / "verilog") == EXPECTED


def test_verilog_check_can_fail(tmp_path):
    bad = tmp_path / f"{NAME}.v"
    bad.write_text(get(NAME).verilog.read_text().replace("pd_on ? 1'b0", "pd_on ? 1'b1", 1))
    caught = verilog_states(bad, tmp_path) != EXPECTED
    record_damage(NAME, "swap", "Verilog tb" if caught else "MISSED")
    assert caught
