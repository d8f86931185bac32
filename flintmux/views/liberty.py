"""Liberty writer (and a small table reader) for flintmux.char.core results.

Layout follows the kit's sg13g2_stdcell_<corner>.lib: same units, thresholds and
attribute order, tables with their own index_1/index_2. Numbers are written with
4 significant digits in plain decimal notation, groups in a fixed order, no
dates: the same results give the same bytes.
"""
from __future__ import annotations

import math
import re
from decimal import Decimal
from pathlib import Path

from flintmux.conditions import CONSTRAINT_SLEWS, CORNERS, LOADS_X1, SLEWS
from flintmux.logic import Expr, sdf_cond, when_expr

SIG = 4
# table templates, named by their size like the kit's (TIMING_DELAY_7x7ds1)
DELAY_T = f"flintmux_delay_{len(SLEWS)}x{len(LOADS_X1)}"
POWER_T = f"flintmux_power_{len(SLEWS)}x{len(LOADS_X1)}"


def footprint(spec) -> str:
    """cell_footprint: the kit's rule (sg13g2_stdcell: the cell name without library prefix
    and drive suffix, e.g. "mux2" for sg13g2_mux2_1/_2, "einvn" for einvn_2/4/8), so the
    drives of one family share it and the resizer swaps among them
    (in_place_swap_mode : match_footprint). Our two mux styles keep their own names and so
    their own footprints, as the kit keeps dfrbp apart from dfrbpq: a transmission-gate input
    (mux2tg) is a diffusion the driver sees through to the output, a clocked-inverter input
    (mux2ti) a gate, and a resizer must not trade one for the other behind a netlist that was
    checked with the first (e.g. a latch storage node: FLOW_NOTES, charge sharing)."""
    return re.sub(r"_\d+$", "", spec.name.removeprefix("flintmux_"))


def _z_caps(res, out: str, ind: str = "      ") -> list[str]:
    """capacitance / rise_ / fall_capacitance(_range) of a tri-state output while disabled
    (the kit's einvn/ebufn Z pins), mean and extremes over the disabling input states."""
    rows = res.get("out_caps", {}).get(out)
    if not rows:
        return []
    cr = [r["c_rise"] * 1e12 for r in rows]
    cf = [r["c_fall"] * 1e12 for r in rows]
    mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
    return [f"{ind}capacitance : {fmt((mr + mf) / 2)};",
            f"{ind}rise_capacitance : {fmt(mr)};",
            f"{ind}rise_capacitance_range ({fmt(min(cr))}, {fmt(max(cr))});",
            f"{ind}fall_capacitance : {fmt(mf)};",
            f"{ind}fall_capacitance_range ({fmt(min(cf))}, {fmt(max(cf))});"]


def fmt(x: float, sig: int = SIG) -> str:
    if x is None or not math.isfinite(x):
        raise ValueError(f"cannot write {x!r} into a Liberty table")
    if x == 0:
        return "0"
    s = format(Decimal(f"{x:.{sig}g}"), "f")
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def lib_name(corner: str, cell: str | None = None) -> str:
    return f"{cell}_{corner}" if cell else f"flintmux_{corner}"


def header(name: str, corner: str, constraints: bool = False) -> str:
    """Library header; `constraints` adds the setup/hold template (libraries with a sequential cell)."""
    c = CORNERS[corner]
    v, t = c["vdd"], c["temp"]
    idx1 = ", ".join(fmt(s, 6) for s in SLEWS)
    idx2 = ", ".join(fmt(x, 6) for x in LOADS_X1)
    return f"""/* {name}: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models ({c['lib']}, {fmt(v)} V, {fmt(t)} C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library ({name}) {{
  comment : "flintmux {corner}: post-layout, own ngspice characterization";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : {fmt(SLEWS[-1], 6)};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {fmt(t)};
  nom_voltage : {fmt(v)};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {fmt(t)};
    voltage : {fmt(v)};
  }}
  default_operating_conditions : {name};
  lu_table_template ({DELAY_T}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
  power_lut_template ({POWER_T}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
""" + (_CONSTRAINT_TEMPLATE if constraints else "")


