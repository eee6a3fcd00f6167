"""Fast copies of the two FET model files for decks with thousands of transistors.

The kit's pm3 files define each FET as a subcircuit that holds its ~180 binned .model cards, whose
parameters carry the mismatch term `{A+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(...)}`. ngspice copies and
evaluates every card for every transistor instance: 36 s of "Subckt and Param expansion" for the
hd fragment's ~800 devices, several minutes for the SABL fragment, per ngspice process.

With mc_mm_switch = 0 (spice.model_lines sets it) each such parameter is A. The copies here write A
and move the cards out of the subcircuit (same names, so binning is unchanged); the subcircuit
keeps only its M line. On the hd fragment this cut expansion from 36 s to 3 s, and the VPWR
charge and current samples of a switching cycle agreed with the kit's files to all printed digits
(6-7). Only valid with mc_mm_switch = 0, which `model_lines` checks.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import spice

MISMATCH_TERM = re.compile(r"\{([-+0-9.eE]+)\+MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*[^{}]*\}")


def without_mismatch(text: str) -> str:
    """Each `{A+MC_MM_SWITCH*AGAUSS(...)*(...)}` parameter as A (its value with mismatch off)."""
    return MISMATCH_TERM.sub(r"\1", text)


def hoist_models(text: str) -> str:
    """.model cards (and their + lines) moved from inside each .subckt to just after its .ends."""
    out, held = [], []
    in_sub = in_model = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            in_sub, in_model = True, False
        elif in_sub and low.startswith(".ends"):
            out += [line, *held]
            held, in_sub, in_model = [], False, False
            continue
        elif in_sub and low.startswith(".model"):
            in_model = True
        elif in_model and not low.startswith(("+", "*")) and low:
            in_model = False
        (held if in_sub and in_model else out).append(line)
    if in_sub:
        raise ValueError("unterminated .subckt in a model file")
    return "\n".join(out) + "\n"


def fast_copy(src: Path, out_dir: Path) -> Path:
    text = without_mismatch(src.read_text())
    if "{" in "".join(ln for ln in text.splitlines() if ln.lstrip().startswith("+")):
        raise ValueError(f"{src.name}: a model parameter expression is left after removing mismatch terms")
    out = out_dir / f"fast_{src.name}"
    new = hoist_models(text)
    if not out.exists() or out.read_text() != new:
        out_dir.mkdir(parents=True, exist_ok=True)
        out.write_text(new)
    return out


def model_lines(corner: spice.Corner, out_dir: Path) -> list[str]:
    """spice.model_lines with the pm3 (model card) files replaced by their fast copies."""
    lines = spice.model_lines(corner)
    if not any(re.match(r"\.param\s+mc_mm_switch=0\b", ln) for ln in lines):
        raise ValueError("the fast model copies assume mc_mm_switch=0")
    out = []
    for ln in lines:
        m = re.match(r"\.include\s+(\S+\.pm3\.spice)$", ln)
        out.append(f".include {fast_copy(Path(m.group(1)), out_dir)}" if m else ln)
    return out
