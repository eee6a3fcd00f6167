"""What the late-arrival fix (the issue "Cells right whenever their inputs arrive") costs, per cell: `python -m
entwine.costs BEFORE TRIED` writes
reports/costs.md from the committed files of the revisions BEFORE (the library without the fix) and
TRIED (the fix in every cell it was first built into; read with `git show`) and of the work tree (the
library now), each as `make` wrote them, without simulating anything:
  - sites, area and devices: reports/cells.md;
  - CLK->Q at tt and ss and energy per cycle at tt, at 0.1 ns / 5 fF: lib/*.lib, read the way the
    not-met list reads them (entwine.targets.our_figures: the slower of Q and Q_b rising, the larger
    per-cycle internal energy of an output that rises);
  - charge spread and NSD: reports/spread.md, the worse of the two arrival styles.
A figure its file lacks, or that does not read as a number, is '-' for that cell alone.
The report names the revisions it compares; tests/test_costs.py holds its figures equal to the files.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from . import catalogue, flow
from .checks import spread
from .readerror import ReadError
from .views import liberty
from .views.datasheet import tables_with

REPORT = "reports/costs.md"
COLUMNS = ("cell", "node precharge", "sites", "area um2", "devices", "CLK->Q tt (ns)", "CLK->Q ss (ns)",
           "energy/cycle tt (pJ)", "spread", "NSD")
FIGURES = COLUMNS[2:]
REASONS = {catalogue.SLOW_AT_SS: "ss margins", catalogue.NO_ROUTE: "no placement routes",
           catalogue.X4_SPREAD: "spread bound, balance"}


def read_at(rev: str | None, path: str, root: Path = flow.ROOT) -> str:
    """A committed file at `rev`, or the work tree's when rev is None; '' when it does not exist."""
    if rev is None:
        p = root / path
        return p.read_text() if p.exists() else ""
    proc = subprocess.run(["git", "show", f"{rev}:{path}"], cwd=root, capture_output=True, text=True)
    return proc.stdout if proc.returncode == 0 else ""


def figures(rev: str | None, root: Path = flow.ROOT) -> dict[str, dict[str, str]]:
    """{cell name: {figure column: text}} from the files of `rev` (None: the work tree)."""
    from .targets import our_figures, pct   # the not-met list's readings of our Liberty and spread
    out: dict = {c.name: {} for c in catalogue.cells()}
    cells_md = read_at(rev, "reports/cells.md", root)
    for table in tables_with(cells_md, flow.COLUMNS):
        for r in table:
            whole_row(r, flow.COLUMNS, source(rev, "reports/cells.md", root))
            if r[flow.CELL_COLUMN] in out:
                out[r[flow.CELL_COLUMN]].update({k: r[k] for k in ("sites", "area um2", "devices")
                                                 if is_number(r[k])})
    libs = {k: read_at(rev, f"lib/{liberty.lib_file(k)}", root) for k in ("tt", "ss")}
    for c in catalogue.cells():
        if not c.clocked:
            continue
        for k, text in libs.items():
            try:
                delay, energy = our_figures(text, c)
            except (ValueError, StopIteration, TypeError, AttributeError):
                continue
            out[c.name][f"CLK->Q {k} (ns)"] = f"{delay:.3f}"
            if k == "tt":
                out[c.name]["energy/cycle tt (pJ)"] = f"{energy:.4f}"
    styles: dict = {}   # cell -> figure -> its value in each arrival style (None: not a percentage)
    for table in tables_with(read_at(rev, "reports/spread.md", root), spread.COLUMNS):
        for r in table:
            whole_row(r, spread.COLUMNS, source(rev, "reports/spread.md", root))
            s = styles.setdefault(r[spread.CELL_COLUMN], {"spread": [], "NSD": []})
            s["spread"].append(pct(r[spread.SPREAD_COLUMN]))
            s["NSD"].append(pct(r[spread.NSD_COLUMN]))
    for name, s in styles.items():
        if name in out:   # the worse style; one style unreadable leaves the worse unknown: '-'
            out[name].update({k: f"{max(v) * 100:.3f}%" for k, v in s.items() if None not in v})
    return out


def source(rev: str | None, path: str, root: Path = flow.ROOT) -> str:
    """What a ReadError names for a report read by read_at: the work tree's file or `rev:path`."""
    return str(root / path) if rev is None else f"{rev}:{path}"


def whole_row(row: dict, columns: tuple[str, ...], report: str) -> None:
    """A table row holds every column its table's header names; a row cut short raises ReadError
    naming the report and the row's first cell."""
    lost = [c for c in columns if c not in row]
    if lost:
        first = next(iter(row.values()), "")
        raise ReadError(report, f"row {first!r}", f"no {', '.join(repr(c) for c in lost)} (a cut row)")


def is_number(text: str) -> bool:
    """A report's figure reads as a number: anything else ('-', a word) shows as '-', not as itself."""
    try:
        float(text)
    except ValueError:
        return False
    return True


def chain(*values: str | None) -> str:
    """'before -> tried -> now' ('-' for a figure the files do not give)."""
    return " -> ".join(v or "-" for v in values)


