"""The package's layers (README: Layout): each layer imports only from itself and the
layers below it, and no two modules import each other, directly or through others."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

PKG = Path(__file__).resolve().parents[1] / "flintmux"
# lower number = lower layer; the foundation modules sit at the package top
RANK = {"": 0, "layout": 1, "verify": 2, "views": 2, "char": 3, "block": 4, "cli": 5}


def _modules(root: Path = PKG) -> dict[str, Path]:
    out = {}
    for p in root.rglob("*.py"):
        parts = p.relative_to(root.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        out[name] = p
    return out


def _imports(name: str, path: Path, known) -> set[str]:
    """Every flintmux module `name` imports, at top level or inside functions."""
    pkg = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                up = pkg.split(".")[: len(pkg.split(".")) - node.level + 1]
                base = ".".join(up + ([base] if base else []))
            for a in node.names:
                cand = f"{base}.{a.name}"
                found.add(cand if cand in known else base)
        elif isinstance(node, ast.Import):
            found.update(a.name for a in node.names)
    return {m for m in found if m in known and m != name}


def layer(module: str) -> str:
    parts = module.split(".")
    if parts[1:] == ["__main__"]:      # python -m flintmux: the command line sits on top
        return "cli"
    return parts[1] if len(parts) > 2 or (len(parts) == 2 and parts[1] in RANK) else ""


def graph(root: Path = PKG) -> dict[str, set[str]]:
    mods = _modules(root)
    return {m: _imports(m, p, mods) for m, p in mods.items()}


def violations(g) -> list[str]:
    bad = []
    for m, deps in g.items():
        for d in deps:
            if RANK[layer(d)] > RANK[layer(m)]:
                bad.append(f"{m} (layer {layer(m) or 'top'}) imports {d} from the higher layer {layer(d)}")
    return bad


def cycles(g) -> list[list[str]]:
    out, state = [], {}

    def visit(m, stack):
        state[m] = 1
        for d in sorted(g.get(m, ())):
            if state.get(d) == 1:
                out.append(stack[stack.index(d):] + [d])
            elif d not in state:
                visit(d, stack + [d])
        state[m] = 2

    for m in sorted(g):
        if m not in state:
            visit(m, [m])
    return out


def test_layers_import_only_downwards():
    bad = violations(graph())
    assert not bad, "\n".join(bad)


def test_no_import_circles():
    c = cycles(graph())
    assert not c, "import circle(s): " + "; ".join(" -> ".join(x) for x in c)


def test_the_checks_can_fail(tmp_path):
    """A planted upward import and a planted circle are both found."""
    for sub in ("layout", "char"):
        (tmp_path / "flintmux" / sub).mkdir(parents=True)
        (tmp_path / "flintmux" / sub / "__init__.py").write_text("")
    (tmp_path / "flintmux" / "__init__.py").write_text("")
    (tmp_path / "flintmux" / "layout" / "a.py").write_text("from flintmux.char import b\n")
    (tmp_path / "flintmux" / "char" / "b.py").write_text("from flintmux.layout import a\n")
    g = graph(tmp_path / "flintmux")
    assert violations(g) == ["flintmux.layout.a (layer layout) imports flintmux.char.b from the higher layer char"]
    assert cycles(g)


if __name__ == "__main__":
    pytest.main([__file__])
