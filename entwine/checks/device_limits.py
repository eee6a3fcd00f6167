"""Device voltage limits (the issue "Cells right whenever their inputs arrive", part "Device limits"): every
transistor of a clocked cell stays inside the range
where the kit's 1.8 V device models are valid.

The limits are the SkyWater SKY130 PDK documentation's, "Device Details" (docs/rules/device-details.rst
of google/skywater-pdk), sections "1.8V NMOS FET" (sky130_fd_pr__nfet_01v8) and "1.8V high-VT PMOS
FET" (sky130_fd_pr__pfet_01v8_hvt), "Operating Voltages where SPICE models are valid":
  nfet_01v8      V_DS 0 to 1.95 V,  V_GS 0 to 1.95 V,  V_BS +0.3 to -1.95 V
  pfet_01v8_hvt  V_DS 0 to -1.95 V, V_GS 0 to -1.95 V, V_BS -0.1 to +1.95 V
(the kit installed here carries the models, not this text). Applied at every instant, the source
being the channel terminal nearer the body's rail (the lower one of an nfet, the higher of a pfet),
so each limit covers both channel terminals:
  - channel: |V_D - V_S| <= VMAX;
  - gate oxide: |V_G - V_X| <= VMAX for X = D and S (the V_GS range taken as a magnitude: a gate below
    its source is the off state every stacked device of a CMOS cell sees);
  - body junctions: a channel terminal at most FORWARD_N below an nfet's body (V_BS <= +0.3 V) or
    FORWARD_P above a pfet's (V_BS >= -0.1 V), and at most VMAX reverse-biased.
What stresses them in SABL: a DPDN internal node precharged to VDD floats once CLK rises, and the
rails rising on its switches' gates couple it above VDD (the shared notes 'Late (domino) arrival in the
SABL gate: what goes wrong, and what was measured to fix it', sections 'Circuit changes tried' and
'What carries the fix at ss').

The measurement rides on the late-arrival runs (entwine.checks.late_arrival), the cell's most varied
bench: every ngspice run there also measures the highest and lowest difference of every node pair a
device spans (probe_lines), and judge() turns them into violations. Pure functions only.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

VMAX = 1.95        # |V_DS|, |V_GS| and reverse junction bias of both 1.8 V devices
FORWARD_N = 0.3    # nfet_01v8: V_BS up to +0.3 V
FORWARD_P = 0.1    # pfet_01v8_hvt: V_BS down to -0.1 V
DOCUMENT = ("SkyWater SKY130 PDK documentation, Device Details (docs/rules/device-details.rst), "
            "'1.8V NMOS FET' and '1.8V high-VT PMOS FET': Operating Voltages where SPICE models are valid")


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str       # "n" or "p"
    d: str
    g: str
    s: str
    b: str


MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}   # the devices judged
PASSIVE = "CcRr*"   # element letters that are no device: capacitance, resistance, comments


def cards(text: str) -> list[str]:
    """The netlist's cards, '+' continuation lines joined to the card they continue."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def fets(netlist: Path, cell: str) -> list[Fet]:
    """The transistors of `cell`'s subcircuit in an extracted (or schematic) netlist. Any other
    element in it that is not a capacitance or resistance (another model, a diode, a card too short
    to read) raises: a device that is not judged is never a pass."""
    out, inside, found = [], False, False
    for line in cards(netlist.read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] not in PASSIVE:
            if words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MODELS:
                raise ValueError(f"{netlist.name}: {cell}: a device line the limits cannot judge: {line.strip()!r}")
            out.append(Fet(words[0], MODELS[words[5]], *words[1:5]))
    if not found:
        raise ValueError(f"{netlist.name}: no subcircuit {cell}")
    return out


def require_every_device(devices: list[Fet], expected: int, cell: str) -> None:
    """The devices read from the extraction are as many as the schematic's: one lost to the reader
    (or one the extraction added) is a failed run, never a device left unjudged."""
    if len(devices) != expected:
        raise ValueError(f"{cell}: {len(devices)} transistors read from the extracted netlist, "
                         f"the schematic has {expected}")


def node(net: str, pins: list[str], instance: str = "xdut") -> str:
    """The deck's name of a net of the instance: a pin is the top-level node of its own name."""
    return net.lower() if net in pins else f"{instance}.{net}".lower()


def pairs(devices: list[Fet]) -> list[tuple[str, str]]:
    """Every net pair a device spans (d-s, g-d, g-s, b-d, b-s), once, in a fixed order."""
    seen = []
    for f in devices:
        for a, b in ((f.d, f.s), (f.g, f.d), (f.g, f.s), (f.b, f.d), (f.b, f.s)):
            if a != b and (a, b) not in seen and (b, a) not in seen:
                seen.append((a, b))
    return seen