_CIDX = ", ".join(fmt(s, 6) for s in CONSTRAINT_SLEWS)
_CONSTRAINT_TEMPLATE = f"""  lu_table_template (flintmux_constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{_CIDX}");
    index_2 ("{_CIDX}");
  }}
"""


FOOTER = "}\n"


# ------------------------------------------------------------------ writer ---
def _table(kind: str, template: str, slews, loads, values, ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "' + ", ".join(fmt(v) for v in row) + '"' for row in values)
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("' + ", ".join(fmt(s, 6) for s in slews) + '");',
            f'{ind}  index_2 ("' + ", ".join(fmt(c, 6) for c in loads) + '");',
            f"{ind}  values ( \\", rows + " \\", f"{ind}  );", f"{ind}}}"]


def _ns(t):        # seconds table -> ns
    return [[v * 1e9 for v in row] for row in t]


def _pj(t):
    return [[v * 1e12 for v in row] for row in t]


def _emax(tables):
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def _emean(tables):
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def _sense(arc) -> str:
    """Unateness of a combinational arc: does the output follow the pin?"""
    return "positive_unate" if arc["lo"] == "0" else "negative_unate"


def _rise_fall(arc):
    """cell_rise/rise_transition/cell_fall/fall_transition tables of one combinational arc."""
    tb = arc["tables"]
    # edge 1: pin 0->1 (start 0); output goes to hi
    e1_out_rises = arc["hi"] == "1"
    r = {}
    for k in ("1", "2"):
        rises = e1_out_rises if k == "1" else not e1_out_rises
        tag = "rise" if rises else "fall"
        r[f"cell_{tag}"] = tb[f"d{k}"]
        r[f"{tag}_transition"] = tb[f"t{k}"]
        r[f"{tag}_power"] = tb[f"e{k}"]
    return r


def _cell_groups(spec, res) -> dict:
    """Group measured arcs into Liberty timing() / internal_power() groups per output."""
    per_out: dict[str, dict] = {}
    for arc in res["arcs"]:
        o = per_out.setdefault(arc["out"], {"comb": {}, "en": {}, "dis": {}})
        kind = {"combinational": "comb", "three_state_enable": "en", "three_state_disable": "dis"}[arc["kind"]]
        o[kind].setdefault(arc["pin"], []).append(arc)
    return per_out


def _timing_block(related, ttype, sense, tables, slews, loads, when=None, sdf=None) -> list[str]:
    ind = "      "
    lines = [f"{ind}timing () {{", f'{ind}  related_pin : "{related}";']
    if sdf:
        lines.append(f'{ind}  sdf_cond : "{sdf}";')
    lines += [f"{ind}  timing_sense : {sense};", f"{ind}  timing_type : {ttype};"]
    if when:
        lines.append(f'{ind}  when : "{when}";')
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if name in tables:
            lines += _table(name, DELAY_T, slews, loads, _ns(tables[name]), ind + "  ")
    lines.append(f"{ind}}}")
    return lines


def _power_block(related, tables, slews, loads, when=None) -> list[str]:
    ind = "      "
    lines = [f"{ind}internal_power () {{", f'{ind}  related_pin : "{related}";']
    if when:
        lines.append(f'{ind}  when : "{when}";')
    for name in ("rise_power", "fall_power"):
        if name in tables:
            lines += _table(name, POWER_T, slews, loads, _pj(tables[name]), ind + "  ")
    lines.append(f"{ind}}}")
    return lines


