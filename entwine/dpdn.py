"""Differential pull-down networks (DPDN) from a Boolean expression, and the no-float proof.

The DPDN sits between the two sense-amplifier source nodes and the common node W above the clocked
foot. Net names: W (common node), MQ (conducts to W when f = 1, so Q rises), MQB (conducts when
f = 0), internal nodes N1, N2, ...; gates are dual-rail literals `A` / `A_b`.

fully_connected(): a reduced ordered decision diagram laid out as switches. W is the root; a node
testing x has an x switch to its 1-child and an x_b switch to its 0-child; the 1 terminal is MQ and
the 0 terminal MQB. For any input, every node has exactly one conducting switch towards a terminal,
so the conducting graph is a forest with one terminal per tree: every internal node is tied to a
sense node every cycle, exactly one side reaches W, and the two sides never meet. Sharing of
sub-diagrams is the device sharing between the two halves (4 devices for and2, 6 for xor2).

plain(): the two halves built independently as series-parallel networks of f and !f: the textbook
DCVSL network whose internal nodes can float. entwine.prelayout measures it beside the fully
connected one (reports/dpdn.md); the tests put it into a copy of an extracted cell for the spread
check to catch (tests/planted_text.py).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import networkx as nx

from . import expr

W, MQ, MQB = "W", "MQ", "MQB"


@dataclass(frozen=True)
class Switch:
    gate: str   # dual-rail literal net, e.g. "A" or "A_b"
    a: str
    b: str


def rail(var: str, value: int) -> str:
    return var if value else f"{var}_b"


# --- fully connected: decision diagram --------------------------------------------------------

def _diagram(tree, order: list[str]):
    """Reduced ordered decision diagram: returns (root, nodes) with nodes[id] = (var, hi, lo)."""
    unique: dict[tuple, int] = {}
    nodes: dict[int, tuple] = {}

    def build(i: int, env: dict):
        if i == len(order):
            return ("T", expr.evaluate(tree, env))
        hi = build(i + 1, {**env, order[i]: 1})
        lo = build(i + 1, {**env, order[i]: 0})
        if hi == lo:
            return hi
        key = (order[i], hi, lo)
        if key not in unique:
            unique[key] = len(unique)
            nodes[unique[key]] = key
        return ("N", unique[key])

    return build(0, {}), nodes


def fully_connected(function: str, inputs: list[str]) -> list[Switch]:
    """Smallest decision-diagram DPDN over every variable order (inputs are few)."""
    tree = expr.parse(function)
    best = None
    for order in itertools.permutations(inputs):
        root, nodes = _diagram(tree, list(order))
        if best is None or len(nodes) < len(best[1]):
            best = (root, nodes)
    root, nodes = best
    if root[0] == "T":
        raise expr.ExprError(f"{function!r} is constant: no network to build")
    names: dict = {root: W}

    def net(ref):
        if ref[0] == "T":
            return MQ if ref[1] else MQB
        if ref not in names:
            names[ref] = f"N{len(names)}"
        return names[ref]

    switches = []
    for nid, (var, hi, lo) in sorted(nodes.items(), key=lambda kv: -kv[0]):
        here = net(("N", nid))
        switches.append(Switch(rail(var, 1), here, net(hi)))
        switches.append(Switch(rail(var, 0), here, net(lo)))
    return switches


# --- plain: independent series-parallel halves --------------------------------------------------

def _push_not(tree, negate=False):
    """Rewrite into and/or of literals (negation normal form), with xor and mux expanded."""
    op = tree[0]
    if op == "var":
        return ("lit", rail(tree[1], 0 if negate else 1))
    if op == "not":
        return _push_not(tree[1], not negate)
    if op == "xor":
        a, b = tree[1], tree[2]
        tree = ("or", ("and", a, ("not", b)), ("and", ("not", a), b))
        return _push_not(tree, negate)
    if op == "mux":
        s, hi, lo = tree[1], tree[2], tree[3]
        return _push_not(("or", ("and", s, hi), ("and", ("not", s), lo)), negate)
    flip = {"and": "or", "or": "and"}
    name = flip[op] if negate else op
    return (name, _push_not(tree[1], negate), _push_not(tree[2], negate))


def plain(function: str, inputs: list[str]) -> list[Switch]:
    tree = expr.parse(function)
    switches: list[Switch] = []
    count = itertools.count(1)

    def build(t, top: str, bottom: str):
        if t[0] == "lit":
            switches.append(Switch(t[1], top, bottom))
        elif t[0] == "or":
            build(t[1], top, bottom)
            build(t[2], top, bottom)
        else:  # and: series
            mid = f"N{next(count)}"
            build(t[1], top, mid)
            build(t[2], mid, bottom)

    build(_push_not(tree), MQ, W)
    build(_push_not(tree, negate=True), MQB, W)
    return switches


MAX_INPUTS = 4   # 2^n vectors, n! variable orders and an n-high stack above the foot


def check_inputs(function: str, inputs: list[str]) -> None:
    """Reject what would give a silently wrong network: rails written as inputs, undeclared or
    repeated inputs, and more inputs than a cell can stack."""
    used = expr.variables(expr.parse(function))
    for name in list(used) + list(inputs):
        if name.endswith("_b"):
            raise expr.ExprError(f"{name!r} in {function!r} is a complement rail, not an input: "
                                 f"write !{name[:-2]} on the input {name[:-2]}")
    if len(set(inputs)) != len(inputs):
        raise expr.ExprError(f"inputs {inputs} of {function!r} repeat a name")
    missing = [v for v in used if v not in inputs]
    if missing:
        raise expr.ExprError(f"{function!r} uses {missing}, which are not among the inputs {inputs}")
    if len(inputs) > MAX_INPUTS:
        raise expr.ExprError(f"{function!r} has {len(inputs)} inputs; at most {MAX_INPUTS} are supported")


def build(function: str, inputs: list[str], style: str = "full") -> list[Switch]:
    check_inputs(function, inputs)
    if style == "full":
        return fully_connected(function, inputs)
    if style == "plain":
        return plain(function, inputs)
    raise ValueError(f"unknown DPDN style {style!r} (full or plain)")


# --- the proof ---------------------------------------------------------------------------------

def conducting_graph(switches: list[Switch], env: dict[str, int]) -> nx.Graph:
    g = nx.Graph()
    g.add_nodes_from((W, MQ, MQB))   # present even when no switch reaches them
    for s in switches:
        g.add_nodes_from((s.a, s.b))
    for s in switches:
        var, neg = (s.gate[:-2], True) if s.gate.endswith("_b") else (s.gate, False)
        if env[var] ^ neg:
            g.add_edge(s.a, s.b)
    return g


def prove(switches: list[Switch], function: str, inputs: list[str]) -> list[str]:
    """Every failure, as 'input vector: what is wrong'. Empty means the network is proven:
    (a) exactly the side matching f reaches W, (b) no internal node is cut off from both sense
    nodes, (c) the two sense nodes are never joined."""
    tree = expr.parse(function)
    problems = []
    for env, f in expr.truth_table(tree, inputs):
        g = conducting_graph(switches, env)
        vec = " ".join(f"{k}={v}" for k, v in env.items())
        want, other = (MQ, MQB) if f else (MQB, MQ)
        if not nx.has_path(g, W, want):
            problems.append(f"{vec}: {want} does not reach {W} (f={f})")
        if nx.has_path(g, W, other):
            problems.append(f"{vec}: {other} reaches {W} (f={f})")
        if nx.has_path(g, MQ, MQB):
            problems.append(f"{vec}: {MQ} and {MQB} are joined")
        for node in sorted(g.nodes):
            if node in (W, MQ, MQB):
                continue
            if not (nx.has_path(g, node, MQ) or nx.has_path(g, node, MQB)):
                problems.append(f"{vec}: internal node {node} floats (no path to {MQ} or {MQB})")
    return problems
