"""The DPA reproduction (the issue of that title). The full run is `python -m entwine.dpa` (reported in
reports/dpa.md, not a pass/fail check); here a short smoke run of both versions shows the pipeline
works and simulates the right logic, and the attack code is checked on a leak built by hand."""
from __future__ import annotations

import re

import numpy as np
import pytest

import fakes
from entwine import catalogue, cores, digest
from entwine.block import des
from entwine.dpa import attack, circuits, models, report, run, sim

SMOKE_CYCLES = 8
SMOKE_CHUNK = 2            # 4 chunks per version (each with its 2 warm-up cycles)
SMOKE_MAX_STEP = 50e-12    # coarser than the real run's 10 ps, to keep the smoke run short


# ------------------------------------------------------------------ attack code, no simulation

def test_selection_of_the_correct_key_is_the_bit_of_l():
    stim = sim.random_stimulus(300, seed=1, key=46)
    l = np.array(stim.l[sim.WARMUP:])
    sel = attack.selection(stim.c(), np.array(stim.r[sim.WARMUP:]), bit=3)
    assert sel.shape == (64, 300)
    assert np.array_equal(sel[46], (l >> 3) & 1)
    assert not np.array_equal(sel[45], (l >> 3) & 1)


@pytest.mark.parametrize("key", [46, 0, 63])
def test_attack_ranks_the_key_first_on_a_synthetic_leak(key):
    """Noise plus a small current in one sample whenever the real bit of L is 1: only the correct
    key's difference trace peaks there, so it must rank first by p2p and by rms."""
    cycles, samples, bit = 400, 50, attack.PAPER_BIT
    stim = sim.random_stimulus(cycles, seed=2, key=key)
    l = np.array(stim.l[sim.WARMUP:])
    rng = np.random.default_rng(0)
    traces = rng.normal(0.0, 1e-4, (cycles, samples))
    traces[:, 17] += 1e-4 * ((l >> bit) & 1)
    sel = attack.selection(stim.c(), np.array(stim.r[sim.WARMUP:]), bit)
    cv = attack.curves(traces, sel, attack.cycle_counts(cycles, 20))
    assert attack.ranks(cv.p2p, key)[-1] == 1 and attack.ranks(cv.rms, key)[-1] == 1
    assert attack.stays_first_from(attack.ranks(cv.p2p, key), cv.counts) is not None
    dt = attack.difference_traces(traces, sel)
    assert int(np.argmax(dt[key])) == 17
    assert np.allclose(attack.peak_to_peak(dt), cv.p2p[:, -1])


def test_no_leak_gives_no_disclosure_by_construction():
    """Pure noise: the ranks are whatever the noise gives, but stays_first_from is honest about
    'not first at the end'."""
    rank = np.array([1, 1, 3, 1, 2])
    assert attack.stays_first_from(rank, [10, 20, 30, 40, 50]) is None
    assert attack.stays_first_from(np.array([2, 1, 3, 1, 1]), [10, 20, 30, 40, 50]) == 40
    assert attack.first_rank_at(np.array([2, 1, 3, 1, 1]), [10, 20, 30, 40, 50]) == 20


def test_fast_model_copy_keeps_values_and_moves_cards_out():
    text = "\n".join([".subckt dev d g s b", ".param l = 1 w = 1", "mdev d g s b dev__model l = {l} w = {w}",
                      ".model dev__model.0 nmos", "+ lmin = 1e-6 lmax = 2e-6",
                      "+ vth0 = {4.9e-01+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(dev__vth0_slope/sqrt(l*w*mult))} k1 = 0.5",
                      ".ends", ""])
    out = models.hoist_models(models.without_mismatch(text))
    lines = out.splitlines()
    assert lines.index(".ends") < lines.index(".model dev__model.0 nmos")
    assert "+ vth0 = 4.9e-01 k1 = 0.5" in lines
    assert "mdev d g s b dev__model l = {l} w = {w}" in lines   # the instance keeps its parameters


def test_stimulus_is_seeded_and_prefix_stable():
    a, b = sim.random_stimulus(10, seed=5), sim.random_stimulus(20, seed=5)
    assert a.l == b.l[:len(a.l)] and a.r == b.r[:len(a.r)]
    assert sim.random_stimulus(10, seed=6).l != a.l


def test_sabl_fragment_logic_matches_the_reference(tmp_path):
    """The SABL gates (mapper + entry/exit wiring) evaluate C = S1(R ^ K) ^ L for every L and R."""
    ins, outs = circuits.port_names()
    block = circuits.sabl_block(tmp_path, ins, outs)
    for l in range(16):
        for r in range(64):
            got = circuits.sabl_logic_outputs(block, l, r, des.KEY)
            assert sum(b << i for i, b in enumerate(got)) == des.fragment(l, r, des.KEY)


# ------------------------------------------------------------------ smoke run of both versions