def cell_group(spec, res, area: float) -> str:
    if spec.sequential:
        return seq_cell_group(spec, res, area)
    slews, loads = res["slews"], res["loads"]
    ins = list(spec.inputs)
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area, 8)};", f'    cell_footprint : "{footprint(spec)}";']
    if not spec.outputs and spec.analog_out:
        L.append("    dont_use : true;")          # an analog bias cell: placed by hand, never mapped
    leak = res["leakage"]
    L.append(f"    cell_leakage_power : {fmt(sum(x['pw'] for x in leak) / len(leak))};")
    for x in leak if ins else []:       # a cell without logic inputs (a bias cell): one state
        L += ["    leakage_power () {", f"      value : {fmt(x['pw'])};",
              f'      when : "{when_expr(x["state"], ins)}";', "    }"]
    groups = _cell_groups(spec, res)
    for out in sorted(spec.outputs):
        g = groups.get(out, {"comb": {}, "en": {}, "dis": {}})
        L += [f"    pin ({out}) {{", '      direction : "output";',
              f'      function : "{spec.function[out]}";']
        L.append(f"      min_capacitance : {fmt(loads[0], 6)};")
        if out in spec.three_state:
            L.append(f'      three_state : "{spec.three_state[out]}";')
        # the top of the load axis (kit: 0.3 pF x drive, its table top): never extrapolated
        L.append(f"      max_capacitance : {fmt(loads[-1], 6)};")
        # The Z capacitance (res["out_caps"], _z_caps) is measured but not written: STA adds an
        # output pin's capacitance to the net load, and our load axis is the external load
        # (the cell's own output capacitance is inside the extracted netlist), so it would be
        # counted twice (OpenSTA: tinv_1 A->Y 144.7 ps instead of the table's 120.5 ps at
        # 10 fF). The kit writes it and shifts its index_2 by it (einvn_2: 0.00556376 =
        # 0.001 + rise_capacitance 0.00456375); doing the same is the way to add it.
        power_blocks = []
        # combinational arcs: one unconditional arc (worst case over the side states) when
        # every side state has the same sense, else one conditional arc per side state plus
        # an unconditional non_unate one (the kit's pattern for mux selects)
        for pin in sorted(g["comb"], key=ins.index):
            arcs = g["comb"][pin]
            others = [p for p in ins if p != pin]
            tabs = [_rise_fall(a) for a in arcs]
            senses = {_sense(a) for a in arcs}
            names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
            if len(senses) > 1:
                for a, t in sorted(zip(arcs, tabs), key=lambda at: when_expr(at[0]["side"], others)):
                    L += _timing_block(pin, "combinational", _sense(a), {n: t[n] for n in names},
                                       slews, loads, when_expr(a["side"], others), sdf_cond(a["side"], others))
                    power_blocks += _power_block(pin, {n: t[n] for n in ("rise_power", "fall_power")},
                                                 slews, loads, when_expr(a["side"], others))
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            L += _timing_block(pin, "combinational", sense, {n: _emax([t[n] for t in tabs]) for n in names},
                               slews, loads)
            power_blocks += _power_block(pin, {n: _emean([t[n] for t in tabs])
                                               for n in ("rise_power", "fall_power")}, slews, loads)
        # tri-state: enable (Z->1 rise tables, Z->0 fall tables) and disable (0->Z rise,
        # 1->Z fall) per enabling pin; worst case over side states with the same output value
        ts = Expr(spec.three_state[out]) if out in spec.three_state else None
        for pin in sorted(set(g["en"]) | set(g["dis"]), key=ins.index):
            # the edge of `pin` that disables: rising if the three_state condition follows it
            en_arcs, dis_arcs = g["en"].get(pin, []), g["dis"].get(pin, [])
            dis_rise = {_disable_edge_rises(ts, pin, a["side"]) for a in dis_arcs}
            if len(dis_rise) != 1:
                raise ValueError(f"{spec.name}: {pin} both enables and disables {out} on one edge")
            dr = dis_rise.pop()
            en_t, en_p = {}, {}
            for val, tag in (("1", "rise"), ("0", "fall")):
                sel = [a for a in en_arcs if _value_after(a, enable=True) == val]
                if sel:
                    en_t[f"cell_{tag}"] = _emax([a["tables"]["d1"] for a in sel])
                    en_t[f"{tag}_transition"] = _emax([a["tables"]["t1"] for a in sel])
                    en_p[f"{tag}_power"] = _emean([a["tables"]["e1"] for a in sel])
            L += _timing_block(pin, "three_state_enable", "positive_unate" if not dr else "negative_unate",
                               en_t, slews, loads)
            dis_t = {}
            for val, tag in (("0", "rise"), ("1", "fall")):
                sel = [a for a in dis_arcs if _value_after(a, enable=False) == val]
                if sel:
                    dis_t[f"cell_{tag}"] = _emax([a["tables"]["dz1"] for a in sel])
                    dis_t[f"{tag}_transition"] = _emax([a["tables"]["tz1"] for a in sel])
            L += _timing_block(pin, "three_state_disable", "positive_unate" if dr else "negative_unate",
                               dis_t, slews, loads)
            power_blocks += _power_block(pin, en_p, slews, loads)
        L += power_blocks
        L.append("    }")
    for pin in ins:
        rows = res["caps"][pin]
        cr = [r["c_rise"] * 1e12 for r in rows]
        cf = [r["c_fall"] * 1e12 for r in rows]
        # mean over the other inputs' states (the kit's style); the range gives the extremes
        # (Miller charge when the edge switches an output)
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        L += [f"    pin ({pin}) {{", '      direction : "input";',
              f"      max_transition : {fmt(slews[-1], 6)};",
              f"      capacitance : {fmt((mr + mf) / 2)};",
              f"      rise_capacitance : {fmt(mr)};",
              f"      rise_capacitance_range ({fmt(min(cr))}, {fmt(max(cr))});",
              f"      fall_capacitance : {fmt(mf)};",
              f"      fall_capacitance_range ({fmt(min(cf))}, {fmt(max(cf))});"]
        passive = [r for r in rows if not r["switching"]]
        if passive:
            er = sum(r["e_rise"] for r in passive) / len(passive) * 1e12
            ef = sum(r["e_fall"] for r in passive) / len(passive) * 1e12
            L += ["      internal_power () {",
                  "        rise_power (scalar) {", f'          values ("{fmt(er)}");', "        }",
                  "        fall_power (scalar) {", f'          values ("{fmt(ef)}");', "        }",
                  "      }"]
        L.append("    }")
    # analog pins (issue 16): a direction and no timing; a bias input is held at DC (the
    # control point in the note above the library), a bias cell's outputs are DC levels
    for pin in spec.analog:
        d = "output" if pin in spec.analog_out else "input"
        L += [f"    pin ({pin}) {{", f'      direction : "{d}";']
        if pin in spec.function:
            # a bias output's logic shadow (its Verilog model's): which way it moves with the
            # control. Synthesis needs a function on every output (Yosys stops on a box with
            # no connectivity); the cell is dont_use, so nothing maps logic onto it
            L.append(f'      function : "{spec.function[pin]}";')
        L.append("    }")
    L.append("  }")
    return "\n".join(L) + "\n"


