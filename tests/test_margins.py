"""Margin tests (the issue "Proofs special to SABL", part "Margin tests") on representative cells, and the
planted faults each margin must
catch. The whole library at tt and ss is `python -m entwine.checks.margins` (reports/margins.md);
here three cells chosen from the catalogue by kind and drive are measured at both corners:
the drive-1 SABL cell with the deepest stack, the highest-drive two-input SABL cell, and the entry
cell. Limits are entwine.checks.margins' (PW_SLACK, NOISE_LIMIT, HOLD), stated in the report; the
bench it shares with the Liberty's minimum CLK-high pulse is entwine.pulse_bench's."""
from __future__ import annotations

import re

import pytest

import fakes
from entwine import catalogue, cores, digest, pulse_bench, spice
from entwine.checks import logic, margins


def representatives() -> list[str]:
    subjects = pulse_bench.subjects()
    sabl = [c for c in subjects if c.kind == "sabl"]
    deep = max((c for c in sabl if c.drive == 1), key=lambda c: len(c.inputs))     # first 3-input: and3_1
    top = max(c.drive for c in sabl)
    wide = next(c for c in sabl if c.drive == top and len(c.inputs) == 2)          # and2_4
    entry = next(c for c in subjects if c.kind == "entry")
    return [deep.name, wide.name, entry.name]


REPS = representatives()
DEEP = REPS[0]


@pytest.fixture(scope="session")
def reps(library):
    root, _ = library
    results, seconds = margins.run_all(root, REPS, margins.CORNER_NAMES, jobs=cores.jobs())
    return root, {(m.cell, m.corner): m for m in results}


def test_subjects_are_the_clocked_dual_rail_output_cells():
    kinds = {c.kind for c in pulse_bench.subjects()}
    assert kinds == {"sabl", "entry"}
    assert len(pulse_bench.subjects()) == len([c for c in catalogue.cells() if c.kind in ("sabl", "entry")]) == 34
    assert REPS == ["entwine_sabl__and3_1", "entwine_sabl__and2_4", "entwine_sabl__entry_1"]


def test_slots_move_with_the_bisected_width():
    """Every cycle keeps its 1 ns of precharge whatever the CLK-high width under test."""
    cell = catalogue.cell("entwine_sabl__and2_1")
    sl = pulse_bench.slots(cell.truth_table(), width="tw")
    assert sl[2].rise == "2*(1e-09+tw)+1e-09" and sl[2].fall == "2*(1e-09+tw)+1e-09+tw"
    assert pulse_bench.add(sl[2].fall, pulse_bench.EDGE) == "2*(1e-09+tw)+1e-09+tw+4e-11"
    assert pulse_bench.add("tw", -1e-9) == "tw-1e-09"
    fixed = pulse_bench.slots(cell.truth_table())
    assert [s.rise for s in fixed[:2]] == pytest.approx([1e-9, 3e-9]) and fixed[1].fall == pytest.approx(4e-9)
    # the judge samples the 1 output at the fall start and the 0 output's maximum since CLK rise
    lines = pulse_bench.judge_lines(sl[:1], 1.8)
    assert "let tr = 0*(1e-09+x)+1e-09" in lines and "let tf = tr + x" in lines
    assert any(re.match(r"meas tran zero0 max v\(q(_b)?\) from=\$&tr to=\$&tf", l) for l in lines)


def test_walk_covers_every_pair():
    cell = catalogue.cell("entwine_sabl__and3_1")
    walk = pulse_bench.walk_vectors(cell)
    pairs = {(tuple(a[0].values()), tuple(b[0].values())) for a, b in zip(walk, walk[1:])}
    assert len(walk) == 65 and len(pairs) == 64


