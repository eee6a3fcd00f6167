"""Bounds of the charge-spread check: per SABL cell and arrival style, the largest allowed spread
(max - min) / mean of the per-cycle VPWR charge over every input transition (entwine.checks.spread).
This is the one place they are stated.

How they were chosen: from the first extraction (the library as built on 2026-12-16, reports/spread.md
of that run; tt, extracted netlists with parasitic capacitance, rails driven by the extracted
entwine_sabl__buf_1, 5 fF on Q and Q_b, 2 ns cycle, 10 ps step). Each bound is that cell's measured
spread in that style times 1.10, rounded up to 0.01 percentage point. The 10 % headroom covers the
simulator, not the layout: the runs are deterministic (two runs gave identical charges), and halving
the time step moved and3_1's spread by 1.3 % of itself (4.07 % -> 4.12 %). A layout change that makes
a cell less balanced than its first extraction fails the check; that is the point.

Per cell rather than one figure for the library: the first extraction ranges from 1.97 % (and2_1,
eval) to 12.5 % (buf_4, setup), so one library-wide figure would be loose for most cells. The
outliers (buf_2 and buf_4 at 10-12.5 %, maj3_4 at 7.1-7.2 %, xor3_4 at 5.6-6.6 %) are layout
imbalances to fix; their bounds may then be tightened.

Bounds are never loosened. A bound may only be lowered (to a new measurement times 1.10). Lowered:
the seven cells that precharge every DPDN node (the issue "Cells right whenever their inputs arrive"), from
`make` at bf3e402 (their comments
give that run's spreads; the first extraction's were 1.97 to 4.59 %).
"""
from __future__ import annotations

HEADROOM = 1.10   # over the first extraction's spread

BOUNDS: dict[str, dict[str, float]] = {
    "entwine_sabl__buf_1": {"setup": 0.0365, "eval": 0.0282},   # measured 3.311%, 2.563%
    "entwine_sabl__buf_2": {"setup": 0.1223, "eval": 0.1102},   # measured 11.111%, 10.012%
    "entwine_sabl__buf_4": {"setup": 0.1373, "eval": 0.1260},   # measured 12.474%, 11.451%
    "entwine_sabl__and2_1": {"setup": 0.0090, "eval": 0.0090},   # lowered at bf3e402: 0.810%, 0.814%
    "entwine_sabl__and2_2": {"setup": 0.0070, "eval": 0.0060},   # lowered at bf3e402: 0.631%, 0.543%
    "entwine_sabl__and2_4": {"setup": 0.0401, "eval": 0.0285},   # measured 3.640%, 2.586%
    "entwine_sabl__and3_1": {"setup": 0.0448, "eval": 0.0381},   # measured 4.072%, 3.457%
    "entwine_sabl__and3_2": {"setup": 0.0414, "eval": 0.0372},   # measured 3.756%, 3.381%
    "entwine_sabl__and3_4": {"setup": 0.0469, "eval": 0.0363},   # measured 4.263%, 3.295%
    "entwine_sabl__or2_1": {"setup": 0.0063, "eval": 0.0060},   # lowered at bf3e402: 0.568%, 0.538%
    "entwine_sabl__or2_2": {"setup": 0.0060, "eval": 0.0060},   # lowered at bf3e402: 0.545%, 0.544%
    "entwine_sabl__or2_4": {"setup": 0.0385, "eval": 0.0419},   # measured 3.497%, 3.807%
    "entwine_sabl__or3_1": {"setup": 0.0400, "eval": 0.0675},   # measured 3.631%, 6.132%
    "entwine_sabl__or3_2": {"setup": 0.0423, "eval": 0.0600},   # measured 3.837%, 5.450%
    "entwine_sabl__or3_4": {"setup": 0.0385, "eval": 0.0494},   # measured 3.491%, 4.485%
    "entwine_sabl__xor2_1": {"setup": 0.0308, "eval": 0.0245},   # lowered at bf3e402: 2.800%, 2.225%
    "entwine_sabl__xor2_2": {"setup": 0.0317, "eval": 0.0417},   # measured 2.876%, 3.784%
    "entwine_sabl__xor2_4": {"setup": 0.0414, "eval": 0.0410},   # measured 3.762%, 3.723%
    "entwine_sabl__xor3_1": {"setup": 0.0375, "eval": 0.0538},   # measured 3.406%, 4.886%
    "entwine_sabl__xor3_2": {"setup": 0.0376, "eval": 0.0512},   # measured 3.412%, 4.650%
    "entwine_sabl__xor3_4": {"setup": 0.0620, "eval": 0.0728},   # measured 5.631%, 6.614%
    "entwine_sabl__mux2_1": {"setup": 0.0140, "eval": 0.0125},   # lowered at bf3e402: 1.268%, 1.133%
    "entwine_sabl__mux2_2": {"setup": 0.0112, "eval": 0.0113},   # lowered at bf3e402: 1.015%, 1.025%
    "entwine_sabl__mux2_4": {"setup": 0.0394, "eval": 0.0362},   # measured 3.581%, 3.284%
    "entwine_sabl__ao21_1": {"setup": 0.0487, "eval": 0.0592},   # measured 4.422%, 5.373%
    "entwine_sabl__ao21_2": {"setup": 0.0481, "eval": 0.0526},   # measured 4.372%, 4.775%
    "entwine_sabl__ao21_4": {"setup": 0.0453, "eval": 0.0440},   # measured 4.116%, 3.992%
    "entwine_sabl__oa21_1": {"setup": 0.0443, "eval": 0.0439},   # measured 4.024%, 3.986%
    "entwine_sabl__oa21_2": {"setup": 0.0483, "eval": 0.0564},   # measured 4.385%, 5.118%
    "entwine_sabl__oa21_4": {"setup": 0.0468, "eval": 0.0500},   # measured 4.247%, 4.544%
    "entwine_sabl__maj3_1": {"setup": 0.0416, "eval": 0.0471},   # measured 3.775%, 4.281%
    "entwine_sabl__maj3_2": {"setup": 0.0425, "eval": 0.0472},   # measured 3.861%, 4.282%
    "entwine_sabl__maj3_4": {"setup": 0.0779, "eval": 0.0793},   # measured 7.079%, 7.206%
}


def bound(cell: str, style: str) -> float | None:
    return BOUNDS.get(cell, {}).get(style)
