"""No function, flag, parameter or environment variable of entwine/ plants a fault: planted faults are
functions in tests/ that edit copies (tests/planted.py, tests/planted_text.py, tests/planted_block.py).
The parameters that once planted faults are named here; a product signature or command-line flag that
takes one of them again fails, and so does a module whose name says it damages."""
from __future__ import annotations

import ast
import re
from pathlib import Path

ENTWINE = Path(__file__).resolve().parent.parent / "entwine"
PLANTING_PARAMETERS = {"wiring", "invert", "with_damage", "damage", "plant", "planted"}   # in any function
PLANTING_AT = {("margins", "retention_deck", "extra"), ("late_arrival", "measure", "netlist"),
               ("datasheet", "truth_rows", "function"), ("datasheet", "truth_lines", "function")}
PLANTING_FLAGS = re.compile(r"""["']--(no-)?(damage|plant\w*|invert|broken)["']""")
PLANTING_NAMES = re.compile(r"^(damage|plant\w*|scale_arc_table|plain_netlist)$")


def product_parameters(tree: ast.AST) -> list[tuple[str, str]]:
    """(function, parameter) of every function defined in a module."""
    out = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            a = node.args
            for arg in a.posonlyargs + a.args + a.kwonlyargs:
                out.append((node.name, arg.arg))
    return out


def offences(path: Path) -> list[str]:
    text = path.read_text()
    tree = ast.parse(text)
    found = [f"{path.name}: {fn}({p}=...)" for fn, p in product_parameters(tree)
             if p in PLANTING_PARAMETERS or (path.stem, fn, p) in PLANTING_AT]
    found += [f"{path.name}: def {n.name}" for n in ast.walk(tree)
              if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and PLANTING_NAMES.match(n.name)]
    found += [f"{path.name}: flag {m.group(0)}" for m in PLANTING_FLAGS.finditer(text)]
    if PLANTING_NAMES.match(path.stem):
        found.append(f"{path.name}: a damaging module")
    return found


def test_no_product_code_plants_a_fault():
    found = [o for f in sorted(ENTWINE.rglob("*.py")) for o in offences(f)]
    assert found == [], found


def test_the_scan_sees_a_planting_parameter_a_flag_and_a_module(tmp_path):
    """Deliberate test bugs: each planted file must be reported."""
    (tmp_path / "logic.py").write_text("def check(cell, netlist, wiring=None):\n    pass\n")
    (tmp_path / "cli.py").write_text("ap.add_argument('--no-damage', action='store_true')\n")
    (tmp_path / "damage.py").write_text("def cut_wire(gds, out):\n    pass\n")
    (tmp_path / "margins.py").write_text("def retention_deck(cell, netlist, corner, extra=None):\n    pass\n")
    (tmp_path / "fine.py").write_text("def check(cell, netlist, corner):\n    pass\n")
    assert offences(tmp_path / "logic.py") and offences(tmp_path / "cli.py") and offences(tmp_path / "damage.py")
    assert offences(tmp_path / "margins.py")
    assert offences(tmp_path / "fine.py") == []
