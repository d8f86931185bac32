"""How much the kit's missing comma costs the Monte Carlo (issue 16, reports/mc.md).

In the kit's sg13g2_moslv_stat.lib, ``mc_sg13g2_lv_pmos_muew = 'gauss(sg13g2_lv_pmos_muew_norm,
0.0235  num_sigmas)'`` lacks a comma; ngspice then leaves the PMOS mobility factor at its
mean in every draw. This one-off writes a copy of that file with the comma added into
build/mc_comma/ (never into the repository or the kit) and runs flintmux.char.mc's typ
Monte Carlo (process + mismatch) on one cell twice, same seed: the kit as shipped, then
with the copy in its place. The difference between the two sigmas is what the missing
term is worth on that cell.

  python -m bench.mc_kit_comma [--samples 300] [CELL]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flintmux.char import mc  # noqa: E402
from flintmux.errors import FlowError  # noqa: E402
from flintmux.layout.library import get  # noqa: E402

STAT = "sg13g2_moslv_stat.lib"
BROKEN = "0.0235  num_sigmas"          # the kit's text (two blanks, no comma)
FIXED = "0.0235, num_sigmas"


def fixed_copy(out: Path) -> Path:
    src = mc._kit_lib().parent / STAT
    text = src.read_text()
    if BROKEN not in text:
        raise FlowError(f"{src}: the missing comma is not there any more (kit fixed?); nothing to measure")
    out.mkdir(parents=True, exist_ok=True)
    dst = out / STAT.replace(".lib", "_comma.lib")
    dst.write_text(text.replace(BROKEN, FIXED))
    return dst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", default="flintmux_dly2_1")
    ap.add_argument("--samples", type=int, default=300)
    ap.add_argument("--seed", type=int, default=mc.SEED)
    a = ap.parse_args(argv)
    out = ROOT / "build" / "mc_comma"
    try:
        fixed = fixed_copy(out)
        kit_stat = str(mc._kit_lib().parent / STAT)
        orig = mc.model_lines
        for tag, lines in (("kit as shipped", orig),
                           ("comma added", lambda m, c: [ln.replace(kit_stat, str(fixed)) for ln in orig(m, c)])):
            mc.model_lines = lines
            r = mc.run_cell(get(a.cell), "typ_1p20V_25C", "process+mismatch", a.samples, a.seed,
                            root=out / tag.replace(" ", "_"))
            print(f"{tag:15s} " + "  ".join(f"{x['arc']} {x['edge']}: mean {x['mean'] * 1e12:.1f} ps "
                                            f"sigma {x['sigma'] * 1e12:.2f} ps" for x in r["arcs"]))
        mc.model_lines = orig
    except (FlowError, ValueError) as exc:
        print(f"flintmux: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
