"""The evaluation window of each SABL gate (the issue "OpenSTA must fail what fails"): how long before its own
CLK falls each data rail
must arrive, for Liberty `setup_falling` arcs (rise_constraint: the rail rises), so that OpenSTA checks
a domino chain's evaluation against the falling CLK of every cell it passes through.

The requirement: the latest arrival of the rail, against CLK's 50 % fall, at which the right output
still reaches full swing (FULL x VDD), the other stays below QUIET x VDD, and the next precharge and
evaluation are right. Bench: ngspice on the extracted cell (the tables' models and options), the
lightest load of the cell's grid on Q and Q_b (what the gate needs itself: the load's share is in the
rail -> output arcs, which the consumer's own setup_falling, or the capturing register, checks at the
real load); every rail but the late input's rises EARLY after CLK starts rising (the gates before it
resolved), the late input's rail at each of ARRIVALS (later data waits longer: the sense amplifier
drifts meanwhile); PRECHARGE of CLK low before each evaluation. One ngspice run (a deck of its own)
per step, every late input's cycles one after another:
1. CLK held high: per late input, every ordered pair of vectors (de Bruijn walk) at every arrival,
   nominal transitions. Per cycle, the late rail's 50 % to the right output at FULL; each rail's
   SLOWEST cycles are kept (with the vectors before and after them);
2. CLK held high: those cycles again at every rail transition of the cell's grid (index_2). A rail
   whose slowest cycle resolves wrong from some transition on keeps its table up to the transition
   before, and its pin's max_transition is lowered to match (a limit note); wrong already at the
   nominal transition is a problem;
3. CLK cut: per rail and CLK transition of index_1 (CLK_INDEX of the grid), the rail's slowest cycle,
   between its vectors before and after (as in step 1: what the DPDN keeps from the cycle before
   changes the evaluation), with CLK's 50 % fall at a bisected time after the rail's
   50 % (every case at once, CUT_STEPS runs): the earliest fall at which the case and the next cycle
   are right. The passing end, plus GUARD, is the value at the nominal rail transition; the other
   rail transitions add what step 2 measured;
4. verify: per late input, the walk at its latest arrival with CLK falling where the table says (its
   CLK transition read off index_1 as STA reads it): every cycle right. A failing input's values are
   raised by BUMP, up to BUMPS times, else a problem.
A cycle that resolves wrong or short of FULL with CLK held high is not a window but a limit of the
cell (the late-arrival rows of the issue "Cells that evaluate right whenever their inputs arrive"): its arrival
is left out for that input and named in a limit note.

Cached under build/char/<corner>/<cell>.window.json, keyed by the extracted netlist, the corner and
this code (and charbench's).
"""
from __future__ import annotations

import concurrent.futures
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import catalogue, cores, expr, spice
from ..catalogue import Cell
from . import charbench as cb
from .charbench import CHAR_DIR, SPICE_DIR, CharError, Setup, ramp

EARLY = 0.1e-9                       # the other rails start rising this long after CLK does
ARRIVALS = (0.25e-9, 3e-9)           # the late rail starts rising this long after CLK does
PRECHARGE = 1.5e-9                   # CLK low before each evaluation (characterize.PRECHARGE_MIN)
SETTLE = 1.5e-9                      # CLK stays high this long after the late rail (measure run)
AFTER_FALL = 0.1e-9                  # rails start falling this long after CLK's 50 % fall
FULL, QUIET = cb.SETTLED_HIGH, cb.SETTLED_LOW   # the right output's level, the other's ceiling
SLOWEST = 2                          # cycles per rail repeated at each rail transition
CLK_INDEX = (0, 3, 6)                # CLK transitions: these of the cell's grid (0.01, 0.12, 1.5 ns)
CUT_STEPS = 6                        # bisection of CLK's fall: the bracket / 2^6
GUARD = 2e-12                        # added to every value: the bisection's last step, to a few ps
BUMP, BUMPS = 0.02, 3                # verify: raise a failing input's values by 2 %, at most 3 times
CODE = (Path(__file__), Path(cb.__file__))


def applies(name: str) -> bool:
    """SABL gates: dual-rail data arriving while CLK is high. The entry cell's D is static (setup_rising)."""
    cell = catalogue.cell(name)
    return cell.clocked and cell.dual_rail_in


