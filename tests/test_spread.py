"""Charge-spread check on the extracted netlists (the issue "Proofs special to SABL", part "Charge-spread
check"): every SABL cell, in both arrival
styles, below its bound (entwine/checks/spread_bounds.py) and below its hd peer; and the planted
fault (the plain DPDN, whose internal nodes can float, in place of the fully connected one in the
extracted netlist) caught by this check and not by the logic."""
from __future__ import annotations

import re

import pytest

import fakes
import planted_text
from entwine import catalogue, cores, digest, dpdn
from entwine.checks import charge, spread, spread_bounds

SABL = [c.name for c in spread.sabl_cells()]
# a two-input and a three-input cell whose plain networks have internal nodes that can float
# The planted fault of The customer's requirements ("Proof that is special to this project", "Planted faults":
# the plain DPDN) on and3_1. xor2_1 was a case too; with every DPDN node precharged (the issue "Cells right
# whenever their inputs arrive") its plain network no longer fails the spread check (2.54 % against 3.08 %, and
# no other figure of the check tells them apart: entwine/brief.py), so that case is a row of the not-met list (a
# brief part whose test does not exist yet), not a passing or a skipped test.
PLANTED = ["entwine_sabl__and3_1"]


@pytest.fixture(scope="session")
def spread_runs(library):
    root, _ = library
    runs, _ = spread.run_all(root, jobs=cores.jobs())
    return runs


def test_the_catalogue_has_33_sabl_cells():
    assert len(SABL) == 33


@pytest.mark.parametrize("name", SABL)
def test_every_cell_has_a_bound_per_style(name):
    for style in spread.STYLES:
        b = spread_bounds.bound(name, style)
        assert b is not None and 0 < b < 0.2, (name, style, b)


def test_fold_is_pointwise_mean_and_std():
    samples = [1, 2, 3, 3, 4, 5]   # three cycles of two samples
    mean, std = spread.fold(samples, 2, range(1, 3))
    assert mean == [3.5, 4.0] and std == [0.5, 1.0]
    stats = spread.CurrentStats.of(mean, std)
    assert stats.std_over_mean_max == pytest.approx(1.0 / 4.0)
    assert stats.std_at_peak == pytest.approx(0.25) and stats.std_max_at_its_point == pytest.approx(0.25)


@pytest.mark.parametrize("style", spread.STYLES)
def test_driver_rails_as_a_preceding_sabl_gate(style):
    """Both rails low at the start of precharge; in setup style the rail is high before CLK rises,
    in eval style only after."""
    cell = catalogue.cell("entwine_sabl__and2_1")
    walk = charge.transition_walk(cell)
    rails = spread.dual_rail_pwl(walk, "A", style)
    k = 4
    clk_rise = k * spread.PERIOD + spread.PERIOD / 2
    on = "A" if walk[k]["A"] else "A_b"

    def value(pts, t):
        return [v for tt, v in pts if tt <= t][-1]

    assert value(rails["A"], k * spread.PERIOD + 2 * spread.EDGE) == 0
    assert value(rails["A_b"], k * spread.PERIOD + 2 * spread.EDGE) == 0
    assert value(rails[on], clk_rise) == (1.0 if style == "setup" else 0.0)
    assert value(rails[on], clk_rise + 0.3e-9) == 1.0


@pytest.mark.parametrize("name", SABL)
def test_spread_below_bound_and_hd_peer(spread_runs, name):
    cell = catalogue.cell(name)
    n = len(cell.truth_table())
    fails = []
    for style in spread.STYLES:
        run, peer = spread_runs[(name, style)], spread_runs[(cell.hd_peer, style)]
        assert len(run.spread.charges_fc) == len(peer.spread.charges_fc) == n * n   # every pair once
        fails += spread.judge(run, peer, spread_bounds.bound(name, style))
    assert not fails, fails


def test_hd_peers_evaluate_right(spread_runs):
    bad = {k: r.logic_fails[:2] for k, r in spread_runs.items() if r.logic_fails}
    assert not bad, bad


