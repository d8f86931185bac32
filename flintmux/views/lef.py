"""LEF views generated from the layout: ``python -m flintmux.views.lef [CELL ...]``.

Everything in a macro is read back from the built GDS (build/gds/<name>.gds),
never from the generator's own bookkeeping:

* SIZE        the prBoundary (189/4) box; its lower-left corner must be 0,0.
* PIN         the merged shapes on a pin layer (Metal1.pin 8/2, Metal2.pin 10/2, ...)
              that carry a text label on the matching text layer (8/25, 10/25, ...).
              Direction comes from the CellSpec (inputs/outputs; VDD/VSS are INOUT
              POWER/GROUND with SHAPE ABUTMENT). Tri-state outputs are written as
              ``DIRECTION OUTPUT``, as the kit writes sg13g2_einvn_*/ebufn_* (Z).
* OBS         every drawn metal (Metal1 .. TopMetal2) not covered by a pin shape.
* ANTENNA*    from a connectivity trace of the pin's net through the layout
              (metals, vias, Cont down to GatPoly and Activ): ANTENNAGATEAREA is
              the GatPoly & Activ area of the poly the net reaches, ANTENNADIFFAREA
              the source/drain Activ (Activ - GatPoly) area it reaches. Each is
              written when non-zero. ``tests/test_lef.py`` checks the trace against
              the kit's own LEF figures on kit cells.

Row cells (CellSpec.kind == "row") are CLASS CORE on SITE CoreSite with
SYMMETRY X Y; pad-pitch slices (kind == "slice") are CLASS BLOCK (see MACRO_STYLE).

``check_against_layout`` is the independent LEF-against-layout check: every LEF
pin rectangle must lie on drawn metal of that pin's net, and the LEF pins and the
labelled layout pins must be the same set.

Output is deterministic: rectangles are sorted, numbers are printed on the 1 nm
database grid, no dates or paths in the file.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from flintmux.errors import FlowError
from flintmux.layout.tech import LAYERS

# Routing metals of SG13G2, bottom up, and the via above each one.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
POWER = {"VDD": "POWER", "VSS": "GROUND"}
TEXT_DATATYPE = 25          # kit labels: <metal>/25 (8/25 on Metal1)

# Per CellSpec.kind: the macro header lines that differ. A slice generator only has
# to set kind="slice"; the pins, OBS and antenna code are shared.
MACRO_STYLE = {
    "row": dict(cls="CORE", site="CoreSite", symmetry="X Y", abutment=True),
    # Pad-pitch slices: placed as blocks beside the IO pad, not on the core rows.
    # Their supply straps abut the next slice's, hence SHAPE ABUTMENT.
    "slice": dict(cls="BLOCK", site=None, symmetry="X Y", abutment=True),
}

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def _layer(ly: db.Layout, name: str) -> int:
    l, d = LAYERS[name]
    return ly.layer(l, d)


def _text_layer(ly: db.Layout, metal: str) -> int:
    return ly.layer(LAYERS[metal][0], TEXT_DATATYPE)


def fmt(v: int, dbu: float = 0.001) -> str:
    """Database units to a LEF number: shortest exact decimal (1 nm grid)."""
    s = f"{v * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def rectangles(reg: db.Region, what: str) -> list[db.Box]:
    """A merged region as non-overlapping rectangles, sorted; raises on non-Manhattan."""
    out = []
    for p in reg.merged().decompose_trapezoids_to_region(1).each():   # 1 = TD_htrapezoids
        if not p.is_box():
            raise FlowError(f"{what}: non-rectangular shape {p} cannot be written as LEF RECTs")
        out.append(p.bbox())
    # join horizontal slabs of equal x-extent stacked on each other (fewer RECTs)
    out.sort(key=lambda b: (b.left, b.right, b.bottom))
    joined: list[db.Box] = []
    for b in out:
        if joined and joined[-1].left == b.left and joined[-1].right == b.right \
                and joined[-1].top == b.bottom:
            joined[-1] = db.Box(b.left, joined[-1].bottom, b.right, b.top)
        else:
            joined.append(b)
    return sorted(joined, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ------------------------------------------------------------ layout reading ----
@dataclass
class LayoutPin:
    net: str
    shapes: dict[str, db.Region] = field(default_factory=dict)   # metal -> pin-layer region


@dataclass
class LayoutView:
    """What the LEF needs from one cell's GDS."""
    name: str
    dbu: float
    boundary: db.Box
    pins: dict[str, LayoutPin]
    metal: dict[str, db.Region]        # drawn metal per layer, merged
    layout: db.Layout
    cell: db.Cell

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(_layer(self.layout, layer))).merged()


