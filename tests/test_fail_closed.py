"""Every pass/fail gate fails closed (issue "Sign-off that cannot be fooled", part 3): a gate whose
input is missing, or garbled (an empty file, a cut line, an unknown word), fails with a message
naming what is missing; an unparsed line is an error, never skipped; a verdict without every
measurement it judges is a failure. Each section plants both cases for one gate, beside a control
that the same reader passes on a whole input (so a failure is the planted fault's, not the bench's).

Every planted input is built in the test's temporary folder (or in memory from a committed file);
each is a deliberate test bug. Runs no library build: the tools (magic, klayout, ngspice, openroad)
run only on the small inputs planted here.

Gates, missing-input case / garbled-input case:
- ngspice measures (entwine/spice.py read_measures, run): a declared measure not printed / printed
  cut, as a word, as nan; an empty log; a deck that includes a missing file.
- waveform data (spice.read_columns, read_wrdata): no data file / an empty file, a cut row, a word,
  time out of order.
- Magic DRC count (magic.read_drc, magic.drc, signoff.read_magic_drc): no .mag (Magic would make an
  empty, clean cell), no count line / an empty log, a cut or unknown DRC line, two counts, a count of
  0 with errors listed, a rule line without its box count.
- KLayout deck (klayout_drc.read_report / count_items, run_deck): no GDS / an empty report, a cut
  report, an item of an undeclared category, a report without its <items>, another top cell.
- logic (checks/logic.check through spice.run, ngspice faked): a measure missing from the log / a
  measure printed as a word or cut.
- balance (checks/balance.check, node_loads, ratio): a node on no element, no netlist / a device
  without ad/as/pd/ps, a capacitor value that is not a number, an unknown line; 0 against 0.
- spread (checks/spread.read_wave, verdicts; charge.Spread.of): no wave file, a missing run / an
  empty or cut wave; no charge.
- margins (checks/margins.verdict): a cell with no measurement, one measure missing / (garbled
  measures are refused by spice.read_measures: see that section).
- late arrival (checks/late_arrival.outcome, verdicts): a late input not run, an arrival not judged
  / waveforms that end inside a cycle.
- Liberty re-simulation (views/libcheck.resim_failures, read_table): a cell not re-simulated / a
  cut values row, a word in a table, a table without its index.
- the window check (libcheck.falling_checks): a rail without its report section / a section cut
  before any path.
- STA readers (block/signoff.read_timing, slack, unannotated): no slack, either annotation summary
  (unannotated, partially unannotated) missing, no window section / a slack that is a word, two
  summaries, a count that is a word, a window section missing a rail.
- detailed-routing DRC report (block/run.drt_violations): no report / (every listed violation counted).
- committed == regenerated (views/liberty.committed_mismatch, inputs_of): an empty committed file,
  no inputs line / two inputs lines, a cut regenerated file.
- kit XOR (checks/kit_xor.read_layout, our_shapes, closest_kit_cell, check_library): no GDS, no
  cell asked for, no kit cell / an empty or cut GDS, a cell with nothing on a compared layer.
- LEF pin access (views/lef.pin_access_errors, pin_access_log_errors): a LEF file that does not
  exist, a macro without one of its pins / a log cut before its end, a pin reported twice, a
  non-zero exit.
- characterization parsers (views/charbench.run_deck's reader, settled_problems,
  leakage_results): a measure not printed, an output level or leakage level not measured / a
  measure printed as a word.
- characterization caches (views/charbench.stored, side_cached): no file / an empty, cut or
  reshaped file, another key's data: no result, measured again.
- evaluation-window verdicts (views/char_window.cycle_right, held_times): a peak measure missing
  raises.
"""
from __future__ import annotations

import math
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from entwine import catalogue, magic, spice, tech
from entwine.block import run as block_run, signoff
from entwine.checks import balance, charge, kit_xor, klayout_drc, late_arrival, logic, margins, spread
from entwine.magic import ToolError
from entwine.views import char_window, charbench, lef, libcheck, liberty

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- the shared ngspice measure reader

DECK = """* a deck
V1 a 0 PULSE(0 1 1n 0.1n 0.1n 1n 4n)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.control
run
meas tran tpd trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran lvl find v(b) at=2n
.endc
.end
"""
LOG = "No. of Data Rows : 520\ntpd                 =  6.935673e-10 targ=  1.74e-09 trig=  1.05e-09\nlvl = 6.130948e-01\n"


def test_measure_reader_control():
    assert spice.declared_measures(DECK) == ["tpd", "lvl"]
    assert spice.read_measures(LOG, DECK, "control") == {"tpd": 6.935673e-10, "lvl": 0.6130948}


@pytest.mark.parametrize("log,named", [
    (LOG.replace("lvl = 6.130948e-01\n", ""), "lvl: not printed"),        # deliberate test bug: a line lost
    ("", "tpd: not printed"),                                              # deliberate test bug: an empty log
    (LOG.replace("6.130948e-01", "6.13094"), None),                        # a shorter number is still a number
    (LOG.replace("6.130948e-01", "6.1309e-"), "lvl: '6.1309e-' is not a number"),   # deliberate test bug: cut
    (LOG.replace("6.130948e-01", "failed"), "lvl: 'failed' is not a number"),       # deliberate test bug: a word
    (LOG.replace("6.130948e-01", "nan"), "lvl: 'nan' is not a number"),             # deliberate test bug: nan
])
def test_measure_reader_fails_closed(log, named):
    if named is None:
        assert spice.read_measures(log, DECK, "x")["lvl"] == pytest.approx(6.13094)
        return
    with pytest.raises(ToolError, match=named):
        spice.read_measures(log, DECK, "the planted log")


