"""Stand-ins the tests write instead of building the library (imported by the test modules)."""
from __future__ import annotations

from pathlib import Path


def netlists(root: Path, names) -> Path:
    """root/spice/<name>.pex.spice for each name, a few characters each: enough for an inputs digest."""
    (root / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        (root / "spice" / f"{name}.pex.spice").write_text(f"* {name}\n.subckt {name} A Q\n.ends\n")
    return root
