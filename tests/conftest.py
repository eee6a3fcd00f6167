import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


import pytest  # noqa: E402

from entwine import catalogue, flow  # noqa: E402


@pytest.fixture(scope="session")
def library():
    """The whole catalogue built once into build/ (as `make` builds it), every per-cell check run:
    (root, {cell name: CellResult}). Tests that read built views (GDS, extracted netlists) use it."""
    results, _ = flow.build_library([c.name for c in catalogue.cells()], root=flow.BUILD)
    return flow.BUILD, {r.name: r for r in results}