def read_layout(gds: Path, name: str) -> LayoutView:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise FlowError(f"{gds} has no cell {name}")
    bnd = db.Region(cell.begin_shapes_rec(_layer(ly, "prBoundary")))
    if bnd.is_empty():
        raise FlowError(f"{name}: no prBoundary (189/4) in {gds}")
    box = bnd.bbox()
    metal = {m: db.Region(cell.begin_shapes_rec(_layer(ly, m))).merged() for m in METALS}
    pins: dict[str, LayoutPin] = {}
    for m in METALS:
        pin_name = m + ".pin"
        if pin_name not in LAYERS:
            continue
        pin_reg = db.Region(cell.begin_shapes_rec(_layer(ly, pin_name))).merged()
        texts = []
        it = cell.begin_shapes_rec(_text_layer(ly, m))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                texts.append((t.string, db.Point(t.x, t.y)))
            it.next()
        for poly in pin_reg.each():
            nets = sorted({s for s, pt in texts if poly.inside(pt)})
            if not nets:
                raise FlowError(f"{name}: {pin_name} shape {poly.bbox()} has no label on "
                                f"{LAYERS[m][0]}/{TEXT_DATATYPE}; label it or remove it")
            if len(nets) > 1:
                raise FlowError(f"{name}: one {pin_name} shape carries labels {nets}")
            p = pins.setdefault(nets[0], LayoutPin(nets[0]))
            p.shapes.setdefault(m, db.Region()).insert(poly)
        for s, pt in texts:
            if not any(poly.inside(pt) for poly in pin_reg.each()):
                raise FlowError(f"{name}: label {s} at {pt} on {m} is not on a {pin_name} shape")
    for p in pins.values():
        for m, reg in p.shapes.items():
            off = reg.merged() - metal[m]
            if not off.is_empty():
                raise FlowError(f"{name}: pin {p.net} shape on {m}.pin not covered by drawn {m} "
                                f"at {off.bbox()}")
    return LayoutView(name, ly.dbu, box, pins, metal, ly, cell)


# ------------------------------------------------------------ net trace ---------
def trace_net(v: LayoutView, seed: dict[str, db.Region]) -> dict[str, db.Region]:
    """Every conducting shape connected to the seed shapes, per layer.

    Stack: Activ (source/drain, Activ - GatPoly) and GatPoly -Cont- Metal1
    -Via1- Metal2 ... -TopVia2- TopMetal2. Returns merged regions keyed by
    'diff', 'GatPoly', 'Cont', the metals and the vias.
    """
    act = v.region("Activ")
    poly = v.region("GatPoly")
    lay = {"diff": (act - poly).merged(), "GatPoly": poly, "Cont": v.region("Cont")}
    lay.update(v.metal)
    for via in VIAS:
        lay[via] = v.region(via)
    links = [("diff", "Cont", "Metal1"), ("GatPoly", "Cont", "Metal1")]
    links += [(METALS[i], VIAS[i], METALS[i + 1]) for i in range(len(VIAS))]
    net = {k: db.Region() for k in lay}
    for m, reg in seed.items():
        net[m] = lay[m].interacting(reg)
    count = -1
    while count != sum(r.count() for r in net.values()):
        count = sum(r.count() for r in net.values())
        for lo, via, hi in links:
            cuts = lay[via].overlapping(net[lo]) + lay[via].overlapping(net[hi])
            if cuts.is_empty():
                continue
            net[via] = lay[via].overlapping(cuts)
            net[lo] = lay[lo].overlapping(cuts) + net[lo]
            net[hi] = lay[hi].overlapping(cuts) + net[hi]
        net = {k: r.merged() for k, r in net.items()}
    net["gate"] = net["GatPoly"] & act
    return net


