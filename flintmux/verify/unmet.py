"""The unmet list: every goal figure the project claims and does not yet meet.

    python -m flintmux.verify.unmet            # print the list (.ci/run does, after the test counts)
    python -m flintmux.verify.unmet --gate     # exit 1 with one line while the list holds a row
    python -m flintmux.verify.unmet --measure  # every registered goal: met or not, measured now

``reports/unmet.toml`` holds one ``[[unmet]]`` table per figure not met, with exactly
the keys ``figure``, ``goal``, ``measured``, ``command``, ``issue`` (strings; issue may be
the issue number).

The list is kept honest against a small registry of goal checks (``GOALS`` below). Each
goal check reads a machine-checkable source (a committed report table, the Liberty, a
committed measurement file) and returns (met, measured, the numbers that measure it
today). A row belongs to the goal whose pattern its figure matches (rows written by
others keep their wording and reasons). ``honesty()`` then requires: a goal that is not
met has one row, whose ``measured`` quotes today's numbers; a row whose goal is met, or
that no goal check measures, is an error. A new
goal is one function added to ``GOALS``; a new row without one fails the test that
calls ``honesty()`` (tests/test_unmet.py) until its check is registered.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable

from flintmux.errors import FlowError
from flintmux.layout.template import ROOT

UNMET = ROOT / "reports" / "unmet.toml"
KEYS = ("figure", "goal", "measured", "command", "issue")


# ----------------------------------------------------------------- the list
def load(path: Path = UNMET) -> list[dict[str, str]]:
    """The rows, schema-checked (one line error naming the row and what is wrong)."""
    if not path.is_file():
        raise FlowError(f"{path} missing: the unmet list must exist (an empty list is a file with no rows)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise FlowError(f"{path}: not valid TOML ({exc})") from None
    extra = sorted(set(data) - {"unmet"})
    if extra:
        raise FlowError(f"{path}: only [[unmet]] tables belong here, found {extra}")
    rows = data.get("unmet", [])
    seen = set()
    for k, r in enumerate(rows, 1):
        keys = set(r)
        if keys != set(KEYS):
            raise FlowError(f"{path}: row {k} ({r.get('figure', '?')}): keys {sorted(keys)}, want exactly {list(KEYS)}")
        bad = [key for key in KEYS if not (isinstance(r[key], str) and r[key].strip())
               and not (key == "issue" and isinstance(r[key], int))]
        if bad:
            raise FlowError(f"{path}: row {k} ({r['figure']}): {bad} must be non-empty strings "
                            "(issue: a string or the issue number)")
        if r["figure"] in seen:
            raise FlowError(f"{path}: figure {r['figure']!r} listed twice")
        seen.add(r["figure"])
    return rows


def render(rows: list[dict[str, str]]) -> str:
    if not rows:
        return "unmet figures: none\n"
    out = [f"unmet figures: {len(rows)} (reports/unmet.toml)"]
    for r in rows:
        out.append(f"  - {r['figure']}: goal {r['goal']}; measured {r['measured']} "
                   f"[issue {str(r['issue']).removeprefix('issue ')}; {r['command']}]")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------- goal checks
@dataclass(frozen=True)
class Goal:
    figure: str                 # the name a new row gets
    pattern: str                # regex a row's figure must match (rows written by others word it their way)
    goal: str
    command: str
    issue: str
    # (met, measured text, the numbers a row's `measured` must quote: today's values)
    measure: Callable[[], tuple[bool, str, tuple[str, ...]]]

    def matches(self, figure: str) -> bool:
        return re.search(self.pattern, figure) is not None


def _eye_max_rates(path: Path = ROOT / "reports" / "eye.md") -> dict[tuple[str, str], float]:
    """The max-rate table of reports/eye.md: (serialiser, corner) -> Gb/s."""
    text = path.read_text()
    rates = {}
    for m in re.finditer(r"^\|\s*(\S+)\s*\|\s*(typ|slow)\s*\|\s*([\d.]+)\s*Gb/s\s*\|\s*$", text, re.M):
        rates[(m.group(1), m.group(2))] = float(m.group(3))
    if not rates:
        raise FlowError(f"{path}: no max-rate table (| serialiser | corner | N Gb/s |)")
    return rates


def _eye_row(cell: str, corner: str, rate: str, path: Path = ROOT / "reports" / "eye.md") -> dict[str, str]:
    """One row of the results table of reports/eye.md, keyed by the header's column names."""
    lines = path.read_text().splitlines()
    head = next((ln for ln in lines if ln.startswith("| serialiser | corner | Gb/s |")), None)
    if head is None:
        raise FlowError(f"{path}: no results table (| serialiser | corner | Gb/s | ...)")
    cols = [c.strip() for c in head.strip("|").split("|")]
    for ln in lines:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[:3] == [cell, corner, rate] and len(cells) == len(cols):
            return dict(zip(cols, cells))
    raise FlowError(f"{path}: no results row for {cell} {corner} {rate} Gb/s")


