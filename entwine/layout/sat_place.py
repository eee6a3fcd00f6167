"""The solver placer (the issue "Room in the cell"): for a given width, OR-Tools CP-SAT either
places every device or proves that no placement of the model fits.

The model: positions are half-sites (x = 0.23 um k, odd k on hd's li1 tracks). A device is one
gate at a position of its row (nfets below, pfets above), its two diffusion contacts `reach`
positions to either side (licon.11 to the gate); `flip` puts its source on the left. Two
neighbours of a row share a contact where their facing terminals are one net and their widths are
equal (a contact shared by two widths would bring the wider diffusion within poly.4 of the narrower
gate); otherwise their contacts keep BREAK positions (difftap.3). n and p gates need not share a
column: each gate gets its own contact pad, placed by the router (layout/sat_route.py).

The Q half sits left of the shared devices and the Q_b half right of them, each Q_b device at the
mirror position of its Q partner, turned round (the halves are exact mirror images). Among the
placements of one width the solver minimises the nets' total span (half-perimeter in positions), a
proxy for what the router needs. Deterministic: one fixed seed, interleaved workers, limits by the
solver's deterministic time, never by seconds.
"""
from __future__ import annotations

from dataclasses import dataclass

from ortools.sat.python import cp_model

from .. import tech as T
from ..schematic import Device

HALF = T.u(0.23)          # one position: half the unithd site
EDGE_CONTACT = 2          # first contact position: its diffusion keeps CELL_EDGE_DIFF (0.135 um) to the edge
BREAK = 3                 # positions between contacts of different nets in a row (difftap.3, 0.27 um)
SUPPLIES = ("VGND", "VPWR")
SEED = 1
WORKERS = 8               # interleaved: the same answer on any core count
PLACE_DTIME = 30.0        # deterministic-time limit of one width (solver units, not seconds)