def antenna(v: LayoutView, pin: LayoutPin) -> tuple[float, float]:
    """(gate area, diffusion area) in um2 reached by the pin's net."""
    net = trace_net(v, pin.shapes)
    um2 = v.dbu * v.dbu
    return net["gate"].area() * um2, net["diff"].area() * um2


# ------------------------------------------------------------ writing -----------
def _area(a: float) -> str:
    s = f"{a:.4f}".rstrip("0").rstrip(".")
    return s


def macro_text(spec, v: LayoutView) -> str:
    style = MACRO_STYLE.get(spec.kind)
    if style is None:
        raise FlowError(f"{spec.name}: no LEF style for kind '{spec.kind}' (known: {sorted(MACRO_STYLE)})")
    b = v.boundary
    if b.left != 0 or b.bottom != 0:
        raise FlowError(f"{spec.name}: prBoundary starts at {b.p1}, not 0,0; the generator must "
                        "draw the cell with its boundary at the origin")
    f = lambda x: fmt(x, v.dbu)  # noqa: E731
    declared = list(spec.inputs) + list(spec.outputs) + list(getattr(spec, "analog", ()))
    labelled = set(v.pins)
    missing = [p for p in declared + list(POWER) if p not in labelled]
    extra = sorted(labelled - set(declared) - set(POWER))
    if missing or extra:
        raise FlowError(f"{spec.name}: layout pins {sorted(labelled)} do not match the cell list "
                        f"(missing in layout: {missing}, not declared: {extra})")
    L = [f"MACRO {spec.name}", f"  CLASS {style['cls']} ;", "  ORIGIN 0 0 ;",
         f"  FOREIGN {spec.name} 0 0 ;", f"  SIZE {f(b.width())} BY {f(b.height())} ;",
         f"  SYMMETRY {style['symmetry']} ;"]
    if style["site"]:
        L.append(f"  SITE {style['site']} ;")
    pin_cover = {m: db.Region() for m in METALS}
    for net in declared + list(POWER):
        p = v.pins[net]
        L.append(f"  PIN {net}")
        if net in POWER:
            L += ["    DIRECTION INOUT ;", f"    USE {POWER[net]} ;"]
            if style["abutment"]:
                L.append("    SHAPE ABUTMENT ;")
        elif net in getattr(spec, "analog", ()) and spec.kind != "row":
            # a bias track: no logic direction, no gate or diffusion a router must protect
            L += ["    DIRECTION INOUT ;", "    USE ANALOG ;"]
        else:
            # a row cell's analog pin (issue 16: the tunable delay's VBN/VBP inputs, the bias
            # cell's VCTRL input and VBN/VBP outputs) is a routed net like a signal: a
            # direction and the antenna figures, USE ANALOG
            if net in getattr(spec, "analog", ()):
                d = "OUTPUT" if net in getattr(spec, "analog_out", ()) else "INPUT"
                L += [f"    DIRECTION {d} ;", "    USE ANALOG ;"]
            else:
                d = "INPUT" if net in spec.inputs else "OUTPUT"
                L += [f"    DIRECTION {d} ;", "    USE SIGNAL ;"]
            gate, diff = antenna(v, p)
            lowest = next(m for m in METALS if m in p.shapes)
            if gate > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER {lowest} ;"]
            if diff > 0:
                L.append(f"    ANTENNADIFFAREA {_area(diff)} LAYER {lowest} ;")
        L.append("    PORT")
        for m in METALS:
            if m not in p.shapes:
                continue
            pin_cover[m] += p.shapes[m]
            L.append(f"      LAYER {m} ;")
            for r in rectangles(p.shapes[m], f"{spec.name} pin {net}"):
                L.append(f"        RECT {f(r.left)} {f(r.bottom)} {f(r.right)} {f(r.top)} ;")
        L += ["    END", f"  END {net}"]
    obs = []
    for m in METALS:
        rest = v.metal[m] - pin_cover[m]
        if rest.is_empty():
            continue
        obs.append(f"    LAYER {m} ;")
        for r in rectangles(rest, f"{spec.name} OBS"):
            obs.append(f"      RECT {f(r.left)} {f(r.bottom)} {f(r.right)} {f(r.top)} ;")
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {spec.name}")
    return "\n".join(L) + "\n"


