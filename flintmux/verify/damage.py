"""Damaged copies of good cells, made in build/ to prove each check can fail."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from flintmux.layout.tech import GRID, LAYERS, RULES
from flintmux.verify.kit import fmt_um


def spacing_cut(gds: Path, cell: str, out: Path, layer: str = "Metal1", rule: str = "M1.b",
                short_by: float = GRID, clear: dict[str, str] | None = None) -> tuple[float, float]:
    """Close a gap between two <layer> shapes to (rule - short_by) um: by default one
    manufacturing grid step (GRID) below the rule, a copy DRC must flag; short_by=0 leaves it
    exactly at the rule, a copy DRC must not flag. `rule` is the layer's space rule, its width
    rule the same name with ".a" (M1.b -> M1.a, Gat.b -> Gat.a).

    The gap: the narrowest one wider than the rule (by a grid step at least, up to 3 x the rule)
    where two edges face each other over at least the layer's minimum width, and a box grown
    from one shape into it down to one grid step below the rule comes near no other shape, and
    no shape of another layer nearer than its rule in `clear` ({layer: rule}, e.g. GatPoly kept
    Gat.d from Activ: a gate grown over Activ would break rules of other layers, not only
    `rule`). So the copies at the rule and below it close the same gap and differ by that one
    grid step, and only `rule` can be broken. Returns the (x, y) of the damage.
    """
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer])
    reg = db.Region(c.begin_shapes_rec(li)).merged()
    near = [(db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[l]))).merged(), round(RULES[r] / ly.dbu))
            for l, r in (clear or {}).items()]
    space = round(RULES[rule] / ly.dbu)
    grid = round(GRID / ly.dbu)
    keep = round((RULES[rule] - short_by) / ly.dbu)
    if keep > space or keep % grid:
        raise ValueError(f"{cell}: a gap of {rule} - {short_by} um is wider than {rule} or off the {GRID} um grid")
    run = RULES[rule.split(".")[0] + ".a"] / ly.dbu     # the layer's width rule: M1.b -> M1.a, Gat.b -> Gat.a

    def grown(p: db.EdgePair, keep: int) -> db.Box:
        """The box that leaves the gap of edge pair p `keep` wide."""
        gap = p.bbox()
        if p.first.dx() == 0:               # vertical edges: shapes left and right
            return db.Box(gap.left, gap.bottom, gap.right - keep, gap.top)
        return db.Box(gap.left, gap.bottom, gap.right, gap.top - keep)

    def alone(p: db.EdgePair) -> bool:
        """Closed to one grid step below the rule, the box touches and nears no shape but the
        two of the gap (without the facing shape the copy has no gap below the rule), and
        nears the facing shape nowhere but across the gap."""
        gap, box = p.bbox(), grown(p, space - grid)
        far = next(e for e in (p.first, p.second) if (e.x1 == gap.right if e.dx() == 0 else e.y1 == gap.top))
        others = reg - reg.interacting(db.Edges([far]))
        after = (others + db.Region(box)).merged()
        return (after.count() == others.count() and after.space_check(space).is_empty()
                and all(v.distance() == space - grid for v in (reg + db.Region(box)).merged().space_check(space).each())
                and all(o.interacting(db.Region(box.enlarged(d - 1, d - 1))).is_empty() for o, d in near))

    pairs = sorted((p for p in reg.space_check(3 * space, False, db.Metrics.Projection).each()
                    if p.distance() >= space + grid and min(p.first.length(), p.second.length()) >= run
                    and (p.first.dx() == p.second.dx() == 0 or p.first.dy() == p.second.dy() == 0)
                    and not any(v % grid for v in (p.bbox().left, p.bbox().right, p.bbox().bottom, p.bbox().top))),
                   key=lambda p: (p.distance(), -p.bbox().area()))
    pair = next((p for p in pairs if alone(p)), None)
    if pair is None:
        raise ValueError(f"{cell}: no {layer} gap between {RULES[rule]} + {GRID} and {3 * RULES[rule]:g} um "
                         f"({rule}) to close alone")
    box = grown(pair, keep)
    c.shapes(li).insert(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return box.center().x * ly.dbu, box.center().y * ly.dbu


def change_gate_net(cdl: Path, out: Path, device: str, new_gate: str) -> None:
    """Copy a CDL with one transistor's gate moved to another net."""
    lines = cdl.read_text().splitlines()
    hit = False
    for i, ln in enumerate(lines):
        f = ln.split()
        if f and f[0] == device:
            f[2] = new_gate
            lines[i] = " ".join(f)
            hit = True
    if not hit:
        raise ValueError(f"device {device} not found in {cdl}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def swap_labels(gds: Path, cell: str, out: Path, a: str, b: str, layer: str = "Metal1") -> None:
    """Swap two pin labels (text and pin shape stay; names trade places)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer + ".text"])
    seen = set()
    for sh in c.shapes(li).each():
        if sh.is_text() and sh.text_string in (a, b):
            seen.add(sh.text_string)
            sh.text_string = b if sh.text_string == a else a
    if seen != {a, b}:
        raise ValueError(f"{cell}: labels {a} and {b} not both found")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def remove_via(gds: Path, cell: str, out: Path, x: float, y: float, layer: str = "Via1") -> None:
    """Delete the one via (or Cont, with layer="Cont") at (x, y)."""
    _remove_cut(gds, cell, out, x, y, layer)


def _remove_cut(gds: Path, cell: str, out: Path, x: float, y: float, layer: str) -> None:
    """Delete the one via at (x, y): a cut node (the wire on either side stays)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer])
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hits = [sh for sh in c.shapes(li).each() if sh.bbox().contains(p)]
    if len(hits) != 1:
        raise ValueError(f"{cell}: expected one {layer} at ({x}, {y}), found {len(hits)}")
    c.shapes(li).erase(hits[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def cdl_step(text: str, device: str, param: str, steps: int) -> tuple[str, float, float]:
    """A copy of a CDL text with one device's ``param`` (w or l, in um) moved by ``steps``
    manufacturing grid steps (GRID, the kit's grid from c4m's technology): one step is the
    smallest change a drawn width or length can make, and the kit deck compares W and L with no
    tolerance. Returns (the copy, the old value, the new value)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if not f or f[0] != device:
            continue
        m = re.search(rf"(?<=\s){param}=([0-9.]+)u\b", ln, re.I)
        if m is None:
            raise ValueError(f"device {device} has no {param}=<value>u")
        old = float(m.group(1))
        new = round(old + steps * GRID, 4)
        if new <= 0:
            raise ValueError(f"device {device}: {param} {old} moved by {steps} grid steps is not positive")
        lines[i] = ln[:m.start(1)] + fmt_um(new) + ln[m.end(1):]
        return "\n".join(lines) + "\n", old, new
    raise ValueError(f"device {device} not found")


# the kit's device models a hand CDL can hold (MOS lv/hv, the poly and silicide resistors)
KIT_MODELS = re.compile(r"sg13_(lv|hv)_[np]mos|rppd|rsil|rhigh", re.I)


def first_devices(text: str) -> dict[str, str]:
    """{model: the first device of that model} in a CDL text: one device of each kind the
    cell has (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_*, rppd, ...)."""
    out: dict[str, str] = {}
    for ln in text.splitlines():
        f = ln.split()
        if len(f) < 4 or f[0][:1].upper() not in "MR":
            continue
        model = next((t for t in f[3:] if KIT_MODELS.fullmatch(t)), None)
        if model:
            out.setdefault(model.lower(), f[0])
    return out
