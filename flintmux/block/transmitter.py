"""The 4:1 transmitter top (issue 20): routed tx4 block -> driver slice -> termination slice,
beside a kit IO pad, assembled by klayout.db.

    python -m flintmux.block.transmitter [--block-gds G] [--out DIR]   # assemble, kit DRC, kit LVS

Floorplan (um, x to the right, y up; ``[transmitter]`` of template/flintmux.toml):

* the kit pad (the template's [slice] io_reference_macro) at the origin, as in
  flintmux.block.padstack, and the slice column one pad-to-column spacing to its right;
* the column, bottom to top: COLUMN_BELOW (tap, swing reference, decap, alternately mirrored so
  each boundary carries one shared strap), then the driver slice with its pin edge (VDD) up;
  a routing channel of ``channel_height``; then the termination slice mirrored, its pin edge
  (VDD) down, facing the driver across the channel. Both slices' signal pins are Metal2 stubs
  at their VDD edge, so the channel reaches both;
* the routed tx4 block (ORFS 6_final.gds, placed whole) ``block_gap`` right of the column, at
  the height where its ``ser`` pin (left edge, Metal3, blocks/tx4/io.tcl) meets the DIN track.

Nets drawn here (each a straight run, no router):

* ser -> DIN: a Metal3 track ``din_offset`` above the driver's VDD edge, from the block's ser
  pin to a Via2 on the driver's DIN stub, which is extended up on Metal2;
* PAD: a Metal3 strip (the termination's pad_width) ``pad_offset`` above the driver's VDD edge,
  Via2 arrays onto both slices' PAD stubs, extended across the channel on Metal2;
* VBIAS: the slices' Metal4 spine continued across the channel (the swing reference drives it);
* VDD, VSS: a TopMetal1 bar each over the column, stacked down (Via3, Via4, TopVia1) onto every
  Metal3 strap of its net, and joined to the block's TopMetal power ring: VDD by TopMetal1 onto
  the ring's outer (VDD) side, VSS by TopMetal2 over it and TopVia2 onto the inner (VSS) side.
  Which ring side is which net is read from the block's labels, never assumed.

Ports of the transmitter core (labels in the core cell): the block's inputs (clk, rst_n, d[3:0],
vctrl, the exercise chain's x_*), the driver's EN0..EN7 and the termination's trim code (set by
the chip's calibration: reports/driver_impedance.toml, flintmux.verify.termcal), PAD, VDD, VSS.

Checks: kit DRC --no_density on the whole top (pad + core), counted from the .lyrdb; kit LVS
(deep) of the core against ``core_cdl``: the block's netlist (write_cdl of the routed database)
and masters CDL, the slices' hand CDLs, and a top subckt written here from the same net list the
layout is drawn from (NETS), never read from the layout. The pad is outside the LVS cell: it is
the kit's own cell, placed for its DRC neighbourhood, and the transmitter does not use its driver.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from flintmux.errors import FlowError
from flintmux.layout.build import BUILD, atomic_write_layout
from flintmux.layout.library import SLICES
from flintmux.layout.tech import LAYERS, RULES, snap
from flintmux.layout.template import load as load_template, slice_canvas
from flintmux.verify.kit import copy_kit_cell

TOP = "flintmux_tx4_transmitter"
CORE = "flintmux_tx4_txcore"
OUT = BUILD / "transmitter"
BLOCK = "flintmux_tx4"
DRV = "flintmux_drvslice_1"
TERM = "flintmux_termslice_1"
# below the driver, bottom up: the first is mirrored so that the driver (unmirrored, VDD up) follows
# a slice with VSS on top; every slice with devices carries its own ties (tie-ring)
COLUMN_BELOW = ("flintmux_tapslice_1", "flintmux_swingrefslice_1", "flintmux_decapslice_1")
GAP_RULE = RULES["NW.b1"]          # pad to column: as flintmux.block.padstack
DBU = 0.001


def _i(v: float) -> int:
    return int(round(v / DBU))


def _box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(_i(min(x0, x1)), _i(min(y0, y1)), _i(max(x0, x1)), _i(max(y0, y1)))


def params() -> dict:
    t = load_template()
    try:
        p = dict(t["transmitter"])
        p["pad_width"] = float(t["term"]["pad_width"])
    except KeyError as e:
        raise FlowError(f"template/flintmux.toml: [transmitter] or [term] lacks {e}; see the template's comments")
    return p


@dataclass
class Plan:
    """Where everything went (um, core cell frame = top frame): for the tests and the benches."""
    column_x: float = 0.0
    driver_y: float = 0.0            # the driver slice's bottom edge
    term_y: float = 0.0              # the termination slice's bottom edge (its VDD edge)
    block_origin: tuple[float, float] = (0.0, 0.0)
    wires: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)
    ports: dict[str, tuple[str, float, float]] = field(default_factory=dict)   # name -> (layer, x, y)


# ------------------------------------------------------------- block reading ----
def block_labels(cell: db.Cell) -> list[tuple[str, tuple[int, int], float, float]]:
    """Top-level labels of the routed block: (name, (layer, datatype), x, y) in um."""
    ly = cell.layout()
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in cell.shapes(li).each():
            if sh.is_text():
                out.append((sh.text.string, (info.layer, info.datatype), sh.text.x * ly.dbu, sh.text.y * ly.dbu))
    return out


def ring_side(cell: db.Cell, net: str, labels) -> db.DBox:
    """The block's TopMetal1 power ring segment carrying ``net`` (the one under its TopMetal1 label:
    ORFS labels the ring's left side)."""
    ly = cell.layout()
    tm1 = LAYERS["TopMetal1"]
    at = [(x, y) for n, (lay, _), x, y in labels if n == net and lay == tm1[0]]
    if not at:
        raise FlowError(f"block GDS: no TopMetal1 label {net} on its power ring (ORFS pdn); cannot join supplies")
    x, y = at[0]
    reg = db.Region(cell.begin_shapes_rec(ly.layer(*tm1)))
    reg.merge()
    for p in reg.each():
        if p.bbox().contains(db.Point(_i(x), _i(y))):
            return p.bbox().to_dtype(ly.dbu)
    raise FlowError(f"block GDS: label {net} at ({x}, {y}) is on no TopMetal1 shape")


