"""Boolean expressions of a cell's function: `A & B`, `(A1 & A2) | B1`, `S ? A1 : A0`, `!A ^ B`.

Operators by rising precedence: `?:` (select), `|`, `^`, `&`, `!`/`~` (not); parentheses; names
like A, B1, S. A parsed expression is a nested tuple, evaluated by `evaluate`.
"""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9]*)|(.))")


class ExprError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        tok = m.group(1) or m.group(2)
        if tok is None:
            break
        if m.group(2) and tok not in "&|^!~()?:":
            raise ExprError(f"unexpected character {tok!r} in expression {text!r}")
        out.append(tok)
        pos = m.end()
    return out


def parse(text: str):
    """Parse `text` into ('var', name) / ('not', e) / ('and'|'or'|'xor', a, b) / ('mux', s, a1, a0)."""
    toks = _tokens(text)
    if not toks:
        raise ExprError(f"empty expression {text!r}")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(expected=None):
        nonlocal pos
        tok = peek()
        if tok is None or (expected and tok != expected):
            raise ExprError(f"expected {expected or 'an operand'} in expression {text!r}")
        pos += 1
        return tok

    def select():
        cond = binary(0)
        if peek() == "?":
            take("?")
            hi = select()
            take(":")
            lo = select()
            return ("mux", cond, hi, lo)
        return cond

    levels = [("|", "or"), ("^", "xor"), ("&", "and")]

    def binary(level):
        if level == len(levels):
            return unary()
        sym, name = levels[level]
        left = binary(level + 1)
        while peek() == sym:
            take(sym)
            left = (name, left, binary(level + 1))
        return left

    def unary():
        tok = peek()
        if tok in ("!", "~"):
            take()
            return ("not", unary())
        if tok == "(":
            take("(")
            e = select()
            take(")")
            return e
        if tok is None or not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", tok):
            raise ExprError(f"expected an operand at {tok!r} in expression {text!r}")
        take()
        return ("var", tok)

    tree = select()
    if pos != len(toks):
        raise ExprError(f"unparsed text from {toks[pos]!r} in expression {text!r}")
    return tree


def variables(tree) -> list[str]:
    """Input names in order of first appearance."""
    if tree[0] == "var":
        return [tree[1]]
    seen: list[str] = []
    for sub in tree[1:]:
        for v in variables(sub):
            if v not in seen:
                seen.append(v)
    return seen


def evaluate(tree, env: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return int(env[tree[1]])
    if op == "not":
        return 1 - evaluate(tree[1], env)
    if op == "mux":
        return evaluate(tree[2] if evaluate(tree[1], env) else tree[3], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def truth_table(tree, inputs: list[str]) -> list[tuple[dict[str, int], int]]:
    """Every input vector (first input most significant) with the function's value."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        rows.append((env, evaluate(tree, env)))
    return rows


def de_bruijn_pairs(symbols: int) -> list[int]:
    """A sequence of symbols in which every ordered pair (a, b), a == b included, occurs exactly
    once as neighbours: an Euler circuit of the complete digraph with loops (length symbols^2+1)."""
    if symbols == 1:
        return [0, 0]
    out_edges = {a: list(range(symbols)) for a in range(symbols)}
    stack, walk = [0], []
    while stack:   # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]
