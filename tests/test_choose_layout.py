"""The flow's placement choice (the issue "Cells right whenever their inputs arrive"): the first routable
placement whose extraction passes the
balance check, else the one with the smallest worst ratio; the choice is recorded for the readers.
Magic and the layout generator are replaced by fakes: only the selection is under test."""
from __future__ import annotations

import pytest

from entwine import catalogue, flow


class FakeLayout:
    def __init__(self, k):
        self.k, self.width, self.height, self.report = k, 92 * (30 + k), 544, {}


class FakeGenerator:
    def __init__(self, n):
        self.n = n

    def layouts(self, circ):
        return (FakeLayout(k) for k in range(self.n))


def run(monkeypatch, tmp_path, ratios, kind_cell="entwine_sabl__and2_1"):
    """choose_layout over fake placements whose balance worst ratios are `ratios` (1.10 is the limit);
    returns (chosen index, recorded index, number of extractions)."""
    extracted = []
    monkeypatch.setattr(flow, "generator", lambda cell: FakeGenerator(len(ratios)))
    monkeypatch.setattr(flow.geometry, "mag_text", lambda lay: f"fake {lay.k}\n")
    monkeypatch.setattr(flow.arrays, "arrays_for", lambda name, width: {})

    def extract(name, mag, ext, spice):
        extracted.append(int((mag / f"{name}.mag").read_text().split()[1]))
        return tmp_path / "lvs", tmp_path / f"pex{extracted[-1]}"
    monkeypatch.setattr(flow.magic, "extract", extract)

    def check(pex):
        r = ratios[int(pex.name[3:])]
        return {"SQ/SQB": r, "Q/Q_b": 1.0}, ([f"ratio {r}"] if r > 1.10 else [])
    monkeypatch.setattr(flow.balance, "check", check)
    cell = catalogue.cell(kind_cell)
    lay, _, pex, bal, fails = flow.choose_layout(cell, None, flow.Dirs(tmp_path))
    return lay.k, flow.recorded_choice(cell, tmp_path), pex.name, len(extracted)


def test_the_first_balanced_placement_is_taken(monkeypatch, tmp_path):
    k, recorded, pex, n = run(monkeypatch, tmp_path, [1.14, 1.12, 1.07, 1.02])
    assert (k, recorded, pex, n) == (2, 2, "pex2", 3)     # stops at the first that passes


@pytest.mark.parametrize("ratios,want", [([1.14, 1.12], 1), ([1.12, 1.14], 0)])
def test_with_none_balanced_the_least_unbalanced_is_kept_in_either_order(monkeypatch, tmp_path, ratios, want):
    """Its netlists are extracted again when it was not the last try."""
    k, recorded, pex, n = run(monkeypatch, tmp_path, ratios)
    assert (k, recorded, pex) == (want, want, f"pex{want}")
    assert n == len(ratios) + (want != len(ratios) - 1)


def test_tries_stop_at_the_limit(monkeypatch, tmp_path):
    ratios = [1.2 - 0.001 * k for k in range(flow.BALANCE_TRIES + 5)]
    k, _, _, n = run(monkeypatch, tmp_path, ratios)
    assert n == flow.BALANCE_TRIES and k == flow.BALANCE_TRIES - 1


def test_a_cell_without_dual_rail_outputs_takes_the_first(monkeypatch, tmp_path):
    k, recorded, _, n = run(monkeypatch, tmp_path, [1.5, 1.0], "entwine_sabl__exit_1")
    assert (k, recorded, n) == (0, 0, 1)
