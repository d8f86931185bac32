"""The unmet list (reports/unmet.toml) is honest both ways against the goal checks, keeps its
schema, is printed by CI and gates `make release`."""
from __future__ import annotations

import os

import pytest

from flintmux.errors import FlowError
from flintmux.layout.build import BUILD
from flintmux.layout.template import ROOT
from flintmux.tools import run
from flintmux.verify import unmet

WORK = BUILD / "unmet"


@pytest.fixture(scope="module")
def results():
    return unmet.measure_all()


def test_schema():
    rows = unmet.load()
    for r in rows:
        assert tuple(r) == unmet.KEYS or set(r) == set(unmet.KEYS)


def test_list_is_honest(results):
    bad = unmet.honesty(unmet.load(), results)
    assert not bad, ("reports/unmet.toml disagrees with the goal checks (`python -m flintmux.verify.unmet "
                     "--write` rewrites it from them):\n" + "\n".join(bad))


def test_met_figure_left_in_the_list_is_caught(results):
    """A row for a goal that is met (tbuf_16 beats sg13g2_ebufn_4 today) must be removed."""
    fig = "flintmux_tbuf_16 area x delay vs the best kit tbuf (Liberty, typ and slow)"
    assert results[fig][0], f"{fig} is no longer met: pick another met goal for this test"
    row = dict(figure=fig, goal="x", measured=results[fig][1], command="x", issue="x")
    bad = unmet.honesty(unmet.load() + [row], results)
    assert bad == [f"row {fig!r} is met now ({results[fig][1]}): remove the row"], bad


def test_unmet_goal_without_a_row_is_caught(results):
    rows = unmet.load()
    assert rows, "the list is empty: nothing to remove in this test"
    bad = unmet.honesty(rows[1:], results)
    assert len(bad) == 1 and rows[0]["figure"] in bad[0] and "has no row" in bad[0], bad


def test_row_without_goal_check_stale_value_and_duplicate_are_caught(results):
    rows = [dict(r) for r in unmet.load()]
    rows[0]["measured"] = "9 Gb/s"
    rows.append(dict(figure="sermux eye height at 12 Gb/s", goal="x", measured="x", command="x", issue="x"))
    peer = next(r for r in rows if " area x delay" in r["figure"])
    rows.append(dict(peer, figure=peer["figure"] + " (again)"))
    bad = unmet.honesty(rows, results)
    assert any("measured by no goal check" in b for b in bad), bad
    assert any("update it" in b and rows[0]["figure"] in b for b in bad), bad
    assert any("keep one" in b for b in bad), bad


def test_goal_check_reads_its_source(tmp_path, monkeypatch):
    """The CI-time goal follows reports/ci_time.toml: a copy at 1100 s on 2 cores is met."""
    f = tmp_path / "ci_time.toml"
    f.write_text(unmet.CI_TIME.read_text().replace("seconds = ", "seconds = 1100 # was ", 1))
    monkeypatch.setattr(unmet, "CI_TIME", f)
    met, measured, keys = unmet._ci_time()
    assert met and measured.startswith("1100 s")


@pytest.mark.parametrize("text,err", [
    ('[[unmet]]\nfigure = "a"\ngoal = "b"\nmeasured = "c"\ncommand = "d"\n', "want exactly"),
    ('[[unmet]]\nfigure = "a"\ngoal = "b"\nmeasured = "c"\ncommand = "d"\nissue = ""\n', "non-empty"),
    ('[[unmet]]\nfigure = "a"\ngoal = "b"\nmeasured = 1.5\ncommand = "d"\nissue = 13\n', "non-empty"),
    ('[other]\nx = 1\n', "only [[unmet]]"),
])
def test_schema_errors_are_one_line(text, err, tmp_path):
    p = tmp_path / "unmet.toml"
    p.write_text(text)
    with pytest.raises(FlowError, match=err.replace("[", r"\[")):
        unmet.load(p)


def test_release_refused_while_the_list_holds_a_row():
    rows = unmet.load()
    r = run(["make", "-s", "release", f"VENV={ROOT / '.venv'}"], cell="release", step="make",
            log=WORK / "release.log", cwd=ROOT, env=dict(os.environ))
    if rows:
        lines = [ln for ln in r.stdout.splitlines() if ln.startswith("release refused")]
        assert r.returncode != 0 and len(lines) == 1, r.stdout
        assert not (BUILD / "release").exists() or not any((BUILD / "release").glob("*.tar.gz")), \
            "a refused release left a bundle behind"
    else:
        assert r.returncode == 0, r.stdout


def test_ci_prints_the_list_after_the_counts():
    text = (ROOT / ".ci" / "run").read_text()
    counts, listing = text.find("passed, {f + e} failed"), text.find("flintmux.verify.unmet")
    assert 0 < counts < listing, ".ci/run must print the unmet list after the test counts"
    r = run([ROOT / ".venv/bin/python", "-m", "flintmux.verify.unmet"], cell="list", step="unmet",
            log=WORK / "print.log", cwd=ROOT)
    assert r.returncode == 0 and r.stdout.startswith("unmet figures:"), r.stdout
    assert all(row["figure"] in r.stdout for row in unmet.load())


def test_bundle_contents_when_the_list_is_empty(gds, monkeypatch):
    """With an empty list (monkeypatched here) the bundle holds every view of every cell."""
    import tarfile

    from flintmux.layout.library import CELLS
    from flintmux.views import release
    monkeypatch.setattr(release.unmet, "load", lambda: [])
    monkeypatch.setattr(release, "RELEASE", WORK / "release")
    tar = release.bundle("0.0.test")
    names = tarfile.open(tar).getnames()
    for n in CELLS:
        for f in (f"lef/{n}.lef", f"gds/{n}.gds", f"verilog/{n}.v", f"cdl/{n}.cdl", f"datasheets/{n}.md",
                  f"lib/{n}_typ_1p20V_25C.lib"):
            assert f"flintmux-0.0.test/{f}" in names, f
    assert "flintmux-0.0.test/lib/flintmux_typ_1p20V_25C.lib" in names


def test_a_row_must_quote_todays_numbers_in_order():
    """A stale "4 Gb/s vs 5 Gb/s" does not pass for today's (5, 5); the same numbers in
    their order do."""
    from flintmux.verify.unmet import _unquoted
    assert _unquoted("4 Gb/s vs 5 Gb/s", ("5", "5")) == ["5"]
    assert _unquoted("5 Gb/s vs 5 Gb/s (equal)", ("5", "5")) == []
    assert _unquoted("1.14 typ, 1.16 slow", ("1.14", "1.16")) == []
    assert _unquoted("11.4 typ", ("1.4",)) == ["1.4"]
