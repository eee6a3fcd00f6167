"""Difference-of-means DPA with the paper's selection function (Tiri and Verbauwhede, "Securing
Encryption Algorithms against DPA at the Logic Level: Next Generation Smart Card Technology",
sections 2 and 4.2).

D(C, b, K') predicts bit b of the left plaintext L from the known ciphertext C, the known right
plaintext R and a key guess K': L = C ^ S1(R ^ K), so D = bit b of C ^ S1(R ^ K'). For the right
guess D is the real bit of L; for a wrong one it is (nearly) uncorrelated with it. The difference
trace of a guess is the mean current of the cycles with D = 1 minus that of the cycles with D = 0;
its peak-to-peak (max - min) and rms (over the samples of one cycle) measure how much it shows.
A guess ranks 1 when no other guess has a larger figure.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..block import des

GUESSES = 1 << des.IN_BITS
PAPER_BIT = des.OUT_BITS - 1    # "the first bit of L": DES bit 1, the most significant (des module)


def s1_table() -> np.ndarray:
    return np.array([des.s1(x) for x in range(GUESSES)])


def selection(c: np.ndarray, r: np.ndarray, bit: int) -> np.ndarray:
    """(GUESSES, cycles) of D in {0, 1}: bit `bit` of C ^ S1(R ^ guess) for every guess."""
    s1 = s1_table()
    guesses = np.arange(GUESSES)[:, None]
    return ((c[None, :] ^ s1[r[None, :] ^ guesses]) >> bit) & 1


def difference_traces(traces: np.ndarray, sel: np.ndarray) -> np.ndarray:
    """(guesses, samples): mean over cycles with D = 1 minus mean over cycles with D = 0.
    A guess whose D is constant over the cycles gets a zero trace."""
    n1 = sel.sum(axis=1, keepdims=True).astype(float)
    n0 = sel.shape[1] - n1
    sum1 = sel.astype(float) @ traces
    sum0 = traces.sum(axis=0)[None, :] - sum1
    with np.errstate(invalid="ignore", divide="ignore"):
        dt = sum1 / n1 - sum0 / n0
    return np.where((n1 > 0) & (n0 > 0), dt, 0.0)


def peak_to_peak(dt: np.ndarray) -> np.ndarray:
    return dt.max(axis=-1) - dt.min(axis=-1)


def rms(dt: np.ndarray) -> np.ndarray:
    return np.sqrt((dt ** 2).mean(axis=-1))


def cycle_counts(total: int, step: int) -> list[int]:
    """Cycle counts at which the curves are evaluated: every `step`, and the total."""
    ns = list(range(step, total, step))
    return ns + [total] if total not in ns else ns


@dataclass
class Curves:
    """p2p and rms of every guess's difference trace, against the number of cycles used."""
    counts: list
    p2p: np.ndarray    # (guesses, len(counts))
    rms: np.ndarray


def curves(traces: np.ndarray, sel: np.ndarray, counts: list[int]) -> Curves:
    """Difference traces from the first n cycles for each n in counts (running sums, so one pass)."""
    sel = sel.astype(float)
    sum1 = np.zeros((sel.shape[0], traces.shape[1]))
    sum_all = np.zeros(traces.shape[1])
    n1 = np.zeros((sel.shape[0], 1))
    p2p, rms_ = [], []
    done = 0
    for n in counts:
        sum1 += sel[:, done:n] @ traces[done:n]
        sum_all += traces[done:n].sum(axis=0)
        n1 += sel[:, done:n].sum(axis=1, keepdims=True)
        done = n
        n0 = n - n1
        with np.errstate(invalid="ignore", divide="ignore"):
            dt = np.where((n1 > 0) & (n0 > 0), sum1 / n1 - (sum_all[None, :] - sum1) / n0, 0.0)
        p2p.append(peak_to_peak(dt))
        rms_.append(rms(dt))
    return Curves(list(counts), np.array(p2p).T, np.array(rms_).T)


def ranks(figure: np.ndarray, key: int) -> np.ndarray:
    """Rank of `key` (1 = largest) in each column of a (guesses, counts) figure; ties go against
    the key (a current that shows nothing, all guesses equal, ranks it last, not first)."""
    others = np.delete(figure, key, axis=0)
    return 1 + (others >= figure[key][None, :]).sum(axis=0)


def stays_first_from(rank: np.ndarray, counts: list[int]) -> int | None:
    """The smallest count from which the key ranks first at every later count; None if it is not
    first at the last count."""
    if rank[-1] != 1:
        return None
    k = len(rank) - 1
    while k > 0 and rank[k - 1] == 1:
        k -= 1
    return counts[k]


def first_rank_at(rank: np.ndarray, counts: list[int]) -> int | None:
    """The smallest count at which the key ranks first (it may drop again later)."""
    hits = np.nonzero(rank == 1)[0]
    return counts[hits[0]] if len(hits) else None


def random_selection(cycles: int, seed: int) -> np.ndarray:
    """A random bit string as selection function (the paper's reference curve in Fig. 5)."""
    return np.random.default_rng(seed).integers(0, 2, size=(1, cycles))