EYE_4G = {"DDJ ps": 10.0, "DCD r/f ps": 5.0, "mismatch ps": 2.0}     # issue 12, at 4 Gb/s typ


def _eye_at_4g(cell: str, col: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        v = _eye_row(cell, "typ", "4")[col]
        if v in ("-", ""):
            return False, "eye shut at 4 Gb/s typ", ("shut",)
        return abs(float(v)) <= EYE_4G[col], f"{v} ps at 4 Gb/s typ", (v.lstrip("+"),)
    return measure


EYE_CMD = "python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 (reports/eye.md)"
EYE_KITREF = "kitref_sermux_ebufn"
EYE_GOAL = {"typ": 8.0, "slow": 5.0}


def _eye_vs_goal(cell: str, corner: str) -> Callable[[], tuple[bool, str]]:
    def measure():
        r = _eye_max_rates()
        if (cell, corner) not in r:
            raise FlowError(f"reports/eye.md has no max rate for {cell} at {corner}")
        v = r[(cell, corner)]
        return v >= EYE_GOAL[corner], f"{v:g} Gb/s", (f"{v:g}",)
    return measure


def _eye_vs_kitref(cell: str, corner: str) -> Callable[[], tuple[bool, str]]:
    def measure():
        r = _eye_max_rates()
        for k in ((cell, corner), (EYE_KITREF, corner)):
            if k not in r:
                raise FlowError(f"reports/eye.md has no max rate for {k[0]} at {k[1]}")
        v, ref = r[(cell, corner)], r[(EYE_KITREF, corner)]
        return v > ref, f"{v:g} Gb/s vs {ref:g} Gb/s", (f"{v:g}", f"{ref:g}")
    return measure


# issue 13, from bench/peer_table.py (the Liberty as STA sees it: ours post-layout, the kit's
# own; 100 ps slew, natural load 10 fF x drive, mean of rise and fall):
# area x delay <= the best kit cell of the family at the same load (typ and slow); a higher
# drive faster than the next lower one at the family's top load; drive within 15 % of its name
PEER_CMD = "python -m bench.peer_table (reports/peer_table.md)"


@lru_cache(maxsize=1)
def peer_rows() -> dict[tuple[str, str], object]:
    """bench.peer_table.figures(), keyed (cell, corner)."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from bench import peer_table
    return {(r.cell, r.corner): r for r in peer_table.figures()}, peer_table


def _peer(cell: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        rows, _ = peer_rows()
        rs = [rows[(cell, c)] for c in ("typ", "slow")]
        keys = tuple(f"{r.ratio:.2f}" for r in rs)
        text = ", ".join(f"{r.corner} {r.ratio:.2f} ({r.best_kit})" for r in rs) + f" at {rs[0].load_ff:g} fF"
        return all(r.ratio <= 1.0 for r in rs), text, keys
    return measure


def _order(cell: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        rows, _ = peer_rows()
        rs = [rows[(cell, c)] for c in ("typ", "slow")]
        keys = tuple(f"{r.delay_top_ps:.1f}" for r in rs)
        return (all(r.order_ok for r in rs),
                f"{' / '.join(keys)} ps (typ / slow) at the family's top load", keys)
    return measure


def _drive(cell: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        rows, pt = peer_rows()
        r = rows[(cell, "typ")]
        key = f"{r.drive_rel:.2f}"
        return abs(r.drive_rel / r.drive - 1) <= pt.DRIVE_TOL, f"{key} of x{r.drive} (typ)", (key,)
    return measure


CI_TIME = ROOT / "reports" / "ci_time.toml"
CI_GOAL_S = 20 * 60


def _ci_time() -> tuple[bool, str]:
    if not CI_TIME.is_file():
        raise FlowError(f"{CI_TIME} missing: record the last 2-core CI time there")
    t = tomllib.loads(CI_TIME.read_text())
    s, cores = int(t["seconds"]), int(t["cores"])
    if cores != 2:
        raise FlowError(f"{CI_TIME}: measured on {cores} cores; the goal is on 2 (taskset -c 0,1 .ci/run)")
    return s <= CI_GOAL_S, f"{s} s ({t['commit']}, {t['date']})", (str(s),)


CONTEXT = ROOT / "reports" / "liberty_in_context.md"
CONTEXT_GOAL_PCT = 5.0


def _x16_in_context() -> tuple[bool, str, tuple[str, ...]]:
    """Worst |Liberty - simulated| of the x16 cells behind a real kit inverter (bench.in_context)."""
    if not CONTEXT.is_file():
        raise FlowError(f"{CONTEXT} missing: run python -m bench.in_context")
    m = re.search(r"^- x16 cells: worst \|error\| ([\d.]+) %", CONTEXT.read_text(), re.M)
    if not m:
        raise FlowError(f"{CONTEXT}: no '- x16 cells: worst |error| N %' line")
    return float(m.group(1)) <= CONTEXT_GOAL_PCT, f"{m.group(1)} %", (m.group(1),)


def _slice_keys_read() -> tuple[bool, str]:
    """Every [slice] key of the template read by a slice generator (SOW item 1)."""
    from flintmux.layout.template import load as load_template
    # a slice key counts where a module takes the slice canvas (slice_canvas) and reads it
    unread = [k for k in load_template()["slice"] if not key_read(k, within="slice_canvas")]
    return not unread, (f"{len(unread)} [slice] keys read by no generator: {', '.join(unread)}"
                        if unread else "all read"), (str(len(unread)),)


def key_read(key: str, folders: tuple[str, ...] = ("flintmux",), within: str | None = None,
             exclude: tuple[str, ...] = ("flintmux/layout/template.py",)) -> list[str]:
    """Modules (outside the template loader) that read a template key by name (``.key`` or
    ``"key"``); with ``within``, only modules that also mention that name (e.g. the canvas)."""
    pat = re.compile(rf"\.{re.escape(key)}\b|[\"']{re.escape(key)}[\"']")
    found = []
    for folder in folders:
        for p in sorted((ROOT / folder).rglob("*.py")):
            rel, text = str(p.relative_to(ROOT)), p.read_text()
            if rel not in exclude and pat.search(text) and (within is None or within in text):
                found.append(rel)
    return found


# issue 16: delay chains against the kit's dlygates
DLY_CELLS = ("flintmux_dly2_1", "flintmux_dly4_1", "flintmux_dly8_1")
DLY_KIT = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
DLY_CMD = "python -m bench.delay_vs_kit --report reports/delay_vs_kit.md"
DLY_REPORT = ROOT / "reports" / "delay_vs_kit.md"


def _dly_table(corner: str, path: Path = DLY_REPORT) -> dict[str, tuple[float, float]]:
    """reports/delay_vs_kit.md, one corner's extracted table: cell -> (ps/um2, ps/fJ)."""
    head = {"typ": "## Typical", "slow": "## Slow"}[corner]
    text = path.read_text()
    if head not in text:
        raise FlowError(f"{path}: no '{head}' table; run {DLY_CMD}")
    block = text.split(head, 1)[1].split("\n## ", 1)[0]
    out = {}
    for m in re.finditer(r"^\|\s*([\w ()]+?)\s*\|\s*[\d.]+\s*\|[^|]*\|\s*([\d.]+)\s*\|\s*[\d.]+\s*\|\s*([\d.]+)\s*\|",
                         block, re.M):
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


def _dly_merit(cell: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        ok, parts, keys = True, [], []
        for corner in ("typ", "slow"):
            t = _dly_table(corner)
            if cell not in t or any(f"{k} (ext)" not in t for k in DLY_KIT):
                raise FlowError(f"{DLY_REPORT}: {cell} or a kit (ext) row missing at {corner}; run {DLY_CMD}")
            pa, pe = t[cell]
            ka = max(t[f"{k} (ext)"][0] for k in DLY_KIT)
            ke = max(t[f"{k} (ext)"][1] for k in DLY_KIT)
            ok = ok and pa > ka and pe > ke
            parts.append(f"{corner} {pa:g} ps/um2 (kit best {ka:g}), {pe:g} ps/fJ (kit best {ke:g})")
            keys += [f"{pa:g}", f"{pe:g}"]
        return ok, "; ".join(parts), tuple(keys)
    return measure


def _dly_cap(cell: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        _, pt = peer_rows()
        from flintmux.views import libread as L
        c = 1000 * L.pin_cap(L.load(pt.our_lib(cell, "typ")), cell, "A")
        klib = L.load(pt.kit_lib("typ"))
        k = min(1000 * L.pin_cap(klib, n, "A") for n in DLY_KIT)
        return c <= k, f"{c:.2f} fF typ (kit dlygates from {k:.2f} fF)", (f"{c:.2f}",)
    return measure


# issue 18: the driver slice's impedance at each code's own operating point (the slope where
# PAD sits with that code into 50 ohm to VDD/2; reports/driver_impedance.toml): one code per
# corner within the tolerance of 50 ohm in both directions. Measured: the best code's worse
# direction, per corner.
DRV_Z_CMD = "python -m flintmux.verify.driverbench --commit (reports/driver_impedance.toml)"


def _drv_z_op() -> tuple[bool, str, tuple[str, ...]]:
    from flintmux.verify import driverbench as DB
    t = DB.committed()
    if not t:
        raise FlowError(f"{DB.MEASURED} missing; run {DRV_Z_CMD}")
    parts, keys, ok = [], [], True
    for corner, tt in t.items():
        errs = [(max(abs(tt[f"{w}_op"][k] / DB.R_TARGET - 1) for w in DB.OPERATING), k + 1)
                for k in range(len(tt["up_op"]))]
        e, k = min(errs)
        ok &= e <= DB.R_TOL
        keys.append(f"{e * 100:.0f}")
        parts.append(f"{corner.split('_')[0]} {e * 100:.0f} % ({k} legs)")
    return ok, "best code off by " + ", ".join(parts), tuple(keys)


# issue 18: the PRBS7 eye at the pad (serialiser -> driver slice -> pad; reports/driver.md)
DRV_EYE_CMD = ("python -m bench.driver_eye (then --collect reports/driver.md; "
               "serialiser flintmux_sermux_2 -> flintmux_drvslice_1 -> pad)")
DRV_EYE_GOAL = {"typ": 8.0, "slow": 5.0}


def _drv_eye_rate(corner: str, path: Path = ROOT / "reports" / "driver.md") -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        text = path.read_text() if path.is_file() else ""
        m = re.search(rf"^\|\s*drv code \d+\s*\|\s*{corner}\s*\|\s*(?:([\d.]+) Gb/s|below ([\d.]+) Gb/s)\s*\|\s*$",
                      text, re.M)
        if not m:
            raise FlowError(f"{path}: no max-rate row for the driver chain at {corner} (| drv code N | {corner} | ... |)")
        if m.group(1) is None:
            return False, f"below {m.group(2)} Gb/s", (m.group(2),)
        v = float(m.group(1))
        return v >= DRV_EYE_GOAL[corner], f"{v:g} Gb/s", (f"{v:g}",)
    return measure



# issue 20: the 4:1 transmitter (serialiser tree -> driver slice -> termination slice) on extracted
# netlists: the highest PRBS7 rate whose eye at the termination is open (>= 0.7 UI, no bit error)
# at typ and slow, and its energy per bit at that rate (reports/tx4_transmitter.toml).
TX_REPORT = ROOT / "reports" / "tx4_transmitter.toml"
TX_CMD = "python -m bench.tx_eye --corners typ,slow --report (reports/tx4_transmitter.toml)"
TX_GOAL = {"typ": 8.0, "slow": 5.0}
TX_ENERGY_PJ = 2.0


TX_NONE = "no open eye measured yet"


def _tx() -> dict:
    """The committed eye runs; empty while none has been committed (every goal then unmet)."""
    if not TX_REPORT.is_file():
        return {}
    return tomllib.loads(TX_REPORT.read_text())


def _tx_rate(corner: str) -> Callable[[], tuple[bool, str, tuple[str, ...]]]:
    def measure():
        m = _tx().get(f"max_rate_{corner}")
        if not m:
            return False, TX_NONE, (TX_NONE,)
        m = float(m)
        return m >= TX_GOAL[corner], f"{m:g} Gb/s", (f"{m:g}",)
    return measure


def _tx_energy() -> tuple[bool, str, tuple[str, ...]]:
    t = _tx()
    if not t.get("max_rate_typ"):
        return False, TX_NONE, (TX_NONE,)
    m = float(t["max_rate_typ"])
    rows = [r for r in t.get("eye", []) if r["corner"] == "typ" and abs(r["rate_gbps"] - m) < 1e-9]
    if not rows:
        return False, "no open eye at typ", ()
    rows.sort(key=lambda r: -r.get("periods", 0))      # the longest run of that rate
    e = rows[0]["energy_fj_per_bit"] / 1e3
    return e <= TX_ENERGY_PJ, f"{e:.2f} pJ/bit at {m:g} Gb/s typ", (f"{e:.2f}", f"{m:g}")


def _goals() -> list[Goal]:
    g = []
    for corner in ("typ", "slow"):
        g.append(Goal(f"flintmux_drvslice_1 max rate at the pad at {corner}",
                      rf"^flintmux_drvslice_1 max rate at the pad at {corner}",
                      f">= {DRV_EYE_GOAL[corner]:g} Gb/s (eye width > 0.7 UI at PAD)", DRV_EYE_CMD, "issue 18",
                      _drv_eye_rate(corner)))
    for corner in ("typ", "slow"):
        g.append(Goal(f"tx4 transmitter max rate at {corner}", rf"^tx4 transmitter max rate at {corner}$",
                      f">= {TX_GOAL[corner]:g} Gb/s at the termination (eye width >= 0.7 UI, extracted)", TX_CMD,
                      "issue 20", _tx_rate(corner)))
    g.append(Goal("tx4 transmitter energy per bit", r"^tx4 transmitter energy per bit$",
                  f"<= {TX_ENERGY_PJ:g} pJ/bit including the driver (whole transmitter, typ, at its max rate)",
                  TX_CMD, "issue 20", _tx_energy))
    g.append(Goal("flintmux_drvslice_1 output impedance at its own operating point",
                  r"^flintmux_drvslice_1 output impedance at its own operating point",
                  "one code per corner within 10 % of 50 ohm, both directions (slope at the level into "
                  "50 ohm to VDD/2)", DRV_Z_CMD, "issue 18", _drv_z_op))
    for cell in ("flintmux_sermux_1", "flintmux_sermux_2"):
        for corner in ("typ", "slow"):
            g.append(Goal(f"{cell} max serial rate at {corner}", rf"^{cell} max serial rate at {corner}$",
                          f">= {EYE_GOAL[corner]:g} Gb/s (eye width >= 0.7 UI)", EYE_CMD, "issue 12",
                          _eye_vs_goal(cell, corner)))
            g.append(Goal(f"{cell} max serial rate at {corner} vs {EYE_KITREF}",
                          rf"^{cell} max serial rate at {corner} vs {EYE_KITREF}$",
                          f"above the kit-built serialiser {EYE_KITREF}", EYE_CMD, "issue 12",
                          _eye_vs_kitref(cell, corner)))
        for col, limit in EYE_4G.items():
            what = col.removesuffix(" ps")
            g.append(Goal(f"{cell} {what} at 4 Gb/s typ", rf"^{cell} {re.escape(what)} at 4 Gb/s typ",
                          f"|{what}| <= {limit:g} ps", EYE_CMD, "issue 12", _eye_at_4g(cell, col)))
    _, pt = peer_rows()
    for fam in pt.FAMILIES:
        for style, drives in fam.styles:
            for k, d in enumerate(drives):
                cell = f"{style}_{d}"
                g.append(Goal(f"{cell} area x delay vs the best kit {fam.name} (Liberty, typ and slow)",
                              rf"^{cell} area x delay\b", "<= 1.00 at typ and slow (natural load 10 fF x drive, "
                              "100 ps slew, mean of rise and fall; moonshot 0.80)", PEER_CMD, "issue 13", _peer(cell)))
                if k:
                    g.append(Goal(f"{cell} order: faster than {style}_{drives[k - 1]} at the top load",
                                  rf"^{cell} order\b", f"delay at {10 * max(drives)} fF below the next lower drive's, "
                                  "typ and slow", PEER_CMD, "issue 13", _order(cell)))
                    g.append(Goal(f"{cell} drive: output current vs x1", rf"^{cell} drive\b",
                                  f"R_eff(x1) / R_eff within {pt.DRIVE_TOL:.0%} of {d}", PEER_CMD, "issue 13",
                                  _drive(cell)))
    for cell in DLY_CELLS:
        g.append(Goal(f"{cell} delay per area and per energy vs the kit dlygates (extracted, typ and slow)",
                      rf"^{cell} delay per area\b", "above every kit dlygate's (sd1_1/sd2_1/sd3_1, extracted), "
                      "typ and slow", DLY_CMD, "issue 16", _dly_merit(cell)))
        g.append(Goal(f"{cell} input capacitance vs the kit dlygates (Liberty, typ)", rf"^{cell} input capacitance\b",
                      "<= the smallest kit dlygate C(A) (the peer-table convention: C per drive within the peer's)",
                      "python -m bench.delay_vs_kit (Liberty table)", "issue 16", _dly_cap(cell)))
    g.append(Goal("CI time on 2 cores", r"^CI time on 2 cores", f"<= {CI_GOAL_S} s (20 min)",
                  "taskset -c 0,1 .ci/run (reports/ci_time.toml)", "issue 15", _ci_time))
    g.append(Goal("x16 Liberty error in context", r"^x16 Liberty error in context",
                  f"<= {CONTEXT_GOAL_PCT:g} % (tinv_16, tbuf_16 behind kit inv_1/inv_4, Liberty at the pin slew)",
                  "python -m bench.in_context (reports/liberty_in_context.md)", "issue 15", _x16_in_context))
    g.append(Goal("template [slice] keys read by a slice generator", r"^template \[slice\] keys",
                  "every [slice] key read by a generator", "python -m flintmux.verify.unmet --measure",
                  "issue 17", _slice_keys_read))
    return g


GOALS: Callable[[], list[Goal]] = _goals


def measure_all(goals: list[Goal] | None = None) -> dict[str, tuple[bool, str, tuple[str, ...], Goal]]:
    return {g.figure: (*g.measure(), g) for g in (goals if goals is not None else GOALS())}


def _unquoted(text: str, numbers) -> list[str]:
    """Today's numbers a row's text does not quote, read in order: each one must stand after
    the one before it, so "4 Gb/s vs 5 Gb/s" does not pass for today's (5, 5)."""
    missing, pos = [], 0
    for n in numbers:
        m = re.compile(rf"(?<![\d.]){re.escape(n)}(?![\d])").search(text, pos)
        if m:
            pos = m.end()
        else:
            missing.append(n)
    return missing


def match_rows(rows, results) -> tuple[dict[str, list[dict]], list[dict]]:
    """(goal figure -> the rows it measures, rows no goal measures)."""
    by_goal: dict[str, list[dict]] = {f: [] for f in results}
    orphans = []
    for r in rows:
        hits = [f for f, (*_, g) in results.items() if g.matches(r["figure"])]
        if len(hits) == 1:
            by_goal[hits[0]].append(r)
        else:
            orphans.append(r)
    return by_goal, orphans


def honesty(rows: list[dict], results: dict[str, tuple]) -> list[str]:
    """Disagreements between the list and the goal checks (empty: the list is honest)."""
    bad = []
    by_goal, orphans = match_rows(rows, results)
    for r in orphans:
        bad.append(f"row {r['figure']!r} is measured by no goal check (or by several): register one in "
                   "flintmux/verify/unmet.py GOALS, or word the figure like the check's")
    for fig, (met, measured, keys, g) in results.items():
        mine = by_goal[fig]
        if len(mine) > 1:
            bad.append(f"goal {fig!r} has {len(mine)} rows: {[r['figure'] for r in mine]}; keep one")
        if met:
            bad += [f"row {r['figure']!r} is met now ({measured}): remove the row" for r in mine]
        elif not mine:
            bad.append(f"goal {fig!r} is not met ({measured}, goal {g.goal}) and has no row in reports/unmet.toml")
        else:
            for r in mine:
                missing = _unquoted(r["measured"], keys)
                if missing:
                    bad.append(f"row {r['figure']!r}: measured {r['measured'][:80]!r} does not quote today's "
                               f"{', '.join(missing)} ({measured}): update it")
    return bad


def row_text(r: dict) -> str:
    out = ["[[unmet]]"] + [f"{k} = {_q(str(r[k])) if isinstance(r[k], str) else r[k]}" for k in KEYS]
    return "\n".join(out) + "\n"


def refreshed(rows: list[dict], results) -> list[dict]:
    """The rows the goal checks call for: an existing row kept as written (others' wording and
    reasons) when it still quotes today's figures, else a new row from the check."""
    by_goal, orphans = match_rows(rows, results)
    if orphans:
        raise FlowError(f"rows no goal check measures would be lost: {[r['figure'] for r in orphans]}; "
                        "register checks first")
    out = []
    for fig, (met, measured, keys, g) in results.items():
        if met:
            continue
        keep = [r for r in by_goal[fig] if not _unquoted(r["measured"], keys)]
        out.append(keep[0] if keep else dict(figure=fig, goal=g.goal, measured=measured, command=g.command,
                                              issue=g.issue))
    return out


def _q(s: str) -> str:
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.verify.unmet", description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--gate", action="store_true", help="exit 1 with one line while the list holds a row")
    g.add_argument("--measure", action="store_true", help="run every goal check and print met / measured")
    g.add_argument("--rows", action="store_true", help="print the TOML rows the goal checks call for")
    g.add_argument("--write", action="store_true",
                   help="rewrite reports/unmet.toml with the rows the goal checks call for (keeps its header "
                        "comment; refuses while a row has no goal check)")
    a = ap.parse_args(argv)
    try:
        rows = load()
        if a.gate:
            if rows:
                print(f"release refused: {len(rows)} unmet figure(s) in reports/unmet.toml "
                      f"(first: {rows[0]['figure']}: goal {rows[0]['goal']}, measured {rows[0]['measured']})",
                      file=sys.stderr)
                return 1
            return 0
        if a.measure or a.rows or a.write:
            res = measure_all()
            if a.rows or a.write:
                text = "\n".join(row_text(r) for r in refreshed(rows, res))
                if a.rows:
                    print(text, end="")
                    return 0
                head = []
                for ln in UNMET.read_text().splitlines():
                    if ln.startswith("#") or not ln.strip():
                        head.append(ln)
                    else:
                        break
                UNMET.write_text("\n".join(head).rstrip("\n") + "\n\n" + text)
                print(f"[unmet] {UNMET}: {len(load())} rows")
                return 0
            for fig, (met, measured, keys, goal) in res.items():
                print(f"{'met    ' if met else 'NOT MET'}  {fig}: {measured} (goal {goal.goal})")
            bad = honesty(rows, res)
            for b in bad:
                print(f"list: {b}")
            return 1 if bad else 0
        print(render(rows), end="")
    except (FlowError, ValueError, KeyError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