def walk(cell: Cell) -> list:
    table = cell.truth_table()
    return [table[i] for i in expr.de_bruijn_pairs(len(table))]


@dataclass(frozen=True)
class Cycle:
    env: dict
    f: int
    late: str          # the late input (a variable)
    arrival: float     # s after CLK starts rising
    slew: float        # the late rail's 20-80 % transition, s
    fall_after: float | None = None   # CLK's 50 % fall this long after the late rail's 50 % (None: SETTLE)
    clk_slew: float | None = None     # CLK's 20-80 % transition (None: the nominal one)

    @property
    def rail(self) -> str:
        """The late input's rail that rises."""
        return self.late if self.env[self.late] else f"{self.late}_b"


@dataclass(frozen=True)
class Marks:
    rise: float        # CLK starts rising
    rail50: float      # the late rail's 50 %
    fall: float        # CLK starts falling
    end: float         # the next cycle's CLK starts rising (or the run ends)


def sources(cell: Cell, cycles: list[Cycle], vdd: float, nominal: float) -> tuple[dict, list[Marks], float]:
    """PWL points of CLK and every rail for the cycles, one after another, and each cycle's marks."""
    rn = ramp(nominal)
    pts = {p: [(0.0, 0.0)] for p in ["CLK", *cell.data_pins]}
    spans, t = [], 0.0
    for c in cycles:
        rise = t + PRECHARGE
        late = rise + c.arrival
        rl, rc = ramp(c.slew), ramp(c.clk_slew or nominal)
        rail50 = late + rl / 2
        fall50 = rail50 + c.fall_after if c.fall_after is not None else late + rl + SETTLE + rc / 2
        fall = max(fall50 - rc / 2, rise + rn + cb.GAP)
        pts["CLK"] += [(rise, 0.0), (rise + rn, vdd), (fall, vdd), (fall + rc, 0.0)]
        drop = fall + rc / 2 + AFTER_FALL    # the rails' drivers precharge on the same CLK
        for var, val in c.env.items():
            p = var if val else f"{var}_b"
            start, r = (late, rl) if var == c.late else (rise + EARLY, rn)
            top = max(drop, start + r + cb.GAP)
            pts[p] += [(start, 0.0), (start + r, vdd), (top, vdd), (top + rn, 0.0)]
        spans.append((rise, rail50, fall))
        t = max(fall + rc, *(v[-1][0] for v in pts.values()))
    stop = t + PRECHARGE
    ends = [s[0] for s in spans[1:]] + [stop]
    return pts, [Marks(*s, e) for s, e in zip(spans, ends)], stop


def outputs(c: Cycle) -> tuple[str, str]:
    return ("Q", "Q_b") if c.f else ("Q_b", "Q")


def measure_lines(tag: str, c: Cycle, m: Marks, vdd: float) -> list[str]:
    """CLK held: `{tag}t`, when the right output reaches FULL after CLK rises; `{tag}z`, the other's peak."""
    one, zero = outputs(c)
    return [f"meas tran {tag}t when v({one})={FULL * vdd:.6g} rise=1 td={m.rise:.6g}",
            f"meas tran {tag}z max v({zero}) from={m.rise:.6g} to={m.fall:.6g}"]


def cut_lines(tag: str, c: Cycle, m: Marks, vdd: float) -> list[str]:
    """CLK falling on the late rail's heels: `{tag}p`, the right output's peak from CLK's rise to the
    next cycle; `{tag}z`, the other's."""
    one, zero = outputs(c)
    return [f"meas tran {tag}p max v({one}) from={m.rise:.6g} to={m.end:.6g}",
            f"meas tran {tag}z max v({zero}) from={m.rise:.6g} to={m.end:.6g}"]


def cycle_right(meas: dict, k: int, vdd: float) -> bool:
    """A cycle of a cut_lines run: the right output reached FULL, the other stayed below QUIET. Both
    are peaks over a span of the run, which ngspice always takes: one missing raises (no verdict)."""
    p, z = (cb.need(meas, f"c{k}{m}", f"cycle {k}'s peak") for m in "pz")
    return p >= FULL * vdd and z <= QUIET * vdd


