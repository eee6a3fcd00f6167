"""Charge-spread check on the extracted netlists with parasitics (the issue "Proofs special to SABL", part
"Charge-spread check").

One ngspice session per cell and arrival style runs every input-transition pair: the de Bruijn walk
of charge.transition_walk (every ordered pair of input vectors once, 16 cycles for two inputs, 64
for three, after charge.WARMUP uncounted cycles). The same walk is run on the cell's hd peer
(Function.hd_peer at drive 1, from the kit's spice netlist) with the same period.

Drive: every dual-rail input pair of the SABL cell is driven by an instance of the extracted
entwine_sabl__buf_1 on its own supply, as a preceding SABL gate drives it (both rails low in
precharge, one rising when the driver evaluates). The hd peer's inputs are driven by the kit's
sky130_fd_sc_hd__buf_1 on its own supply (static single rail, changing once per cycle), whose input
steps at the moment the SABL driver's input rail rises. Load: LOAD_F on Q and on Q_b (on X for hd).
Supplies: the measured cell's VPB is tied to its VPWR and VNB to VGND, as the kit's tap cells tie
them in a row, so the n-well's charge is counted in the VPWR charge.

Arrival styles (`STYLES`):
  setup - data set up during precharge: the driver's clock rises SETUP_LEAD before the cell's CLK
          (both fall together), so the rail is already high when CLK rises;
  eval  - data arriving during evaluation: the driver shares the cell's CLK, so the rail rises
          one buf_1 delay after CLK rises (domino cascade).

Figures (as "Securing Encryption Algorithms against DPA at the Logic Level" (Tiri and Verbauwhede), section
"4.2 Effectiveness of the SABL Approach", Table 1, measures data independence): the VPWR charge of every
counted cycle,
its mean, spread (max-min)/mean, NSD std/mean and NED (max-min)/max; and the VPWR current folded
onto one cycle (every counted cycle on top of the others, SAMPLE step), whose pointwise std is
given as max std / max mean current, as std / mean at the point of the largest mean current, and
as max std / mean at that same point (the paper's 'ratio to the mean current at its point of
occurrence').

Pass: the SABL cell's spread is below its bound in spread_bounds.py and below its hd peer's, in
each arrival style, with every counted cycle evaluating the right value.

The report records the digest of its inputs (inputs_digest); run times go to build/logs/spread.log.
"""
from __future__ import annotations

import concurrent.futures
import math
import os
import re
import resource
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, cores, digest, runlog, spice, tech
from ..catalogue import Cell
from . import charge, logic, spread_bounds

STYLES = ("setup", "eval")
STYLE_TEXT = {"setup": "data set up during precharge", "eval": "data arriving during evaluation"}
PERIOD = logic.PERIOD           # 2 ns: 1 ns precharge, 1 ns evaluation (hd: the same period)
EDGE = logic.EDGE
DATA_DELAY = logic.DATA_DELAY   # the driver's input rail rises this long after the driver's clock
SETUP_LEAD = 0.6e-9             # setup style: the driver evaluates this long before the cell's CLK
LOAD_F = logic.LOAD_F           # on Q and Q_b (hd: on X)
SAMPLE = 10e-12                 # transient step (and largest step) and folded-current sampling, as
                                # the paper samples; 5 ps moved and3_1's cycle charges by at most
                                # 0.05 % and its spread from 4.07 % to 4.12 %, for 1.8x the iterations
DRIVER = f"{catalogue.LIBRARY}__buf_1"
HD_DRIVER = "sky130_fd_sc_hd__buf_1"
CORNER = "tt"
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "0", "VNB": "0"}


# --- pure pieces -------------------------------------------------------------------------------

def driver_edges(k: int, style: str) -> tuple[float, float]:
    """(rise, fall) of the driver's clock in cycle k; the cell's CLK rises at k*PERIOD + PERIOD/2
    and both fall at (k+1)*PERIOD."""
    lead = SETUP_LEAD if style == "setup" else 0.0
    t0 = k * PERIOD
    return t0 + PERIOD / 2 - lead, t0 + PERIOD


