"""The release bundle: ``make release`` (``python -m flintmux.views.release``).

Refuses, with one line, while reports/unmet.toml holds a row (a release claims every
figure it states). Otherwise writes build/release/flintmux-<version>/ with
lef/ lib/ verilog/ cdl/ gds/ datasheets/ (the committed views, the GDS built from
source by ``make build``) and build/release/flintmux-<version>.tar.gz. The bundle is
assembled in a temporary folder and moved into place, so a failed run leaves nothing
that looks finished.
"""
from __future__ import annotations

import argparse
import shutil
import sys
import tarfile
import tempfile
from pathlib import Path

from flintmux import __version__
from flintmux.errors import FlowError
from flintmux.layout.build import BUILD, GDS_DIR
from flintmux.layout.library import CELLS
from flintmux.layout.template import ROOT
from flintmux.verify import unmet

RELEASE = BUILD / "release"


def bundle(version: str = __version__) -> Path:
    rows = unmet.load()
    if rows:
        raise FlowError(f"release refused: {len(rows)} unmet figure(s) in reports/unmet.toml "
                        f"(first: {rows[0]['figure']}); meet them or the release states a figure it does not meet")
    name = f"flintmux-{version}"
    RELEASE.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=RELEASE))
    try:
        files = {"lib": sorted((ROOT / "lib").glob("*.lib"))}
        for spec in CELLS.values():
            gds = GDS_DIR / f"{spec.name}.gds"
            if not gds.is_file():
                raise FlowError(f"{gds} missing; run `make build` first")
            files.setdefault("gds", []).append(gds)
            files.setdefault("lef", []).append(spec.folder / f"{spec.name}.lef")
            files.setdefault("verilog", []).append(spec.verilog)
            files.setdefault("cdl", []).append(spec.cdl)
            files.setdefault("lib", []).extend(sorted(spec.folder.glob(f"{spec.name}_*.lib")))
            files.setdefault("datasheets", []).append((spec.folder / "datasheet.md", f"{spec.name}.md"))
        for kind, items in files.items():
            (tmp / kind).mkdir()
            for it in items:
                src, dst = it if isinstance(it, tuple) else (it, it.name)
                if not src.is_file():
                    raise FlowError(f"{src} missing; the release bundles committed views only")
                shutil.copy2(src, tmp / kind / dst)
        (tmp / "VERSION").write_text(f"{version}\n")
        out = RELEASE / name
        if out.exists():
            shutil.rmtree(out)
        tmp.rename(out)
        tar = RELEASE / f"{name}.tar.gz"
        with tarfile.open(tar.with_suffix(".part"), "w:gz") as t:
            t.add(out, arcname=name)
        tar.with_suffix(".part").rename(tar)
        return tar
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flintmux.views.release", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    try:
        print(f"[release] {bundle()}")
    except FlowError as exc:
        print(f"flintmux: error: {exc}" if not str(exc).startswith("release refused") else str(exc),
              file=sys.stderr)
        return 1 if str(exc).startswith("release refused") else 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