def run_cycles(cell: Cell, netlist: Path, corner: spice.Corner, cycles: list[Cycle], load: float,
               nominal: float, lines, workdir: Path, name: str) -> tuple[dict, list[Marks]]:
    """One ngspice run of `cycles` (its own deck: ngspice's `alter` of a longer PWL than the deck's
    first one corrupted later cycles); `lines(tag, cycle, marks, vdd)` names the measurements c{k}..."""
    pts, marks, tstop = sources(cell, cycles, corner.vdd, nominal)
    head = cb.deck_head(cell, netlist, corner, pts, load)
    meas = [ln for k, (c, m) in enumerate(zip(cycles, marks)) for ln in lines(f"c{k}", c, m, corner.vdd)]
    ctrl = [f"tran {cb.TSTEP:.3g} {tstop:.6g} 0 {cb.TMAX:.3g}", *meas]
    return cb.run_deck(cb.deck_text(head, ctrl), workdir, name), marks


@dataclass
class Window:
    """One cell at one corner: setup_falling per rail, and what the bench could not time."""
    name: str
    corner: str
    setups: list = field(default_factory=list)      # Setup (edge "rise"), one per rail
    limits: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @classmethod
    def from_json(cls, d: dict) -> "Window":
        return cls(d["name"], d["corner"], [Setup(**s) for s in d["setups"]], d["limits"], d["problems"])


def held_times(meas: dict, cycles: list[Cycle], marks: list[Marks], vdd: float):
    """Per cycle of a measure_lines run: (late rail 50 % -> right output at FULL) in s, None if wrong:
    the right output never reached FULL (ngspice could not take `t`), reached it after CLK fell, or the
    other output rose past QUIET. The other output's peak `z` is always taken: one missing raises."""
    out = []
    for k, (c, m) in enumerate(zip(cycles, marks)):
        t, z = meas.get(f"c{k}t"), cb.need(meas, f"c{k}z", f"cycle {k}'s other output")
        ok = t is not None and z <= QUIET * vdd and t <= m.fall
        out.append(t - m.rail50 if ok else None)
    return out


def same_walk(*cycles: Cycle) -> bool:
    """Neighbouring cycles of one walk (the same late input and arrival)."""
    return len({(c.late, c.arrival) for c in cycles}) == 1


def slowest_again(usable: dict, slew: float, nominal: float) -> list[Cycle]:
    """Each rail's slowest cycles, each after its previous vector, the late rail at `slew`."""
    out = []
    for rail in sorted(usable):
        for _, prev, c, _ in usable[rail]:
            out += [Cycle(prev.env, prev.f, prev.late, prev.arrival, nominal),
                    Cycle(c.env, c.f, c.late, c.arrival, slew)]
    return out


