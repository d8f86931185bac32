"""Command line: python -m flintmux {build,drc,lvs,sim} [CELL ...]

Each prints one progress line per cell per step; errors are one line,
``flintmux: error: ...``, exit status 2.
"""
from __future__ import annotations

import argparse
import sys
import time

from flintmux.errors import FlowError


def _cmd_build(cells) -> int:
    from flintmux.layout.build import build_cell
    for spec in cells:
        t = time.monotonic()
        path = build_cell(spec)
        print(f"[build] {spec.name:24s} {path.relative_to(path.parents[2])}  ({time.monotonic() - t:.1f}s)")
    return 0


def _cmd_drc(cells) -> int:
    from flintmux.layout.build import build_cell
    from flintmux.verify.kit import run_drc
    t = time.monotonic()
    res = run_drc({s.name: build_cell(s) for s in cells})
    for k, n in sorted(res.by_block.items()):
        print(f"[drc]   {k}: {n}")
    print(f"[drc]   {len(cells)} cells, {res.total} violations ({time.monotonic() - t:.1f}s)")
    return 0 if res.ok else 1


def _cmd_lvs(cells) -> int:
    from flintmux.layout.build import BUILD, build_cell
    from flintmux.verify.kit import run_lvs
    bad = 0
    for s in cells:
        t = time.monotonic()
        r = run_lvs(s.name, build_cell(s), s.cdl, BUILD / "lvs" / s.name)
        bad += not r.ok
        print(f"[lvs]   {s.name:24s} {r.message} ({time.monotonic() - t:.1f}s)")
    return 1 if bad else 0


def _cmd_sim(cells) -> int:
    from flintmux.layout.build import BUILD, build_cell
    from flintmux.verify.funcsim import functional_check
    from flintmux.verify import biasdc
    from flintmux.verify.kit import extract
    bad = 0
    for s in cells:
        if not s.outputs:
            # no logic (a bias cell): its stated DC test against its datasheet figures
            for corner in ("typ", "slow", "fast"):
                probs = biasdc.compare_dc(biasdc.bias_dc(s, corner, workdir=BUILD / "sim" / s.name / "dc"),
                                          biasdc.load()[s.name][biasdc.corner_name(corner)])
                bad += bool(probs)
                print(f"[sim]   {s.name:24s} {corner:4s} DC " + ("matches the datasheet" if not probs else "; ".join(probs)))
            continue
        net = extract(s.name, build_cell(s), BUILD / "ext" / s.name)
        for corner in ("typ", "slow"):
            vectors, warmup = s.sim_vectors()
            hold = (biasdc.hold(s, corner, workdir=BUILD / "sim" / s.name / f"bias_{corner}")
                    if s.bias and s.bias.cell != s.name else None)
            r = functional_check(cell=s.name, spice_path=net, verilog_path=s.verilog,
                                 inputs=list(s.inputs), outputs=list(s.outputs), corner=corner,
                                 workdir=BUILD / "sim" / s.name / corner, vectors=vectors,
                                 warmup=warmup, hold=hold)
            bad += not r.ok
            print(f"[sim]   {s.name:24s} {corner:4s} {r.message}")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux", description=__doc__.splitlines()[0])
    ap.add_argument("command", choices=["build", "drc", "lvs", "sim"])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    a = ap.parse_args(argv)
    try:
        from flintmux.layout.library import select
        cells = select(a.cells, slices=a.command == "build")
        return {"build": _cmd_build, "drc": _cmd_drc, "lvs": _cmd_lvs, "sim": _cmd_sim}[a.command](cells)
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
