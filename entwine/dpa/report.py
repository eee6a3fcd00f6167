"""Figures (build/dpa/*.png, small copies in docs/) and reports/dpa.md from a simulated Result.
The report records the digest of its inputs (run.inputs_digest) and no run time (the issue "CI that shows what
is not yet met"): the
times go to build/logs/dpa.log (log_times)."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cores, digest, runlog, spice
from ..block import des
from . import attack, sim
from .run import Result

VERSIONS = ("hd", "sabl")
DUAL = "sabl_dual"          # the dual-rail-entry SABL version, when the run has it
LABEL = {"hd": "hd (sky130_fd_sc_hd)", "sabl": "SABL (entwine_sabl)", "sabl_dual": "SABL, dual-rail entry"}
UA = 1e6
DOC_LIMIT = 100_000       # bytes: larger figures stay in build/ only
DOC_DPI = 60
WRONG_SHOWN = 5           # a fixed wrong key for the 'one incorrect key' curve, as in Fig. 5


def vdd() -> float:
    return spice.CORNERS[sim.CORNER].vdd


# ------------------------------------------------------------------ analysis

@dataclass
class Attack:
    """One version (or one supply of it), one predicted bit of L."""
    version: str
    bit: int
    dt: np.ndarray             # (guesses, samples), A, from all cycles
    curves: attack.Curves
    random: attack.Curves      # the random selection function's curve (one row)
    rank_p2p: np.ndarray       # the key's rank at each count
    rank_rms: np.ndarray
    supply: str | None = None  # None: every measured supply of the version


def analyse(result: Result, version: str, bit: int, step: int, supply: str | None = None) -> Attack:
    tr = result.traces[version]
    traces = tr.current if supply is None else tr.part(supply)
    c, r = result.stim.c(), np.array(result.stim.r[sim.WARMUP:])
    sel = attack.selection(c, r, bit)
    counts = attack.cycle_counts(len(c), step)
    cv = attack.curves(traces, sel, counts)
    rnd = attack.curves(traces, attack.random_selection(len(c), result.settings.seed + 1), counts)
    key = result.stim.key
    return Attack(version, bit, attack.difference_traces(traces, sel), cv, rnd,
                  attack.ranks(cv.p2p, key), attack.ranks(cv.rms, key), supply)


def peak(a: Attack, key: int) -> tuple[float, float, float]:
    """(time s, value A) of the correct key's largest |difference|, and the largest |difference| of
    any wrong key at that same sample."""
    i = int(np.abs(a.dt[key]).argmax())
    return i * sim.SAMPLE, float(a.dt[key, i]), float(np.abs(np.delete(a.dt[:, i], key)).max())


def functional_fails(result: Result) -> dict:
    """Version -> cycles whose simulated C differs from des.fragment or is not a clean level."""
    want = result.stim.c()
    out = {}
    for name, tr in result.traces.items():
        got = tr.c_values(vdd())
        bad = [int(k) for k in np.nonzero(got != want)[0]]
        out[name] = (bad, tr.undecided(vdd()))
    return out


def folded_stats(current: np.ndarray) -> dict:
    """The paper's Table 1 figures from the current folded onto one cycle."""
    mean, std = current.mean(axis=0), current.std(axis=0)
    spread = current.max(axis=0) - current.min(axis=0)
    i_std, i_spread = int(std.argmax()), int(spread.argmax())
    return {"max_std": std[i_std], "std_ratio": std[i_std] / abs(mean[i_std]),
            "max_spread": spread[i_spread], "spread_ratio": spread[i_spread] / abs(mean[i_spread]),
            "peak_mean": mean.max()}


# ------------------------------------------------------------------ figures

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def time_axis_ns() -> np.ndarray:
    return np.arange(sim.SAMPLES) * sim.SAMPLE * 1e9


SUPPLY_LABEL = {"VPWR": "SABL gates (VPWR)", "VENT": "entry cells (VENT)", "VEXT": "exit cells (VEXT)",
                "VCKB": "clock buffers (VCKB)"}


def title(a: Attack) -> str:
    return LABEL[a.version] if a.supply is None else f"SABL: {SUPPLY_LABEL[a.supply]} only"


def mark_clock(ax, version: str) -> None:
    if version == "sabl":
        ax.axvline(sim.PRECHARGE * 1e9, color="tab:blue", lw=0.6, ls=":", label="CLK rises")