# ------------------------------------------------------------------ steps ----
def place_column(ly: db.Layout, core: db.Cell, x0: float, canvas) -> tuple[float, float, dict]:
    """The slices: COLUMN_BELOW, the driver, the channel, the termination. Returns (driver bottom y,
    termination bottom y, {slice name: cell})."""
    p = params()
    h = canvas.height
    cells: dict[str, db.Cell] = {}

    def cell(name):
        if name not in cells:
            s = SLICES[name].make(name=name, canvas=canvas)
            c = ly.create_cell(name)
            c.copy_tree(s.cell)
            cells[name] = c
        return cells[name]

    order = list(COLUMN_BELOW) + [DRV]
    if len(order) % 2:
        raise ValueError("the column below the channel must hold an even number of slices "
                         "(the driver, unmirrored, follows a mirrored slice)")
    for k, name in enumerate(order):
        mirrored = k % 2 == 0
        t = db.Trans(0, mirrored, _i(x0), _i((k + 1) * h if mirrored else k * h))
        core.insert(db.CellInstArray(cell(name).cell_index(), t))
    y_drv = (len(order) - 1) * h
    y_term = len(order) * h + snap(p["channel_height"])
    # mirrored: its VDD edge (the pin edge) at the bottom, facing the driver
    core.insert(db.CellInstArray(cell(TERM).cell_index(), db.Trans(0, True, _i(x0), _i(y_term + h))))
    return y_drv, y_term, cells


