"""Verification harness: kit DRC, kit LVS, Magic extraction, extracted simulation.

Every step runs the kit's own decks/tools on files rebuilt from source:

* DRC  -- the kit's run_drc.py --no_density on ONE batched GDS holding every
          cell, each as an abutment array (three copies in a row between kit
          sg13g2_inv_1 cells, and an X-mirrored row above sharing the VDD rail).
          Violations are counted from the .lyrdb report, not the summary line.
* LVS  -- the kit's run_lvs.py against the hand-written CDL in cells/<name>/.
          run_lvs.py exits 0 on a mismatch, so its log is parsed. The deck pairs pins by
          name, so the CDL's .SUBCKT port order is checked here against the cell's
          interface (CellSpec.ports). Damage proofs batch many copies into two kit runs
          (run_lvs_batch).
* EXT  -- Magic with the kit's magicrc: extract all, C parasitics to ground and
          coupling (cthresh 0), written as X-device SPICE for the kit models.
* SIM  -- flintmux.verify.funcsim: the extracted netlist in ngspice vs the Verilog
          model in iverilog, at typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C).
"""
from __future__ import annotations

import itertools
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from flintmux.layout.build import BUILD, GDS_DIR, atomic_write_layout, build_cell
from flintmux.errors import FlowError
from flintmux.layout.library import CELLS, SLICES, CellSpec
from flintmux.layout.tech import kit_file, kit_root
from flintmux.layout.template import load as load_template
from flintmux.tools import run
from flintmux.verify.funcsim import subckt_ports

KIT_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
KIT_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
DRC_TOP = "flintmux_drc_top"
KIT_NEIGHBOUR = "sg13g2_inv_1"   # abutment partner from the kit, both sides of each array
ARRAY_COPIES = 3


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise FlowError(f"'{name}' is not installed or not on PATH; install it (see README, make setup)")
    return path


def kit_python() -> str:
    """The Python that runs the kit's decks: ours (klayout, pandas, docopt, PyYAML in .venv)."""
    return sys.executable


# ---------------------------------------------------------------- DRC ---------
@dataclass
class DrcResult:
    total: int
    by_rule: dict[str, int]
    by_block: dict[str, int]
    run_dir: Path

    @property
    def ok(self) -> bool:
        return self.total == 0


def copy_kit_cell(target: db.Layout, name: str, gds_key: str = "stdcell_gds") -> db.Cell:
    """Copy kit cell `name` (with its tree) from the kit GDS the template's [kit] `gds_key` names."""
    src = db.Layout()
    path = kit_file(load_template()["kit"][gds_key])
    src.read(str(path))
    kc = src.cell(name)
    if kc is None:
        raise FlowError(f"kit cell {name} not found in {Path(path).name}; check the template's [kit] entries")
    new = target.create_cell(name)
    new.copy_tree(kc)
    return new


