"""Every function before layout: the transition walk, schematic logic at tt, and the charge check
catching the planted plain DPDN (its floating nodes make the per-cycle charge data dependent)."""
from __future__ import annotations

import pytest

from entwine import catalogue, expr, prelayout
from entwine.checks import charge

FUNCTION_CELLS = catalogue.function_cells()
IDS = [c.function.name for c in FUNCTION_CELLS]
# functions whose plain network has internal nodes that float for some input (test_dpdn proves it)
FLOATING_IN_PLAIN = {"and2", "and3", "or2", "or3", "xor2", "xor3", "mux2", "ao21", "oa21", "maj3"}


@pytest.mark.parametrize("symbols", [1, 2, 4, 8])
def test_de_bruijn_walk_has_every_ordered_pair_once(symbols):
    seq = expr.de_bruijn_pairs(symbols)
    pairs = list(zip(seq, seq[1:]))
    assert len(pairs) == symbols ** 2 and len(set(pairs)) == symbols ** 2


@pytest.mark.parametrize("cell", FUNCTION_CELLS, ids=IDS)
def test_walk_covers_every_transition(cell):
    assert charge.pairs_covered(cell) == charge.all_pairs(cell)


@pytest.fixture(scope="module", params=FUNCTION_CELLS, ids=IDS)
def proved(request, tmp_path_factory):
    return prelayout.prove_function(request.param, tmp_path_factory.mktemp(request.param.function.name))


def test_schematic_logic_at_tt(proved):
    assert proved.logic_fails == []


def test_full_dpdn_spreads_less_charge_than_plain(proved):
    if proved.function not in FLOATING_IN_PLAIN:
        assert proved.devices["full"] == proved.devices["plain"]   # nothing can float: same network
        return
    full, plain = proved.spread["full"], proved.spread["plain"]
    assert full.spread < plain.spread and full.nsd < plain.nsd, (full, plain)