def slice_pin_boxes(c: db.Cell, pins: list[str], band: float = 0.4) -> dict[str, db.DBox]:
    """The end of each named pin's Metal2 stub at the slice's pin edge (slice frame, um): the
    part of the Metal2 under the pin's label that lies within ``band`` of that shape's top."""
    ly = c.layout()
    m2 = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["Metal2"])))
    m2.merge()
    out = {}
    tl = ly.find_layer(*LAYERS["Metal2.text"])
    it = c.begin_shapes_rec(tl) if tl is not None else None
    while it is not None and not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text.string in pins:
            pt = it.trans() * db.Point(sh.text.x, sh.text.y)
            hit = list(m2.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).each())
            if not hit:
                raise FlowError(f"{c.name}: pin label {sh.text.string} is on no Metal2 shape")
            q = hit[0]
            top = q.bbox().top
            end = db.Region(q) & db.Region(db.Box(q.bbox().left, top - _i(band), q.bbox().right, top))
            pieces = [e.bbox() for e in end.each()]
            # the piece in the label's column (a stub, not another arm of the same net)
            piece = min(pieces, key=lambda b: 0 if b.left <= pt.x <= b.right else min(abs(b.left - pt.x), abs(b.right - pt.x)))
            out[sh.text.string] = piece.to_dtype(ly.dbu)
        it.next()
    miss = set(pins) - set(out)
    if miss:
        raise FlowError(f"{c.name}: no Metal2 pin label for {sorted(miss)}")
    return out


def draw(core: db.Cell, plan: Plan, net: str, layer: str, b: tuple[float, float, float, float]) -> None:
    ly = core.layout()
    core.shapes(ly.layer(*LAYERS[layer])).insert(_box(*b))
    plan.wires.setdefault(net, []).append((layer, b))