def test_smoke_run_simulates_the_fragment_in_both_versions(library, tmp_path):
    """Both versions, SMOKE_CYCLES cycles each on the same inputs, through the whole pipeline:
    traces of the right shape, and C at the end of every simulated cycle equal to des.fragment."""
    root, _ = library
    settings = run.Settings(cycles=SMOKE_CYCLES, chunk=SMOKE_CHUNK, jobs=cores.jobs(), max_step=SMOKE_MAX_STEP,
                            dual_entry=False)
    result = run.simulate(settings, tmp_path, root / "spice")
    want = result.stim.c()
    for name in ("hd", "sabl"):
        tr = result.traces[name]
        assert tr.current.shape == (SMOKE_CYCLES, sim.SAMPLES)
        assert tr.c_wave.shape == (SMOKE_CYCLES, sim.SAMPLES, des.OUT_BITS)
        assert list(tr.c_values(report.vdd())) == list(want), name
        assert tr.undecided(report.vdd()) == 0, name
        assert tr.energy_per_cycle(report.vdd())[0] > 0
    assert result.traces["hd"].supplies == ["VPWR"] and result.traces["sabl"].supplies == list(sim.SUPPLIES)
    assert all(result.traces["sabl"].energy_per_cycle(report.vdd(), p)[0] > 0 for p in sim.SUPPLIES)
    run.save(result, tmp_path)
    again = run.load(tmp_path, settings)
    assert np.allclose(again.traces["sabl"].current, result.traces["sabl"].current, rtol=1e-5, atol=1e-9)  # float32
    out = report.write(result, attack.PAPER_BIT, tmp_path, tmp_path / "dpa.md", tmp_path / "docs", step=4)
    assert all(p.exists() for p in out["figures"].values())
    assert out["attacks"]["hd"].dt.shape == (64, sim.SAMPLES)
    assert "ranks" in (tmp_path / "dpa.md").read_text()


def test_dual_entry_version_has_no_entry_cell_and_both_polarities(library, tmp_path):
    """The dual-entry variant: every entry cell replaced by a SABL buf_1 on the same supply, each
    input port followed by its complement, driven inverted."""
    root, _ = library
    single, _ = circuits.sabl_version(tmp_path, root / "spice")
    dual, _ = circuits.sabl_version(tmp_path, root / "spice", dual_entry=True)
    entry, buf = "entwine_sabl__entry_1", "entwine_sabl__buf_1"
    assert single.cells[entry] == 16 and dual.cells[entry] == 0
    assert dual.cells[buf] == single.cells[buf] + 16
    ins, _ = circuits.port_names()
    driven = sim.driven_inputs(dual)
    assert [(p, inv) for p, _, inv in driven] == [(q, inv) for p in ins for q, inv in ((p, False), (f"{p}_b", True))]
    assert [p for p, _, inv in sim.driven_inputs(single)] == ins


# ------------------------------------------------------------------ the inputs digest (the issue "CI that shows
# what is not yet met"), no simulation

def fake_root(root):
    """A fake netlist for every catalogue cell."""
    return fakes.netlists(root, [c.name for c in catalogue.cells()])


def test_inputs_digest_is_24_hex_deterministic_and_follows_each_netlist(tmp_path):
    from entwine.dpa import inputs_digest          # where entwine.targets finds it
    root = fake_root(tmp_path / "a")
    d = inputs_digest(root)
    assert re.fullmatch(r"[0-9a-f]{24}", d) and run.inputs_digest(root, run.Settings()) == d
    assert inputs_digest(fake_root(tmp_path / "b")) == d               # the same inputs elsewhere: the same digest
    assert run.inputs_digest(root, run.Settings(cycles=200)) != d       # make dpa DPA_ARGS="--cycles 200"
    assert run.inputs_digest(root, run.Settings(seed=9)) != d
    assert run.inputs_digest(root, run.Settings(jobs=3, chunk=10)) == d   # how it ran, not what
    net = root / "spice" / "entwine_sabl__exit_1.pex.spice"
    net.write_text(net.read_text().replace("Q", "R"))                   # one character
    assert inputs_digest(root) != d
    net.unlink()
    with pytest.raises(FileNotFoundError):
        inputs_digest(root)


def synthetic_result(cycles: int = 20) -> run.Result:
    """A Result of random currents (no simulation) with C right in every cycle, both versions."""
    settings = run.Settings(cycles=cycles, jobs=1, dual_entry=False)
    stim = sim.random_stimulus(cycles, settings.seed, settings.key)
    rng = np.random.default_rng(1)
    bits = (stim.c()[:, None] >> np.arange(des.OUT_BITS)) & 1
    c_wave = np.repeat(bits[:, None, :] * report.vdd(), sim.SAMPLES, axis=1).astype(np.float32)
    traces = {"hd": sim.Traces("hd", rng.normal(1e-4, 1e-5, (cycles, sim.SAMPLES, 1)), ["VPWR"], c_wave, [1.0]),
              "sabl": sim.Traces("sabl", rng.normal(1e-4, 1e-6, (cycles, sim.SAMPLES, len(sim.SUPPLIES))),
                                 list(sim.SUPPLIES), c_wave, [1.0])}
    return run.Result(settings, stim, traces, {"hd": {"sky130_fd_sc_hd__xor2_1": 1},
                                               "sabl": {"entwine_sabl__xor2_1": 1}}, 60.0, 120.0)


def test_report_records_the_digest_and_no_time(tmp_path):
    d = run.inputs_digest(fake_root(tmp_path))
    report.write(synthetic_result(), attack.PAPER_BIT, tmp_path, tmp_path / "dpa.md", tmp_path / "docs", 5, d)
    text = (tmp_path / "dpa.md").read_text()
    assert digest.recorded(text) == d      # the not-met list's reader: one digest line, today's
    assert text.index("Inputs digest") < text.index("## Result")
    assert "## Run time" not in text and not re.search(r"\b(Wall|wall|CPU|cores)\b", text)


def test_saved_traces_of_other_inputs_are_not_reused(tmp_path):
    result = synthetic_result(4)
    run.save(result, tmp_path, "a" * 24)
    assert run.load(tmp_path, result.settings, "a" * 24) is not None
    assert run.load(tmp_path, result.settings, "b" * 24) is None


def test_a_flat_current_discloses_nothing():
    """Planted: every guess's figure equal (a supply that draws nothing): the key must rank last."""
    flat = np.zeros((64, 3))
    assert list(attack.ranks(flat, 46)) == [64, 64, 64]
