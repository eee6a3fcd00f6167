"""Deliberate test bugs: each function returns (or writes) a damaged copy of a product's text, for a
test that must see its check fail on it. Nothing in entwine/ calls these; the product never plants
a fault.

- nets_swapped: nets exchanged inside an extracted cell (the logic check must fail);
- plain_dpdn: the plain DPDN in place of the extracted fully connected one (the spread check must
  fail, the logic check must not);
- scaled_arc_table: one Liberty table times a factor (the re-simulation and the datasheet's delays
  must disagree with it);
- inverted_models: every Verilog model's function inverted (both comparisons of the model must fail);
- inverted_truth_table: a datasheet page's truth table with the function inverted (the check of the
  printed table against the catalogue must fail).
"""
from __future__ import annotations

import re
import statistics
from pathlib import Path

from entwine import dpdn, expr, schematic
from entwine.catalogue import Cell
from entwine.views import libcheck, verilog


def nets_swapped(text: str, cell: str, pairs: list[tuple[str, str]]) -> str:
    """DELIBERATE TEST BUG: the nets of each pair exchanged everywhere inside `cell`'s subcircuit
    body (its .subckt line unchanged), as if the pins were wired crossed: a bench that drives pin a
    drives what b reached. Must trip the logic check."""
    swap = {**{a: b for a, b in pairs}, **{b: a for a, b in pairs}}
    out, inside, hits = [], False, {n: 0 for n in swap}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and not line.startswith("*") and swap.keys() & set(words):
            for w in swap.keys() & set(words):
                hits[w] += 1
            line = " ".join(swap.get(w, w) for w in words)
        out.append(line)
    if not all(hits.values()):
        raise ValueError(f"{cell}: nets not in the body: {[n for n, k in hits.items() if not k]}")
    return "\n".join(out) + "\n"


def plain_dpdn(cell: Cell, pex: Path, out: Path) -> Path:
    """DELIBERATE TEST BUG: the extracted netlist written to `out` with its DPDN (the nfets gated by
    data rails) replaced by the plain network of dpdn.plain, whose internal nodes can float: the
    same W/MQ/MQB, new internal nodes PL_N*, devices of the DPDN's width with the mean junction area
    and perimeter of the extracted DPDN devices. Capacitors on the fully connected network's
    internal nodes, which no longer exist, are dropped. Must trip the spread check (its logic stays
    right, so the logic check cannot)."""
    text = pex.read_text()
    lines = text.splitlines()
    rails = set(cell.data_pins)
    dev = [i for i, ln in enumerate(lines) if ln.startswith("X") and len(ln.split()) > 5
           and ln.split()[2] in rails]
    if not dev:
        raise ValueError(f"{pex.name}: no DPDN devices (gates on {sorted(rails)})")
    keep = [ln for i, ln in enumerate(lines) if i not in set(dev)]
    kept_nets = {n for ln in keep if ln.startswith("X") for n in ln.split()[1:5]}
    old_nets = {n for i in dev for n in lines[i].split()[1:5:2]}   # drain and source
    gone = old_nets - kept_nets - {dpdn.W, dpdn.MQ, dpdn.MQB}
    params = {}
    for i in dev:
        for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[i]):
            params.setdefault(k, []).append(float(v))
    junction = " ".join(f"{k}={statistics.fmean(params[k]):.5g}" for k in ("ad", "pd", "as", "ps") if k in params)

    def net(n: str) -> str:
        return n if n in (dpdn.W, dpdn.MQ, dpdn.MQB) else f"PL_{n}"

    new = [f"XPL{i} {net(sw.a)} {sw.gate} {net(sw.b)} VNB {schematic.NFET} {junction} "
           f"w={cell.sizes.dpdn_n:g} l={schematic.L_UM:g}"
           for i, sw in enumerate(dpdn.build(cell.function.expression, cell.inputs, "plain"))]
    body = [ln for ln in keep if not (ln.startswith("C") and set(ln.split()[1:3]) & gone)]
    at = next(i for i, ln in enumerate(body) if ln.lower().startswith(".ends"))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(["* deliberate test bug: plain DPDN in place of the extracted fully connected one",
                              *body[:at], *new, *body[at:]]) + "\n")
    return out