def site_text(site: str) -> str:
    """The row SITE, as the kit's sg13g2_stdcell.lef defines it (numbers from the template,
    which tests/test_template.py checks against the kit LEF). Carried in our LEF so it
    reads on its own with the kit tech LEF (which has no SITE); read together with the
    kit stdcell LEF, OpenROAD reports the duplicate as INFO ODB-0394 only."""
    from flintmux.layout.template import load, row
    t, r = load()["row"], row()
    if t["site_name"] != site:
        raise FlowError(f"template site_name {t['site_name']} is not {site}")
    return (f"SITE {site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {r.site_width:g} BY {r.height:g} ;\nEND {site}\n\n")


def lef_text(spec, gds: Path) -> str:
    v = read_layout(gds, spec.name)
    style = MACRO_STYLE.get(spec.kind, {})
    site = site_text(style["site"]) if style.get("site") else ""
    return (f"# {spec.name}: generated by flintmux.views.lef from the cell's GDS; do not edit.\n"
            + HEADER + "\n" + site + macro_text(spec, v) + "\nEND LIBRARY\n")


def lef_path(spec) -> Path:
    """The committed LEF: cells/<name>/<name>.lef (written only by ``--commit``)."""
    return spec.folder / f"{spec.name}.lef"


def build_lef_path(spec) -> Path:
    """The regenerated LEF: build/views/cells/<name>/<name>.lef (what `make build` writes)."""
    from flintmux.layout.build import VIEWS
    return VIEWS / "cells" / spec.name / f"{spec.name}.lef"


def committed_difference(spec, gds: Path) -> str | None:
    """None when the committed LEF equals the one regenerated from ``gds``, else the first
    differing line. The regenerated text is also written to build/views for inspection."""
    fresh = lef_text(spec, gds)
    out = build_lef_path(spec)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(fresh)
    committed = lef_path(spec)
    if not committed.is_file():
        return f"{committed} is not committed"
    old = committed.read_text()
    if old == fresh:
        return None
    for k, (a, b) in enumerate(zip(old.splitlines(), fresh.splitlines()), 1):
        if a != b:
            return f"line {k}: committed {a.strip()!r}, regenerated {b.strip()!r}"
    return f"lengths differ ({len(old.splitlines())} vs {len(fresh.splitlines())} lines)"


def generate(spec, gds: Path | None = None, out: Path | None = None) -> Path:
    """Build the cell (unless a GDS is given) and write its LEF (default build/views/cells/<name>/;
    the committed cells/<name>/<name>.lef is written only when ``out`` names it)."""
    if gds is None:
        from flintmux.layout.build import build_cell
        gds = build_cell(spec)
    out = out or build_lef_path(spec)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = lef_text(spec, gds)
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


# ------------------------------------------------------------ LEF reading -------
@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)


def parse_lef(text: str) -> dict[str, LefMacro]:
    """The macros of a LEF: SIZE and every pin's PORT rectangles (layer, box in um).

    Small on purpose: enough for the checks here, independent of the writer above.
    """
    macros: dict[str, LefMacro] = {}
    mac = pin = layer = None
    in_port = in_obs = False
    for raw in text.splitlines():
        tok = raw.split("#", 1)[0].replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            mac = macros.setdefault(tok[1], LefMacro(tok[1]))
        elif mac is None:
            continue
        elif k == "SIZE":
            mac.size = (float(tok[1]), float(tok[3]))
        elif k == "PIN":
            pin = tok[1]
            mac.pins.setdefault(pin, [])
        elif k == "PORT":
            in_port = True
        elif k == "OBS":
            in_obs = True
        elif k == "LAYER" and (in_port or in_obs):
            layer = tok[1]
        elif k == "RECT" and in_port:
            mac.pins[pin].append((layer, tuple(float(x) for x in tok[1:5])))
        elif k == "END":
            if in_port or in_obs:
                in_port = in_obs = False
            elif pin is not None and len(tok) > 1 and tok[1] == pin:
                pin = None
            elif len(tok) > 1 and tok[1] == mac.name:
                mac = None
    return macros