def clock_pwl(walk: list, rise_of) -> list[tuple[float, float]]:
    """Clock points given rise_of(k) -> (rise, fall) per cycle, from 0 V."""
    vdd = 1.0
    pts = [(0.0, 0.0)]
    for k in range(len(walk)):
        r, f = rise_of(k)
        pts += [(r, 0.0), (r + EDGE, vdd), (f, vdd), (f + EDGE, 0.0)]
    return pts


def scale(pts: list, vdd: float) -> list:
    return [(t, v * vdd) for t, v in pts]


def dual_rail_pwl(walk: list, var: str, style: str) -> dict[str, list]:
    """The driver's input rails for `var`: both low in precharge, the value's rail rising
    DATA_DELAY after the driver's clock rises, both falling when it falls (0..1 V scale)."""
    pts = {var: [(0.0, 0.0)], f"{var}_b": [(0.0, 0.0)]}
    for k, env in enumerate(walk):
        rise, fall = driver_edges(k, style)
        on = var if env[var] else f"{var}_b"
        for p in pts:
            v = 1.0 if p == on else 0.0
            ts = rise + DATA_DELAY
            pts[p] += [(ts, 0.0), (ts + EDGE, v), (fall, v), (fall + EDGE, 0.0)]
    return pts


def static_pwl(walk: list, var: str, style: str) -> list:
    """A static input for the hd peer: walk[0]'s value from the start, then each cycle's value
    from the moment the SABL driver's input rail would rise (0..1 V scale)."""
    pts = [(0.0, float(walk[0][var]))]
    for k, env in enumerate(walk):
        ts = driver_edges(k, style)[0] + DATA_DELAY
        pts += [(ts, pts[-1][1]), (ts + EDGE, float(env[var]))]
    return pts


def fold(samples: list[float], per_cycle: int, cycles) -> tuple[list[float], list[float]]:
    """Pointwise mean and (population) std over the given cycles of a uniformly sampled current."""
    rows = [samples[k * per_cycle:(k + 1) * per_cycle] for k in cycles]
    if any(len(r) != per_cycle for r in rows):
        raise ValueError("current waveform shorter than the walk")
    cols = list(zip(*rows))
    return [statistics.fmean(c) for c in cols], [statistics.pstdev(c) for c in cols]


@dataclass(frozen=True)
class CurrentStats:
    mean_max_ua: float      # largest pointwise mean current
    std_max_ua: float       # largest pointwise std
    std_over_mean_max: float    # std_max / mean_max
    std_at_peak: float          # std / mean at the point of the largest mean
    std_max_at_its_point: float  # std_max / mean where std_max occurs (the paper's ratio)

    @classmethod
    def of(cls, mean: list[float], std: list[float]) -> "CurrentStats":
        ip = max(range(len(mean)), key=mean.__getitem__)
        js = max(range(len(std)), key=std.__getitem__)
        at = mean[js]
        return cls(mean[ip] * 1e6, std[js] * 1e6, std[js] / mean[ip], std[ip] / mean[ip],
                   std[js] / at if at > 0 else math.nan)   # nan: no current drawn there on average


@dataclass(frozen=True)
class Run:
    name: str               # the measured cell (SABL cell or hd peer)
    style: str
    spread: charge.Spread
    current: CurrentStats
    logic_fails: tuple      # counted cycles whose output was wrong
    folded_mean: tuple      # A, one value per SAMPLE over one period
    folded_std: tuple
    seconds: float          # wall
    cpu_seconds: float      # ngspice's own CPU time (the wall it would take on a free core)


def judge(run: Run, peer: Run, bound: float | None) -> list[str]:
    """Failures of one SABL run against its bound and its hd peer's run; empty = pass."""
    fails = [f"{run.style}: {f}" for f in run.logic_fails[:3]]
    s = run.spread.spread
    if bound is None:
        fails.append(f"{run.style}: no bound for {run.name} in spread_bounds.py")
    elif not s < bound:
        fails.append(f"{run.style}: spread {s:.3%} is not below its bound {bound:.3%}")
    if not s < peer.spread.spread:
        fails.append(f"{run.style}: spread {s:.3%} is not below the hd peer's {peer.spread.spread:.3%}")
    return fails


