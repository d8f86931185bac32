"""Boolean functions as Liberty writes them, and the when/sdf_cond strings of a vector."""
from __future__ import annotations

import re

from flintmux.errors import FlowError


class Expr:
    """A Liberty boolean function: ! ' & * (space) | + ^ ( ) 0 1 and pin names."""

    _TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")

    def __init__(self, text: str):
        self.text = text
        self.toks = []
        pos = 0
        s = text.strip()
        while pos < len(s):
            m = self._TOK.match(s, pos)
            if not m or m.end() == pos:
                break
            pos = m.end()
            if m.group(1):
                self.toks.append(("id", m.group(1)))
            elif m.group(2):
                self.toks.append(("const", int(m.group(2))))
            elif m.group(3).strip():
                self.toks.append(("op", m.group(3)))
        self.i = 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise FlowError(f"cannot parse function '{text}' (stopped at token {self.i})")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "+"), ("op", "|")):
            self.i += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self.i += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            k, v = self._peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                self.i += 1
            elif not (k in ("id", "const") or (k, v) in (("op", "("), ("op", "!"))):
                return node
            node = ("and", node, self._not())     # juxtaposition is AND

    def _not(self):
        if self._peek() == ("op", "!"):
            self.i += 1
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == ("op", "'"):
            self.i += 1
            node = ("not", node)
        return node

    def _atom(self):
        k, v = self._peek()
        self.i += 1
        if k == "id":
            return ("id", v)
        if k == "const":
            return ("const", v)
        if (k, v) == ("op", "("):
            node = self._or()
            if self._peek() != ("op", ")"):
                raise FlowError(f"unbalanced parentheses in function '{self.text}'")
            self.i += 1
            return node
        raise FlowError(f"unexpected '{v}' in function '{self.text}'")

    def pins(self) -> set[str]:
        out, stack = set(), [self.tree]
        while stack:
            n = stack.pop()
            if n[0] == "id":
                out.add(n[1])
            elif n[0] != "const":
                stack.extend(n[1:])
        return out

    def __call__(self, v: dict[str, int]) -> int:
        def ev(n):
            op = n[0]
            if op == "id":
                if n[1] not in v:
                    raise FlowError(f"function '{self.text}' uses '{n[1]}', which is not an input")
                return int(v[n[1]])
            if op == "const":
                return n[1]
            if op == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self.tree)


def when_expr(vec: dict[str, int], pins) -> str:
    return "&".join(p if vec[p] else f"!{p}" for p in pins)


def sdf_cond(vec: dict[str, int], pins) -> str:
    return " && ".join(f"{p} == 1'b{vec[p]}" for p in pins)