def via_array(core: db.Cell, plan: Plan, net: str, via: str, region: tuple[float, float, float, float],
              size: float, space: float) -> int:
    """Vias of ``size`` at pitch size + space, centred in ``region`` (um); returns how many."""
    x0, y0, x1, y1 = region
    pitch = size + space
    nx = int((x1 - x0 - size) // pitch) + 1
    ny = int((y1 - y0 - size) // pitch) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"{net}: no room for a {via} of {size} um in {region}")
    ox = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            draw(core, plan, net, via, (x, y, snap(x + size), snap(y + size)))
    return nx * ny


def route_ser(core: db.Cell, plan: Plan, drv_pins: dict, ser_xy: tuple[float, float], y_edge: float) -> None:
    """ser -> DIN: DIN's stub up on Metal2 to the DIN track, Via2, the Metal3 track to the block's pin."""
    p = params()
    din = drv_pins["DIN"]
    yc = snap(y_edge + p["din_offset"])
    w = snap(p["din_width"])
    if abs(ser_xy[1] - yc) > 1e-6:
        raise FlowError(f"block ser pin at y {ser_xy[1]:.3f} is not on the DIN track at {yc:.3f}")
    v, enc = RULES["V2.a"], max(RULES["V2.c1"], RULES["M3.c1"])
    # the stub column, continued up to the track (its own width: it encloses the via)
    draw(core, plan, "ser", "Metal2", (din.left, din.top - RULES["M2.a"], din.right, snap(yc + w / 2)))
    xc = snap((din.left + din.right) / 2)
    draw(core, plan, "ser", "Via2", (snap(xc - v / 2), snap(yc - v / 2), snap(xc + v / 2), snap(yc + v / 2)))
    if din.width() < v + 2 * enc - 1e-6:
        raise FlowError(f"{DRV}: DIN stub {din.width():.3f} um wide cannot enclose a Via2")
    draw(core, plan, "ser", "Metal3", (din.left, snap(yc - w / 2), snap(ser_xy[0] + 0.5 * w), snap(yc + w / 2)))


def route_pad(core: db.Cell, plan: Plan, drv_pad: db.DBox, term_pad: db.DBox, y_edge: float) -> None:
    """PAD: both stubs across the channel on Metal2 onto one Metal3 strip, Via2 arrays at each end."""
    p = params()
    yc, w = snap(y_edge + p["pad_offset"]), snap(p["pad_width"])
    y0, y1 = snap(yc - w / 2), snap(yc + w / 2)
    draw(core, plan, "PAD", "Metal2", (drv_pad.left, drv_pad.top - RULES["M2.a"], drv_pad.right, y1))
    draw(core, plan, "PAD", "Metal2", (term_pad.left, y0, term_pad.right, term_pad.bottom + RULES["M2.a"]))
    draw(core, plan, "PAD", "Metal3", (min(drv_pad.left, term_pad.left), y0, max(drv_pad.right, term_pad.right), y1))
    enc = max(RULES["V2.c1"], RULES["M3.c1"])
    for b in (drv_pad, term_pad):
        via_array(core, plan, "PAD", "Via2", (b.left + enc, y0 + enc, b.right - enc, y1 - enc),
                  RULES["V2.a"], RULES["Vn.b1"])


def route_vbias(core: db.Cell, plan: Plan, drv: db.Cell, x0: float, y_drv_top: float, y_term: float) -> None:
    """The VBIAS spine (Metal4, vertical, through every slice) continued across the channel."""
    ly = drv.layout()
    m4 = db.Region(drv.begin_shapes_rec(ly.layer(*LAYERS["Metal4"])))
    m4.merge()
    top = _i(y_term - y_drv_top) * 0 + drv.bbox_per_layer(ly.layer(*LAYERS["Metal4"])).top
    edge = db.Region(db.Box(-10 ** 9, top - 10, 10 ** 9, top))
    spine = list((m4 & edge).each())
    if len(spine) != 1:
        raise FlowError(f"{DRV}: expected one Metal4 (VBIAS spine) at its top edge, found {len(spine)}")
    b = spine[0].bbox().to_dtype(ly.dbu)
    draw(core, plan, "VBIAS", "Metal4", (x0 + b.left, y_drv_top - RULES["M4.a"], x0 + b.right, y_term + RULES["M4.a"]))


def supply_stack(core: db.Cell, plan: Plan, net: str, x0: float, x1: float, y0: float, y1: float) -> None:
    """Metal3 strap (already there) -> Via3 -> Metal4 -> Via4 -> Metal5 -> TopVia1 -> the TopMetal1 bar."""
    e3 = max(RULES["V3.c1"], RULES["M4.c1"])
    e4 = max(RULES["V4.c1"], RULES["M5.c1"])
    for metal in ("Metal4", "Metal5"):
        draw(core, plan, net, metal, (x0, y0, x1, y1))
    via_array(core, plan, net, "Via3", (x0 + e3, y0 + e3, x1 - e3, y1 - e3), RULES["V3.a"], RULES["Vn.b1"])
    via_array(core, plan, net, "Via4", (x0 + e4, y0 + e4, x1 - e4, y1 - e4), RULES["V4.a"], RULES["Vn.b1"])
    e = max(RULES["TV1.c"], RULES["TV1.d"])
    via_array(core, plan, net, "TopVia1", (x0 + e, y0 + RULES["TV1.c"], x1 - e, y1 - RULES["TV1.c"]),
              RULES["TV1.a"], RULES["TV1.b"])


def route_supplies(core: db.Cell, plan: Plan, straps: dict[str, list[float]], x_col: float,
                   blk_origin: tuple[float, float], vdd_ring: db.DBox, vss_ring: db.DBox,
                   y_lo: float, y_hi: float, strap_half: float) -> None:
    """TopMetal1 bars over the column, stacked onto every strap of their net, joined to the ring."""
    p = params()
    bw = snap(p["supply_width"])
    xs = {"VSS": snap(x_col + p["supply_inset"]), "VDD": snap(x_col + p["supply_inset"] + p["supply_pitch"])}
    if xs["VDD"] <= xs["VSS"]:
        raise ValueError("supply_pitch must put the VDD bar right of the VSS bar")
    for net, x in xs.items():
        # the bar passes the end straps by TopMetal1's enclosure of TopVia1
        draw(core, plan, net, "TopMetal1", (x, y_lo - strap_half - RULES["TV1.d"], x + bw, y_hi + strap_half + RULES["TV1.d"]))
        for y in straps[net]:
            supply_stack(core, plan, net, x, x + bw, y - strap_half, y + strap_half)
    bx, by = blk_origin
    # VDD: TopMetal1, from its bar (the right one: it crosses no other bar) onto the ring's VDD side
    vr = db.DBox(vdd_ring.left + bx, vdd_ring.bottom + by, vdd_ring.right + bx, vdd_ring.top + by)
    sr = db.DBox(vss_ring.left + bx, vss_ring.bottom + by, vss_ring.right + bx, vss_ring.top + by)
    if not (vr.right < sr.left or sr.right < vr.left):
        raise FlowError("block ring: VDD and VSS sides overlap in x")
    outer, inner = ("VDD", "VSS") if vr.left < sr.left else ("VSS", "VDD")
    rings = {"VDD": vr, "VSS": sr}
    # the bars' y: inside both ring sides' span and the column's, away from each other
    ylo = max(vr.bottom, sr.bottom, y_lo) + 4 * bw
    yhi = min(vr.top, sr.top, y_hi) - 4 * bw
    if yhi - ylo < 4 * bw:
        raise FlowError("the block's ring and the slice column overlap too little in y to join supplies")
    y_outer, y_inner = snap(ylo), snap(yhi - bw)
    # outer side: TopMetal1 straight onto it; it must not cross the other bar, so the outer net's
    # column bar is the right-hand one (VDD with the default plan: checked)
    if xs[outer] < xs[inner]:
        raise FlowError(f"the {outer} bar must be the right-hand one (it joins the ring's outer side on TopMetal1)")
    draw(core, plan, outer, "TopMetal1", (xs[outer], y_outer, rings[outer].right, y_outer + bw))
    # inner side: TopMetal2 from above its column bar, over the outer bar and ring side, TopVia2 at both ends
    w2 = max(bw, RULES["TM2.a"])
    draw(core, plan, inner, "TopMetal2", (xs[inner], y_inner, rings[inner].right, y_inner + w2))
    e = max(RULES["TV2.c"], RULES["TV2.d"])
    for x0, x1 in ((xs[inner], xs[inner] + bw), (rings[inner].left, rings[inner].right)):
        via_array(core, plan, inner, "TopVia2", (x0 + e, y_inner + e, x1 - e, y_inner + w2 - e),
                  RULES["TV2.a"], RULES["TV2.b"])


def label(core: db.Cell, plan: Plan, name: str, layer: str, x: float, y: float, half: float = 0.1) -> None:
    """A top-level port: a small shape of the pin's own metal over the pin and its text label."""
    ly = core.layout()
    core.shapes(ly.layer(*LAYERS[layer])).insert(_box(x - half, y - half, x + half, y + half))
    tl = (LAYERS[layer][0], 25)
    core.shapes(ly.layer(*tl)).insert(db.Text(name, db.Trans(_i(x), _i(y))))
    plan.ports[name] = (layer, x, y)


# ------------------------------------------------------------------ netlist ----
DRV_EN = [f"EN{k}" for k in range(8)]


def term_controls() -> list[str]:
    s = SLICES[TERM]
    return [p for p in s.inputs]


def core_ports(block_ports: list[str]) -> list[str]:
    """The core's ports: the block's except ser (joined to DIN inside), the slices' controls, PAD, supplies."""
    return [p for p in block_ports if p not in ("ser", "VDD", "VSS")] + DRV_EN + term_controls() + ["PAD", "VDD", "VSS"]


def subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise FlowError(f"no .SUBCKT {name} in the block CDL")
    return (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()


def core_cdl(block_cdl: Path, out: Path, cut: str | None = None) -> Path:
    """The core's schematic: the block's CDL (write_cdl + masters), each slice's hand CDL once,
    and the core subckt instantiating them. ``cut`` names a net the schematic keeps whole while a
    damaged layout cuts it (tests); it is not used here."""
    text = block_cdl.read_text()
    bports = subckt_ports(text, BLOCK)
    parts = [text]
    used = list(COLUMN_BELOW) + [DRV, TERM]
    for name in dict.fromkeys(used):
        parts.append(SLICES[name].cdl.read_text())
    ports = core_ports(bports)
    inst = [f"XBLK {' '.join(bports)} {BLOCK}"]
    for k, name in enumerate(used):
        s = SLICES[name]
        pins = list(s.outputs) + list(s.inputs) + list(s.analog) + ["VDD", "VSS"]
        cdl_pins = subckt_ports(s.cdl.read_text(), name)
        conn = {p: p for p in cdl_pins}
        if name == DRV:
            conn["DIN"] = "ser"
        inst.append(f"XS{k} {' '.join(conn[p] for p in cdl_pins)} {name}")
    parts.append("\n".join([f"* {CORE}: assembled by flintmux.block.transmitter from the block's CDL and the slices' hand CDLs",
                            f".SUBCKT {CORE} {' '.join(ports)}", *inst, ".ENDS", ""]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


# ------------------------------------------------------------------ assemble ----
def assemble(block_gds: Path, out: Path, omit: tuple[str, ...] = ()) -> Plan:
    """Write the transmitter GDS (top TOP: pad + core; core CORE: block, slices, nets, ports).
    ``omit``: nets whose top-level wires are left out (a damaged copy for the tests)."""
    if not block_gds.is_file():
        raise FlowError(f"routed block GDS missing: {block_gds}; run `python -m flintmux.block --stage netlist --stage flow`")
    p = params()
    canvas = slice_canvas()
    ly = db.Layout()
    ly.dbu = DBU
    ly.read(str(block_gds))
    blk = ly.cell(BLOCK)
    if blk is None:
        raise FlowError(f"{block_gds}: no cell {BLOCK}")
    labels = block_labels(blk)
    sig = {n: (ld, x, y) for n, ld, x, y in labels if n not in ("VDD", "VSS")}
    if "ser" not in sig:
        raise FlowError(f"{block_gds}: no ser pin label")
    top = ly.create_cell(TOP)
    core = ly.create_cell(CORE)
    plan = Plan()
    pad = copy_kit_cell(ly, canvas.io_reference_macro, "io_gds")
    bnd = pad.bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if bnd.empty():
        raise FlowError(f"kit pad {pad.name} has no prBoundary (189/4)")
    gap = snap(GAP_RULE + (pad.bbox().right - bnd.right) * DBU)
    x_col = snap(bnd.width() * DBU + gap)
    plan.column_x = x_col
    y_drv, y_term, cells = place_column(ly, core, x_col, canvas)
    h = canvas.height
    y_drv_top = y_drv + h
    plan.driver_y, plan.term_y = y_drv, y_term
    # the block: left edge block_gap right of the column, ser on the DIN track
    (_, sx, sy) = sig["ser"]
    if sx > 1.0:
        raise FlowError(f"block ser pin at x {sx:.2f}: expected on the block's left edge (blocks/tx4/io.tcl)")
    bx = snap(x_col + canvas.width + p["block_gap"])
    by = snap(y_drv_top + p["din_offset"] - sy)
    plan.block_origin = (bx, by)
    core.insert(db.CellInstArray(blk.cell_index(), db.Trans(_i(bx), _i(by))))
    # pins of the two slices, in the core frame
    dp = slice_pin_boxes(cells[DRV], ["DIN", "PAD"] + DRV_EN)
    tp = slice_pin_boxes(cells[TERM], ["PAD"] + term_controls())
    dpt = {k: db.DBox(b.left + x_col, b.bottom + y_drv, b.right + x_col, b.top + y_drv) for k, b in dp.items()}
    tpt = {k: db.DBox(b.left + x_col, y_term + h - b.top, b.right + x_col, y_term + h - b.bottom) for k, b in tp.items()}
    if "ser" not in omit:
        route_ser(core, plan, dpt, (bx + sx, by + sy), y_drv_top)
    if "PAD" not in omit:
        route_pad(core, plan, dpt["PAD"], tpt["PAD"], y_drv_top)
    if "VBIAS" not in omit:
        route_vbias(core, plan, cells[DRV], x_col, y_drv_top, y_term)
    # supplies: straps every slice height below the driver's top, then the termination's two
    nb = len(COLUMN_BELOW) + 1
    straps = {"VDD": [], "VSS": []}
    for k in range(nb + 1):
        # bottom slice mirrored: VDD at y = 0, then alternating
        straps["VDD" if k % 2 == 0 else "VSS"].append(k * h)
    straps["VDD"].append(y_term)
    straps["VSS"].append(y_term + h)
    if not ({"VDD", "VSS"} & set(omit)):
        route_supplies(core, plan, straps, x_col, (bx, by), ring_side(blk, "VDD", labels), ring_side(blk, "VSS", labels),
                       0.0, y_term + h, canvas.supply_width / 2)
    # ports
    for name, ((lay, dt), x, y) in sig.items():
        if name == "ser":
            continue
        layer = next(k for k, v in LAYERS.items() if v == (lay, 0))
        label(core, plan, name, layer, bx + x, by + y)
    for name in DRV_EN:
        b = dpt[name]
        label(core, plan, name, "Metal2", (b.left + b.right) / 2, b.top - RULES["M2.a"] / 2, b.width() / 2)
    for name in term_controls():
        b = tpt[name]
        label(core, plan, name, "Metal2", (b.left + b.right) / 2, b.bottom + RULES["M2.a"] / 2, b.width() / 2)
    b = dpt["PAD"]
    label(core, plan, "PAD", "Metal2", (b.left + b.right) / 2, b.top - 0.2, 0.15)
    for net in ("VDD", "VSS"):
        if net in plan.wires:
            (_, (x0, y0, x1, y1)) = plan.wires[net][0]
            label(core, plan, net, "TopMetal1", (x0 + x1) / 2, (y0 + y1) / 2, 0.5)
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))
    atomic_write_layout(ly, out)
    return plan


# ------------------------------------------------------------------ checks ----
@dataclass
class Result:
    plan: Plan
    drc: object
    lvs: object
    gds: Path
    cdl: Path
    seconds: dict


def block_paths() -> tuple[Path, Path]:
    """(routed block GDS, its LVS CDL) from the tx4 flow's results."""
    from flintmux.block import flow
    gds = flow.RESULTS / "6_final.gds"
    cdl = flow.OUT / f"{flow.TOP}_lvs.cdl"
    if not cdl.is_file() and gds.is_file():
        cdl = flow.write_cdl()
    return gds, cdl


def run_drc(gds: Path, run_dir: Path):
    """Kit DRC --no_density of the whole top, counted from the .lyrdb (flintmux.verify.kit.run_drc)."""
    from flintmux.verify.kit import DRC_TOP, run_drc as kit_drc

    def arrange(paths, out):
        src = db.Layout()
        src.read(str(gds))
        src.cell(TOP).name = DRC_TOP
        atomic_write_layout(src, out)
        return {TOP: (0.0, 0.0)}
    return kit_drc({TOP: gds.resolve()}, run_dir.resolve(), arrange=arrange)


def core_only_gds(gds: Path, out: Path) -> Path:
    """The core cell alone (the pad left out): for LVS and extraction."""
    src = db.Layout()
    src.read(str(gds))
    if src.cell(CORE) is None:
        raise FlowError(f"{gds}: no cell {CORE}")
    only = db.Layout()
    only.dbu = src.dbu
    only.create_cell(CORE).copy_tree(src.cell(CORE))
    atomic_write_layout(only, out)
    return out


def run_lvs(gds: Path, cdl: Path, run_dir: Path):
    """Kit LVS (deep: the routed block inside needs it) of the core cell against ``cdl``."""
    from flintmux.block.flow import LvsResult
    from flintmux.layout.tech import kit_file
    from flintmux.tools import run
    from flintmux.verify.kit import KIT_LVS, kit_python, port_order_problems
    import shutil
    run_dir, gds, cdl = run_dir.resolve(), gds.resolve(), cdl.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    ports = port_order_problems(cdl.read_text())
    if ports:
        # the core's schematic wires each slice and the block's masters by their own .SUBCKT
        # lines (by name: core_cdl), so the deck would match a misordered one
        return LvsResult(False, "; ".join(ports), run_dir)
    core_gds = core_only_gds(gds, run_dir / f"{CORE}.gds")
    cmd = [kit_python(), str(kit_file(KIT_LVS)), f"--layout={core_gds}", f"--netlist={cdl}", f"--topcell={CORE}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    run(cmd, cell=CORE, step="lvs", log=run_dir / "run_lvs.out", cwd=run_dir, timeout=1800)
    text = (run_dir / "run_lvs.out").read_text(errors="replace")
    for lg in run_dir.glob("*.log"):
        text += lg.read_text(errors="replace")
    if "Netlists don't match" in text or "Comparison mode: FAIL" in text:
        return LvsResult(False, "netlists don't match", run_dir)
    if "Congratulations! Netlists match" in text:
        return LvsResult(True, "match", run_dir)
    return LvsResult(False, f"no LVS verdict (see {run_dir / 'run_lvs.out'})", run_dir)


def check(outdir: Path = OUT, block_gds: Path | None = None, block_cdl: Path | None = None,
          drc: bool = True) -> Result:
    bg, bc = block_paths()
    block_gds, block_cdl = block_gds or bg, block_cdl or bc
    t = {}
    t0 = time.monotonic()
    gds = outdir / f"{TOP}.gds"
    plan = assemble(block_gds, gds)
    cdl = core_cdl(block_cdl, outdir / f"{CORE}.cdl")
    t["assemble"] = time.monotonic() - t0
    t0 = time.monotonic()
    d = run_drc(gds, outdir / "drc") if drc else None
    t["drc"] = time.monotonic() - t0
    t0 = time.monotonic()
    lv = run_lvs(gds, cdl, outdir / "lvs")
    t["lvs"] = time.monotonic() - t0
    return Result(plan, d, lv, gds, cdl, t)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.block.transmitter", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--block-gds", type=Path)
    ap.add_argument("--block-cdl", type=Path)
    ap.add_argument("--no-drc", action="store_true")
    a = ap.parse_args(argv)
    try:
        r = check(a.out, a.block_gds, a.block_cdl, drc=not a.no_drc)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    if r.drc is not None:
        print(f"[transmitter] DRC {r.drc.total} violations {r.drc.by_rule or ''} ({r.drc.run_dir})")
    print(f"[transmitter] LVS {CORE}: {r.lvs.message} ({r.lvs.run_dir})")
    print(f"[transmitter] {r.gds}; times " + ", ".join(f"{k} {v:.0f} s" for k, v in r.seconds.items()))
    return 0 if (r.drc is None or r.drc.total == 0) and r.lvs.ok else 1


if __name__ == "__main__":
    sys.exit(main())