def drc_layout(gds_paths: dict[str, Path], out: Path) -> dict[str, tuple[float, float]]:
    """Batch every cell's abutment array into one GDS; returns each block's y-range (um)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(DRC_TOP)
    kit = copy_kit_cell(ly, KIT_NEIGHBOUR)
    kit_w = kit.bbox_per_layer(ly.layer(189, 4)).width() or kit.bbox().width()
    blocks, y = {}, 0
    for name, path in gds_paths.items():
        src = db.Layout()
        src.read(str(path))
        c = ly.create_cell(name)          # the key names the block (damaged copies get their own)
        c.copy_tree(src.top_cell())
        w = c.bbox_per_layer(ly.layer(189, 4)).width()
        h = c.bbox_per_layer(ly.layer(189, 4)).height()
        row = [kit] + [c] * ARRAY_COPIES + [kit]
        for mirrored, yb in ((False, y), (True, y + 2 * h)):
            x = 0
            for cell in row:
                t = db.Trans(0, mirrored, x, yb)   # mirrored: flipped about the x axis
                top.insert(db.CellInstArray(cell.cell_index(), t))
                x += kit_w if cell is kit else w
        blocks[name] = (y * 0.001, (y + 2 * h) * 0.001)
        y += 2 * h + 6000          # 6 um between blocks: wells and implants well apart
    atomic_write_layout(ly, out)
    return blocks


# run_drc.py's --mp=N (N > 1) starts one KLayout process per rule table (37 of them), each
# loading the deck and the layout again; --mp=1 runs the same 862 rule categories in one
# process. Measured on the 17-cell DRC batch on 2 cores: --mp=2 83 s wall / 158 CPU-s,
# --mp=1 35 s / 37 CPU-s, the same rules and results (the tx4 block: 94 s with --mp=1
# against 351 s with --mp=2 beside the CI's background characterization). CI's cores are
# better spent on that characterization than on 37 copies of the deck.
DRC_MP = 1


def run_drc(gds_paths: dict[str, Path], run_dir: Path = BUILD / "drc", arrange=None) -> DrcResult:
    """``arrange(gds_paths, out) -> blocks``: how the cells are placed (default: row-cell
    abutment arrays, ``drc_layout``; slices use flintmux.verify.slices.column_layout)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{DRC_TOP}.gds"
    blocks = (arrange or drc_layout)(gds_paths, gds)
    deck = kit_file(KIT_DRC)
    cmd = [kit_python(), str(deck), f"--path={gds}", f"--topcell={DRC_TOP}", "--no_density",
           f"--run_dir={run_dir}", f"--mp={DRC_MP}"]
    run(cmd, cell=f"{len(gds_paths)} cells", step="drc", log=run_dir / "run_drc.out", cwd=run_dir)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise FlowError(f"run_drc.py wrote no .lyrdb report; see {run_dir / 'run_drc.out'}")
    full = [r for r in reports if r.name.endswith("_full.lyrdb")] or reports
    by_rule: dict[str, int] = {}
    by_block: dict[str, int] = {}
    for rep in full:
        db_ = rdb.ReportDatabase("drc")
        db_.load(str(rep))
        for cat in db_.each_category():
            n = cat.num_items()
            if n:
                by_rule[cat.name()] = by_rule.get(cat.name(), 0) + n
        for item in db_.each_item():
            cat = db_.category_by_id(item.category_id()).name()
            y = None
            for v in item.each_value():
                for test, getter in (("is_box", "box"), ("is_polygon", "polygon"),
                                     ("is_edge_pair", "edge_pair"), ("is_edge", "edge")):
                    if getattr(v, test)():
                        y = getattr(v, getter)().bbox().center().y
                        break
                if y is not None:
                    break
            # deep-mode items sit in the cell where the fault is (cell coordinates);
            # items in the top cell (abutment faults) are placed by their y
            in_cell = db_.cell_by_id(item.cell_id()).name().split("$")[0].split(":")[0]
            where = in_cell if in_cell in blocks else next(
                (n for n, (y0, y1) in blocks.items() if y is not None and y0 - 3 <= y <= y1 + 3), "?")
            key = f"{where}:{cat}"
            by_block[key] = by_block.get(key, 0) + 1
    return DrcResult(sum(by_rule.values()), by_rule, by_block, run_dir)


# ---------------------------------------------------------------- LVS ---------
@dataclass
class LvsResult:
    ok: bool
    message: str
    run_dir: Path


def port_order_problems(text: str) -> list[str]:
    """One line per library cell whose .SUBCKT line in this CDL text lists its ports in another
    order than the cell's interface (``CellSpec.ports``: its Verilog module's ports, then VDD VSS).
    The kit deck pairs pins by name, so it matches a CDL whose line has two ports swapped; but a
    netlist that instantiates the cell by position (SPICE, CDL, the block's write_cdl output
    read by someone else's LVS) would then wire one pin's net to the other. Subcircuits that are
    not library cells (kit cells, test benches, study cells) have no interface here to check."""
    lib = {n.lower(): s for n, s in {**CELLS, **SLICES}.items()}
    bad = []
    for name in dict.fromkeys(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)):
        spec = lib.get(name.lower())
        if spec is None:
            continue
        got, want = subckt_ports(text, name), list(spec.ports)
        if got != want:
            bad.append(f"{name}: .SUBCKT port order '{' '.join(got)}' is not the cell's interface "
                       f"'{' '.join(want)}' (its Verilog ports, then VDD VSS, the kit's order): a netlist "
                       f"wiring it by position gets the wrong pins; reorder the .SUBCKT line")
    return bad


def _deck_verdict(run_dir: Path, text: str) -> str:
    """The kit deck's verdict from its log text (run_lvs.py exits 0 on a mismatch): "match",
    else one line naming the first mismatch from the .lvsdb."""
    if "Netlists don't match" in text or "Comparison mode: FAIL" in text:
        dbs = sorted(run_dir.glob("*.lvsdb"))
        return "netlists don't match: " + (first_mismatch(dbs[0]) if dbs else
                                           f"no .lvsdb written; see {run_dir / 'run_lvs.out'}")
    if "Congratulations! Netlists match" in text:
        return "match"
    return f"no LVS verdict (see {run_dir / 'run_lvs.out'})"