def test_measure_reader_leaves_out_only_what_ngspice_says_failed():
    failed = LOG.replace("lvl = 6.130948e-01\n", "Error: measure  lvl  find(AT) : out of interval\n"
                         " meas tran lvl find v(b) at=9n failed!\n")   # deliberate test bug: a failed measure
    assert spice.read_measures(failed, DECK, "x", allow_failed=True) == {"tpd": 6.935673e-10}
    with pytest.raises(ToolError, match="lvl: not printed"):
        spice.read_measures(failed, DECK, "x")
    # the characterization's reader: a failed measure is the caller's; a lost one is an error
    with pytest.raises(ToolError, match="tpd: not printed"):
        spice.read_measures(failed.replace("tpd", "tpx"), DECK, "x", allow_failed=True)


def test_ngspice_run_control_and_missing_include(tmp_path):
    assert set(spice.run(DECK, tmp_path / "ok", "deck")) >= {"tpd", "lvl"}
    # deliberate test bug: the deck includes a netlist that is not there
    bad = DECK.replace("R1 a b 1k", f".include {tmp_path / 'missing.spice'}\nR1 a b 1k")
    with pytest.raises(ToolError, match="missing.spice|ngspice failed"):
        spice.run(bad, tmp_path / "bad", "deck")


# ---------------------------------------------------------------- waveform data (wrdata)

def read_planted(path: Path, text: str | None, reader):
    """reader(path) with `text` planted at path first (None: no file there at all)."""
    if text is not None:
        path.write_text(text)
    return reader(path)


def test_wrdata_control(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" 0.0 1.0 0.0 2.0 \n 1e-12 1.5 1e-12 2.5 \n")
    assert spice.read_wrdata(f) == ([0.0, 1e-12], [1.0, 1.5], [2.0, 2.5])


@pytest.mark.parametrize("text,named", [
    (None, "wrote no data file"),                     # deliberate test bug: no file
    ("", "no data rows"),                             # deliberate test bug: an empty file
    (" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-1", r"w.txt:2: not 4 numbers"),        # deliberate test bug: a cut row
    (" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 oops\n", r"w.txt:2: not 4 numbers"),  # deliberate test bug: a word
    (" 1e-12 1.0 1e-12 2.0\n 0.0 1.5 0.0 2.5\n", "out of order"),            # deliberate test bug: time back
])
def test_wrdata_fails_closed(tmp_path, text, named):
    with pytest.raises(ToolError, match=named):
        read_planted(tmp_path / "w.txt", text, spice.read_wrdata)


# ---------------------------------------------------------------- Magic DRC count

CELL_LOG = "Loading sky130A\nENTWINE-DRC-COUNT 2\nENTWINE-DRC-WHY Metal1 spacing < 0.14um (met1.2)\nENTWINE-DRC-WHY {0 0 1 1}\nENTWINE-DONE\n"


def test_magic_drc_reader_control():
    assert magic.read_drc(CELL_LOG, "c", "WHY") == (2, ["Metal1 spacing < 0.14um (met1.2)", "{0 0 1 1}"])
    assert magic.read_drc("ENTWINE-DRC-COUNT 0\nENTWINE-DRCSTYLE is not ours\n", "c", "WHY") == (0, [])


@pytest.mark.parametrize("log,named", [
    ("ENTWINE-DONE\n", "no DRC count"),                                              # deliberate test bug: no count
    ("", "no DRC count"),                                                            # deliberate test bug: empty log
    (CELL_LOG.replace("ENTWINE-DRC-COUNT 2", "ENTWINE-DRC-COUN"), "unreadable DRC line"),    # deliberate: cut line
    (CELL_LOG.replace("ENTWINE-DRC-COUNT 2", "ENTWINE-DRC-COUNT 2x"), "unreadable DRC line"),  # deliberate: cut number
    (CELL_LOG + "ENTWINE-DRC-TOTAL 0\n", "unreadable DRC line"),                     # deliberate test bug: unknown word
    (CELL_LOG + "ENTWINE-DRC-COUNT 0\n", "2 DRC count lines"),                       # deliberate test bug: two counts
    (CELL_LOG.replace("COUNT 2", "COUNT 0"), "counted 0 DRC errors but listed 2"),   # deliberate test bug: 0 but listed
    ("ENTWINE-DRC-COUNT 3\n", "counted 3 DRC errors but listed 0"),                  # deliberate test bug: none listed
])
def test_magic_drc_reader_fails_closed(log, named):
    with pytest.raises(ToolError, match=named):
        magic._parse_drc(log, "the planted cell")


def test_block_magic_drc_reader(tmp_path):
    good = "ENTWINE-DRC-COUNT 3\nENTWINE-DRC-RULE 2 Metal1 spacing (met1.2)\nENTWINE-DRC-RULE 1 Via1 size\n"
    d = signoff.read_magic_drc(good, "top")
    assert d.count == 3 and d.rules == Counter({"Metal1 spacing (met1.2)": 2, "Via1 size": 1})
    with pytest.raises(ToolError, match="unreadable rule line"):   # deliberate test bug: no box count
        signoff.read_magic_drc(good.replace("RULE 1 Via1", "RULE Via1"), "top")
    with pytest.raises(ToolError, match="no DRC count"):            # deliberate test bug: count lost
        signoff.read_magic_drc(good.replace("ENTWINE-DRC-COUNT 3\n", ""), "top")