def test_verdict_functions():
    assert margins.pulse_fails(0.7e-9) == [] and margins.pulse_fails(0.95e-9)
    assert margins.pulse_fails(None)
    assert margins.noise_fails(0.5, 1.8) == [] and margins.noise_fails(0.36, 1.8) and margins.noise_fails(None, 1.8)
    assert margins.held_until([1, 2, 3], [0.1, 0.1, 0.5], lambda v: v < 0.2) == 2
    ok = margins.Retention(hold=2e-5, pre_held=2e-5, pre_next_ok=True, eval_held=2e-5, eval_next_ok=True,
                           recovery_ok=True)
    assert margins.retention_fails(ok) == []
    short = margins.Retention(hold=2e-5, pre_held=1e-6, pre_next_ok=True, eval_held=2e-5, eval_next_ok=True,
                              recovery_ok=True)
    assert margins.retention_fails(short)
    # late data is not in the verdict: entwine/targets.py judges it (1 us at ss, a not-met row)
    late = margins.Retention(hold=2e-5, pre_held=2e-5, pre_next_ok=True, eval_held=2e-5, eval_next_ok=True,
                             recovery_ok=True, late_held=1e-7, late_failed=3e-7)
    assert margins.retention_fails(late) == []


# --- the inputs digest the report records (the issue "CI that shows what is not yet met"), on fake netlists:
# no library build needed

def fake_root(root, names=None):
    """A fake netlist for every subject (or `names`)."""
    return fakes.netlists(root, [c.name for c in pulse_bench.subjects() if names is None or c.name in names])


def test_inputs_digest_is_24_hex_deterministic_and_follows_each_netlist(tmp_path):
    root = fake_root(tmp_path / "a")
    d = margins.inputs_digest(root)
    assert re.fullmatch(r"[0-9a-f]{24}", d) and margins.inputs_digest(root) == d
    assert margins.inputs_digest(fake_root(tmp_path / "b")) == d       # the same inputs elsewhere: the same digest
    assert margins.inputs_digest(root, corners=("tt",)) != d            # the corners measured are inputs too
    assert margins.inputs_digest(root, REPS) != d                        # and so is the set of cells
    net = pulse_bench.netlist_of(root, catalogue.cell("entwine_sabl__entry_1"))
    net.write_text(net.read_text().replace("Q", "R"))                    # one character
    assert margins.inputs_digest(root) != d
    # a run of some cells reads (and hashes) only theirs
    assert re.fullmatch(r"[0-9a-f]{24}", margins.inputs_digest(fake_root(tmp_path / "c", REPS), REPS))
    with pytest.raises(FileNotFoundError):
        margins.inputs_digest(tmp_path / "c")


def test_report_records_the_digest_and_no_time(tmp_path):
    d = margins.inputs_digest(fake_root(tmp_path))
    results = [margins.Margins(c.name, k, spice.CORNERS[k].vdd)
               for c in pulse_bench.subjects() for k in margins.CORNER_NAMES]
    text = margins.report(results, margins.CORNER_NAMES, d)
    assert digest.recorded(text) == d      # the not-met list's reader: one digest line, today's
    assert text.index("Inputs digest") < text.index("## Bench and criteria")
    assert "## Time" not in text and not re.search(r"\b(Wall|wall|cores|load average|CPU time)\b", text)
    assert "reported, not judged" not in text and "entwine/targets.py" in text


@pytest.mark.parametrize("corner", margins.CORNER_NAMES)
@pytest.mark.parametrize("name", REPS)
def test_representative_cell_meets_every_limit(reps, name, corner):
    _, res = reps
    m = res[(name, corner)]
    assert not m.error, m.error
    assert margins.verdict(m) == [], margins.verdict(m)


@pytest.mark.parametrize("name", REPS)
def test_margins_are_sane(reps, name):
    """Slower at ss than at tt; the bisection brackets are tight and on the right sides; the static
    holds held the whole time; the walk's delays are what the pulse criterion measures."""
    _, res = reps
    tt, ss = res[(name, "tt")], res[(name, "ss")]
    assert pulse_bench.PW_LO < tt.min_pulse < ss.min_pulse < (1 - margins.PW_SLACK) * pulse_bench.HALF
    for m in (tt, ss):
        p = m.pulse
        assert p.failed < p.passed and p.passed - p.failed < 6e-12 and not p.lo_ok and p.hi_ok
        # the bisection runs every cycle at the width under test, the walk at 1 ns: close, not equal
        assert abs(m.min_pulse - m.walk_delay) < 0.15 * m.walk_delay
        assert m.noise_margin > margins.NOISE_LIMIT * m.vdd
        if not m.noise.hi_ok:
            assert m.noise.passed < m.noise.failed and m.noise.failed - m.noise.passed < 0.02 * m.vdd
        r = m.retention
        assert r.pre_held == r.eval_held == margins.HOLD and r.pre_next_ok and r.eval_next_ok and r.recovery_ok
        assert r.levels["precharge SQ/SQB min"] > 0.95 * m.vdd and r.levels["precharge Q/Q_b max"] < 0.05 * m.vdd