def scaled_arc_table(text: str, cell: str, pin: str, related: str, timing_type: str, name: str,
                     factor: float) -> str:
    """DELIBERATE TEST BUG: a copy of the Liberty text with one table's values multiplied by
    `factor`; must trip the off-grid re-simulation (libcheck.resim_failures) and the datasheet's
    delay check."""
    cstart = re.search(rf'\bcell\s*\(\s*"{re.escape(cell)}"\s*\)', text).start()
    pstart = re.search(rf'\bpin\s*\(\s*"{re.escape(pin)}"\s*\)', text[cstart:]).start() + cstart
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[pstart:]):
        tstart = pstart + m.start()
        body = libcheck.group_body(text, tstart)
        if (libcheck.attribute(body, "related_pin"), libcheck.attribute(body, "timing_type")) == (related, timing_type):
            tab = re.search(rf"\b{name}\s*\([^)]*\)\s*\{{", text[tstart:]).start() + tstart
            vals = re.search(r"values\s*\((.*?)\)\s*;", text[tab:], re.S)
            a, b = tab + vals.start(1), tab + vals.end(1)
            scaled = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group(0)) * factor:.7f}", text[a:b])
            return text[:a] + scaled + text[b:]
    raise ValueError(f"no {timing_type} arc {related} -> {pin} in {cell}")


# where each kind's model (entwine.views.verilog.BEHAVIOUR) assigns its function
FUNCTION_AT = {"sabl": "q_r = {};", "entry": "q_r = {};", "exit": "q_r = {};", "clkbuf": "? {} : 1'bx;"}


def inverted_models(text: str, cells: list[Cell]) -> str:
    """DELIBERATE TEST BUG: a copy of the Verilog library text in which every cell's model computes
    the inverse of its function (Q = !f); must trip the comparison of the model with the expression
    and with ngspice."""
    for c in cells:
        f = verilog.verilog_expr(expr.parse(c.function.expression))
        start = text.index(f"module {c.name} (")
        end = text.index("endmodule", start)
        right, wrong = FUNCTION_AT[c.kind].format(f), FUNCTION_AT[c.kind].format(f"~{f}")
        if text[start:end].count(right) != 1:
            raise ValueError(f"{c.name}: {text[start:end].count(right)} times {right!r}")
        text = text[:start] + text[start:end].replace(right, wrong) + text[end:]
    return text


def inverted_truth_table(page: str, cell: Cell) -> str:
    """DELIBERATE TEST BUG: a copy of a datasheet page whose truth table gives the inverse of the
    function: every output 0/1 flipped, except in the precharge row (CLK 0), which does not depend
    on it. Must trip datasheet.truth_mismatches."""
    head_at = page.index("## Truth table")
    lines = page[head_at:].split("\n")
    k = next(i for i, ln in enumerate(lines) if ln.startswith("|"))
    head = [h.strip() for h in lines[k].strip().strip("|").split("|")]
    flipped = 0
    for i in range(k + 2, len(lines)):
        if not lines[i].startswith("|"):
            break
        row = [c.strip() for c in lines[i].strip().strip("|").split("|")]
        if dict(zip(head, row)).get("CLK") == "0":
            continue
        for j, h in enumerate(head):
            if h in cell.outputs and row[j] in ("0", "1"):
                row[j], flipped = str(1 - int(row[j])), flipped + 1
        lines[i] = "| " + " | ".join(row) + " |"
    if not flipped:
        raise ValueError(f"{cell.name}: no output value in the truth table")
    return page[:head_at] + "\n".join(lines)