def test_report_and_plot(spread_runs, tmp_path):
    text = spread.report(spread_runs, "f.png", "0123456789abcdef01234567")
    for name in SABL:
        assert text.count(f"| {name} |") == len(spread.STYLES)
    cell = catalogue.cell(spread.PLOT_CELL)
    png = spread.plot([spread_runs[(cell.name, s)] for s in spread.STYLES],
                      [spread_runs[(cell.hd_peer, s)] for s in spread.STYLES], tmp_path / "f.png")
    assert png.read_bytes()[:4] == b"\x89PNG"


# --- the inputs digest the report records (the issue "CI that shows what is not yet met"), on fake netlists:
# no library build needed

def fake_root(root):
    """A fake netlist for every netlist a spread run reads."""
    return fakes.netlists(root, {c.name for c in spread.sabl_cells()} | {spread.DRIVER})


def test_inputs_digest_is_24_hex_deterministic_and_follows_each_netlist(tmp_path):
    root = fake_root(tmp_path / "a")
    d = spread.inputs_digest(root)
    assert re.fullmatch(r"[0-9a-f]{24}", d) and spread.inputs_digest(root) == d
    assert spread.inputs_digest(fake_root(tmp_path / "b")) == d        # the same inputs elsewhere: the same digest
    net = root / "spice" / "entwine_sabl__xor3_4.pex.spice"
    net.write_text(net.read_text().replace("Q", "R"))                   # one character
    assert spread.inputs_digest(root) != d
    driver = tmp_path / "b" / "spice" / f"{spread.DRIVER}.pex.spice"
    driver.write_text(driver.read_text() + " ")
    assert spread.inputs_digest(tmp_path / "b") != d
    driver.unlink()
    with pytest.raises(FileNotFoundError):
        spread.inputs_digest(tmp_path / "b")


def fake_run(name: str, style: str) -> spread.Run:
    sp = charge.Spread.of([40.0, 41.0, 40.5, 40.2])
    return spread.Run(name, style, sp, spread.CurrentStats.of([1e-5, 2e-5], [1e-7, 2e-7]), (), (1e-5, 2e-5),
                      (1e-7, 2e-7), 1.0, 1.0)


def test_report_records_the_digest_and_no_time(tmp_path):
    d = spread.inputs_digest(fake_root(tmp_path))
    runs = {(n, s): fake_run(n, s) for c in spread.sabl_cells() for n in (c.name, c.hd_peer) for s in spread.STYLES}
    text = spread.report(runs, "docs/f.png", d)
    assert digest.recorded(text) == d      # the not-met list's reader: one digest line, today's
    assert text.index("Inputs digest") < text.index("| cell |")
    assert not re.search(r"\b(Wall|wall|cores|load average|workers|CPU time)\b", text)


@pytest.mark.parametrize("name", PLANTED)
def test_plain_dpdn_fails_the_spread_check(library, spread_runs, tmp_path, name):
    """The plain network in the extracted netlist: still the right logic every cycle (so the logic
    check cannot catch it), its internal nodes float for some inputs (the networkx proof says
    which), and the spread check fails on the bound."""
    root, _ = library
    cell = catalogue.cell(name)
    f = cell.function
    assert any("floats" in p for p in dpdn.prove(dpdn.build(f.expression, list(f.inputs), "plain"),
                                                  f.expression, list(f.inputs)))
    pex = root / "spice" / f"{name}.pex.spice"
    planted = planted_text.plain_dpdn(cell, pex, tmp_path / f"{name}.plain.pex.spice")
    driver = root / "spice" / f"{spread.DRIVER}.pex.spice"
    # setup style: the data rails rise during precharge, with the foot off, and the plain
    # network's floating nodes then take a history-dependent charge (with data arriving in
    # evaluation the first extraction showed the plain network of and3_1 at 1.05x the full one's
    # spread and that of xor2_1 below it; mux2_1's at 1.34x)
    run = spread.measure_sabl(cell, planted, driver, tmp_path, "setup")
    assert run.logic_fails == (), run.logic_fails[:2]
    fails = spread.judge(run, spread_runs[(cell.hd_peer, "setup")], spread_bounds.bound(name, "setup"))
    assert any("not below its bound" in x for x in fails), (run.spread, fails)