def _value_after(arc, enable: bool) -> str:
    """The driven output value of a Z arc (after enable, before disable)."""
    return arc["hi"] if arc["hi"] != "Z" else arc["lo"]


def _disable_edge_rises(ts: Expr, pin: str, side: dict) -> bool:
    return bool(ts({**side, pin: 1})) and not ts({**side, pin: 0})


def seq_cell_group(spec, res, area: float) -> str:
    """A clocked cell (flintmux.char.core.SeqCharacterizer): one ``ff`` group per launching edge
    (``clocked_on`` the clock or its complement, ``next_state`` the data pin), the output
    function selecting the flop of the current clock phase, rising_edge/falling_edge arcs
    from the clock, setup/hold constraints on the data pins, ``clock : true`` on the clock."""
    slews, loads, cs = res["slews"], res["loads"], res["constraint_slews"]
    q = res["sequential"]
    ck, out = q["clock"], spec.outputs[0]
    ins = list(spec.inputs)
    ffs = [(e, q[e]) for e in ("rise", "fall") if q.get(e)]
    terms = [(f"{ck}&IQ{d}" if e == "rise" else f"!{ck}&IQ{d}") for e, d in ffs]
    func = f"IQ{ffs[0][1]}" if len(ffs) == 1 else "|".join(f"({t})" for t in terms)
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area, 8)};", f'    cell_footprint : "{footprint(spec)}";']
    if not spec.outputs and spec.analog_out:
        L.append("    dont_use : true;")          # an analog bias cell: placed by hand, never mapped
    leak = res["leakage"]
    L.append(f"    cell_leakage_power : {fmt(sum(x['pw'] for x in leak) / len(leak))};")
    for x in leak if ins else []:       # a cell without logic inputs (a bias cell): one state
        L += ["    leakage_power () {", f"      value : {fmt(x['pw'])};",
              f'      when : "{when_expr(x["state"], ins)}";', "    }"]
    L += [f"    pin ({out}) {{", '      direction : "output";', f'      function : "{func}";',
          f"      min_capacitance : {fmt(loads[0], 6)};", f"      max_capacitance : {fmt(loads[-1], 6)};"]
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for tt in ("rising_edge", "falling_edge"):
        if tt in res["clk_q"]:
            t = res["clk_q"][tt]
            L += _timing_block(ck, tt, "non_unate", {n: t[n] for n in names}, slews, loads)
    pw = [res["clk_q"][tt] for tt in ("rising_edge", "falling_edge") if tt in res["clk_q"]]
    L += _power_block(ck, {n: _emean([t[n] for t in pw]) for n in ("rise_power", "fall_power")}, slews, loads)
    L.append("    }")
    for pin in ins:
        rows = res["caps"][pin]
        cr = [r["c_rise"] * 1e12 for r in rows]
        cf = [r["c_fall"] * 1e12 for r in rows]
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        L += [f"    pin ({pin}) {{", '      direction : "input";']
        if pin == ck:
            L.append("      clock : true;")
        L += [f"      max_transition : {fmt(slews[-1], 6)};",
              f"      capacitance : {fmt((mr + mf) / 2)};",
              f"      rise_capacitance : {fmt(mr)};",
              f"      rise_capacitance_range ({fmt(min(cr))}, {fmt(max(cr))});",
              f"      fall_capacitance : {fmt(mf)};",
              f"      fall_capacitance_range ({fmt(min(cf))}, {fmt(max(cf))});"]
        for e, d in ffs:
            if d != pin:
                continue
            for kind in ("setup", "hold"):
                tt = f"{kind}_{'rising' if e == 'rise' else 'falling'}"
                c = res["constraints"][tt]
                L += ["      timing () {", f'        related_pin : "{ck}";', f"        timing_type : {tt};"]
                for name in ("rise_constraint", "fall_constraint"):
                    L += _table(name, "flintmux_constraint_3x3", cs, cs, _ns(c[name]), "        ")
                L.append("      }")
        L.append("    }")
    for e, d in ffs:
        L += [f"    ff (IQ{d},IQN{d}) {{", f'      clocked_on : "{ck if e == "rise" else "!" + ck}";',
              f'      next_state : "{d}";', "    }"]
    L.append("  }")
    return "\n".join(L) + "\n"