def probe_lines(devices: list[Fet], pins: list[str]) -> list[str]:
    """ngspice .control lines (after `run`): the highest and lowest of V(a) - V(b) over the run, for
    every pair; results dlhi<k> / dllo<k>. The difference is a vector of its own (dl<k>): ngspice's
    meas does not take v(a,b) of a subcircuit's inner node."""
    out = []
    for k, (a, b) in enumerate(pairs(devices)):
        va, vb = node(a, pins), node(b, pins)
        out += [f"let dl{k} = v({va}) - v({vb})", f"meas tran dlhi{k} max dl{k}", f"meas tran dllo{k} min dl{k}"]
    return out


def spans(devices: list[Fet], meas: dict) -> dict[tuple[str, str], tuple[float, float]]:
    """{(a, b): (lowest, highest) of V(a) - V(b)} from the run's measurements; a missing one raises."""
    out = {}
    for k, pair in enumerate(pairs(devices)):
        hi, lo = meas.get(f"dlhi{k}"), meas.get(f"dllo{k}")
        if hi is None or lo is None:
            raise ValueError(f"device-limit probe {pair[0]}-{pair[1]} printed no result")
        out[pair] = (lo, hi)
    return out


def extremes(span: dict, a: str, b: str) -> tuple[float, float]:
    """(lowest, highest) of V(a) - V(b), read either way round (0 for a net against itself)."""
    if a == b:
        return 0.0, 0.0
    if (a, b) in span:
        return span[(a, b)]
    lo, hi = span[(b, a)]
    return -hi, -lo


@dataclass(frozen=True)
class Excess:
    device: str
    what: str        # "channel", "gate-drain", "gate-source", "junction forward", "junction reverse"
    value: float     # the stress, V (positive)
    limit: float
    nets: str = ""   # the two nets across which it was measured, "high-low"

    @property
    def over(self) -> float:
        return self.value - self.limit

    def text(self) -> str:
        return f"{self.device} {self.what} {self.nets} {self.value:.2f} V > {self.limit:g} V".replace("  ", " ")


def magnitude(span: dict, a: str, b: str) -> tuple[float, str]:
    """(largest |V(a) - V(b)|, 'high-low' nets of that instant)."""
    lo, hi = extremes(span, a, b)
    return (hi, f"{a}-{b}") if hi >= -lo else (-lo, f"{b}-{a}")


def above(span: dict, x: str, body: str) -> tuple[float, str]:
    """(highest V(x) - V(body), 'x-body')."""
    return -extremes(span, body, x)[0], f"{x}-{body}"


def stresses(f: Fet, span: dict) -> list[tuple[str, float, float, str]]:
    """(what, worst stress in V, limit, nets) of one device over the run."""
    # a channel terminal below the body (body side high) and above it (terminal side high)
    body_high = max((extremes(span, f.b, x)[1], f"{f.b}-{x}") for x in (f.d, f.s))
    body_low = max(above(span, x, f.b) for x in (f.d, f.s))
    # nfet: forward biased when the body is above a terminal; pfet: when a terminal is above it
    fwd, rev = (body_high, body_low) if f.kind == "n" else (body_low, body_high)
    out = [(what, *magnitude(span, a, b), VMAX)
           for what, (a, b) in (("channel", (f.d, f.s)), ("gate-drain", (f.g, f.d)), ("gate-source", (f.g, f.s)))]
    out += [("junction forward", *fwd, FORWARD_N if f.kind == "n" else FORWARD_P), ("junction reverse", *rev, VMAX)]
    return [(what, value, limit, nets) for what, value, nets, limit in out]


def judge(devices: list[Fet], span: dict) -> list[Excess]:
    """Every limit a device passes, worst first; [] when every device stays inside."""
    out = [Excess(f.name, what, value, limit, nets) for f in devices
           for what, value, limit, nets in stresses(f, span) if value > limit]
    return sorted(out, key=lambda e: -e.over)


def highest_node(span: dict, ground: str = "VNB") -> float | None:
    """The highest voltage any nfet terminal reached, from the pairs that span the nfets' body
    (tied to 0 V); None when no pair does."""
    best = None
    for (a, b), (lo, hi) in span.items():
        if b == ground:
            best = hi if best is None else max(best, hi)
        elif a == ground:
            best = -lo if best is None else max(best, -lo)
    return best