def interpolate(xs: list, ys: list, x: float) -> float:
    """Linear, as STA reads a table (extrapolated past the ends)."""
    k = min(max(next((i for i, v in enumerate(xs) if v > x), len(xs) - 1), 1), len(xs) - 1)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def measure_window(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path) -> Window:
    slews, loads = cb.grid_for(cell, corner)
    nom = cb.NOMINAL_SLEW_INDEX               # rail transitions: the cell's grid, as its data arcs
    nominal = slews[nom] * 1e-9
    clks = [slews[k] for k in CLK_INDEX]      # CLK transitions
    load = loads[0] * 1e-12
    vdd = corner.vdd
    w = Window(cell.name, "")
    vecs = walk(cell)
    # 1. CLK held: every pair at every arrival per late input, nominal transitions
    worst: dict = {}          # rail -> [(time, previous cycle, cycle, next cycle)]
    bad_arrivals: dict = {}   # late input -> arrivals with a wrong cycle
    cycles = [Cycle(env, f, x, a, nominal) for x in cell.inputs for a in ARRIVALS for env, f in vecs]
    meas, mk = run_cycles(cell, netlist, corner, cycles, load, nominal, measure_lines, workdir,
                          f"{cell.name}.window.{corner.models}")
    for k, (c, t) in enumerate(zip(cycles, held_times(meas, cycles, mk, vdd))):
        if t is None:
            bad_arrivals.setdefault(c.late, set()).add(c.arrival)
        elif 0 < k < len(cycles) - 1 and same_walk(cycles[k - 1], c, cycles[k + 1]):
            worst.setdefault(c.rail, []).append((t, cycles[k - 1], c, cycles[k + 1]))
    for x, arr in bad_arrivals.items():
        w.limits.append(f"{x} late at {', '.join(f'{a * 1e9:g} ns' for a in sorted(arr))} after CLK rises: "
                        "a cycle resolved wrong or short of full swing; setup_falling covers the other arrivals")
    usable = {rail: sorted((v for v in found if v[2].arrival not in bad_arrivals.get(v[2].late, ())),
                           key=lambda v: -v[0])[:SLOWEST] for rail, found in worst.items()}
    w.problems += [f"{rail}: no cycle resolved right at any arrival" for rail in cell.data_pins if not usable.get(rail)]
    if w.problems:
        return w
    # 2. CLK held: the slowest cycles again at every rail transition of the grid
    need: dict = {}        # (rail, rail slew index) -> s, up to the first slew a slowest cycle fails
    failed: dict = {}      # rail -> first failing rail slew index
    runs = [slowest_again(usable, s_ns * 1e-9, nominal) for s_ns in slews]
    cycles = [c for run in runs for c in run]
    meas, mk = run_cycles(cell, netlist, corner, cycles, load, nominal, measure_lines, workdir,
                          f"{cell.name}.window_slews.{corner.models}")
    got = held_times(meas, cycles, mk, vdd)
    k0 = 0
    for n, run in enumerate(runs):
        for k in range(1, len(run), 2):
            c, t = run[k], got[k0 + k]
            if t is None and (c.rail not in failed or failed[c.rail] == n):
                failed[c.rail] = n
                need.pop((c.rail, n), None)
            elif c.rail not in failed:
                need[(c.rail, n)] = max(need.get((c.rail, n), 0.0), t)
        k0 += len(run)
    for rail, n in sorted(failed.items()):
        if n <= nom:
            w.problems.append(f"{rail}: a slowest cycle resolves wrong with its rail at {slews[n]} ns")
        else:
            w.limits.append(f"{rail}: setup_falling up to a {slews[n - 1]} ns rail transition (at {slews[n]} ns "
                            "a slowest cycle resolves wrong): max_transition lowered to match")
    if w.problems:
        return w
    # 3. CLK cut: per rail and CLK transition, bisect CLK's fall on the slowest cycle
    cut = bisect_cuts(cell, netlist, corner, {r: v[0] for r, v in usable.items()}, need, clks, load, nominal, workdir)
    w.problems += [f"{r}: the output is short of full swing even with CLK held {ramp(c * 1e-9) * 1e9:.3g} ns longer"
                   for (r, c), v in cut.items() if v is None]
    if w.problems:
        return w
    # 4. verify at the values (nominal transitions, CLK read off the table as STA does)
    scale = {x: 1.0 for x in cell.inputs}

    def value(rail: str, clk_ns: float, b: int, x: str) -> float:
        """CLK's 50 % after the rail's 50 %: the cut at that CLK transition (read as STA reads the
        table), moved by what the rail transition adds with CLK held, raised by the verify's bumps."""
        at = interpolate(clks, [cut[(rail, c)] for c in clks], clk_ns)
        return (at + need[(rail, b)] - need[(rail, nom)] + GUARD) * scale[x]
    for attempt in range(BUMPS + 1):
        cycles = []
        for x in cell.inputs:
            latest = max(a for a in ARRIVALS if a not in bad_arrivals.get(x, ()))
            cycles += [Cycle(env, f, x, latest, nominal,
                             value(Cycle(env, f, x, latest, 0).rail, slews[nom], nom, x)) for env, f in vecs]
        meas, _ = run_cycles(cell, netlist, corner, cycles, load, nominal, cut_lines, workdir,
                             f"{cell.name}.window_verify{attempt}.{corner.models}")
        failing = {c.late for k, c in enumerate(cycles) if not cycle_right(meas, k, vdd)}
        if not failing:
            break
        if attempt == BUMPS:
            w.problems.append(f"setup_falling of {', '.join(sorted(failing))} still fails the walk after "
                              f"{BUMPS} raises of {BUMP:.0%}")
            return w
        for x in failing:
            scale[x] *= 1 + BUMP
    for rail in cell.data_pins:
        x = rail[:-2] if rail.endswith("_b") else rail
        rows = failed.get(rail, len(slews))
        values = [[round(value(rail, c, b, x) * 1e9, 4) for b in range(rows)] for c in clks]
        w.setups.append(Setup(rail, "rise", {}, list(clks), list(slews[:rows]), values))
    return w