def plot_dts(ax, a: Attack, key: int, ylim=None) -> None:
    t = time_axis_ns()
    for g in range(attack.GUESSES):
        if g != key:
            ax.plot(t, a.dt[g] * UA, color="0.6", lw=0.4)
    ax.plot(t, a.dt[key] * UA, color="tab:red", lw=1.0, label=f"correct key {key}")
    mark_clock(ax, a.version)
    if ylim:
        ax.set_ylim(*ylim)
    ax.set_ylabel("difference (uA)")
    ax.set_title(f"{title(a)}: 64 guesses (grey), correct key (red)", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")


def figure_dts(rows: list[Attack], key: int, same_scale: bool, heading: str):
    plt = _plt()
    fig, axes = plt.subplots(len(rows), 1, figsize=(8, 2.6 * len(rows) + 0.6), sharex=True)
    lim = max(abs(a.dt).max() for a in rows) * UA * 1.05
    for ax, a in zip(axes, rows):
        plot_dts(ax, a, key, (-lim, lim) if same_scale else None)
    axes[-1].set_xlabel("time in cycle (ns)")
    fig.suptitle(heading + (" (same scale)" if same_scale else " (each on its own scale)"), fontsize=10)
    fig.tight_layout()
    return fig


def figure_curves(attacks: dict, key: int):
    plt = _plt()
    fig, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    for row, v in enumerate(VERSIONS):
        a = attacks[v]
        for col, (name, fig_of, rnd) in enumerate((("p2p", a.curves.p2p, a.random.p2p),
                                                   ("rms", a.curves.rms, a.random.rms))):
            ax = axes[row][col]
            n = a.curves.counts
            wrong = np.delete(fig_of, key, axis=0)
            ax.fill_between(n, wrong.min(axis=0) * UA, wrong.max(axis=0) * UA, color="0.85",
                            label="range of the 63 wrong keys")
            shown = WRONG_SHOWN if WRONG_SHOWN != key else 0
            ax.plot(n, fig_of[shown] * UA, color="0.4", lw=0.8, label=f"one wrong key ({shown})")
            ax.plot(n, rnd[0] * UA, color="tab:green", lw=0.8, label="random selection")
            ax.plot(n, fig_of[key] * UA, color="tab:red", lw=1.2, label=f"correct key {key}")
            ax.set_title(f"{LABEL[v]}: {name}", fontsize=9)
            ax.set_ylabel(f"{name} of difference trace (uA)")
            ax.set_ylim(0, max(fig_of[:, len(n) // 10:].max(), rnd[0, len(n) // 10:].max()) * UA * 1.1)
            if row == 1:
                ax.set_xlabel("cycles used")
            ax.legend(fontsize=6)
    fig.tight_layout()
    return fig


def figure_current(result: Result):
    """Four cycles of supply current, and the folded mean and pointwise std (paper Fig. 2)."""
    plt = _plt()
    fig, axes = plt.subplots(2, 2, figsize=(9, 5.5))
    for row, v in enumerate(VERSIONS):
        cur = result.traces[v].current
        t4 = np.arange(4 * sim.SAMPLES) * sim.SAMPLE * 1e9
        axes[row][0].plot(t4, cur[:4].reshape(-1) * 1e3, lw=0.6)
        axes[row][0].set_title(f"{LABEL[v]}: first 4 cycles", fontsize=9)
        axes[row][0].set_ylabel("current (mA)")
        t = time_axis_ns()
        axes[row][1].plot(t, cur.mean(axis=0) * 1e3, lw=0.8, label="mean")
        axes[row][1].plot(t, cur.std(axis=0) * 1e3, lw=0.8, label="std")
        mark_clock(axes[row][1], v)
        axes[row][1].set_title(f"{LABEL[v]}: folded over {len(cur)} cycles", fontsize=9)
        axes[row][1].legend(fontsize=7)
    for ax in axes[1]:
        ax.set_xlabel("time (ns)")
    fig.tight_layout()
    return fig


def save(fig, path: Path, docs: Path) -> Path | None:
    """The figure in build/ at full resolution, and a low-resolution copy in docs/ when it is under
    DOC_LIMIT (else no copy, and any stale one is removed). Returns the docs copy."""
    fig.savefig(path, dpi=110)
    docs.mkdir(parents=True, exist_ok=True)
    small = docs / f"dpa_{path.name}"
    fig.savefig(small, dpi=DOC_DPI)
    _plt().close(fig)
    if small.stat().st_size >= DOC_LIMIT:
        small.unlink()
        return None
    return small


# ------------------------------------------------------------------ text

def _ua(x: float) -> str:
    return f"{x * UA:.3g} uA"


# The words the not-met list (entwine/targets.py) reads back, named once: the run's length, the rows of
# the disclosure table and its SABL column, and the value of a key that was not disclosed.
RUN_LENGTH = "SABL, at the same {} cycles"
STAYS_FIRST = "count from which the key stays first ({})"      # p2p, rms
SABL_COLUMN = "SABL"
NOT_DISCLOSED = "not within the run"


def _n(x) -> str:
    return NOT_DISCLOSED if x is None else str(x)


def wrong_max(fig_of: np.ndarray, key: int) -> float:
    return float(np.delete(fig_of[:, -1], key).max())


def disclosure_rows(attacks: dict, key: int) -> list[str]:
    rows = [f"| | hd | {SABL_COLUMN} |", "|---|---|---|"]
    fields = [
        ("first count at which the key ranks first (p2p)", lambda a: _n(attack.first_rank_at(a.rank_p2p, a.curves.counts))),
        (f"**{STAYS_FIRST.format('p2p')}**", lambda a: f"**{_n(attack.stays_first_from(a.rank_p2p, a.curves.counts))}**"),
        ("first count at which the key ranks first (rms)", lambda a: _n(attack.first_rank_at(a.rank_rms, a.curves.counts))),
        (f"**{STAYS_FIRST.format('rms')}**", lambda a: f"**{_n(attack.stays_first_from(a.rank_rms, a.curves.counts))}**"),
        ("rank of the key at the last count (p2p / rms)", lambda a: f"{a.rank_p2p[-1]} / {a.rank_rms[-1]}"),
        ("p2p of the key's trace", lambda a: _ua(a.curves.p2p[key, -1])),
        ("largest p2p of a wrong key", lambda a: _ua(wrong_max(a.curves.p2p, key))),
        ("p2p with a random selection", lambda a: _ua(a.random.p2p[0, -1])),
        ("rms of the key's trace", lambda a: _ua(a.curves.rms[key, -1])),
        ("largest rms of a wrong key", lambda a: _ua(wrong_max(a.curves.rms, key))),
        ("rms with a random selection", lambda a: _ua(a.random.rms[0, -1])),
        ("the key's largest difference: time in cycle, value", lambda a: f"{peak(a, key)[0] * 1e9:.2f} ns, {_ua(peak(a, key)[1])}"),
        ("largest wrong-key difference at that time", lambda a: _ua(peak(a, key)[2])),
    ]
    for name, f in fields:
        rows.append(f"| {name} | {f(attacks['hd'])} | {f(attacks['sabl'])} |")
    return rows


def per_bit_rows(all_bits: dict) -> list[str]:
    rows = ["| bit of L (DES bit) | hd rank p2p / rms | hd stays first from (p2p / rms) | SABL rank p2p / rms | "
            "SABL stays first from (p2p / rms) |", "|---|---|---|---|---|"]
    for bit in sorted(all_bits, reverse=True):
        cells = []
        for v in VERSIONS:
            a = all_bits[bit][v]
            cells += [f"{a.rank_p2p[-1]} / {a.rank_rms[-1]}",
                      f"{_n(attack.stays_first_from(a.rank_p2p, a.curves.counts))} / "
                      f"{_n(attack.stays_first_from(a.rank_rms, a.curves.counts))}"]
        rows.append(f"| {bit} ({des.OUT_BITS - bit}) | " + " | ".join(cells) + " |")
    return rows


def parts_rows(parts: dict, result: Result, key: int) -> list[str]:
    rows = ["| current attacked | energy per cycle | key rank p2p / rms | stays first from (p2p / rms) | "
            "key p2p | largest wrong p2p | key's largest difference (time, value) | largest wrong key there |",
            "|---|---|---|---|---|---|---|---|"]
    for name, a in parts.items():
        e = result.traces[a.version].energy_per_cycle(vdd(), a.supply)[0]
        t, val, wrong = peak(a, key)
        rows.append(f"| {name} | {e * 1e12:.2f} pJ | {a.rank_p2p[-1]} / {a.rank_rms[-1]} | "
                    f"{_n(attack.stays_first_from(a.rank_p2p, a.curves.counts))} / "
                    f"{_n(attack.stays_first_from(a.rank_rms, a.curves.counts))} | {_ua(a.curves.p2p[key, -1])} | "
                    f"{_ua(wrong_max(a.curves.p2p, key))} | {t * 1e9:.2f} ns, {_ua(val)} | {_ua(wrong)} |")
    return rows


def link(fig: Path, doc: Path | None, report: Path) -> str:
    target = doc if doc else fig
    return os.path.relpath(target, report.parent)


def write(result: Result, bit: int, root: Path, report: Path, docs: Path, step: int,
          inputs: str | None = None) -> dict:
    """Figures and the report; returns the attacks and figure paths (for the caller and the test).
    `inputs`: run.inputs_digest of the run, recorded on its own line near the top."""
    key, n = result.stim.key, result.settings.cycles
    attacks = {v: analyse(result, v, bit, step) for v in (*VERSIONS, DUAL) if v in result.traces}
    all_bits = {b: ({v: analyse(result, v, b, step) for v in VERSIONS} if b != bit else attacks)
                for b in range(des.OUT_BITS)}
    parts = {"hd (VPWR)": attacks["hd"], "SABL, all supplies": attacks["sabl"]}
    parts.update({SUPPLY_LABEL[p]: analyse(result, "sabl", bit, step, p) for p in result.traces["sabl"].supplies})
    head = f"Difference traces, bit {bit} of L, {n} cycles"
    sabl_rows = [a for a in parts.values() if a.supply is not None]
    figs = {k: root / f"{k}.png" for k in ("dt_same_scale", "dt_own_scale", "dt_sabl_supplies", "p2p_rms", "current")}
    drawn = {"dt_same_scale": figure_dts([attacks[v] for v in VERSIONS], key, True, head),
             "dt_own_scale": figure_dts([attacks[v] for v in VERSIONS], key, False, head),
             "dt_sabl_supplies": figure_dts(sabl_rows, key, False, head + ", SABL by supply"),
             "p2p_rms": figure_curves(attacks, key), "current": figure_current(result)}
    docs_copies = {k: save(drawn[k], figs[k], docs) for k in figs}
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(text(result, attacks, all_bits, parts, figs, docs_copies, report, inputs)) + "\n")
    return {"attacks": attacks, "parts": parts, "figures": figs}


def text(result: Result, attacks: dict, all_bits: dict, parts: dict, figs: dict, docs_copies: dict,
         report: Path, inputs: str | None = None) -> list[str]:
    s, key, n = result.settings, result.stim.key, result.settings.cycles
    fails = functional_fails(result)
    bit = attacks["hd"].bit
    hd_a, sabl_a = attacks["hd"], attacks["sabl"]
    energy = {v: result.traces[v].energy_per_cycle(vdd()) for v in VERSIONS}
    stats = {v: folded_stats(result.traces[v].current) for v in VERSIONS}
    cells = {v: sum(result.cells[v].values()) for v in VERSIONS}
    fig = {k: link(figs[k], docs_copies[k], report) for k in figs}
    sabl_tr = result.traces["sabl"]
    split = ", ".join(f"{SUPPLY_LABEL[p].split(' (')[0]} {sabl_tr.energy_per_cycle(vdd(), p)[0] * 1e12:.2f} pJ"
                      for p in sabl_tr.supplies)
    return [
        "# DPA reproduction: the DES fragment in hd cells and in SABL cells",
        "",
        "Written by `python -m entwine.dpa` (`make dpa`); reported, not a pass/fail check. The experiment is "
        "the SABL paper's (Tiri and Verbauwhede, 'Securing Encryption Algorithms against DPA at the Logic Level', "
        "section 4, Fig. 1, 3, 5): C = S1(R ^ K) ^ L on 4 bits of L "
        "and 6 bits of R, the subkey fixed, L and R random every cycle, the supply current sampled every 10 ps "
        "and attacked with the paper's selection function.",
        "",
        *([digest.line(inputs), ""] if inputs else []),
        "## Result",
        "",
        f"- **hd:** {version_sentence(hd_a, key, n)}",
        f"- **{RUN_LENGTH.format(n)}:** {version_sentence(sabl_a, key, n)}",
        *([f"- **SABL with dual-rail entry (its register's Q and Q_N into a buf_1 instead of the entry cell's "
           f"inverter), same {n} cycles:** {version_sentence(attacks[DUAL], key, n)}"]
          if DUAL in attacks else []),
        f"- Energy per cycle (VDD x charge, mean over the cycles): hd {energy['hd'][0] * 1e12:.3f} pJ "
        f"(std {energy['hd'][1] * 1e12:.3f} pJ), SABL {energy['sabl'][0] * 1e12:.2f} pJ "
        f"(std {energy['sabl'][1] * 1e12:.3f} pJ: {split}); SABL / hd = "
        f"{energy['sabl'][0] / energy['hd'][0]:.1f}x (the paper: 11.25 pJ against 2.70 pJ, 4.2x).",
        "",
        f"Predicted bit: bit {bit} of L (LSB = 0), DES bit {des.OUT_BITS - bit}, the paper's 'first bit of L'. "
        f"Ranks are evaluated every {hd_a.curves.counts[0]} cycles (1 = the largest of the 64 guesses); 'stays "
        "first from' is the smallest count from which the key ranks first at every later count to the end of "
        "the run.",
        "",
        *disclosure_rows(attacks, key),
        "",
        "All four bits of L (rank of the correct key at the last count):",
        "",
        *per_bit_rows(all_bits),
        "",
        "### Where the leak is: SABL by supply",
        "",
        "The SABL version's current is the sum of four supplies, simulated apart (same run): its gates, the "
        "entry cells, the exit cells and the clock buffers. Attacking each alone (bit "
        f"{bit}, all {n} cycles):",
        "",
        *parts_rows(parts, result, key),
        "",
        *parts_sentences(parts, key),
        "",
        *dual_entry_lines(result, attacks, key),
        "## Figures",
        "",
        f"Difference traces of all 64 guesses, hd and SABL on the same scale: ![same scale]({fig['dt_same_scale']})",
        "",
        f"Each on its own scale: ![own scale]({fig['dt_own_scale']})",
        "",
        f"SABL by supply, each on its own scale: ![SABL supplies]({fig['dt_sabl_supplies']})",
        "",
        f"p2p and rms against the number of cycles (paper Fig. 5): ![p2p rms]({fig['p2p_rms']})",
        "",
        f"Supply current, first cycles and folded (paper Fig. 2): ![current]({fig['current']})",
        "",
        "Figures are written to build/dpa/; a low-resolution copy is kept in docs/ only when it is under "
        "100 kB (a link into build/ means the figure exists only after a run).",
        "",
        "## Supply current (folded over all cycles, paper Table 1)",
        "",
        "| version | max pointwise std | its ratio to the mean there | max pointwise (max - min) | its ratio to the mean there |",
        "|---|---|---|---|---|",
        *[f"| {LABEL[v]} | {_ua(stats[v]['max_std'])} | {stats[v]['std_ratio']:.1%} | {_ua(stats[v]['max_spread'])} | "
          f"{stats[v]['spread_ratio']:.1%} |" for v in VERSIONS],
        "",
        "## What was simulated",
        "",
        f"- hd: Yosys `synth` + `abc -liberty` onto sky130_fd_sc_hd__tt_025C_1v80.lib, K kept as an input so the "
        f"key XOR is built: {cells['hd']} cells ({cell_list(result.cells['hd'])}). Each hd cell is Magic-extracted "
        "from the kit's .mag with its parasitic capacitances, as our cells are.",
        f"- SABL: the fragment as entwine.block builds it (mapper: Yosys/ABC generic gates, inversions as rail "
        f"swaps; drives by fanout), 16 entry cells (L, R and K), 4 exit cells, clock buffers: {cells['sabl']} cells "
        f"({cell_list(result.cells['sabl'])}), extracted netlists build/spice/<cell>.pex.spice.",
        "- Cells are wired by a written netlist with ideal wires: **no inter-cell routing parasitics and no "
        "wire-load estimate** are included (the paper's first setup; its Fig. 8 shows what routing added).",
        "- Registers are ideal sources: every input bit (L, R, and K held static) is a PWL step 40 ps after the "
        "cycle starts, through an extracted hd buf_1 on its own, unmeasured supply, so hd gates and SABL entry "
        "cells see real input edges; the SABL entry cells' D changes during precharge. Each C output is loaded "
        "with 1.7 fF (dfxtp_1's D pin). CLK is an ideal source into the SABL clock buffers. The registers' own "
        "current is therefore not in either trace (the paper's SC-CMOS peaks came mostly from its L register).",
        f"- Cycle {sim.PERIOD * 1e9:g} ns; SABL precharges for {sim.PRECHARGE * 1e9:g} ns (CLK low) and evaluates "
        f"for {(sim.PERIOD - sim.PRECHARGE) * 1e9:g} ns. The paper's 4 ns cycle with 2 ns evaluation was too short: "
        "the fragment is 9 SABL cells deep. Both versions use the same cycle.",
        "- Measured current: the supplies of the cells under attack with their n-wells (VPB tied to the cell's "
        "supply); hd: VPWR; SABL: VPWR (gates) + VENT (entry cells) + VEXT (exit cells) + VCKB (clock buffers). "
        "Not the input buffers.",
        f"- ngspice-45, tt, 25 C, 1.8 V, `.tran 10p` with a largest step of {s.max_step * 1e12:g} ps, KLU; the "
        "current is read on ngspice's linearized 10 ps grid. The FET model cards are the kit's pm3 files with the "
        "mismatch terms evaluated at mc_mm_switch=0 and moved out of the device subcircuits "
        "(entwine/dpa/models.py): same values, 12x faster netlist expansion.",
        f"- Inputs: {n} random (L, R) pairs from Python's random.Random({s.seed}), the same sequence for both "
        f"versions; every chunk also runs the {sim.WARMUP} cycles before it, uncounted, to carry the state; key {key}.",
        "",
        "## Checks on the simulation",
        "",
        *[f"- {LABEL[v]}: C at the end of every cycle equals des.fragment(L, R, K) in "
          f"{n - len(fails[v][0])} of {n} cycles" + (f" (**wrong in cycles {fails[v][0][:10]}**)" if fails[v][0] else "")
          + f"; {fails[v][1]} C samples between 20 % and 80 % of VDD; the last C output edge in any cycle "
          f"came {result.traces[v].last_crossing(vdd()) * 1e9:.2f} ns after the cycle started "
          f"(read at {sim.CHECK_AT * 1e9:.2f} ns)." for v in VERSIONS],
        "",
        "## Notes",
        "",
        *notes(attacks, key),
    ]


def log_times(result: Result, build: Path) -> None:
    """The run times, kept out of the report: printed and appended to build/logs/dpa.log."""
    s = result.settings
    parts = [f"{v}: {len(t.chunk_seconds)} chunks, {np.mean(t.chunk_seconds):.0f} s wall each on average"
             + (f" ({t.reused_chunks} read back from an earlier run)" if t.reused_chunks else "")
             for v, t in result.traces.items()]
    runlog.note("dpa", f"{s.cycles} cycles: wall {result.wall_seconds / 60:.1f} min for all versions (including "
                f"synthesis and hd cell extraction), {s.jobs} ngspice processes at a time ({cores.allowed()} cores allowed), "
                f"chunks of {s.chunk} cycles; CPU of all child processes {result.cpu_seconds / 3600:.2f} h; "
                + "; ".join(parts), build)


def version_sentence(a: Attack, key: int, n: int) -> str:
    stays = attack.stays_first_from(a.rank_p2p, a.curves.counts)
    stays_rms = attack.stays_first_from(a.rank_rms, a.curves.counts)
    head = (f"the correct key {key} ranks **{a.rank_p2p[-1]} of 64 by p2p and {a.rank_rms[-1]} of 64 by rms** "
            f"after {n} cycles; ")
    if stays is not None or stays_rms is not None:
        return head + (f"it ranks first and stays first from **{_n(stays)} cycles (p2p)** and "
                       f"**{_n(stays_rms)} cycles (rms)** on: the key is disclosed.")
    return head + "it is not first to the end of the run by either figure: not disclosed within the run."


def parts_sentences(parts: dict, key: int) -> list[str]:
    out = []
    for name, a in parts.items():
        if a.supply is None:
            continue
        stays = attack.stays_first_from(a.rank_p2p, a.curves.counts)
        stays_rms = attack.stays_first_from(a.rank_rms, a.curves.counts)
        if stays is not None or stays_rms is not None:
            out.append(f"- {name} alone disclose the key (first from {_n(stays)} cycles by p2p, "
                       f"{_n(stays_rms)} by rms).")
    return out or ["- No SABL supply alone discloses the key within the run."]



def dual_entry_lines(result: Result, attacks: dict, key: int) -> list[str]:
    """The same fragment with each entry cell replaced by a SABL buf_1 fed by both polarities of its
    register: the entry cell's static inverter is the leak the per-supply attack finds; this run
    shows what is left without it. Empty when the run did not simulate that version."""
    if DUAL not in attacks:
        return []
    n = result.settings.cycles
    whole = attacks[DUAL]
    bit, step = whole.bit, whole.curves.counts[0]
    parts = {"SABL with dual-rail entry, all supplies": whole}
    tr = result.traces[DUAL]
    # the entry buffers are SABL gates: they draw from VPWR, so VENT carries nothing here
    label = {**SUPPLY_LABEL, "VPWR": "SABL gates with the 16 entry buf_1 (VPWR)"}
    parts.update({f"dual-rail entry: {label[p]}": analyse(result, DUAL, bit, step, p)
                  for p in tr.supplies if np.any(tr.part(p))})
    per_bit = [whole if b == bit else analyse(result, DUAL, b, step) for b in range(des.OUT_BITS)]
    e = result.traces[DUAL].energy_per_cycle(vdd())
    bad, undecided = functional_fails(result)[DUAL]
    return [
        "### Without the entry cells' inverter: dual-rail entry",
        "",
        "The same run also simulated the SABL fragment with each entry cell replaced by an entwine_sabl__buf_1 "
        "whose two rails come from both outputs of its register (Q and Q_N, as sky130_fd_sc_hd__dfxbp_1 has "
        "them; here a second ideal source, inverted, through its own hd buf_1 on the unmeasured supply), so "
        "no static gate in the measured supplies switches with the plaintext. Same inputs, same sampling, "
        f"same {n} cycles; C right in {n - len(bad)} of {n} cycles, {undecided} undecided samples.",
        "",
        f"- **SABL with dual-rail entry:** {version_sentence(whole, key, n)}",
        f"- Energy per cycle {e[0] * 1e12:.2f} pJ (std {e[1] * 1e12:.3f} pJ).",
        "- Rank of the key after the run, p2p / rms, by bit of L (DES bit): "
        + ", ".join(f"{b} ({des.OUT_BITS - b}): {a.rank_p2p[-1]} / {a.rank_rms[-1]}"
                    for b, a in sorted(enumerate(per_bit), reverse=True)) + ".",
        "",
        *parts_rows(parts, result, key),
        "",
        *parts_sentences(parts, key),
        "",
    ]


def cell_list(cells: dict) -> str:
    return ", ".join(f"{n} {c.split('__')[1]}" for c, n in sorted(cells.items(), key=lambda x: (-x[1], x[0])))


def notes(attacks: dict, key: int) -> list[str]:
    hd_a, sabl_a = attacks["hd"], attacks["sabl"]
    hd_peak, sabl_peak = abs(peak(hd_a, key)[1]), abs(peak(sabl_a, key)[1])
    return [
        f"- The correct key's largest difference is {_ua(hd_peak)} in hd and {_ua(sabl_peak)} in SABL "
        f"({hd_peak / max(sabl_peak, 1e-30):.1f}x); the paper found almost 2 orders of magnitude, with its "
        "registers inside the measured current.",
        "- With a finite number of cycles every difference trace keeps a floor from the rest of the fragment "
        "(the S-box's own data-dependent current, uncorrelated with L): the random-selection curve shows it. A "
        "key is disclosed when its trace rises above that floor and above every wrong guess, so the p2p and rms "
        "over the whole cycle rank the key first only once the floor, falling as 1/sqrt(cycles), is below the "
        "key's peak.",
        "- Wrong guesses are not independent of the right one: S1 makes some guesses agree with the correct "
        "prediction in many cycles, so their traces carry part of the real leak (the 'ghost peaks' of DPA).",
        "- Nothing here favours SABL: both versions see the same inputs, drivers, loads, sampling and "
        "solver settings, and both are extracted cell netlists without routing.",
    ]