def test_magic_drc_of_a_missing_cell_fails(tmp_path):
    """Magic's `load` of a cell with no .mag makes an empty cell, which is DRC clean."""
    with pytest.raises(ToolError, match="could not read cell entwine_no_such_cell"):   # deliberate test bug
        magic.drc("entwine_no_such_cell", tmp_path)


# ---------------------------------------------------------------- the KLayout deck

def lyrdb(items: str, top: str = "TOP", cats=("nwell.1", "li.3")) -> str:
    categories = "".join(f"<category><name>{c}</name><description>{c}</description><categories/></category>"
                         for c in cats)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>x</description>'
            f"<top-cell>{top}</top-cell><categories>{categories}</categories><cells><cell><name>{top}</name>"
            f"</cell></cells><items>{items}</items></report-database>\n")


ITEM = "<item><tags/><category>'li.3'</category><cell>TOP</cell><values><value>edge-pair: (0,0.5;0,1)/(1,0;1,1)</value></values></item>"


def test_klayout_report_control(tmp_path):
    assert klayout_drc.count_items(lyrdb(""), "clean", "TOP") == Counter()
    assert klayout_drc.count_items(lyrdb(ITEM * 2), "two", "TOP") == Counter({"li.3": 2})
    assert klayout_drc.read_report(lyrdb(ITEM), "x")[0].point == (0.0, 0.5)


@pytest.mark.parametrize("text,named", [
    ("", "not a readable KLayout report"),                                     # deliberate test bug: empty report
    (lyrdb(ITEM)[:300], "not a readable KLayout report"),                      # deliberate test bug: cut report
    (lyrdb(ITEM.replace("li.3", "li.99")), "does not declare: 'li.99'"),       # deliberate test bug: unknown rule
    (lyrdb(ITEM.replace("<category>'li.3'</category>", "")), "item 1 is unreadable"),  # deliberate: no category
    (lyrdb(ITEM).replace("<items>", "<things>").replace("</items>", "</things>"), "no <items>"),  # deliberate
    (lyrdb(ITEM, top="OTHER"), "top cell is 'OTHER'"),                        # deliberate test bug: another top
    ("<html><body>404</body></html>", "not a KLayout report database"),        # deliberate test bug: a web page
])
def test_klayout_report_fails_closed(tmp_path, text, named):
    report = tmp_path / "TOP.lyrdb"
    report.write_text(text)
    with pytest.raises(ToolError, match=named):
        klayout_drc.count_items(report.read_text(), str(report), "TOP")


def test_klayout_deck_on_a_missing_gds_fails(tmp_path):
    with pytest.raises(ToolError, match="KLayout deck failed"):   # deliberate test bug: no GDS
        klayout_drc.run_deck(tmp_path / "missing.gds", "TOP", tmp_path)


# ---------------------------------------------------------------- logic (ngspice faked)

AND2 = "entwine_sabl__and2_1"


def fake_ngspice(monkeypatch, log_of):
    """spice.run's ngspice replaced: the log is log_of(deck text), exit 0."""
    def run(cmd, cwd=None, **_):
        return subprocess.CompletedProcess(cmd, 0, log_of((Path(cwd) / cmd[-1]).read_text()), "")
    monkeypatch.setattr(spice.subprocess, "run", run)


