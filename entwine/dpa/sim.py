"""ngspice runs of the two fragment versions on the same seeded random inputs.

Test bench (both versions the same):
- Registers are modelled as ideal sources: each input bit (L, R and the fixed K) is a PWL source
  that steps at EDGE after the cycle starts, through an extracted hd buf_1 on its own supply
  (VDRV, not measured), so the logic sees realistic input edges. K is static.
- One cycle is PERIOD = 5 ns (the paper used 4 ns). The hd logic settles after the input step; the
  SABL cells precharge with CLK low for PRECHARGE = 1.5 ns (the entry cells' static D changes in
  it) and evaluate with CLK high for the remaining 3.5 ns. CLK is an ideal source into the SABL
  clock buffers. Why 5 ns: the SABL fragment is 9 cells deep (entry, key XOR, 6 levels of mapped
  S1, L XOR); with the paper's 2 ns evaluation phase the C rails were still rising when CLK fell
  and the exit cells gave the previous cycle's value. With 3.5 ns the exit outputs settled at most
  2.4 ns after CLK rose (500 random cycles).
- Each C output drives LOAD_F, the D pin of sky130_fd_sc_hd__dfxtp_1 (tt liberty, 1.678 fF).
- Measured: the current drawn by the logic under attack (every cell of the fragment with its
  n-wells), sampled every SAMPLE = 10 ps on ngspice's linearized grid, per supply (SUPPLIES: hd has
  only VPWR; SABL has VPWR for its gates and VENT, VEXT, VCKB for entry cells, exit cells and clock
  buffers); the attacked current is their sum. The C outputs are recorded too.

Chunks: the cycles are split into chunks of `chunk` cycles, each one ngspice process; a chunk also
simulates the WARMUP cycles before it, which are dropped. The state carried is the previous input
vector (and the SABL exit cells' held value); two cycles rather than one because the charge left on
hd cells' internal stack nodes also depends on history: on 8 hd cycles run as one chunk and as
chunks of 2, one warm-up cycle left the first cycle of a chunk up to 1 % off in charge, two left
0.1 %. The sequence itself starts with WARMUP uncounted cycles, so every counted cycle has a real
predecessor.
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import os
import random
import re
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cores, spice
from ..block import des
from . import models
from .circuits import Version, port_names

PERIOD = 5e-9
PRECHARGE = 1.5e-9
EDGE = 40e-12
SAMPLE = 10e-12
SAMPLES = round(PERIOD / SAMPLE)        # per cycle
WARMUP = 2                              # see the module doc
LOAD_F = 1.7e-15
CHECK_AT = PERIOD - 50e-12              # C read at the end of each cycle (end of SABL evaluation)
DRIVER = "sky130_fd_sc_hd__buf_1"
CORNER = "tt"
SUPPLIES = ("VPWR", "VENT", "VEXT", "VCKB")   # measured supply ports, in this order


@dataclass(frozen=True)
class Stimulus:
    """Random L and R per cycle (the first WARMUP cycles are not counted) and the fixed key."""
    l: tuple
    r: tuple
    key: int

    @property
    def counted(self) -> int:
        return len(self.l) - WARMUP

    def c(self) -> np.ndarray:
        """The known ciphertext bits C of every counted cycle (reference model)."""
        return np.array([des.fragment(l, r, self.key) for l, r in zip(self.l[WARMUP:], self.r[WARMUP:])])


def random_stimulus(cycles: int, seed: int, key: int = des.KEY) -> Stimulus:
    """L and R drawn cycle by cycle, so a shorter run's inputs are a prefix of a longer one's."""
    rng = random.Random(seed)
    pairs = [(rng.randrange(1 << des.OUT_BITS), rng.randrange(1 << des.IN_BITS)) for _ in range(cycles + WARMUP)]
    return Stimulus(tuple(p[0] for p in pairs), tuple(p[1] for p in pairs), key)


def port_bits(l: int, r: int, key: int) -> list[int]:
    """Bit values in port_names() input order."""
    return ([des.bit(l, i) for i in range(des.OUT_BITS)] + [des.bit(r, i) for i in range(des.IN_BITS)]
            + [des.bit(key, i) for i in range(des.IN_BITS)])


def step_pwl(values: list[int], vdd: float) -> list[tuple[float, float]]:
    """A register output: value j from EDGE after cycle j starts (the first from t = 0)."""
    pts = [(0.0, vdd * values[0])]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            t = j * PERIOD + EDGE
            pts += [(t, vdd * values[j - 1]), (t + EDGE, vdd * values[j])]
    return pts


def clock_pwl(cycles: int, vdd: float) -> list[tuple[float, float]]:
    """Low (precharge) for PRECHARGE from the start of every cycle, then high (evaluate)."""
    pts = [(0.0, 0.0)]
    for j in range(cycles):
        t0 = j * PERIOD
        pts += [(t0 + PRECHARGE, 0.0), (t0 + PRECHARGE + EDGE, vdd), (t0 + PERIOD, vdd), (t0 + PERIOD + EDGE, 0.0)]
    return pts


def driven_inputs(version: Version) -> list[tuple[str, int, bool]]:
    """(port, index in port_names() inputs, inverted) of every input port the version has: the
    dual-entry version also has each input's complement (a register's Q_N)."""
    ins, _ = port_names()
    out = []
    for port in version.ports:
        if port in ins:
            out.append((port, ins.index(port), False))
        elif port.endswith("_b") and port[:-2] in ins:
            out.append((port, ins.index(port[:-2]), True))
    return out


def stimulus_lines(version: Version, window: list[tuple[int, int]], key: int, vdd: float, driver: Path) -> list[str]:
    _, outs = port_names()
    bits = [port_bits(l, r, key) for l, r in window]
    lines = []
    for port, p, inverted in driven_inputs(version):
        lines.append(f"VS_{port} s_{port} 0 {spice.pwl(step_pwl([b[p] ^ inverted for b in bits], vdd))}")
        pins = spice.subckt_pins(driver, DRIVER)
        nets = {"A": f"s_{port}", "X": port, "VPWR": "VDRV", "VPB": "VDRV", "VGND": "0", "VNB": "0"}
        lines.append(f"XB_{port} {' '.join(nets[x] for x in pins)} {DRIVER}")
    lines += [f"CL_{o} {o} 0 {LOAD_F}" for o in outs]
    if version.clocked:
        lines.append(f"VCLK CLK 0 {spice.pwl(clock_pwl(len(window), vdd))}")
    return lines


def measured_supplies(version: Version) -> list[str]:
    """The version's supply ports whose currents are summed as the attacked current."""
    return [p for p in SUPPLIES if p in version.ports]