# --- netlists ----------------------------------------------------------------------------------

def kit_hd_spice() -> Path:
    """The kit's spice netlist of every hd cell (the hd peers and the hd driver come from it)."""
    return tech.kit("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def hd_netlist(names: list[str], path: Path) -> Path:
    """The kit's subcircuits `names`, copied from its spice netlist (loading all 437 is slower)."""
    text = kit_hd_spice().read_text()
    blocks = []
    for n in sorted(set(names)):
        m = re.search(rf"^\.subckt\s+{re.escape(n)}\s.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not m:
            raise tech.SetupError(f"the kit's spice netlist has no {n}")
        blocks.append(m.group(0))
    path.parent.mkdir(parents=True, exist_ok=True)
    new = "* copied from the kit's sky130_fd_sc_hd.spice\n" + "\n\n".join(blocks) + "\n"
    if not path.exists() or path.read_text() != new:
        path.write_text(new)
    return path


def instance(name: str, subckt: str, netlist: Path, nets: dict) -> str:
    pins = spice.subckt_pins(netlist, subckt)
    return f"{name} {' '.join(nets.get(p, p) for p in pins)} {subckt}"


def _head(title: str, corner: spice.Corner, includes: list[Path]) -> list[str]:
    # num_threads: ngspice-45 ran its device load on two threads whatever OMP_NUM_THREADS said
    # (156 % CPU); one thread per run keeps `jobs` workers on `jobs` cores
    return [f"* {title}", *spice.model_lines(corner), *[f".include {p}" for p in includes],
            ".options num_threads=1", f".temp {corner.temp}", f"VPWR VPWR 0 {corner.vdd}", f"VDRV VDRV 0 {corner.vdd}"]


def _tail(walk: list, outputs: list[str], wave: str) -> list[str]:
    lines = [f".tran {SAMPLE:g} {len(walk) * PERIOD:g}", ".control", "run"]
    lines += charge.charge_meas(walk, PERIOD, "VPWR")
    for k in charge.counted_cycles(walk):
        t = k * PERIOD + 0.975 * PERIOD
        lines += [f"meas tran o{j}c{k} find v({o}) at={t:.6g}" for j, o in enumerate(outputs)]
    lines += ["linearize vpwr#branch", f"wrdata {wave} vpwr#branch", ".endc", ".end", ""]
    return lines


def sabl_deck(cell: Cell, netlist: Path, driver: Path, corner: spice.Corner, walk: list,
              style: str, wave: str) -> str:
    vdd = corner.vdd
    lines = _head(f"{cell.name} spread, {style}", corner, [netlist] + ([driver] if driver != netlist else []))
    clk = clock_pwl(walk, lambda k: (k * PERIOD + PERIOD / 2, (k + 1) * PERIOD))
    lines.append(f"VCLK CLK 0 {spice.pwl(scale(clk, vdd))}")
    lines.append(f"VCLKD CLKD 0 {spice.pwl(scale(clock_pwl(walk, lambda k: driver_edges(k, style)), vdd))}")
    drv_supply = {"VPWR": "VDRV", "VPB": "VDRV", "VGND": "0", "VNB": "0", "CLK": "CLKD"}
    for var in cell.inputs:
        for rail, pts in dual_rail_pwl(walk, var, style).items():
            lines.append(f"VD{rail} d{rail} 0 {spice.pwl(scale(pts, vdd))}")
        nets = {**drv_supply, "A": f"d{var}", "A_b": f"d{var}_b", "Q": var, "Q_b": f"{var}_b"}
        lines.append(instance(f"XDRV{var}", DRIVER, driver, nets))
    lines.append(instance("XDUT", cell.name, netlist, {**SUPPLIES, "CLK": "CLK"}))
    lines += [f"C{o} {o} 0 {LOAD_F}" for o in cell.outputs]
    return "\n".join(lines + _tail(walk, cell.outputs, wave))


def hd_output(peer: str, netlist: Path, inputs: list[str]) -> str:
    pins = spice.subckt_pins(netlist, peer)
    rest = [p for p in pins if p not in SUPPLIES and p not in inputs]
    if len(rest) != 1 or not set(inputs) <= set(pins):
        raise tech.SetupError(f"{peer} pins {pins} do not match the inputs {inputs} and one output")
    return rest[0]


def hd_deck(cell: Cell, netlist: Path, corner: spice.Corner, walk: list, style: str, wave: str) -> str:
    peer, vdd = cell.hd_peer, corner.vdd
    out = hd_output(peer, netlist, cell.inputs)
    lines = _head(f"{peer} spread, {style}", corner, [netlist])
    drv_supply = {"VPWR": "VDRV", "VPB": "VDRV", "VGND": "0", "VNB": "0"}
    for var in cell.inputs:
        lines.append(f"VD{var} d{var} 0 {spice.pwl(scale(static_pwl(walk, var, style), vdd))}")
        lines.append(instance(f"XDRV{var}", HD_DRIVER, netlist, {**drv_supply, "A": f"d{var}", "X": var}))
    lines.append(instance("XDUT", peer, netlist, SUPPLIES))
    lines.append(f"C{out} {out} 0 {LOAD_F}")
    return "\n".join(lines + _tail(walk, [out], wave))


def read_wave(path: Path) -> list[float]:
    """wrdata's (time, value) columns after `linearize`: the drawn current (A) per SAMPLE. Every row
    must be two numbers (spice.read_columns: a missing, empty, cut or garbled file raises ToolError)."""
    return [-v for _, v in spice.read_columns(path, 2)]


def logic_fails(meas: dict, walk: list, outputs: int, vdd: float, wants) -> tuple:
    """Counted cycles whose outputs (sampled at the end of evaluation) are wrong."""
    fails = []
    for k in charge.counted_cycles(walk):
        got = [meas.get(f"o{j}c{k}") for j in range(outputs)]
        want = wants(walk[k])
        if None in got:
            fails.append(f"cycle {k}: output not measured")
        elif any((v >= logic.HIGH * vdd) != bool(w) or logic.LOW * vdd < v < logic.HIGH * vdd
                 for v, w in zip(got, want)):
            vec = " ".join(f"{a}={b}" for a, b in walk[k].items())
            fails.append(f"cycle {k} ({vec}): outputs {[round(v, 2) for v in got]} V, want {want}")
    return tuple(fails)


def _evaluate(cell: Cell, env: dict) -> int:
    from .. import expr
    return expr.evaluate(expr.parse(cell.function.expression), env)


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _finish(name: str, style: str, meas: dict, walk: list, wave: Path, fails: tuple, t0: tuple) -> Run:
    per = round(PERIOD / SAMPLE)
    mean, std = fold(read_wave(wave), per, charge.counted_cycles(walk))
    sp = charge.Spread.of(charge.drawn_charges_fc(meas, walk, name))
    return Run(name, style, sp, CurrentStats.of(mean, std), fails, tuple(mean), tuple(std),
               round(time.time() - t0[0], 1), round(_child_cpu() - t0[1], 1))


def measure_sabl(cell: Cell, netlist: Path, driver: Path, workdir: Path, style: str) -> Run:
    t0 = time.time(), _child_cpu()
    corner = spice.CORNERS[CORNER]
    walk = charge.transition_walk(cell)
    name = f"{cell.name}.spread.{style}"
    wave = f"{name}.wave"
    meas = spice.run(sabl_deck(cell, netlist, driver, corner, walk, style, wave), workdir, name)
    f = logic_fails(meas, walk, 2, corner.vdd, lambda env: (_evaluate(cell, env), 1 - _evaluate(cell, env)))
    return _finish(cell.name, style, meas, walk, workdir / wave, f, t0)


def measure_hd(cell: Cell, hd: Path, workdir: Path, style: str) -> Run:
    t0 = time.time(), _child_cpu()
    corner = spice.CORNERS[CORNER]
    walk = charge.transition_walk(cell)
    name = f"{cell.hd_peer}.spread.{style}"
    wave = f"{name}.wave"
    meas = spice.run(hd_deck(cell, hd, corner, walk, style, wave), workdir, name)
    f = logic_fails(meas, walk, 1, corner.vdd, lambda env: (_evaluate(cell, env),))
    return _finish(cell.hd_peer, style, meas, walk, workdir / wave, f, t0)


# --- the whole library ---------------------------------------------------------------------------

def sabl_cells() -> list[Cell]:
    return [c for c in catalogue.cells() if c.kind == "sabl"]


def _task(kind: str, cell_name: str, style: str, root: str) -> Run:
    root = Path(root).resolve()
    cell = catalogue.cell(cell_name)
    work = root / "spread"
    if kind == "hd":
        return measure_hd(cell, work / "hd.spice", work, style)
    return measure_sabl(cell, root / "spice" / f"{cell.name}.pex.spice",
                        root / "spice" / f"{DRIVER}.pex.spice", work, style)


def run_all(root: Path, jobs: int | None = None, cells: list[Cell] | None = None) -> tuple[dict, float]:
    """Every SABL cell and every distinct hd peer in both styles, in parallel: ({(name, style): Run},
    wall seconds). Three-input cells go first (their walks are four times longer)."""
    t0 = time.time()
    cells = cells or sabl_cells()
    hd_netlist([c.hd_peer for c in cells] + [HD_DRIVER], root / "spread" / "hd.spice")
    peers = {c.hd_peer: c for c in cells}
    tasks = [("sabl", c.name, s) for c in cells for s in STYLES]
    tasks += [("hd", c.name, s) for c in peers.values() for s in STYLES]
    tasks.sort(key=lambda t: -len(catalogue.cell(t[1]).inputs))
    jobs = cores.jobs(jobs, len(tasks))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(_task, k, n, s, str(root)) for k, n, s in tasks]
        runs = [f.result() for f in futs]
    return {(r.name, r.style): r for r in runs}, time.time() - t0


# the modules whose code shapes the decks or the figures: the benches and judging (spread, charge,
# logic's thresholds and timing, defined in pulse_bench), the bounds, deck helpers and model includes
# (spice), the cells, their pins, hd peers and truth tables (catalogue, expr)
CODE = ("checks/spread.py", "checks/charge.py", "checks/spread_bounds.py", "checks/logic.py", "pulse_bench.py",
        "spice.py", "catalogue.py", "expr.py")


def inputs_digest(root: Path) -> str:
    """24 hex characters over what the spread runs read and what shapes their figures: the extracted
    netlist of every SABL cell and of the driver (root/spice/<cell>.pex.spice), the kit's hd spice
    netlist (hd peers and hd driver), the kit files the decks include at CORNER (spice.model_lines:
    lod and the FET model files) and the source of the modules in CODE."""
    kit = tech.pdk_root()
    files = digest.netlists(root, sorted({c.name for c in sabl_cells()} | {DRIVER}))
    files |= digest.kit_files([kit_hd_spice(), *digest.included(spice.model_lines(spice.CORNERS[CORNER]))], kit)
    files |= digest.sources(*CODE)
    return digest.of(files)


def verdicts(runs: dict, cells: list[Cell] | None = None) -> dict[str, list[str]]:
    """Per SABL cell: its failures over both styles (empty = pass)."""
    out = {}
    for c in cells or sabl_cells():
        out[c.name] = []
        for s in STYLES:
            missing = [n for n in (c.name, c.hd_peer) if (n, s) not in runs]
            out[c.name] += ([f"{s}: {', '.join(missing)} not measured"] if missing else
                            judge(runs[(c.name, s)], runs[(c.hd_peer, s)], spread_bounds.bound(c.name, s)))
    return out


def _pct(x: float) -> str:
    return f"{x:.2%}" if math.isfinite(x) else "-"


def report(runs: dict, plot_name: str = "", inputs: str | None = None) -> str:
    """reports/spread.md from the runs; `inputs` is inputs_digest(root) (recorded on its own line).
    No run time, core count or load in it (the issue "CI that shows what is not yet met"): write() logs those
    to build/logs/spread.log."""
    cells = sabl_cells()
    v = verdicts(runs, cells)
    corner = spice.CORNERS[CORNER]
    n_pass = sum(not f for f in v.values())
    rows = ["# Charge spread on the extracted netlists", "",
            f"Written by `python -m entwine spread`. Extracted netlists with parasitic capacitance at "
            f"{corner.name}, {PERIOD * 1e9:g} ns cycle ({PERIOD * 5e8:g} ns precharge, {PERIOD * 5e8:g} ns "
            f"evaluation), one ngspice session per cell and style over a de Bruijn walk in which every "
            f"ordered pair of input vectors occurs once ({charge.WARMUP} uncounted warm-up cycles). "
            f"Inputs: each rail pair driven by an extracted {DRIVER} (hd peers: each input by the kit's "
            f"{HD_DRIVER}, stepping when the SABL driver's rail would rise); {LOAD_F * 1e15:g} fF on Q and "
            f"on Q_b (hd: on X). The measured cell's VPB is tied to its VPWR. hd peers come from the "
            f"kit's spice netlist, which carries no wiring or junction capacitance.", "",
            *([digest.line(inputs), ""] if inputs else []),
            f"- **setup**: {STYLE_TEXT['setup']} (the driver's clock rises {SETUP_LEAD * 1e9:g} ns before CLK).",
            f"- **eval**: {STYLE_TEXT['eval']} (the driver shares CLK; the rail rises one buf_1 delay after CLK).",
            "", "Charge per cycle Q: spread = (max-min)/mean, NSD = std/mean, NED = (max-min)/max. Folded "
            f"current (every counted cycle on one period, {SAMPLE * 1e12:g} ps samples): σmax/Imax = max "
            "pointwise std over max mean; σ/I @peak = std/mean where the mean peaks; σmax/I there = max "
            "std over the mean at its own time (the paper's ratio; '-' where the mean current there is not "
            "drawn but returned).", "",
            "| " + " | ".join(COLUMNS) + " |",
            "|" + "---|" * len(COLUMNS)]
    for c in cells:
        for s in STYLES:
            r, p = runs[(c.name, s)], runs[(c.hd_peer, s)]
            b = spread_bounds.bound(c.name, s)
            own = judge(r, p, b)
            rows.append(
                f"| {c.name} | {s} | {len(r.spread.charges_fc)} | {r.spread.mean_fc:.1f} | {r.spread.spread:.3%} | "
                f"{'-' if b is None else f'{b:.3%}'} | {r.spread.nsd:.3%} | {r.spread.ned:.3%} | "
                f"{r.current.std_over_mean_max:.2%} | {r.current.std_at_peak:.2%} | "
                f"{_pct(r.current.std_max_at_its_point)} | {c.hd_peer.split('__')[1]} | {p.spread.mean_fc:.1f} | "
                f"{p.spread.spread:.1%} | {p.spread.nsd:.1%} | {p.spread.ned:.1%} | "
                f"{p.current.std_over_mean_max:.1%} | {'pass' if not own else 'FAIL'} |")
    rows += ["", f"{n_pass}/{len(cells)} SABL cells pass (spread below the bound of "
             "entwine/checks/spread_bounds.py and below the hd peer's, both styles, logic right every cycle)."]
    for name, f in v.items():
        if f:
            rows.append(f"- {name}: {'; '.join(f)}")
    if plot_name:
        rows += ["", f"Folded VPWR current, mean and ±σ band: `{plot_name}`."]
    return "\n".join(rows) + "\n"


# The report's columns, named once: the writer above and the not-met list's reader (entwine/targets.py)
# both use these, so a renamed column cannot go unread.
CELL_COLUMN, STYLE_COLUMN, SPREAD_COLUMN, NSD_COLUMN = "cell", "style", "spread", "NSD"
COLUMNS = (CELL_COLUMN, STYLE_COLUMN, "cycles", "Q fC", SPREAD_COLUMN, "bound", NSD_COLUMN, "NED", "σmax/Imax",
           "σ/I @peak", "σmax/I there", "hd peer", "hd Q fC", "hd spread", "hd NSD", "hd NED", "hd σmax/Imax",
           "verdict")


def plot(sabl: list[Run], hd: list[Run], path: Path) -> Path:
    """Folded current (mean and ±std band) of one SABL cell and its hd peer, one panel per style."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(sabl), figsize=(4.2 * len(sabl), 3.0), sharey=True, dpi=80)
    for ax, a, b in zip(axes if len(sabl) > 1 else [axes], sabl, hd):
        for r, colour in ((a, "tab:blue"), (b, "tab:red")):
            t = [k * SAMPLE * 1e9 for k in range(len(r.folded_mean))]
            m = [x * 1e6 for x in r.folded_mean]
            sd = [x * 1e6 for x in r.folded_std]
            label = ("hd " if r is b else "SABL ") + r.name.split("__")[1]
            ax.plot(t, m, color=colour, lw=0.8, label=f"{label} mean")
            ax.fill_between(t, [x - y for x, y in zip(m, sd)], [x + y for x, y in zip(m, sd)],
                            color=colour, alpha=0.3, lw=0, label=f"{label} ±σ")
        ax.axvline(PERIOD * 5e8, color="grey", lw=0.5, ls=":")
        ax.set_title(STYLE_TEXT[a.style], fontsize=8)
        ax.set_xlabel("time in cycle (ns; CLK rises at 1)", fontsize=8)
        ax.tick_params(labelsize=7)
    (axes[0] if len(sabl) > 1 else axes).set_ylabel("VPWR current (uA)", fontsize=8)
    (axes[0] if len(sabl) > 1 else axes).legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


PLOT_CELL = f"{catalogue.LIBRARY}__xor2_1"
DOCS_LIMIT = 60_000


def main(report_path, root: Path | None = None, jobs: int | None = None) -> int:
    """Run every SABL cell and hd peer, write the report and the plot; 0 if every cell passes."""
    from .. import flow
    root = root or flow.BUILD
    jobs = cores.jobs(jobs)
    runs, seconds = run_all(root, jobs)
    return write(runs, seconds, jobs, report_path, root, os.getloadavg()[0])


def log_times(runs: dict, seconds: float, jobs: int, root: Path, load: float | None = None) -> None:
    """The run times, kept out of the report: printed and appended to <root>/logs/spread.log."""
    cpu = [r.cpu_seconds for r in runs.values()]
    runlog.note("spread", f"wall {seconds:.0f} s for {len(runs)} runs on {jobs} workers, one ngspice thread each "
                f"({cores.allowed()} cores allowed, load average "
                f"{os.getloadavg()[0] if load is None else load:.1f} at the end); ngspice CPU time "
                f"{sum(cpu):.0f} s in all, longest run {max(cpu, default=0):.0f} s", root)


def write(runs: dict, seconds: float, jobs: int, report_path, root: Path, load: float | None = None) -> int:
    """The plot (build/spread/, and docs/ when small), then the report with the digest of root's
    inputs; 0 if every cell passes. The times go to <root>/logs/spread.log."""
    from .. import flow
    cell = catalogue.cell(PLOT_CELL)
    png = plot([runs[(cell.name, s)] for s in STYLES], [runs[(cell.hd_peer, s)] for s in STYLES],
               root / "spread" / f"{cell.name}.folded.png")
    shown = str(png.relative_to(flow.ROOT)) if png.is_relative_to(flow.ROOT) else str(png)
    if png.stat().st_size < DOCS_LIMIT:
        docs = flow.ROOT / "docs" / png.name
        docs.parent.mkdir(parents=True, exist_ok=True)
        docs.write_bytes(png.read_bytes())
        shown = f"docs/{png.name}"
    text = report(runs, shown, inputs_digest(root))
    print(text)
    log_times(runs, seconds, jobs, root, load)
    path = Path(report_path)
    path = path if path.is_absolute() else flow.ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0 if all(not f for f in verdicts(runs).values()) else 1