def logic_log(cell, vdd: float, drop: str = "", garble: tuple = ("", "")) -> str:
    """What ngspice prints for the logic deck of a right cell; `drop` left out, garble[0] printed as garble[1]."""
    lines = []
    for k, (_, f) in enumerate(cell.truth_table()):
        for name, v in ((f"pq{k}", 0.0), (f"pqb{k}", 0.0), (f"eq{k}", vdd * f), (f"eqb{k}", vdd * (1 - f))):
            if name != drop:
                lines.append(f"{name} = {garble[1] if name == garble[0] else f'{v:.6e}'}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def and2_netlist(tmp_path):
    net = tmp_path / f"{AND2}.pex.spice"
    net.write_text(f".subckt {AND2} A A_b B B_b CLK VGND VNB VPB VPWR Q Q_b\n.ends\n")
    return net


def test_logic_control(monkeypatch, tmp_path, and2_netlist):
    cell, corner = catalogue.cell(AND2), spice.CORNERS["tt"]
    fake_ngspice(monkeypatch, lambda deck: logic_log(cell, corner.vdd))
    assert logic.check(cell, and2_netlist, corner, tmp_path / "w") == []


@pytest.mark.parametrize("drop,garble,named", [
    ("eq2", ("", ""), "eq2: not printed"),                    # deliberate test bug: a measure missing from the log
    ("", ("eqb1", "1.8e"), "eqb1: '1.8e' is not a number"),   # deliberate test bug: a cut value
    ("", ("pq0", "failed"), "pq0: 'failed' is not a number"),  # deliberate test bug: a word
])
def test_logic_fails_closed(monkeypatch, tmp_path, and2_netlist, drop, garble, named):
    cell, corner = catalogue.cell(AND2), spice.CORNERS["tt"]
    fake_ngspice(monkeypatch, lambda deck: logic_log(cell, corner.vdd, drop, garble))
    with pytest.raises(ToolError, match=named):
        logic.check(cell, and2_netlist, corner, tmp_path / "w")


def test_logic_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.pex.spice"):   # deliberate test bug: no netlist
        logic.check(catalogue.cell(AND2), tmp_path / "missing.pex.spice", spice.CORNERS["tt"], tmp_path)


# ---------------------------------------------------------------- balance

BALANCED = """* NGSPICE file created from x.ext - technology: sky130A

.subckt x SQ SQB Q Q_b VGND VNB VPB VPWR
X0 SQ CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2142 pd=1.86 as=0.1925 ps=1.41 w=0.42 l=0.15
X1 SQB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2142 pd=1.86 as=0.1925 ps=1.41 w=0.42 l=0.15
X2 Q SQ VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=1.5 w=0.42 l=0.15
X3 Q_b SQB VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=1.5 w=0.42 l=0.15
C0 SQ VGND 1.02f
C1 SQB VGND 1.0f
C2 Q VGND 0.5f
C3 Q_b VGND 0.51f
C4 Q SQ 0
.ends
"""


def test_balance_control(tmp_path):
    net = tmp_path / "x.pex.spice"
    net.write_text(BALANCED)
    worst, fails = balance.check(net)
    assert fails == [] and set(worst) == {"SQ/SQB", "Q/Q_b"}


@pytest.mark.parametrize("old,new,named", [
    (" ad=0.2142 pd=1.86 as=0.1925 ps=1.41 w=0.42 l=0.15\nX1", " w=0.42 l=0.15\nX1", "device without ad/pd/as/ps"),
    ("C1 SQB VGND 1.0f", "C1 SQB VGND 1.0x", "capacitor value '1.0x'"),        # deliberate: unknown unit
    ("C1 SQB VGND 1.0f", "C1 SQB VGND 1.0e", "capacitor value '1.0e'"),        # deliberate: a cut number
    ("C1 SQB VGND 1.0f", "C1 SQB VGND", "not a line of an extracted netlist"),  # deliberate: a cut line
    ("C4 Q SQ 0", "R4 Q SQ 10", "not a line of an extracted netlist"),          # deliberate: an unknown element
    ("X0 SQ CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2142", "X0 SQ CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=oops",
     "unreadable device geometry"),                                            # deliberate: a word for a number
])
def test_balance_fails_closed(tmp_path, old, new, named):
    net = tmp_path / "x.pex.spice"
    assert old in BALANCED
    net.write_text(BALANCED.replace(old, new, 1))
    _, fails = balance.check(net)
    assert len(fails) == 1 and named in fails[0], fails


def test_balance_a_node_on_nothing_fails(tmp_path):
    net = tmp_path / "x.pex.spice"
    # deliberate test bug: SQB unlabelled (its devices and capacitor are on another net)
    net.write_text(BALANCED.replace(" SQB ", " n7 "))
    _, fails = balance.check(net)
    assert fails == ["x.pex.spice: no device or capacitor on SQB (the layout must label it)"]


def test_balance_missing_netlist_and_empty_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.pex.spice"):   # deliberate test bug: no netlist
        balance.check(tmp_path / "missing.pex.spice")
    empty = tmp_path / "empty.pex.spice"
    empty.write_text("")                                                 # deliberate test bug: an empty file
    _, fails = balance.check(empty)
    assert fails and "no device or capacitor on SQ, SQB, Q, Q_b" in fails[0]


def test_balance_nothing_against_nothing_is_not_balanced():
    assert balance.ratio(0, 0) == math.inf and balance.ratio(0, 1) == math.inf
    assert balance.ratio(2, 1) == balance.ratio(1, 2) == 2


# ---------------------------------------------------------------- spread

def test_spread_wave_control(tmp_path):
    wave = tmp_path / "x.wave"
    wave.write_text(" 0 -1e-6\n 1e-11 -2e-6\n")
    assert spread.read_wave(wave) == [1e-6, 2e-6]


@pytest.mark.parametrize("text,named", [
    (None, "wrote no data file"),                        # deliberate test bug: no wave file
    ("", "no data rows"),                                # deliberate test bug: an empty wave
    (" 0 -1e-6\n 1e-11", r"x.wave:2: not 2 numbers"),    # deliberate test bug: a cut row
    ("time vpwr#branch\n 0 -1e-6\n", r"x.wave:1: not 2 numbers"),   # deliberate test bug: a header is not data
])
def test_spread_wave_fails_closed(tmp_path, text, named):
    with pytest.raises(ToolError, match=named):
        read_planted(tmp_path / "x.wave", text, spread.read_wave)


def test_spread_of_no_charge_fails():
    with pytest.raises(ValueError, match="no spread"):
        charge.Spread.of([])                 # deliberate test bug: no cycle measured
    with pytest.raises(ValueError, match="no spread"):
        charge.Spread.of([0.0, 0.0])         # deliberate test bug: nothing drawn


def test_spread_verdict_without_a_run_fails():
    cell = spread.sabl_cells()[0]
    runs = {}                                # deliberate test bug: no run at all
    assert spread.verdicts(runs, [cell])[cell.name] == [f"{s}: {cell.name}, {cell.hd_peer} not measured"
                                                        for s in spread.STYLES]


# ---------------------------------------------------------------- margins

def test_margins_verdict_of_a_cell_with_no_measurement_fails():
    m = margins.Margins("entwine_sabl__and2_1", "tt", 1.8)   # deliberate test bug: nothing measured
    assert margins.verdict(m) == ["pair walk not measured", "minimum pulse not measured",
                                  "noise margin not measured", "retention not measured"]


def test_margins_verdict_with_one_measure_missing_fails():
    from entwine.pulse_bench import Bisection
    ok = margins.Retention(hold=2e-5, pre_held=2e-5, pre_next_ok=True, eval_held=2e-5, eval_next_ok=True,
                           recovery_ok=True)
    m = margins.Margins("entwine_sabl__and2_1", "tt", 1.8, walk=[(None, True), (3e-10, True)],
                        pulse=Bisection(4e-10, 3.9e-10, False, True), noise=Bisection(0.9, 0.95, True, False),
                        retention=ok)
    assert margins.verdict(m) == []          # the control: every measure there and within its limit
    m.noise = None                           # deliberate test bug: the noise bisection lost
    assert margins.verdict(m) == ["noise margin not measured"]
    with pytest.raises(ValueError, match="no result, other"):   # a bisection printed without its ends
        Bisection.of({"lo_ok": 0.0, "hi_ok": 1.0})


# ---------------------------------------------------------------- late arrival

def test_late_arrival_waves_that_end_inside_a_cycle_fail():
    c = late_arrival.Cycle({"A": 1}, 1, rise=1e-9, fall=4e-9, late=2e-9, early=1.1e-9)
    t = [k * 1e-10 for k in range(60)]
    q, qb = [1.8 if x > 2.5e-9 else 0.0 for x in t], [0.0] * len(t)
    assert late_arrival.outcome(c, t, q, qb, 1.8).one_end == 1.8     # the control
    cut = 30                                  # deliberate test bug: the data stop at 2.9 ns, before the fall
    with pytest.raises(ToolError, match="end at 2.9e-09 s, before the cycle"):
        late_arrival.outcome(c, t[:cut], q[:cut], qb[:cut], 1.8)
    with pytest.raises(ToolError, match="before the cycle"):        # deliberate test bug: no samples
        late_arrival.outcome(c, [], [], [], 1.8)


def test_late_arrival_verdict_needs_every_input_and_arrival():
    name = "entwine_sabl__and2_1"
    full = {a: [] for a in late_arrival.ARRIVALS}
    runs = [late_arrival.Run(name, "tt", "A", fails=dict(full)), late_arrival.Run(name, "tt", "B", fails=dict(full))]
    assert late_arrival.right_throughout(late_arrival.verdicts(runs)[0])          # the control
    v, = late_arrival.verdicts(runs[:1])      # deliberate test bug: B's run lost
    assert v.errors == ["B: not run"] and not late_arrival.right_throughout(v)
    del runs[1].fails[late_arrival.ARRIVALS[-1]]   # deliberate test bug: the latest arrival not judged
    v, = late_arrival.verdicts(runs)
    assert v.errors == [f"B: late {late_arrival.ARRIVALS[-1] * 1e9:g} ns not judged"]
    assert not late_arrival.right_throughout(v)


# ---------------------------------------------------------------- Liberty re-simulation

LIB = ROOT / "lib" / liberty.lib_file("tt")


def matching_resims(text: str) -> list:
    """A Resim per cell of `text` at the table's own value: what a perfect re-simulation gives."""
    out = []
    for c in catalogue.cells():
        o, rel, kind = libcheck.checked_arc(c)
        tab = libcheck.arc_table(text, c.name, o, rel, kind, "cell_rise")
        slew, load = libcheck.off_grid(tab[0], 1), libcheck.off_grid(tab[1], 1)
        out.append(libcheck.Resim(c.name, slew, load, charbench.bilinear(*tab, slew, load)))
    return out


def test_resim_control():
    text = LIB.read_text()
    assert libcheck.resim_failures(text, matching_resims(text)) == []


def test_resim_of_a_cell_lost_fails():
    text = LIB.read_text()
    resims = matching_resims(text)[1:]       # deliberate test bug: the first cell not re-simulated
    assert libcheck.resim_failures(text, resims) == [f"{catalogue.cells()[0].name}: not re-simulated"]
    assert len(libcheck.resim_failures(text, [])) == len(catalogue.cells())   # deliberate test bug: none at all


def garble_first_table(text: str, cell: str, how) -> str:
    """`text` with the checked arc's cell_rise table of `cell` passed through how(table text)."""
    o, rel, kind = libcheck.checked_arc(catalogue.cell(cell))
    body = libcheck.find_group(libcheck.find_group(text, "cell", cell), "pin", o)
    t = next(g for g in libcheck.timing_groups(body) if libcheck.attribute(g, "related_pin") == rel
             and libcheck.attribute(g, "timing_type") == kind)
    tab = libcheck.group_body(t, t.index("cell_rise"))
    return text.replace(tab, how(tab))   # every copy of it: another arc may carry the same numbers


@pytest.mark.parametrize("how,named", [
    (lambda t: t.replace("values", "valuez"), "table cell_rise: no values"),           # deliberate: a lost key
    (lambda t: t[:t.rindex('", \\')] + '");', "rows of"),                              # deliberate: a cut last row
    (lambda t: t.replace(",", ", oops,", 1), "not a list of numbers"),                 # deliberate: a word
    (lambda t: t.replace("index_1", "index_9"), "table cell_rise: no index_1"),        # deliberate: no index
])
def test_resim_garbled_table_fails(tmp_path, how, named):
    text = LIB.read_text()
    cell = catalogue.cells()[0].name
    bad = tmp_path / "garbled.lib"
    bad.write_text(garble_first_table(text, cell, how))
    fails = libcheck.resim_failures(bad.read_text(), matching_resims(text))
    assert fails and fails[0].startswith(cell) and all(named in f for f in fails), fails


# ---------------------------------------------------------------- the window check

def window_section(pin: str, slack: str = "8.600") -> str:
    return (f"ENTWINE-PIN {pin}\nStartpoint: ff (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {pin} (falling edge-triggered check clocked by clk)\n"
            f"   1.200    1.200 ^ {pin} (entwine_sabl__and2_1)\n            1.200   data arrival time\n\n"
            "  10.000   10.000   clock clk (fall edge)\n            9.800   data required time\n"
            f"           -1.200   data arrival time\n            {slack}   slack (MET)\n\n")


def test_window_check_control():
    out = window_section("g/A") + window_section("g/B", "7.000")
    checks = libcheck.falling_checks(out, ["g/A", "g/B"])
    assert [(c.endpoint, c.slack) for c in checks] == [("g/A", 8.6), ("g/B", 7.0)]


@pytest.mark.parametrize("out,named", [
    (window_section("g/A"), r"\['g/B'\]"),                                   # deliberate test bug: a rail lost
    (window_section("g/A") + "ENTWINE-PIN g/B\n", "against no falling clock edge"),   # deliberate: a cut section
    ("", r"\['g/A', 'g/B'\]"),                                               # deliberate test bug: no output
    (window_section("g/A") * 2 + window_section("g/B"), "a pin twice"),      # deliberate test bug: a rail twice
])
def test_window_check_fails_closed(out, named):
    with pytest.raises(RuntimeError, match=named):
        libcheck.falling_checks(out, ["g/A", "g/B"])


# ---------------------------------------------------------------- STA readers (block sign-off)

STA_LOG = ("ENTWINE-WNS-MAX\nworst slack max 1.234\nENTWINE-WNS-MIN\nworst slack min 0.050\n"
           "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\nENTWINE-WINDOW\n"
           + window_section("u1/A"))


def test_sta_reader_control(tmp_path):
    t = signoff.read_timing(STA_LOG, ["u1/A"], tmp_path / "sta.rpt")
    assert (t.worst_setup_ns, t.worst_hold_ns, t.unannotated, t.partly_annotated, t.worst_window_ns,
            t.window_pins) == (1.234, 0.05, 0, 0, 8.6, 1)
    t = signoff.read_timing(STA_LOG.replace("Found 0 unannotated", "Found 9 unannotated")
                            .replace("Found 0 partially", "Found 2 partially"), ["u1/A"], tmp_path / "sta.rpt")
    assert (t.unannotated, t.partly_annotated) == (9, 2)        # each count from its own line


@pytest.mark.parametrize("log,named", [
    (STA_LOG.replace("worst slack max 1.234\n", ""), "no MAX slack"),                 # deliberate: slack lost
    (STA_LOG.replace("1.234", "abc"), "MAX slack 'abc' is not a number"),             # deliberate: a word
    (STA_LOG.replace("Found 0 unannotated drivers.\n", ""), "no 'unannotated' parasitic"),   # deliberate: lost
    (STA_LOG.replace("Found 0 unannotated", "Found 0 unannotated drivers.\nFound 3 unannotated"), "2 'unannotated'"),
    (STA_LOG.replace("Found 0 partially unannotated drivers.\n", ""), "no 'partially unannotated'"),  # deliberate: lost
    (STA_LOG.replace("Found 0 partially", "Found x partially"), "no 'partially unannotated'"),  # deliberate: garbled
    (STA_LOG.split("ENTWINE-WINDOW")[0], "no window sections"),                        # deliberate: no window
    (STA_LOG.replace("ENTWINE-PIN u1/A", "ENTWINE-PIN u1/B"), r"u1/A"),                # deliberate: a rail lost
])
def test_sta_reader_fails_closed(tmp_path, log, named):
    with pytest.raises(ToolError, match=named):
        signoff.read_timing(log, ["u1/A"], tmp_path / "sta.rpt")


def test_routing_drc_report_is_read_or_fails(tmp_path):
    """OpenROAD's detailed-routing DRC report: every violation counted; an empty one is a clean
    routing; a report OpenROAD did not write is no count (it raises, naming the file)."""
    rpt = tmp_path / "drt.rpt"
    rpt.write_text("")
    assert block_run.drt_violations(rpt) == 0
    rpt.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert block_run.drt_violations(rpt) == 2
    with pytest.raises(ToolError, match="drt.rpt"):
        block_run.drt_violations(tmp_path / "gone" / "drt.rpt")      # deliberate test bug: no report


# ---------------------------------------------------------------- committed == regenerated

def test_committed_liberty_control():
    text = LIB.read_text()
    assert liberty.committed_mismatch(text, text, "-") is None
    assert liberty.committed_mismatch(text, None, liberty.inputs_of(text)) is None


@pytest.mark.parametrize("committed,regenerated,named", [
    ("", "x", "the committed file is empty"),                                   # deliberate test bug: empty
    ("lib", "", "the regenerated file is empty"),                               # deliberate test bug: empty
    ("library (x) { }", None, "no inputs lines"),                               # deliberate test bug: no inputs
    ("/* inputs: aa (x) */\n/* inputs: bb (x) */\n", None, "2 inputs lines"),   # deliberate: two files pasted
    ("/* inputs: aa (x) */\n", None, "measured from other netlists or code"),    # deliberate: stale inputs
    ("a\nb\nc\n", "a\nb\n", "at line 3"),                                       # deliberate test bug: a cut file
])
def test_committed_liberty_fails_closed(committed, regenerated, named):
    why = liberty.committed_mismatch(committed, regenerated, "cc")
    assert why is not None and named in why, why


# ---------------------------------------------------------------- kit XOR

def small_gds(path: Path, name: str = "entwine_sabl__and2_1", layers=None) -> Path:
    """A cell with a box on each compared layer (or on `layers`), numbers from the kit's layer table."""
    nums = kit_xor.layer_numbers(kit_xor.kit_lyp().read_text(), kit_xor.COMPARED_LAYERS)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for k, n in enumerate(layers if layers is not None else kit_xor.COMPARED_LAYERS):
        top.shapes(layout.layer(*nums[n])).insert(db.Box(0, 0, 1000 + 100 * k, 500))
    layout.write(str(path))
    return path


def test_kit_xor_control(tmp_path):
    small_gds(tmp_path / "entwine_sabl__and2_1.gds")
    ours = kit_xor.our_shapes(tmp_path, ["entwine_sabl__and2_1"])
    kit = kit_xor.our_shapes(tmp_path, ["entwine_sabl__and2_1"])
    assert kit_xor.closest_kit_cell(ours[0], kit, 0.001).equal      # a copy of itself is equal


COMPARED_BUT_MET1 = kit_xor.COMPARED_LAYERS[:3]


@pytest.mark.parametrize("plant,named", [
    (lambda p: None, "no GDS for entwine_sabl__and2_1"),                           # deliberate test bug: no GDS
    (lambda p: p.write_bytes(b""), "no GDS to read"),                               # deliberate: an empty file
    (lambda p: p.write_bytes(small_gds(p).read_bytes()[:150]), "not a readable GDS"),   # deliberate: a cut GDS
    (lambda p: small_gds(p, "entwine_sabl__other"), "no cell entwine_sabl__and2_1"),   # deliberate: another cell
    (lambda p: small_gds(p, layers=COMPARED_BUT_MET1), "no shapes on met1.drawing"),   # deliberate: a layer lost
])
def test_kit_xor_fails_closed(tmp_path, plant, named):
    plant(tmp_path / "entwine_sabl__and2_1.gds")
    with pytest.raises((ValueError, FileNotFoundError), match=named):
        kit_xor.our_shapes(tmp_path, ["entwine_sabl__and2_1"])



def test_kit_xor_nothing_to_compare_fails(tmp_path):
    small_gds(tmp_path / "entwine_sabl__and2_1.gds")
    ours = kit_xor.our_shapes(tmp_path, ["entwine_sabl__and2_1"])
    with pytest.raises(ValueError, match="no kit cell"):      # deliberate test bug: an empty kit
        kit_xor.closest_kit_cell(ours[0], [], 0.001)
    with pytest.raises(ValueError, match="no cell to check"):  # deliberate test bug: no cell asked for
        kit_xor.check_library(tmp_path, [])


# ---------------------------------------------------------------- LEF pin access

def kit_macro_lef(path: Path, drop_pin: str = "") -> Path:
    import re
    kit = tech.hd("lef", "sky130_fd_sc_hd.lef").read_text()
    m = re.search(r"^MACRO sky130_fd_sc_hd__and2_1\n.*?^END sky130_fd_sc_hd__and2_1\n", kit, re.S | re.M).group(0)
    if drop_pin:
        m = re.sub(rf"  PIN {drop_pin}\n.*?  END {drop_pin}\n", "", m, flags=re.S)
    path.write_text("VERSION 5.7 ;\n" + m + "END LIBRARY\n")
    return path


def test_pin_access_control_and_a_lost_pin(tmp_path):
    name, pins = "sky130_fd_sc_hd__and2_1", ["A", "B", "X"]
    whole = kit_macro_lef(tmp_path / "whole.lef")
    assert lef.pin_access_errors([lef.tech_lef(), whole], name, pins, tmp_path / "whole") == []
    nopin = kit_macro_lef(tmp_path / "nopin.lef", "A")     # deliberate test bug: the macro lost pin A
    errors = lef.pin_access_errors([lef.tech_lef(), nopin], name, pins, tmp_path / "nopin")
    assert errors == ["pin A: not on the placed instance's port (OpenROAD: NULL)"], errors
    errors = lef.pin_access_errors([lef.tech_lef(), tmp_path / "missing.lef"], name, pins, tmp_path / "missing")
    assert errors and any("missing.lef" in e for e in errors), errors   # deliberate test bug: no LEF file


DONE_LOG = "ENTWINE-PIN A p_A\nENTWINE-PIN B p_B\nENTWINE-PIN-ACCESS-DONE\n"


@pytest.mark.parametrize("log,rc,named", [
    (DONE_LOG.replace("ENTWINE-PIN-ACCESS-DONE\n", ""), 0, "openroad stopped early"),   # deliberate: cut log
    (DONE_LOG.replace("ENTWINE-PIN B p_B\n", ""), 0, "pin B: reported 0 times"),      # deliberate: a pin lost
    (DONE_LOG + "ENTWINE-PIN A p_A\n", 0, "pin A: reported 2 times"),                  # deliberate: a pin twice
    (DONE_LOG.replace("p_B", "NULL"), 0, "pin B: not on the placed instance's port"),   # deliberate: no pin
    (DONE_LOG, 1, "openroad exited 1"),                                                # deliberate: an exit code
    (DONE_LOG + "ENTWINE-PIN C p_C\n", 0, "pin C: not asked for"),                     # deliberate: unknown pin
])
def test_pin_access_log_fails_closed(log, rc, named):
    assert lef.pin_access_log_errors(DONE_LOG, 0, ["A", "B"], "x") == []
    errors = lef.pin_access_log_errors(log, rc, ["A", "B"], "x")
    assert any(named in e for e in errors), errors


# ---------------------------------------------------------------- characterization parsers

def test_settled_problems_name_a_level_not_measured():
    assert charbench.settled_problems({"p0vh": 1.79, "p0vo": 0.0}, "p0", "v", 1.8) == []       # the control
    assert charbench.settled_problems({"p0vo": 0.0}, "p0", "v", 1.8) == ["v: output level not measured (p0vh)"]


def test_leakage_level_not_measured_is_a_problem():
    st = charbench.LeakState("!A", {"A": 0}, {}, {"Q": 0})
    assert charbench.leakage_results({"lk0": 1e-9, "lv0q": 0.0}, [st], 1.8, "c") == ([["!A", 1.0]], [])   # control
    _, probs = charbench.leakage_results({"lk0": 1e-9}, [st], 1.8, "c")      # deliberate test bug: lv0q lost
    assert probs == ["leakage state !A: Q not measured"]
    with pytest.raises(charbench.CharError, match="ngspice gave no lk0"):     # deliberate test bug: lk0 lost
        charbench.leakage_results({"lv0q": 0.0}, [st], 1.8, "c")


@pytest.mark.parametrize("text", [
    None,                                                     # deliberate test bug: no cache file
    "",                                                       # deliberate test bug: an empty file
    '{"key": "k", "data": {"tables": [1, 2',                  # deliberate test bug: a write cut short
    '{"key": "k"}',                                           # deliberate test bug: its data lost
    '["k", {"tables": [1, 2]}]',                              # deliberate test bug: another shape
    '{"key": "other", "data": {"tables": [1, 2]}}',           # deliberate test bug: another key's data
])
def test_a_cache_that_cannot_be_read_is_measured_again(tmp_path, text):
    """charbench.stored, the reader of every characterization cache (the tables, pulse widths and
    evaluation windows): a cache it cannot read whole, or one of another key, is no result; side_cached
    measures again and stores the new result whole."""
    path = tmp_path / "c.json"
    if text is not None:
        path.write_text(text)
    assert charbench.stored(path, "k") is None
    assert charbench.side_cached(path, "k", lambda: {"tables": [3]}) == {"tables": [3]}
    assert charbench.stored(path, "k") == {"tables": [3]} and [p.name for p in tmp_path.iterdir()] == ["c.json"]
    assert charbench.side_cached(path, "k", lambda: pytest.fail("measured though cached")) == {"tables": [3]}


def test_a_window_verdict_without_its_peaks_raises():
    """char_window: a cycle's verdict reads both outputs' peaks, which ngspice always takes; one
    missing is no verdict (it raises), never a wrong cycle. The right output's FULL crossing may be
    missing: that cycle never reached FULL, so it is wrong."""
    assert char_window.cycle_right({"c0p": 1.79, "c0z": 0.01}, 0, 1.8)                       # the control
    assert not char_window.cycle_right({"c0p": 1.2, "c0z": 0.01}, 0, 1.8)                    # short of FULL
    for lost in ("c0p", "c0z"):                                   # deliberate test bug: a peak lost
        with pytest.raises(charbench.CharError, match=f"ngspice gave no {lost}"):
            char_window.cycle_right({k: v for k, v in {"c0p": 1.79, "c0z": 0.01}.items() if k != lost}, 0, 1.8)
    c, m = char_window.Cycle({"A": 1}, 1, "A", 1e-10, 5e-11), char_window.Marks(1e-9, 1.2e-9, 2e-9, 3e-9)
    assert char_window.held_times({"c0t": 1.4e-9, "c0z": 0.01}, [c], [m], 1.8) == [pytest.approx(0.2e-9)]
    assert char_window.held_times({"c0z": 0.01}, [c], [m], 1.8) == [None]                 # never reached FULL
    with pytest.raises(charbench.CharError, match="ngspice gave no c0z"):               # deliberate: z lost
        char_window.held_times({"c0t": 1.4e-9}, [c], [m], 1.8)


def test_characterization_run_reader_fails_closed(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda deck: LOG)   # charbench and spice share the subprocess module
    assert charbench.run_deck(DECK, tmp_path / "ok", "d") == {"tpd": 6.935673e-10, "lvl": 0.6130948}   # control
    fake_ngspice(monkeypatch, lambda deck: LOG.replace("lvl = 6.130948e-01\n", ""))   # deliberate: a lost line
    with pytest.raises(charbench.CharError, match="lvl: not printed"):
        charbench.run_deck(DECK, tmp_path / "lost", "d")
    fake_ngspice(monkeypatch, lambda deck: LOG.replace("6.130948e-01", "6.13e+"))     # deliberate: a cut value
    with pytest.raises(charbench.CharError, match="lvl: '6.13e\\+' is not a number"):
        charbench.run_deck(DECK, tmp_path / "cut", "d")