def report(revs: tuple[str, str], before: dict, tried: dict, after: dict, after_rev: str) -> str:
    lines = ['# Costs of the late-arrival fix (the issue "Cells right whenever their inputs arrive")', "",
             f"Written by `python -m entwine.costs {revs[0]} {revs[1]}`: each figure as `before -> tried -> now`: "
             f"before from the files committed at {revs[0]} (no node precharge), tried from those committed at "
             f"{revs[1]} (the internal-node precharge in the 22 cells it was first built into; `make` stopped at the spread "
             f"check there, so the Liberty is complete but no margins were run), now from the files `make` wrote "
             f"in the work tree on top of commit {after_rev} (the commit that adds this report holds them); nothing is simulated here (entwine/costs.py says which file and reading gives each "
             "column). CLK->Q and energy at "
             "0.1 ns / 5 fF, read as the not-met list reads them; spread and NSD the worse arrival style of "
             "reports/spread.md. 'node precharge': which DPDN nodes now carry a CLK-gated pfet ('every node': "
             "internal nodes, W, MQ and MQB; 'internal nodes': the first fix, kept where the full one does not fit, "
             "catalogue.INTERNAL_NODES_ONLY; 'MQ and MQB': those two alone, where the every-node layout was too slow at ss, "
             "catalogue.SENSE_SOURCES_ONLY; 'none': buf and entry have no internal node; 'left out': what failed "
             "with it, catalogue.WITHOUT_NODE_PRECHARGE); 'wide sense-node precharge': 1.0 um precharge pfets "
             "on SQ and SQB instead of 0.64 um, for the ss margins (catalogue.WIDER_PRECHARGE).", "",
             "| " + " | ".join(COLUMNS) + " |", "|---|" + "---|" * (len(COLUMNS) - 1)]
    for c in catalogue.cells():
        if not c.clocked:
            continue
        short = f"{c.function.name}_{c.drive}"
        why = catalogue.WITHOUT_NODE_PRECHARGE.get(short)
        state = ("none" if c.function.name in ("buf", "entry") else
                 c.node_precharge or f"left out: {REASONS.get(why, why)}")
        if short in catalogue.WIDER_PRECHARGE:
            state += "; wide sense-node precharge"
        b, t, a = (d.get(c.name, {}) for d in (before, tried, after))
        lines.append("| " + " | ".join([c.name.split("__")[1], state,
                                        *(chain(b.get(k), t.get(k), a.get(k)) for k in FIGURES)]) + " |")
    return "\n".join(lines) + "\n"


def head_rev(root: Path = flow.ROOT) -> str:
    """HEAD's short hash: run after committing the files compared, so the report names their commit."""
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    return proc.stdout.strip() or "(no commit)"


DENSE_REPORT = "reports/dense_costs.md"
DENSE_COLUMNS = ("cell", "placer", "sites", "area um2", "x hd peer", "CLK->Q tt (ns)", "CLK->Q ss (ns)",
                 "energy/cycle tt (pJ)", "spread", "NSD")
DENSE_FIGURES = DENSE_COLUMNS[2:]


def peer_ratio(figs: dict, cell: catalogue.Cell) -> str | None:
    """Area over the hd peer's (its LEF width times the row height)."""
    from . import arrays, tech
    if "area um2" not in figs:
        return None
    peer = tech.um(arrays.kit_width(cell.hd_peer)) * tech.um(tech.template().height)
    return f"{float(figs['area um2']) / peer:.2f}"


def dense_report(before_rev: str, before: dict, after: dict, after_rev: str) -> str:
    """The before and after of the issue "Dense cells with room to route": the cells the dense generator draws
    (catalogue.DENSE)."""
    lines = ['# The cells moved to the dense generator (the issue "Dense cells with room to route")', "",
             f"Written by `python -m entwine.costs --dense {before_rev}`: each figure as `before -> now`: before "
             f"from the files committed at {before_rev} (every cell drawn by the slot placer), now from the files "
             f"`make` wrote in the work tree on top of commit {after_rev} (the commit that adds this report holds "
             "them); nothing is simulated here. Sites, area: reports/cells.md; x hd peer: the area over the hd "
             "peer's (the kit's LEF width times the row height); CLK->Q and energy at 0.1 ns / 5 fF from lib/, read "
             "as the not-met list reads them; spread and NSD the worse arrival style of reports/spread.md.", "",
             "| " + " | ".join(DENSE_COLUMNS) + " |", "|---|" + "---|" * (len(DENSE_COLUMNS) - 1)]
    for c in catalogue.cells():
        if c.placer != "dense":
            continue
        b, a = dict(before.get(c.name, {})), dict(after.get(c.name, {}))
        b["x hd peer"], a["x hd peer"] = peer_ratio(b, c), peer_ratio(a, c)
        lines.append("| " + " | ".join([c.name.split("__")[1], "slot -> dense",
                                        *(chain(b.get(k), a.get(k)) for k in DENSE_FIGURES)]) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) == 2 and args[0] == "--dense":
        if not read_at(args[1], "reports/cells.md"):
            print(f"entwine: error: no reports/cells.md at revision {args[1]!r}", file=sys.stderr)
            return 2
        text = dense_report(args[1], figures(args[1]), figures(None), head_rev())
        (flow.ROOT / DENSE_REPORT).write_text(text)
        print(text)
        return 0
    if len(args) != 2:
        print("usage: python -m entwine.costs BEFORE_REVISION TRIED_REVISION | --dense BEFORE_REVISION",
              file=sys.stderr)
        return 2
    for rev in args:
        if not read_at(rev, "reports/cells.md"):
            print(f"entwine: error: no reports/cells.md at revision {rev!r}", file=sys.stderr)
            return 2
    text = report(tuple(args), figures(args[0]), figures(args[1]), figures(None), head_rev())
    (flow.ROOT / REPORT).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