def cell_library(spec, res, area: float, point: str | None = None) -> str:
    """One-cell library. ``point``: a cell with bias inputs at a control point other than its
    nominal one (issue 16): its own library name, the point in a comment."""
    name = lib_name(res["corner"], spec.name) + (f"_vctrl_{point}" if point else "")
    text = header(name, res["corner"], bool(spec.sequential)) + cell_group(spec, res, area) + FOOTER
    return _point_note(spec, point) + text


def _point_note(spec, point: str | None) -> str:
    if not spec.bias or spec.bias.cell == spec.name:
        return ""
    b = spec.bias
    p = point or b.nominal
    return (f"/* {spec.name}: {', '.join(spec.analog)} held by {b.cell} at {b.control} = "
            f"{b.level(p):.2f} x VDD (control point '{p}'{', the nominal one' if p == b.nominal else ''}) */\n")


def cell_lib_path(root: Path, cell: str, corner: str, point: str | None = None) -> Path:
    return root / "cells" / cell / f"{cell}_{corner}{f'_vctrl_{point}' if point else ''}.lib"


def library_path(root: Path, corner: str) -> Path:
    return root / "lib" / f"{lib_name(corner)}.lib"


def assemble(root: Path, corner: str) -> Path:
    """lib/flintmux_<corner>.lib from every library cell's per-cell file (sorted by name)."""
    from flintmux.layout.library import CELLS
    body, seq = [], False
    for name in sorted(CELLS):
        p = cell_lib_path(root, name, corner)
        if not p.is_file():
            print(f"[char]  warning: {p} missing; {name} left out of {lib_name(corner)}", flush=True)
            continue
        text = p.read_text()
        note = _point_note(CELLS[name], None)
        if note and text.startswith(note):
            text = text[len(note):]
        seq = seq or bool(CELLS[name].sequential)
        h = header(lib_name(corner, name), corner, bool(CELLS[name].sequential))
        if not text.startswith(h) or not text.endswith(FOOTER):
            raise ValueError(f"{p} was not written by this version of flintmux.views.liberty; re-run python -m flintmux.char")
        body.append(text[len(h):-len(FOOTER)])
    out = library_path(root, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header(lib_name(corner), corner, seq) + "".join(body) + FOOTER)
    return out


