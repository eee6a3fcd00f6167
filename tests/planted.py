"""Deliberate test bugs: each function returns a damaged copy of a netlist's text, for a test that
must see its check fail on it. Nothing in entwine/ calls these; the product never plants a fault.

- scaled: one device's W or L (or its parallel group's) times a factor (LVS must fail just past netgen's 1 % tolerance and pass
  just inside it);
- ports_swapped: two names swapped in a cell's .subckt line, the body unchanged (LVS by position must
  fail: every positional use of the cell would connect them crossed).
"""
from __future__ import annotations

import re


def _cards(text: str) -> list[str]:
    return text.splitlines()


def _device_key(card: str) -> tuple:
    """What netgen merges parallel devices by: model, gate, bulk, L and the unordered drain/source."""
    words = card.split()
    params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
    return words[5], words[2], words[4], params.get("l"), frozenset((words[1], words[3]))


def parallel_group(text: str) -> list[str]:
    """The devices of the netlist's smallest parallel group (one device where one has no parallel
    twin): netgen sums parallel W, so scaling one of n twins moves the sum by only 1/n of the damage;
    a whole group scaled moves it by all of it (clkbuf_8 has no device without a twin)."""
    devices = [c for c in _cards(text) if c[:1] in "Xx" and len(c.split()) > 6 and "w=" in c]
    groups: dict = {}
    for card in devices:
        groups.setdefault(_device_key(card), []).append(card.split()[0])
    if not groups:
        raise ValueError("no device with a w= field")
    return min(groups.values(), key=len)


def scaled(text: str, devices: list[str], param: str, factor: float) -> str:
    """DELIBERATE TEST BUG: each of `devices`' `param` (w or l) times `factor`; must trip LVS past 1 %."""
    out, hit = [], 0
    for card in _cards(text):
        if card.split()[:1] and card.split()[0] in devices:
            card, n = re.subn(rf"(?<=\s){param}=([0-9.eE+-]+)",
                              lambda m: f"{param}={float(m.group(1)) * factor:.6g}", card)
            hit += n
        out.append(card)
    if hit != len(devices):
        raise ValueError(f"{devices}: {hit} {param}= fields")
    return "\n".join(out) + "\n"


def ports_swapped(text: str, cell: str, a: str, b: str) -> str:
    """DELIBERATE TEST BUG: ports `a` and `b` swapped in `cell`'s .subckt line; must trip LVS by position."""
    out, hit = [], 0
    for card in _cards(text):
        words = card.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            i, j = words.index(a), words.index(b)
            words[i], words[j] = words[j], words[i]
            card, hit = " ".join(words), hit + 1
        out.append(card)
    if hit != 1:
        raise ValueError(f"{cell}: {hit} .subckt lines")
    return "\n".join(out) + "\n"