def with_port_order(ports: list[str], ok: bool, message: str, run_dir: Path) -> LvsResult:
    """An LVS result where both must hold: the port order (``port_order_problems``, its lines
    first) and the comparison (``ok``, ``message``)."""
    if not ports:
        return LvsResult(ok, message, run_dir)
    return LvsResult(False, "; ".join(ports + ([] if ok else [message])), run_dir)


def run_lvs(cell: str, gds: Path, cdl: Path, run_dir: Path) -> LvsResult:
    """The kit deck on one cell (flat) against a CDL, and the port order of every library cell's
    .SUBCKT line in that CDL (``port_order_problems``): both must hold. The deck runs even when
    the order is wrong, so one result names both kinds of fault."""
    if not cdl.is_file():
        raise FlowError(f"hand-written CDL missing for {cell}: {cdl}")
    # the deck runs in run_dir, where relative paths would not resolve
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    ports = port_order_problems(cdl.read_text())
    if run_dir.exists():
        shutil.rmtree(run_dir)     # a reused run_dir keeps old logs that can read PASS
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(kit_file(KIT_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={cell}", f"--run_dir={run_dir}"]
    out = run(cmd, cell=cell, step="lvs", log=run_dir / "run_lvs.out", cwd=run_dir)
    text = out.stdout + out.stderr
    for log in run_dir.glob("*.log"):
        text += log.read_text(errors="replace")
    deck = _deck_verdict(run_dir, text)
    return with_port_order(ports, deck == "match", deck, run_dir)


# The batch (make check's damage proofs): many (layout, CDL) pairs in two kit runs instead of
# one run_lvs.py call (~5 s) each. 1. One layout holds each distinct layout once, side by side
# under a top cell, with a speck of each label's metal in the top cell so that every labelled
# net is a pin of its subcircuit (deep mode makes pins only of nets joined from above); the kit
# deck extracts it once (--run_mode=deep --net_only). 2. Each pair becomes one circuit of its
# own name on both sides (the cell's extracted subcircuit and the pair's CDL subcircuit, both
# renamed), and the kit deck compares all of them in one run (--layout_netlist: no extraction).
# Every circuit is compared by the deck's own device classes and tolerances, as in run_lvs; the
# verdict of one pair is its circuit's status in the .lvsdb. Measured (make check's batch,
# tests/test_damage.py: 239 pairs on 43 layouts): extraction 11 s, comparison 4 s (the kit's Run
# Time); one deep run extracting a copy per pair instead took 39-53 s for 222 of them, and one
# run_lvs.py call per pair ~5 s each.
BATCH_TOP = "FLINTMUX_LVS_BATCH"
BATCH_GAP = 10.0          # um between the layouts of the batch: no shape of one reaches another


def _batch_layout(layouts: dict[str, tuple[Path, str]], out: Path) -> None:
    from flintmux.layout.tech import LAYERS
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(BATCH_TOP)
    x = 0
    for key, (gds, cell) in layouts.items():
        src = db.Layout()
        src.read(str(gds))
        if src.cell(cell) is None:
            raise FlowError(f"{gds}: no cell {cell}")
        c = ly.create_cell(key)
        c.copy_tree(src.cell(cell))
        x -= c.bbox().left
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        for name, (layer, dtype) in LAYERS.items():
            if not name.endswith(".text"):
                continue
            metal = ly.layer(*LAYERS[name[: -len(".text")]])
            it = c.begin_shapes_rec(ly.layer(layer, dtype))
            while not it.at_end():
                if it.shape().is_text():
                    p = it.trans() * it.shape().text.trans.disp
                    top.shapes(metal).insert(db.Box(x + p.x - 5, p.y - 5, x + p.x + 5, p.y + 5))
                it.next()
        x += c.bbox().right + round(BATCH_GAP / ly.dbu)
    atomic_write_layout(ly, out)


def _subckt_blocks(text: str) -> dict[str, str]:
    """Each .SUBCKT ... .ENDS block of a SPICE text by its (lower-case) name."""
    return {m.group(1).lower(): m.group(0) for m in
            re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b[^\n]*\n?", text, re.M | re.S | re.I)}


def _renamed(block: str, old: str, new: str) -> str:
    return re.sub(rf"^(\.(?:SUBCKT|ENDS)\s+){re.escape(old)}\b", rf"\g<1>{new}", block, flags=re.M | re.I)


def _instances(blocks: dict[str, str]) -> str:
    """The top subcircuit: one instance of each block, every pin on a net of its own."""
    lines = [f".SUBCKT {BATCH_TOP}"]
    for k, (name, block) in enumerate(blocks.items()):
        lines.append(f"X{k} " + " ".join(f"{name}_{p}" for p in subckt_ports(block, name)) + f" {name}")
    return "\n".join(lines + [".ENDS", ""])


def run_lvs_batch(pairs: dict[str, tuple[str, Path, str]], run_dir: Path) -> dict[str, LvsResult]:
    """``pairs``: key -> (cell, its layout GDS, a CDL text holding ``.SUBCKT cell``); keys are
    circuit names (letters, digits, _), unique without case. Returns each key's LvsResult (the
    port order of its CDL and its circuit's verdict, as ``run_lvs`` gives them)."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    (run_dir / "extract").mkdir(parents=True)
    (run_dir / "compare").mkdir()
    if len({k.lower() for k in pairs}) != len(pairs) or not all(re.fullmatch(r"\w+", k) for k in pairs):
        raise ValueError(f"batch keys must be unique words: {sorted(pairs)}")
    layouts: dict[tuple[str, str], str] = {}
    for cell, gds, _ in pairs.values():
        layouts.setdefault((str(Path(gds).resolve()), cell), f"LAYOUT{len(layouts)}")
    gds = run_dir / "extract" / f"{BATCH_TOP}.gds"
    _batch_layout({key: (Path(g), cell) for (g, cell), key in layouts.items()}, gds)
    cmd = [kit_python(), str(kit_file(KIT_LVS)), f"--layout={gds}", f"--topcell={BATCH_TOP}",
           f"--run_dir={run_dir / 'extract'}", "--run_mode=deep", "--net_only"]
    run(cmd, cell=f"{len(layouts)} layouts", step="lvs-batch", log=run_dir / "extract" / "run_lvs.out",
        cwd=run_dir / "extract")
    ext = sorted((run_dir / "extract").glob("*_extracted.cir"))
    if not ext:
        raise FlowError(f"the kit deck wrote no extracted netlist; see {run_dir / 'extract' / 'run_lvs.out'}")
    extracted = _subckt_blocks(ext[0].read_text())
    lay, sch = {}, {}
    for key, (cell, g, cdl) in pairs.items():
        lkey = layouts[(str(Path(g).resolve()), cell)]
        if lkey.lower() not in extracted:
            raise FlowError(f"{cell}: the kit deck extracted no circuit from {g} (a cell without devices "
                            f"has none); see {ext[0]}")
        cblock = _subckt_blocks(cdl).get(cell.lower())
        if cblock is None:
            raise FlowError(f"batch pair {key}: its CDL has no .SUBCKT {cell}")
        lay[key] = _renamed(extracted[lkey.lower()], lkey, key)
        sch[key] = _renamed(cblock, cell, key)
    # the extraction's other subcircuits (a cell's own subcells) stay, once
    rest = [b for n, b in extracted.items() if n not in {v.lower() for v in layouts.values()}
            and n != BATCH_TOP.lower()]
    layout_net = run_dir / "compare" / "layout.cir"
    layout_net.write_text("\n".join(rest + list(lay.values()) + [_instances(lay)]))
    schematic = run_dir / "compare" / "schematic.cdl"
    schematic.write_text("\n".join(list(sch.values()) + [_instances(sch)]))
    cmd = [kit_python(), str(kit_file(KIT_LVS)), f"--layout_netlist={layout_net}", f"--netlist={schematic}",
           f"--topcell={BATCH_TOP}", f"--run_dir={run_dir / 'compare'}"]
    run(cmd, cell=f"{len(pairs)} pairs", step="lvs-batch", log=run_dir / "compare" / "run_lvs.out",
        cwd=run_dir / "compare")
    dbs = sorted((run_dir / "compare").glob("*.lvsdb"))
    if not dbs:
        raise FlowError(f"the kit deck wrote no .lvsdb; see {run_dir / 'compare' / 'run_lvs.out'}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    out = {}
    for key, (cell, _, cdl) in pairs.items():
        deck = circuit_verdict(lvs, key, dbs[0])
        out[key] = with_port_order(port_order_problems(cdl), deck == "match", deck, run_dir / "compare")
    return out


def fmt_um(v: float) -> str:
    """A length in um to 0.1 nm, so that one 5 nm grid step shows on any width (166.95 vs 166.955)."""
    return f"{v:.4f}".rstrip("0").rstrip(".")


# the CDL element letter of a device class the reader strips from the name (MN0 -> N0)
_ELEMENT = ((db.DeviceClassResistor, "R"), (db.DeviceClassCapacitor, "C"), (db.DeviceClassDiode, "D"),
            (db.DeviceClassBJT3Transistor, "Q"), (db.DeviceClassMOS3Transistor, "M"))


def _device_text(d: db.Device, side: str) -> str:
    name = d.expanded_name()
    if side == "schematic" and not name.startswith("$"):
        cls = d.device_class()
        name = next((e for t, e in _ELEMENT if isinstance(cls, t)), "M") + name
    return f"{side} {name}"


def _compared(d: db.Device):
    """The parameters the deck compares on this device: its class's primary ones (MOS W, L;
    rppd w, l, m, ...); AS/AD/PS/PD are extracted, not compared."""
    return [pd for pd in d.device_class().parameter_definitions() if pd.is_primary]


def circuit_verdict(lvs: db.LayoutVsSchematic, circuit: str, lvsdb: Path) -> str:
    """"match" when the batch circuit ``circuit`` matched, else its first mismatch (one line)."""
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        if (a or b).name.lower() == circuit.lower():
            if a is None or b is None:
                return f"netlists don't match: {circuit} is in the {'layout' if a else 'schematic'} only (see {lvsdb})"
            if cp.status() == db.NetlistCrossReference.Match:
                return "match"
            return "netlists don't match: " + first_mismatch(lvsdb, circuit, lvs)
    return f"netlists don't match: no circuit {circuit} in the cross-reference (see {lvsdb})"


def first_mismatch(lvsdb: Path, circuit: str | None = None, lvs: db.LayoutVsSchematic | None = None) -> str:
    """The first thing the kit LVS could not pair, read from its .lvsdb cross-reference:
    a device and the parameter that differs ("W 0.64 vs 0.66 (layout vs schematic)"),
    a device on one side only, else a net or pin. One line, ending with the lvsdb path.
    ``circuit``: look in that circuit only (a batch)."""
    if lvs is None:
        lvs = db.LayoutVsSchematic()
        lvs.read(str(lvsdb))
    xref = lvs.xref()
    Match = db.NetlistCrossReference.Match
    found = []
    for cp in xref.each_circuit_pair():
        cname = (cp.first() or cp.second()).name
        if circuit is not None and cname.lower() != circuit.lower():
            continue
        pairs = [(dp.first(), dp.second()) for dp in xref.each_device_pair(cp) if dp.status() != Match]
        for a, b in pairs:
            if not (a and b):
                # a device left on one side only: when the other side has one of the same class
                # left too, they are the pair the deck would not join (e.g. the one device of a
                # class on its nets, a W off): name their differing parameters
                cls = (a or b).device_class().name
                a = a or next((x for x, y in pairs if x and not y and x.device_class().name == cls), None)
                b = b or next((y for x, y in pairs if y and not x and y.device_class().name == cls), None)
            if a and b:
                cls = a.device_class()
                diffs = []
                for pd in _compared(a):
                    va, vb = a.parameter(pd.id()), b.parameter(pd.id())
                    if abs(va - vb) > 1e-6 * max(abs(va), abs(vb), 1e-9):
                        diffs.append(f"{pd.name} {fmt_um(va)} vs {fmt_um(vb)} (layout vs schematic)")
                what = "; ".join(diffs) or "terminals differ"
                found.append(f"{cname}: device {_device_text(b, 'schematic')} / {_device_text(a, 'layout')} "
                             f"({cls.name}): {what}")
            else:
                d, side = (a, "layout") if a else (b, "schematic")
                ps = ", ".join(f"{pd.name} {fmt_um(d.parameter(pd.id()))}" for pd in _compared(d))
                other = "schematic" if a else "layout"
                found.append(f"{cname}: device {_device_text(d, side)} ({d.device_class().name}, {ps}) "
                             f"has no {other} counterpart")
            break
        if found:
            break
        for np_ in xref.each_net_pair(cp):
            if np_.status() != Match:
                a, b = np_.first(), np_.second()
                found.append(f"{cname}: net layout {a.expanded_name() if a else '-'} vs schematic "
                             f"{b.expanded_name() if b else '-'} does not match")
                break
        if found:
            break
        for pp in xref.each_pin_pair(cp):
            a, b = pp.first(), pp.second()
            if pp.status() != Match or a is None or b is None:
                # a top port on one side only (the deck's flag_missing_ports): e.g. a pin label
                # left on a piece of metal no longer joined to the net it named
                found.append(f"{cname}: pin {(a or b).expanded_name()} is a port of the "
                             f"{'layout' if a else 'schematic'} only" if not (a and b) else
                             f"{cname}: pin layout {a.expanded_name()} vs schematic {b.expanded_name()} "
                             "does not match")
                break
        if found:
            break
    return (found[0] if found else "no mismatching device, net or pin in the cross-reference") + f" (see {lvsdb})"


# ---------------------------------------------------------------- EXT ---------
def extract(cell: str, gds: Path, outdir: Path) -> Path:
    """Magic extraction with coupling and ground capacitance (no series R)."""
    need_tool("magic")
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    tcl = outdir / "extract.tcl"
    tcl.write_text("\n".join([
        f"gds read {gds.resolve()}", f"load {cell}", "select top cell", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0",
        f"ext2spice -o {cell}.spice", "quit -noprompt", ""]))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(KIT_MAGICRC)), str(tcl)]
    run(cmd, cell=cell, step="extract", log=outdir / "magic.log", cwd=outdir)
    net = outdir / f"{cell}.spice"
    if not net.is_file() or ".subckt" not in net.read_text():
        raise FlowError(f"Magic extraction of {cell} wrote no netlist; see {outdir / 'magic.log'}")
    return net


def canonical_netlist(text: str) -> str:
    """Magic writes the same devices and capacitors in a different order (and numbering)
    from run to run; sort every subckt's element lines by their connections and values and
    renumber them, so the simulated circuit, and the .lib, are the same bytes every time."""
    lines = []
    for raw in text.splitlines():
        st = raw.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+") and lines:
            lines[-1] += " " + st[1:].strip()
        else:
            lines.append(st)
    blocks, top, cur = [], [], None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            cur = [ln, []]
        elif low.startswith(".ends") and cur is not None:
            blocks.append(cur)
            cur = None
        elif cur is not None:
            cur[1].append(ln)
        elif low != ".end":
            top.append(ln)
    out = list(top)
    for head, body in sorted(blocks, key=lambda b: b[0].split()[1].lower()):
        keyed = []
        for ln in body:
            tok = ln.split()
            prefix = tok[0][:1].upper()
            rest = tok[1:]
            if prefix in "CR" and len(rest) >= 3:
                rest = sorted(rest[:2]) + rest[2:]          # two-terminal: node order is free
            elif prefix == "X" and len(rest) >= 5 and rest[4].lower().startswith("sg13_") \
                    and rest[0] > rest[2]:
                # MOSFET drain/source are interchangeable (symmetric PSP model): swap the
                # pair, with their area/perimeter parameters
                rest = [rest[2], rest[1], rest[0]] + rest[3:]
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                rest = rest[:5] + [swap.get(t.split("=")[0].lower(), t.split("=")[0]) + "=" + t.split("=", 1)[1]
                                   if "=" in t else t for t in rest[5:]]
            if prefix == "X":
                rest = [t for t in rest if "=" not in t] + sorted(t for t in rest if "=" in t)
            keyed.append((prefix, " ".join(rest)))
        keyed.sort()
        keyed = _merge_parallel(keyed)
        count: dict[str, int] = {}
        out.append(head)
        for prefix, rest in keyed:
            k = count.get(prefix, 0)
            count[prefix] = k + 1
            out.append(f"{prefix}{k} {rest}")
        out.append(".ends")
    return "\n".join(out) + "\n"


def _merge_parallel(keyed: list[tuple[str, str]]) -> list[tuple[str, str]]:
    """Identical MOSFETs on the same four nets (the fingers of one wide device, each drawn
    and extracted separately) become one instance with the model's multiplier m=N (the kit's
    sg13_lv_* pass m to PSP's `mult`, an exact parallel combination): flintmux_tinv_16 has 62
    devices in 10 such groups, and the simulation time goes with the device count."""
    out: list[tuple[str, str]] = []
    for (prefix, rest), grp in itertools.groupby(keyed):
        n = len(list(grp))
        tok = rest.split()
        if n > 1 and prefix == "X" and len(tok) > 4 and tok[4].lower().startswith("sg13_") \
                and not any(t.lower().startswith("m=") for t in tok[5:]):
            params = sorted(tok[5:] + [f"m={n}"])
            out.append((prefix, " ".join(tok[:5] + params)))
        else:
            out += [(prefix, rest)] * n
    return out
