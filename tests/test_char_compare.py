"""flintmux.char.compare: a new Liberty set against the committed one, within tolerances.
Equal sets pass; a delay moved past its tolerance, or a group lost, fails."""
from __future__ import annotations

import re
import shutil

from flintmux.char import compare
from flintmux.layout.build import BUILD
from flintmux.layout.template import ROOT

CELL, CORNER = "flintmux_tinv_1", "typ_1p20V_25C"
REL = f"cells/{CELL}/{CELL}_{CORNER}.lib"


def _copy_with(text: str, tag: str):
    root = BUILD / "compare_case" / tag
    if root.exists():
        shutil.rmtree(root)
    p = root / REL
    p.parent.mkdir(parents=True)
    p.write_text(text)
    return root


def _scale_first_cell_rise(text: str, factor: float) -> str:
    """The first value of the first cell_rise table, times `factor` (4 significant digits)."""
    k = text.index("cell_rise (")
    m = re.compile(r'values \( \\\n\s*"([0-9.]+)').search(text, k)
    v = float(m.group(1))
    return text[:m.start(1)] + f"{v * factor:.4g}" + text[m.end(1):]


def _run(root):
    return compare.compare(root, ROOT, [CELL], [CORNER])


def test_equal_set_passes():
    diffs = _run(_copy_with((ROOT / REL).read_text(), "same"))
    assert diffs and all(d.ok for d in diffs)


def test_delay_within_tolerance_passes_and_beyond_fails():
    text = (ROOT / REL).read_text()
    small = _run(_copy_with(_scale_first_cell_rise(text, 1.003), "small"))
    assert all(d.ok for d in small), [d for d in small if not d.ok][:3]
    big = _run(_copy_with(_scale_first_cell_rise(text, 1.5), "big"))
    bad = [d for d in big if not d.ok]
    assert len(bad) == 1 and bad[0].kind == "timing" and "cell_rise" in bad[0].place


def test_lost_group_fails():
    text = (ROOT / REL).read_text()
    cut = re.sub(r"\n    leakage_power \(\) \{.*?\n    \}", "", text, count=1, flags=re.S)
    assert cut != text
    diffs = _run(_copy_with(cut, "lost"))
    assert any(not d.ok and "leakage_power" in d.place for d in diffs)