def supplies(version: Version, vdd: float) -> list[str]:
    return ["VGND VGND 0 0", f"VDRV VDRV 0 {vdd}"] + [f"{p} {p} 0 {vdd}" for p in measured_supplies(version)]


def measured_vectors(version: Version) -> list[str]:
    return [f"{p.lower()}#branch" for p in measured_supplies(version)]


def deck(version: Version, window: list[tuple[int, int]], key: int, driver: Path, wave: str, model_dir: Path,
         max_step: float = SAMPLE) -> str:
    corner = spice.CORNERS[CORNER]
    vdd = corner.vdd
    _, outs = port_names()
    includes = sorted(set(version.includes) | {driver})
    # klu: the sparse solver halved the SABL fragment's analysis time against the default one
    lines = [f"* DPA fragment, {version.name}, {len(window)} cycles", *models.model_lines(corner, model_dir),
             *[f".include {p}" for p in includes], ".options num_threads=1 klu", f".temp {corner.temp}",
             version.subckt, *supplies(version, vdd), *stimulus_lines(version, window, key, vdd, driver),
             f"XDUT {' '.join(version.ports)} dpa_fragment"]
    vecs = measured_vectors(version) + outs
    lines += [f".tran {SAMPLE:g} {len(window) * PERIOD:g} 0 {max_step:g}", ".control", "run",
              f"linearize {' '.join(vecs)}", "set wr_singlescale", f"wrdata {wave} {' '.join(vecs)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Chunk:
    version: str
    start: int                 # first counted cycle
    parts: np.ndarray          # (cycles, SAMPLES, supplies) drawn current per measured supply, A
    c_wave: np.ndarray         # (cycles, SAMPLES, OUT_BITS) C outputs, V
    seconds: float             # wall time of its ngspice run
    reused: bool = False       # read back from an earlier run's .npz


def wave_columns(version: Version) -> int:
    """Columns of the deck's wrdata (one time column: wr_singlescale): time, branch currents, C voltages."""
    return 1 + len(measured_vectors(version)) + len(port_names()[1])


def read_wave(path: Path, columns: int) -> np.ndarray:
    """wrdata columns (time, branch currents..., C voltages...) as an array; a cut row or a word
    raises ToolError naming the file and the line (spice.read_columns)."""
    return np.array(spice.read_columns(path, columns))


def split_cycles(data: np.ndarray, branches: int, window: int, drop: int) -> tuple:
    """Per-cycle drawn current of each supply (sign flipped: ngspice's branch current is negative
    when the supply delivers) and the C waveforms, warm-up cycles dropped."""
    need = window * SAMPLES + 1
    if len(data) < need:
        raise spice.ToolError(f"wave has {len(data)} samples, want {need}")
    parts = -data[:need - 1, 1:1 + branches].reshape(window, SAMPLES, branches)
    c_wave = data[:need - 1, 1 + branches:].reshape(window, SAMPLES, -1).astype(np.float32)
    return parts[drop:], c_wave[drop:]


def deck_key(text: str) -> str:
    """The deck and the bytes of every file it includes (netlists, model copies): a chunk saved from
    a deck of the same text but an older netlist behind one of its paths is not read back."""
    h = hashlib.sha256(text.encode())
    for m in re.finditer(r"^\.include\s+(\S+)", text, re.M):
        h.update(Path(m.group(1)).read_bytes())
    return h.hexdigest()


def run_chunk(version: Version, stim: Stimulus, start: int, stop: int, driver: Path, workdir: Path,
              max_step: float = SAMPLE) -> Chunk:
    """Counted cycles [start, stop), with the WARMUP cycles before them. A chunk whose deck is
    unchanged since it last ran is read back from its .npz instead (an interrupted run resumes)."""
    t0 = time.time()
    window = list(zip(stim.l[start:WARMUP + stop], stim.r[start:WARMUP + stop]))   # counted c = index WARMUP + c
    name = f"{version.name}_{start:05d}"
    wave = f"{name}.wave"
    text = deck(version, window, stim.key, driver, wave, workdir / "models", max_step)
    digest = deck_key(text)
    saved = workdir / f"{name}.npz"
    old = saved_chunk(saved, digest)
    if old is not None:
        return Chunk(version.name, start, *old, reused=True)
    spice.run(text, workdir, name, timeout=6 * 3600)
    branches = len(measured_vectors(version))
    parts, c_wave = split_cycles(read_wave(workdir / wave, wave_columns(version)), branches, len(window), WARMUP)
    (workdir / wave).unlink()        # the traces are kept in the .npz, not the raw text
    seconds = time.time() - t0
    store_arrays(saved, np.savez, parts=parts, c_wave=c_wave, seconds=seconds, deck_sha256=digest)
    return Chunk(version.name, start, parts, c_wave, seconds)


# what reading a cut, garbled or foreign cache file raises; such a file is no result and is measured again
CACHE_ERRORS = (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile)


def saved_chunk(saved: Path, digest: str) -> tuple | None:
    """(parts, c_wave, seconds) of the chunk saved from the deck of this digest; None when there is
    none, it came from another deck, or it cannot be read whole: the chunk is simulated again."""
    try:
        with np.load(saved) as old:
            if str(old["deck_sha256"]) != digest:
                return None
            return old["parts"], old["c_wave"], float(old["seconds"])
    except CACHE_ERRORS:
        return None


def store_arrays(path: Path, save, **arrays) -> None:
    """Write an .npz whole or not at all (a temporary file renamed over it); `save` is np.savez or
    np.savez_compressed."""
    tmp = path.with_name(f"{path.stem}.{os.getpid()}.tmp.npz")
    save(tmp, **arrays)
    tmp.replace(path)


def chunks(cycles: int, size: int) -> list[tuple[int, int]]:
    return [(a, min(a + size, cycles)) for a in range(0, cycles, size)]


@dataclass
class Traces:
    """One version's simulation: counted cycles in order."""
    version: str
    parts: np.ndarray          # (cycles, SAMPLES, supplies), A
    supplies: list             # supply port of each part
    c_wave: np.ndarray         # (cycles, SAMPLES, OUT_BITS), V
    chunk_seconds: list
    reused_chunks: int = 0

    @property
    def current(self) -> np.ndarray:
        """(cycles, SAMPLES) the attacked current: every measured supply."""
        return self.parts.sum(axis=2)

    def part(self, supply: str) -> np.ndarray:
        return self.parts[:, :, self.supplies.index(supply)]

    def c_at_check(self) -> np.ndarray:
        """(cycles, OUT_BITS) C voltages at CHECK_AT."""
        return self.c_wave[:, round(CHECK_AT / SAMPLE), :]

    def c_values(self, vdd: float) -> np.ndarray:
        """C as integers (bit i from output c<i>_out) at CHECK_AT."""
        bits = (self.c_at_check() > vdd / 2).astype(int)
        return (bits << np.arange(bits.shape[1])).sum(axis=1)

    def undecided(self, vdd: float, low: float = 0.2, high: float = 0.8) -> int:
        """C samples at CHECK_AT neither below low*VDD nor above high*VDD."""
        v = self.c_at_check() / vdd
        return int(((v > low) & (v < high)).sum())

    def last_crossing(self, vdd: float) -> float:
        """Latest time within a cycle (s from its start) at which any C output crosses VDD/2."""
        high = self.c_wave > vdd / 2
        moved = np.any(high[:, 1:, :] != high[:, :-1, :], axis=(0, 2))
        idx = np.nonzero(moved)[0]
        return float((idx[-1] + 1) * SAMPLE) if len(idx) else 0.0

    def energy_per_cycle(self, vdd: float, supply: str | None = None) -> tuple[float, float]:
        """(mean, std) over cycles of VDD x the charge drawn (all supplies, or one), J, by the
        rectangle rule on the samples."""
        cur = self.current if supply is None else self.part(supply)
        e = cur.sum(axis=1) * SAMPLE * vdd
        return float(e.mean()), float(e.std())


def simulate(versions: list[Version], stim: Stimulus, driver: Path, workdir: Path, chunk: int, jobs: int,
             max_step: float = SAMPLE) -> dict:
    """All chunks of all versions on one pool of `jobs` ngspice processes; name -> Traces."""
    workdir.mkdir(parents=True, exist_ok=True)
    spans = chunks(stim.counted, chunk)
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        # SABL chunks first: they take longest, so the pool finishes with the short hd ones
        order = sorted(versions, key=lambda v: not v.clocked)
        futures = {v.name: [pool.submit(run_chunk, v, stim, a, b, driver, workdir, max_step) for a, b in spans] for v in order}
        done = {name: [f.result() for f in fs] for name, fs in futures.items()}
    names = {v.name: measured_supplies(v) for v in versions}
    return {name: Traces(name, np.concatenate([c.parts for c in cs]), names[name],
                         np.concatenate([c.c_wave for c in cs]), [c.seconds for c in cs], sum(c.reused for c in cs))
            for name, cs in done.items()}