def reach(d: Device) -> int:
    """Positions from the gate to its diffusion contacts: half the gate, licon.11, half the licon."""
    need = T.u(d.l) // 2 + T.LICON_GATE_SPACE + T.LICON // 2
    return -(-need // HALF)


def partner(d: Device, by_name: dict) -> Device | None:
    if d.side == "q":
        return by_name[d.name[:-2] + "_qb"]
    return None


MIRROR_NET = {"SQ": "SQB", "SQB": "SQ", "MQ": "MQB", "MQB": "MQ", "Q": "Q_b", "Q_b": "Q"}


def mirror_net(net: str) -> str:
    return MIRROR_NET.get(net, net)


@dataclass(frozen=True)
class Placed:
    dev: Device
    at: int           # gate position
    flip: bool        # source on the left

    @property
    def left(self) -> str:
        return self.dev.s if self.flip else self.dev.d

    @property
    def right(self) -> str:
        return self.dev.d if self.flip else self.dev.s

    @property
    def span(self) -> tuple[int, int]:
        r = reach(self.dev)
        return self.at - r, self.at + r


@dataclass(frozen=True)
class Placement:
    sites: int
    devices: tuple    # Placed, in the circuit's device order

    @property
    def positions(self) -> int:
        return 2 * self.sites

    def row(self, kind: str) -> list[Placed]:
        return sorted((p for p in self.devices if p.dev.kind == kind), key=lambda p: p.at)


@dataclass(frozen=True)
class Verdict:
    sites: int
    status: str       # "fits", "does not fit" (proof), "undecided" (limit reached)
    placement: Placement | None
    dtime: float      # deterministic time the solver spent
    conflicts: int


def _order_gap(m, a, b, ga, gb, fa, fb, before, spread=0):
    """With `before` true (a left of b), b's left contact keeps its distance from a's right one:
    0 (shared) or BREAK and more where the facing nets and widths allow sharing, else BREAK."""
    ra, rb = reach(a), reach(b)
    gap = gb - rb - (ga + ra)
    for xa in (False, True):
        for xb in (False, True):
            right_a = a.d if xa else a.s       # flip: source on the left, drain on the right
            left_b = b.s if xb else b.d
            lits = [before, fa if xa else fa.Not(), fb if xb else fb.Not()]
            if right_a == left_b and a.w == b.w:
                m.AddLinearExpressionInDomain(gap, cp_model.Domain.FromIntervals([[0, 0], [BREAK + spread, 10 ** 6]])).OnlyEnforceIf(lits)
            else:
                m.Add(gap >= BREAK + spread).OnlyEnforceIf(lits)


PAD_SEP = 2 * (T.LICON // 2 + T.POLY_ENC_LICON_DIR) + T.POLY_SPACE   # pad centres of two nets in one column: poly.2
N_BOTTOM, P_TOP = T.u(0.235), T.u(2.485)


def pad_window(n: Device, p: Device) -> tuple[int, int]:
    """(lowest pad centre above the nfet, highest below the pfet), from their own diffusion alone:
    licon.14 above the nfet, licon.9 + psdm.5a below the pfet (layout/sat_geometry.py adds the
    neighbours)."""
    lo = N_BOTTOM + T.u(n.w) + T.PCONT_DIFF_SPACE + T.LICON // 2
    hi = P_TOP - T.u(p.w) - T.PCONT_PDIFF_SPACE - T.LICON // 2
    return lo, hi


def forbidden_offsets(n: Device, p: Device) -> list[int]:
    """Offsets (p gate - n gate) the template refuses: one column holds one pad, so an nfet and a
    pfet share a column only on one gate net with the pad window open; at neighbouring positions
    their pads would need PAD_SEP in height and leave no height to the pads two positions away."""
    lo, hi = pad_window(n, p)
    return ([] if n.g == p.g and lo <= hi else [0]) + [-1, 1]


def model(devices: list[Device], sites: int, spread: int = 0):
    """The CP-SAT model of one width: (model, gate vars, flip vars)."""
    m = cp_model.CpModel()
    top = 2 * sites
    by_name = {d.name: d for d in devices}
    g = {d.name: m.NewIntVar(EDGE_CONTACT + reach(d), top - EDGE_CONTACT - reach(d), f"g_{d.name}") for d in devices}
    f = {d.name: m.NewBoolVar(f"f_{d.name}") for d in devices}
    for d in devices:
        p = partner(d, by_name)
        if p:   # the Q_b partner at the mirror position, turned round
            m.Add(g[p.name] == top - g[d.name])
            m.Add(f[p.name] == f[d.name].Not())
    for kind in ("n", "p"):
        row = [d for d in devices if d.kind == kind]
        for i, a in enumerate(row):
            for b in row[i + 1:]:
                before = m.NewBoolVar(f"o_{a.name}_{b.name}")
                _order_gap(m, a, b, g[a.name], g[b.name], f[a.name], f[b.name], before, spread)
                _order_gap(m, b, a, g[b.name], g[a.name], f[b.name], f[a.name], before.Not(), spread)
        halves = {s: [d for d in row if d.side == s] for s in ("q", "", "qb")}
        if kind == "n":
            for a in row:
                for b in (d for d in devices if d.kind == "p"):
                    bad = forbidden_offsets(a, b)
                    if bad:
                        allowed = cp_model.Domain.FromValues(bad).complement()
                        m.AddLinearExpressionInDomain(g[b.name] - g[a.name], allowed)
        for left, right in (("q", ""), ("", "qb"), ("q", "qb")):
            for a in halves[left]:
                for b in halves[right]:
                    m.Add(g[a.name] < g[b.name])
    m.Minimize(sum(_span(m, devices, g, top, net) for net in _signal_nets(devices)))
    return m, g, f


def _signal_nets(devices: list[Device]) -> list[str]:
    nets = {n for d in devices for n in (d.d, d.g, d.s)}
    return sorted(nets - set(SUPPLIES))


def _span(m, devices, g, top, net):
    """Half-perimeter (in positions) of a net's gates and terminals: gate positions stand for the
    terminals too (a terminal is one reach from its gate)."""
    users = [d for d in devices if net in (d.d, d.g, d.s)]
    lo, hi = m.NewIntVar(0, top, f"lo_{net}"), m.NewIntVar(0, top, f"hi_{net}")
    m.AddMinEquality(lo, [g[d.name] for d in users])
    m.AddMaxEquality(hi, [g[d.name] for d in users])
    return hi - lo


def solver(dtime: float) -> cp_model.CpSolver:
    s = cp_model.CpSolver()
    s.parameters.random_seed = SEED
    s.parameters.num_workers = WORKERS
    s.parameters.interleave_search = True
    s.parameters.max_deterministic_time = dtime
    return s


def exclude_placement(m, g, f, pl: Placement):
    """At least one device moves or turns round: the next solution is another placement."""
    lits = []
    for p in pl.devices:
        moved = m.NewBoolVar("")
        m.Add(g[p.dev.name] != p.at).OnlyEnforceIf(moved)
        lits += [moved, f[p.dev.name] if not p.flip else f[p.dev.name].Not()]
    m.AddBoolOr(lits)


def place(devices: list[Device], sites: int, dtime: float = PLACE_DTIME, exclude: tuple = (),
          spread: int = 0) -> Verdict:
    """Place at `sites` or prove that nothing fits (the objective's optimum is not required);
    `exclude`: placements the answer must differ from; `spread`: positions added to every diffusion
    break (room for wires between the islands)."""
    m, g, f = model(devices, sites, spread)
    for pl in exclude:
        exclude_placement(m, g, f, pl)
    s = solver(dtime)
    status = s.Solve(m)
    stats = (round(s.deterministic_time, 2), s.num_conflicts)
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        pl = Placement(sites, tuple(Placed(d, s.Value(g[d.name]), bool(s.Value(f[d.name]))) for d in devices))
        return Verdict(sites, "fits", pl, *stats)
    if status == cp_model.INFEASIBLE:
        return Verdict(sites, "does not fit", None, *stats)
    return Verdict(sites, "undecided", None, *stats)


def lower_bound(devices: list[Device]) -> int:
    """Sites no placement can go below: the longer row's gates at one site each, plus its edges."""
    per_row = max(sum(2 * reach(d) for d in devices if d.kind == k) for k in ("n", "p"))
    return -(-(per_row + 2 * EDGE_CONTACT) // 2)


def narrowest(devices: list[Device], start: int | None = None, stop: int = 60) -> list[Verdict]:
    """Every width from `start` (default: lower_bound) up to the first that fits, each with its verdict."""
    out = []
    for sites in range(start or lower_bound(devices), stop + 1):
        v = place(devices, sites)
        out.append(v)
        if v.status == "fits":
            break
    return out