def bisect_cuts(cell: Cell, netlist: Path, corner: spice.Corner, slowest: dict, need: dict, clks: list,
                load: float, nominal: float, workdir: Path) -> dict:
    """(rail, CLK transition ns) -> the shortest CLK 50 % fall after the late rail's 50 % (s) at which
    the rail's slowest cycle still reaches full swing and the next cycle is right; None if even the
    upper end fails. Every case is bisected at once: one ngspice run per step."""
    nom = cb.NOMINAL_SLEW_INDEX
    cases = [(r, c) for r in sorted(slowest) for c in clks]
    hi = {(r, c): need[(r, nom)] + ramp(c * 1e-9) / 2 + GUARD for r, c in cases}
    # CLK cannot start falling before it has risen: below this the bench's cut is not the one asked
    first = {(r, c): ramp(nominal) + cb.GAP + ramp(c * 1e-9) / 2 - slowest[r][2].arrival - ramp(nominal) / 2
             for r, c in cases}
    lo = {k: max(need[(k[0], nom)] - ramp(k[1] * 1e-9) / 2, first[k]) for k in cases}
    ok_hi: dict = {}
    for step in range(CUT_STEPS + 1):
        at = {k: hi[k] if step == 0 else (lo[k] + hi[k]) / 2 for k in cases}
        cycles = []
        for r, c in cases:
            _, prev, cyc, nxt = slowest[r]
            cycles += [Cycle(prev.env, prev.f, prev.late, prev.arrival, nominal),
                       Cycle(cyc.env, cyc.f, cyc.late, cyc.arrival, nominal, at[(r, c)], c * 1e-9),
                       Cycle(nxt.env, nxt.f, nxt.late, nxt.arrival, nominal)]
        meas, _ = run_cycles(cell, netlist, corner, cycles, load, nominal, cut_lines, workdir,
                             f"{cell.name}.window_cut{step}.{corner.models}")
        for n, k in enumerate(cases):
            right = all(cycle_right(meas, 3 * n + j, corner.vdd) for j in (1, 2))
            if step == 0:
                ok_hi[k] = right
            elif right:
                hi[k] = at[k]
            else:
                lo[k] = at[k]
    return {k: hi[k] if ok_hi[k] else None for k in cases}


# --- cache and library -------------------------------------------------------------------------------

def window_key(name: str, corner_key: str, spice_dir: Path = SPICE_DIR) -> str:
    return cb.side_key(CODE, name, corner_key, spice_dir)


def cell_window(name: str, corner_key: str, spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> Window:
    """The cell's evaluation window at a corner, measured or cached."""
    def measure() -> dict:
        netlist = spice_dir / f"{name}.pex.spice"
        if not netlist.exists():
            raise CharError(f"{netlist} missing: run `make` first")
        w = measure_window(catalogue.cell(name), netlist, spice.CORNERS[corner_key], work / corner_key)
        w.corner = corner_key
        return asdict(w)
    return Window.from_json(cb.side_cached(work / corner_key / f"{name}.window.json",
                                           window_key(name, corner_key, spice_dir), measure))


def library_windows(corner_key: str, jobs: int | None = None, names: list[str] | None = None,
                    spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> dict:
    """Cell name -> Window for every cell it applies to, `jobs` at a time (longest first)."""
    chosen = [n for n in (names or [c.name for c in catalogue.cells()]) if applies(n)]
    chosen.sort(key=lambda n: -len(catalogue.cell(n).inputs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        values = list(pool.map(lambda n: cell_window(n, corner_key, spice_dir, work), chosen))
    order = [c.name for c in catalogue.cells()]
    return dict(sorted(zip(chosen, values), key=lambda kv: order.index(kv[0])))


def inputs_key(corner_key: str, names: list[str] | None = None, spice_dir: Path = SPICE_DIR) -> str:
    """One digest of what every cell's window is measured from."""
    chosen = [n for n in names or [c.name for c in catalogue.cells()] if applies(n)]
    return cb.side_inputs_key(lambda n: window_key(n, corner_key, spice_dir), chosen)
