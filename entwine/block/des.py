"""The last-round DES fragment of the DPA paper (Tiri and Verbauwhede, "Securing Encryption
Algorithms against DPA at the Logic Level: Next Generation Smart Card Technology", section 4.1,
Fig. 1): a 6-bit subkey K XORed with 6 bits of R into S-box S1, whose 4 outputs are XORed with 4
bits of L, giving 4 bits of C. Expansion and permutations are left out, as in the paper (they are hardwired).

This module holds only the source data and the reference function, so the block (the issue "A real block") and the
DPA reproduction use the same fragment.

Bit order: a 6-bit S-box input x has DES bit 1 as its most significant bit; the row is bits 1 and 6,
the column bits 2..5 (FIPS 46-3). A 4-bit output has DES bit 1 as its most significant bit.
"""
from __future__ import annotations

KEY = 46           # the default subkey
IN_BITS = 6        # S-box input width (R, K)
OUT_BITS = 4       # S-box output width (L, C)

# FIPS 46-3, S1: rows 0..3, columns 0..15
S1 = (
    (14, 4, 13, 1, 2, 15, 11, 8, 3, 10, 6, 12, 5, 9, 0, 7),
    (0, 15, 7, 4, 14, 2, 13, 1, 10, 6, 12, 11, 9, 5, 3, 8),
    (4, 1, 14, 8, 13, 6, 2, 11, 15, 12, 9, 7, 3, 10, 5, 0),
    (15, 12, 8, 2, 4, 9, 1, 7, 5, 11, 3, 14, 10, 0, 6, 13),
)


def s1(x: int) -> int:
    """S1 of a 6-bit input."""
    if not 0 <= x < 1 << IN_BITS:
        raise ValueError(f"S1 input {x} is not a 6-bit value")
    row = ((x >> 4) & 0b10) | (x & 1)
    col = (x >> 1) & 0xF
    return S1[row][col]


def fragment(l: int, r: int, k: int = KEY) -> int:
    """C = S1(R ^ K) ^ L."""
    return s1(r ^ k) ^ l


def bit(value: int, i: int) -> int:
    """Bit i of value, i = 0 the least significant."""
    return (value >> i) & 1


def s1_verilog(module: str = "des_s1") -> str:
    """S1 as a case table, the input of the gate mapper (entwine.block.mapper)."""
    rows = [f"module {module} (input [{IN_BITS - 1}:0] x, output reg [{OUT_BITS - 1}:0] y);",
            "  always @* case (x)"]
    rows += [f"    {IN_BITS}'d{v}: y = {OUT_BITS}'d{s1(v)};" for v in range(1 << IN_BITS)]
    rows += ["  endcase", "endmodule", ""]
    return "\n".join(rows)