# ------------------------------------------------------------------ reader ---
def _groups(text: str, kind: str, name: str | None = None):
    """Yield (name, body) of every `kind (name) { ... }` group (brace matched)."""
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*{{")
    for m in pat.finditer(text):
        if name is not None and m.group(1) != name:
            continue
        depth, i = 1, m.end()
        while depth:
            ch = text[i]
            depth += ch == "{"
            depth -= ch == "}"
            i += 1
        yield m.group(1), text[m.end():i - 1]


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", s)]


def read_table(text: str, cell: str, out: str, related: str, table: str,
               timing_type: str = "combinational", when: str | None = None):
    """(index_1, index_2, values) of one table; the unconditional arc unless `when` is given."""
    for _, cbody in _groups(text, "cell", cell):
        for _, pbody in _groups(cbody, "pin", out):
            for _, tbody in _groups(pbody, "timing"):
                if re.search(rf'related_pin\s*:\s*"{re.escape(related)}"', tbody) is None:
                    continue
                if re.search(rf"timing_type\s*:\s*{timing_type}\s*;", tbody) is None:
                    continue
                w = re.search(r'when\s*:\s*"([^"]*)"', tbody)
                if (w.group(1) if w else None) != when:
                    continue
                for _, body in _groups(tbody, table):
                    i1 = _nums(re.search(r'index_1\s*\("([^"]*)"\)', body).group(1))
                    i2 = _nums(re.search(r'index_2\s*\("([^"]*)"\)', body).group(1))
                    vals = _nums(re.search(r"values\s*\((.*?)\);", body, re.S).group(1).replace("\\", " "))
                    rows = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
                    return i1, i2, rows
    raise KeyError(f"no {table} table for {cell} {related}->{out} ({timing_type}, when={when})")


def interpolate(i1, i2, rows, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside the axes), as OpenSTA does."""
    def seg(axis, v):
        k = max(0, min(len(axis) - 2, next((n for n in range(len(axis) - 1) if v <= axis[n + 1]),
                                            len(axis) - 2)))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v00, v01, v10, v11 = rows[a][b], rows[a][b + 1], rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)