# ----------------------------------------------------------------------------- planted faults

def test_planted_short_evaluation_phase_fails(reps):
    """An evaluation phase 10 % shorter than the measured minimum pulse: the verdict rejects it and the
    simulation of the whole pair walk at that width really fails; 10 % longer passes."""
    root, res = reps
    m = res[(DEEP, "ss")]
    cell, corner = catalogue.cell(DEEP), spice.CORNERS["ss"]
    net, work = pulse_bench.netlist_of(root, cell), root / "margins" / "planted"
    assert margins.pulse_fails(m.min_pulse, phase=0.9 * m.min_pulse)
    assert margins.pulse_fails(m.min_pulse, phase=m.min_pulse / (1 - margins.PW_SLACK)) == []
    walk = pulse_bench.walk_vectors(cell)
    assert not pulse_bench.pulse_passes(cell, net, corner, 0.9 * m.min_pulse, walk, work, f"{cell.name}.short")
    assert pulse_bench.pulse_passes(cell, net, corner, 1.1 * m.min_pulse, walk, work, f"{cell.name}.long")


@pytest.mark.parametrize("corner", margins.CORNER_NAMES)
def test_planted_glitch_above_the_margin_flips(reps, corner):
    """A glitch 5 % of VDD above the measured margin fails the noise criterion; the margin itself passes."""
    root, res = reps
    finite = [n for n in REPS if not res[(n, corner)].noise.hi_ok]
    assert finite, "no representative cell flips even with a full-swing glitch"
    for name in finite:
        m = res[(name, corner)]
        cell, c = catalogue.cell(name), spice.CORNERS[corner]
        net, work = pulse_bench.netlist_of(root, cell), root / "margins" / "planted"
        above = min(c.vdd, m.noise.failed + 0.05 * c.vdd)
        assert not margins.noise_passes(cell, net, c, above, m.noise_seq, work, f"{name}.{corner}.above")
        assert margins.noise_passes(cell, net, c, m.noise.passed, m.noise_seq, work, f"{name}.{corner}.at")


def _subckt_devices(text: str):
    """(line, drain, gate, source) of every transistor in an extracted subcircuit."""
    for line in text.splitlines():
        f = line.split()
        if line.startswith("X") and len(f) > 5 and "fet" in f[5]:
            yield line, f[1], f[2], f[3]


def plant_leak(text: str, node: str, ohms: str) -> str:
    """DELIBERATE TEST BUG: a leaky junction, `ohms` from `node` to VGND inside the cell; must trip
    the retention holds."""
    return text.replace("\n.ends", f"\nRLEAK_{node} {node} VGND {ohms}\n.ends", 1)


def plant_cut_keeper(text: str, node: str, other: str) -> str:
    """DELIBERATE TEST BUG: the cross-coupled pfet that holds `node` high (gate `other`) removed:
    `node` becomes dynamic; with a leak, must trip the evaluation hold."""
    cut = [l for l, d, g, s in _subckt_devices(text) if "pfet" in l and g == other and node in (d, s)]
    assert len(cut) == 1, cut
    return text.replace(cut[0] + "\n", "")


def plant_pulsed_precharge(text: str, cell_name: str) -> str:
    """DELIBERATE TEST BUG: the precharge pfets' gates on a new pin PRE instead of CLK (a self-timed
    precharge pulse, driven by bench_with); with a leak, must trip the precharge hold."""
    pre = [l for l, d, g, s in _subckt_devices(text) if "pfet" in l and g == "CLK" and {"SQ", "SQB"} & {d, s}]
    assert len(pre) == 2, pre
    for line in pre:
        f = line.split()
        f[2] = "PRE"
        text = text.replace(line, " ".join(f))
    return re.sub(rf"^(\.subckt {re.escape(cell_name)} .*)$", r"\1 PRE", text, count=1, flags=re.M)