def check_against_layout(lef: Path, gds: Path, name: str) -> list[str]:
    """Problems found comparing one macro of a LEF with the cell's GDS (empty list: agree).

    * the LEF SIZE is the prBoundary size;
    * every pin RECT lies on drawn metal of the same layer belonging to that pin's
      net (the net is traced from the pin's label through the layout);
    * the LEF pins and the labelled layout pins are the same set.
    """
    macros = parse_lef(lef.read_text())
    if name not in macros:
        return [f"{lef}: no MACRO {name}"]
    mac = macros[name]
    v = read_layout(gds, name)
    dbu = v.dbu
    bad = []
    size = (round(v.boundary.width() * dbu, 3), round(v.boundary.height() * dbu, 3))
    if mac.size != size:
        bad.append(f"SIZE {mac.size} differs from prBoundary {size}")
    for net in sorted(set(v.pins) - set(mac.pins)):
        bad.append(f"layout pin {net} is missing from the LEF")
    for net in sorted(set(mac.pins) - set(v.pins)):
        bad.append(f"LEF pin {net} has no labelled pin shape in the layout")
    for net in sorted(set(mac.pins) & set(v.pins)):
        if not mac.pins[net]:
            bad.append(f"LEF pin {net} has no PORT rectangle")
        traced = trace_net(v, v.pins[net].shapes)
        for layer, (x0, y0, x1, y1) in mac.pins[net]:
            if layer not in METALS:
                bad.append(f"pin {net}: RECT on unknown layer {layer}")
                continue
            box = db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
            off = db.Region(box) - traced[layer]
            if not off.is_empty():
                bad.append(f"pin {net}: {layer} RECT {x0} {y0} {x1} {y1} is not on drawn {layer} "
                           f"of net {net} (uncovered {off.area() * dbu * dbu:.4f} um2 "
                           f"around {off.bbox().center() * dbu})")
    return bad


def move_pin_rect(text: str, pin: str, dx: float, dy: float) -> str:
    """Damage for the failure proof: the first PORT RECT of <pin> shifted by (dx, dy) um."""
    out, in_pin, done = [], False, False
    for ln in text.splitlines(keepends=True):
        s = ln.split()
        if s[:2] == ["PIN", pin]:
            in_pin = True
        elif s[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and not done and s and s[0] == "RECT":
            x0, y0, x1, y1 = (float(t) for t in s[1:5])
            ind = ln[:len(ln) - len(ln.lstrip())]
            ln = f"{ind}RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;\n"
            done = True
        out.append(ln)
    if not done:
        raise ValueError(f"pin {pin} has no RECT to move")
    return "".join(out)


# ------------------------------------------------------------ CLI ----------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m flintmux.views.lef",
        description="Write each cell's LEF from its built GDS into build/views/cells/<name>/ "
                    "(--commit: into cells/<name>/, the committed view; --check: compare the two).")
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--commit", action="store_true",
                      help="write the committed cells/<name>/<name>.lef (a deliberate view update)")
    mode.add_argument("--check", action="store_true",
                      help="exit 1 if a committed LEF differs from the regenerated one")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.build import build_cell
        from flintmux.layout.library import select
        stale = []
        for spec in select(a.cells, slices=True):
            t = time.monotonic()
            if a.check:
                diff = committed_difference(spec, build_cell(spec))
                if diff:
                    stale.append(spec.name)
                    print(f"[lef]   {spec.name:24s} STALE: {diff}")
                else:
                    print(f"[lef]   {spec.name:24s} committed = regenerated")
                continue
            out = generate(spec, out=lef_path(spec) if a.commit else None)
            print(f"[lef]   {spec.name:24s} {out}  ({time.monotonic() - t:.1f}s)")
        if stale:
            print(f"flintmux: error: {len(stale)} committed LEF differ from the layout "
                  f"({', '.join(stale)}); review, then `make views` to commit", file=sys.stderr)
            return 1
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
