"""Checks of the pad-pitch slices: their DRC arrangement and the stack's CDL.

A slice is never checked alone in a row-cell array (flintmux.verify.kit.drc_layout): it
sits in a column. ``column_layout`` places, for every slice, a column of
tap, slice, slice, tap (alternately unmirrored and X-mirrored, so each boundary carries
one shared strap), and the same column again abutting on the right (the neighbour pad
position along the ring). A slice without ties thus sits between tap slices, as it
would in the pad ring, and the latch-up rules see it there.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from flintmux.layout.build import atomic_write_layout
from flintmux.verify.kit import DRC_TOP

TAP = "flintmux_tapslice_1"
COLUMNS = 2


def column(top: db.Cell, cells: list[db.Cell], x: int, y: int, h: int) -> None:
    """Cells stacked from y upward, every second one X-mirrored (straps shared)."""
    for k, c in enumerate(cells):
        mirrored = k % 2 == 1
        t = db.Trans(0, mirrored, x, y + (k + 1) * h if mirrored else y + k * h)
        top.insert(db.CellInstArray(c.cell_index(), t))


def _load(ly: db.Layout, name: str, path: Path) -> db.Cell:
    src = db.Layout()
    src.read(str(path))
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name) or src.top_cell())
    return c


def column_layout(gds_paths: dict[str, Path], out: Path) -> dict[str, tuple[float, float]]:
    """One block per slice (tap, X, X, tap; two columns side by side); returns y-ranges (um)."""
    if TAP not in gds_paths:
        raise ValueError(f"the slice DRC arrangement needs the tap slice {TAP} among the cells")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(DRC_TOP)
    cells = {n: _load(ly, n, p) for n, p in gds_paths.items()}
    bnd = ly.layer(189, 4)
    blocks, y = {}, 0
    for name, c in cells.items():
        box = c.bbox_per_layer(bnd)
        w, h = box.width(), box.height()
        stack = [cells[TAP], c, c, cells[TAP]]
        for i in range(COLUMNS):
            column(top, stack, i * w, y, h)
        blocks[name] = (y * 0.001, (y + len(stack) * h) * 0.001)
        y += len(stack) * h + 10000      # 10 um between blocks: straps (centred on edges) apart
    atomic_write_layout(ly, out)
    return blocks


# ----------------------------------------------------------------- LVS of a slice without devices
# The kit deck extracts no circuit at all from a layout with no devices (FLOW_NOTES): its
# comparison then has nothing to pair and its port check finds no ports, so it reports a
# mismatch even for a correct fill or tap slice. For a slice whose hand CDL has no elements,
# the comparison is made of what there is to compare, all of it required:
#  1. the kit deck ran and extracted no device from the layout (its netlist is empty);
#  2. the hand CDL has no element lines;
#  3. the ports: a connectivity trace of the layout on the kit's conducting layers
#     (Activ, Cont, Metal1..Metal5 and the vias) finds each CDL pin as a label on exactly
#     one net, no two pins on one net (a short), and no label that is not a CDL pin.
CONDUCTORS = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def cdl_pins_and_elements(cdl: Path, cell: str) -> tuple[list[str], list[str]]:
    pins, elems, inside = [], [], False
    for ln in cdl.read_text().splitlines():
        f = ln.split()
        if not f or ln.startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT" and f[1] == cell:
            pins, inside = f[2:], True
        elif f[0].upper() == ".ENDS":
            inside = False
        elif inside:
            elems.append(ln)
    return pins, elems


def label_nets(gds: Path, cell: str) -> dict[str, set[int]]:
    """Per label text: the ids of the nets its labels sit on (KLayout's connectivity)."""
    from flintmux.layout.tech import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, c, []))
    regs = {n: l2n.make_layer(ly.layer(*LAYERS[n]), n) for n in CONDUCTORS}
    for n in CONDUCTORS:
        l2n.connect(regs[n])
    for a, b in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regs[a], regs[b])
    texts = []
    for m in ("Metal1", "Metal2", "Metal3", "Metal4"):
        t = l2n.make_text_layer(ly.layer(*LAYERS[f"{m}.text"]), f"{m}.text")
        l2n.connect(regs[m], t)
        texts.append((m, t))
    l2n.extract_netlist()
    found: dict[str, set[int]] = {}
    li = {m: ly.layer(*LAYERS[f"{m}.text"]) for m, _ in texts}
    for m, _ in texts:
        it = c.begin_shapes_rec(li[m])
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = it.trans() * sh.text.trans.disp
                net = l2n.probe_net(regs[m], db.Point(p.x, p.y))
                found.setdefault(sh.text.string, set()).add(net.cluster_id if net else -1)
            it.next()
    return found


def empty_lvs(cell: str, gds: Path, cdl: Path, kit_run: Path) -> tuple[bool, str]:
    """The three-part match above; ``kit_run`` is the run_dir of the kit deck's run."""
    pins, elems = cdl_pins_and_elements(cdl, cell)
    if not pins:
        return False, f"{cdl}: no .SUBCKT {cell} with pins"
    if elems:
        return False, f"{cdl}: has elements ({elems[0]!r}); this check is for slices without devices"
    ext = sorted(kit_run.glob("*_extracted.cir"))
    if not ext:
        return False, f"the kit deck wrote no extracted netlist in {kit_run}"
    devs = [ln for ln in ext[0].read_text().splitlines() if ln[:1].upper() in "MRCDQX" and ln.strip()]
    if devs:
        return False, f"the kit deck extracted devices the CDL does not have: {devs[0]!r}"
    nets = label_nets(gds, cell)
    bad = [f"pin {p} has no label" for p in pins if p not in nets]
    bad += [f"label {t} is not a pin of the CDL" for t in nets if t not in pins]
    bad += [f"pin {p} labels {len(nets[p])} separate nets" for p in pins if len(nets.get(p, ())) > 1]
    owner: dict[int, str] = {}
    for p in pins:
        for n in nets.get(p, ()):
            if n in owner:
                bad.append(f"pins {owner[n]} and {p} are one net (short)")
            owner[n] = p
    return (not bad), ("match: no devices on either side; pins " + ", ".join(pins) + " each one net"
                       if not bad else "; ".join(bad))


def slice_lvs(spec, gds: Path, run_dir: Path, cdl: Path | None = None):
    """Kit LVS of a slice against its hand CDL (or ``cdl``, a copy); a slice without devices
    by ``empty_lvs``."""
    from flintmux.verify.kit import port_order_problems, run_lvs, with_port_order
    cdl = (cdl or spec.cdl).resolve()
    res = run_lvs(spec.name, gds, cdl, run_dir)
    _, elems = cdl_pins_and_elements(cdl, spec.name)
    if elems:
        return res
    ok, msg = empty_lvs(spec.name, gds, cdl, run_dir)
    # the port order holds for a slice without devices too (run_lvs checked it; keep its line)
    return with_port_order(port_order_problems(cdl.read_text()), ok, msg, run_dir)