def bench_with(deck: str, cell, net, corner, lines: list[str]) -> str:
    """DELIBERATE TEST BUG: a copy of a margins deck with `lines` (a source for a planted pin) added
    after its bench header (pulse_bench.header); the deck itself is the product's."""
    head = len(pulse_bench.header(cell, net, corner, {"ga": 0.0}))
    out = deck.split("\n")
    assert out[head - 1].startswith(f"C{cell.outputs[-1]} "), out[head - 1]   # the header's last line
    return "\n".join(out[:head] + lines + out[head:])


def _retention(cell, text, root, tag, corner="ss", extra=None):
    work = root / "margins" / "planted"
    work.mkdir(parents=True, exist_ok=True)
    net = work / f"{cell.name}.{tag}.pex.spice"
    net.write_text(text)
    c = spice.CORNERS[corner]
    deck = margins.retention_deck(cell, net, c)
    if extra:
        deck = bench_with(deck, cell, net, c, extra)
    meas = spice.run(deck, work, f"{cell.name}.{tag}.{corner}")
    return net, margins.parse_retention(cell, meas, c.vdd)


def test_planted_missing_keeper_fails_the_evaluation_hold(reps):
    """Without the pfet that keeps SQ high once SQB has fallen, and with a 1 GOhm leaky junction on SQ
    (1.6 nA: 0.3 mV per ns on a few fF), SQ is dynamic: the 20 us evaluation hold at ss catches it,
    while the logic check's 1 ns evaluation passes."""
    root, _ = reps
    cell = catalogue.cell(DEEP)
    text = pulse_bench.netlist_of(root, cell).read_text()
    bad = plant_leak(plant_cut_keeper(text, "SQ", "SQB"), "SQ", "1G")
    net, r = _retention(cell, bad, root, "nokeeper")
    assert r.eval_held < r.hold and any("evaluation held" in f for f in margins.retention_fails(r)), r
    assert r.pre_held == r.hold          # the precharge is untouched
    assert logic.check(cell, net, spice.CORNERS["ss"], root / "margins" / "planted") == []


def test_planted_pulsed_precharge_fails_the_precharge_hold(reps):
    """Precharge pfets driven by a 600 ps pulse at the start of each CLK-low phase instead of CLK,
    with the 1 GOhm leak on SQ: SQ floats through the rest of precharge and leaks down. The 20 us
    precharge hold at ss catches it (it holds 10 ns, not 100 ns); the normal cycles of the same run
    (1 ns precharge) still pass."""
    root, _ = reps
    cell = catalogue.cell(DEEP)
    c = spice.CORNERS["ss"]
    sl, _, _ = margins.retention_plan(cell)
    pulse = 600e-12
    pts = [(0.0, 0.0), (pulse, 0.0), (pulse + 40e-12, c.vdd)]
    for s in sl:
        start = s.fall + pulse_bench.EDGE
        pts += [(start, c.vdd), (start + 40e-12, 0.0), (start + pulse, 0.0), (start + pulse + 40e-12, c.vdd)]
    extra = [f"VPRE PRE 0 {spice.pwl(pts)}"]
    text = pulse_bench.netlist_of(root, cell).read_text()
    bad = plant_leak(plant_pulsed_precharge(text, cell.name), "SQ", "1G")
    _, r = _retention(cell, bad, root, "pulsedpre", extra=extra)
    assert 0 < r.pre_held < r.hold and any("precharge held" in f for f in margins.retention_fails(r)), r
    assert r.recovery_ok                  # the 1 ns cycles before and after are right


def test_planted_leak_shortens_the_late_data_hold(reps):
    """A 100 MOhm leak on SQB (16 nA at tt) makes the floating sense node of the late-data wait droop
    within 1 us: the late-data hold (healthy: >= 10 us at tt) drops below 1 us."""
    root, res = reps
    cell = catalogue.cell(DEEP)
    healthy = res[(DEEP, "tt")].retention
    assert healthy.late_held >= 10e-6
    text = pulse_bench.netlist_of(root, cell).read_text()
    _, r = _retention(cell, plant_leak(text, "SQB", "100Meg"), root, "leak", corner="tt")
    assert r.late_held < 1e-6 and r.late_status[margins.LATE_WAITS[1]] != "ok", r.late_status
