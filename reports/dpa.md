# DPA reproduction: the DES fragment in hd cells and in SABL cells

Written by `python -m entwine.dpa` (`make dpa`); reported, not a pass/fail check. The experiment is the SABL paper's (Tiri and Verbauwhede, 'Securing Encryption Algorithms against DPA at the Logic Level', section 4, Fig. 1, 3, 5): C = S1(R ^ K) ^ L on 4 bits of L and 6 bits of R, the subkey fixed, L and R random every cycle, the supply current sampled every 10 ps and attacked with the paper's selection function.

## Result

- **hd:** the correct key 46 ranks **1 of 64 by p2p and 5 of 64 by rms** after 1000 cycles; it ranks first and stays first from **740 cycles (p2p)** and **not within the run cycles (rms)** on: the key is disclosed.
- **SABL, at the same 1000 cycles:** the correct key 46 ranks **1 of 64 by p2p and 1 of 64 by rms** after 1000 cycles; it ranks first and stays first from **960 cycles (p2p)** and **960 cycles (rms)** on: the key is disclosed.
- **SABL with dual-rail entry (its register's Q and Q_N into a buf_1 instead of the entry cell's inverter), same 1000 cycles:** the correct key 46 ranks **5 of 64 by p2p and 9 of 64 by rms** after 1000 cycles; it is not first to the end of the run by either figure: not disclosed within the run.
- Energy per cycle (VDD x charge, mean over the cycles): hd 0.722 pJ (std 0.228 pJ), SABL 11.04 pJ (std 0.037 pJ: SABL gates 6.93 pJ, entry cells 1.02 pJ, exit cells 0.07 pJ, clock buffers 3.03 pJ); SABL / hd = 15.3x (the paper: 11.25 pJ against 2.70 pJ, 4.2x).

Predicted bit: bit 3 of L (LSB = 0), DES bit 1, the paper's 'first bit of L'. Ranks are evaluated every 10 cycles (1 = the largest of the 64 guesses); 'stays first from' is the smallest count from which the key ranks first at every later count to the end of the run.

| | hd | SABL |
|---|---|---|
| first count at which the key ranks first (p2p) | 740 | 190 |
| **count from which the key stays first (p2p)** | **740** | **960** |
| first count at which the key ranks first (rms) | 720 | 180 |
| **count from which the key stays first (rms)** | **not within the run** | **960** |
| rank of the key at the last count (p2p / rms) | 1 / 5 | 1 / 1 |
| p2p of the key's trace | 70.6 uA | 60.4 uA |
| largest p2p of a wrong key | 58.9 uA | 57.4 uA |
| p2p with a random selection | 37.3 uA | 32.1 uA |
| rms of the key's trace | 8.5 uA | 7.54 uA |
| largest rms of a wrong key | 10.6 uA | 7.16 uA |
| rms with a random selection | 5.25 uA | 3.92 uA |
| the key's largest difference: time in cycle, value | 0.15 ns, -59.8 uA | 0.16 ns, -37.5 uA |
| largest wrong-key difference at that time | 37.1 uA | 23.5 uA |

All four bits of L (rank of the correct key at the last count):

| bit of L (DES bit) | hd rank p2p / rms | hd stays first from (p2p / rms) | SABL rank p2p / rms | SABL stays first from (p2p / rms) |
|---|---|---|---|---|
| 3 (1) | 1 / 5 | 740 / not within the run | 1 / 1 | 960 / 960 |
| 2 (2) | 1 / 5 | 730 / not within the run | 7 / 9 | not within the run / not within the run |
| 1 (3) | 1 / 5 | 430 / not within the run | 3 / 6 | not within the run / not within the run |
| 0 (4) | 2 / 8 | not within the run / not within the run | 2 / 3 | not within the run / not within the run |

### Where the leak is: SABL by supply

The SABL version's current is the sum of four supplies, simulated apart (same run): its gates, the entry cells, the exit cells and the clock buffers. Attacking each alone (bit 3, all 1000 cycles):

| current attacked | energy per cycle | key rank p2p / rms | stays first from (p2p / rms) | key p2p | largest wrong p2p | key's largest difference (time, value) | largest wrong key there |
|---|---|---|---|---|---|---|---|
| hd (VPWR) | 0.72 pJ | 1 / 5 | 740 / not within the run | 70.6 uA | 58.9 uA | 0.15 ns, -59.8 uA | 37.1 uA |
| SABL, all supplies | 11.04 pJ | 1 / 1 | 960 / 960 | 60.4 uA | 57.4 uA | 0.16 ns, -37.5 uA | 23.5 uA |
| SABL gates (VPWR) | 6.93 pJ | 9 / 15 | not within the run / not within the run | 38.8 uA | 56.2 uA | 2.31 ns, 22.9 uA | 22.7 uA |
| entry cells (VENT) | 1.02 pJ | 1 / 1 | 140 / 90 | 47.3 uA | 28.6 uA | 0.16 ns, -37.7 uA | 23.8 uA |
| exit cells (VEXT) | 0.07 pJ | 2 / 2 | not within the run / not within the run | 33.7 uA | 41.5 uA | 3.57 ns, -18.4 uA | 21.2 uA |
| clock buffers (VCKB) | 3.03 pJ | 1 / 1 | 630 / 890 | 3.98 uA | 3.83 uA | 1.93 ns, 2.91 uA | 1.48 uA |

- entry cells (VENT) alone disclose the key (first from 140 cycles by p2p, 90 by rms).
- clock buffers (VCKB) alone disclose the key (first from 630 cycles by p2p, 890 by rms).

### Without the entry cells' inverter: dual-rail entry

The same run also simulated the SABL fragment with each entry cell replaced by an entwine_sabl__buf_1 whose two rails come from both outputs of its register (Q and Q_N, as sky130_fd_sc_hd__dfxbp_1 has them; here a second ideal source, inverted, through its own hd buf_1 on the unmeasured supply), so no static gate in the measured supplies switches with the plaintext. Same inputs, same sampling, same 1000 cycles; C right in 1000 of 1000 cycles, 0 undecided samples.

- **SABL with dual-rail entry:** the correct key 46 ranks **5 of 64 by p2p and 9 of 64 by rms** after 1000 cycles; it is not first to the end of the run by either figure: not disclosed within the run.
- Energy per cycle 11.01 pJ (std 0.036 pJ).
- Rank of the key after the run, p2p / rms, by bit of L (DES bit): 3 (1): 5 / 9, 2 (2): 39 / 29, 1 (3): 46 / 53, 0 (4): 30 / 18.

| current attacked | energy per cycle | key rank p2p / rms | stays first from (p2p / rms) | key p2p | largest wrong p2p | key's largest difference (time, value) | largest wrong key there |
|---|---|---|---|---|---|---|---|
| SABL with dual-rail entry, all supplies | 11.01 pJ | 5 / 9 | not within the run / not within the run | 45.3 uA | 57.5 uA | 2.31 ns, 23 uA | 23.2 uA |
| dual-rail entry: SABL gates with the 16 entry buf_1 (VPWR) | 7.91 pJ | 9 / 11 | not within the run / not within the run | 39 uA | 56.2 uA | 2.31 ns, 23 uA | 22.7 uA |
| dual-rail entry: exit cells (VEXT) | 0.07 pJ | 2 / 2 | not within the run / not within the run | 33.7 uA | 41.4 uA | 3.57 ns, -18.4 uA | 21.1 uA |
| dual-rail entry: clock buffers (VCKB) | 3.04 pJ | 1 / 1 | 630 / 890 | 3.98 uA | 3.82 uA | 1.93 ns, 2.92 uA | 1.48 uA |

- dual-rail entry: clock buffers (VCKB) alone disclose the key (first from 630 cycles by p2p, 890 by rms).

## Figures

Difference traces of all 64 guesses, hd and SABL on the same scale: ![same scale](../docs/dpa_dt_same_scale.png)

Each on its own scale: ![own scale](../docs/dpa_dt_own_scale.png)

SABL by supply, each on its own scale: ![SABL supplies](../build/dpa/dt_sabl_supplies.png)

p2p and rms against the number of cycles (paper Fig. 5): ![p2p rms](../docs/dpa_p2p_rms.png)

Supply current, first cycles and folded (paper Fig. 2): ![current](../docs/dpa_current.png)

Figures are written to build/dpa/; a low-resolution copy is kept in docs/ only when it is under 100 kB (a link into build/ means the figure exists only after a run).

## Supply current (folded over all cycles, paper Table 1)

| version | max pointwise std | its ratio to the mean there | max pointwise (max - min) | its ratio to the mean there |
|---|---|---|---|---|
| hd (sky130_fd_sc_hd) | 262 uA | 44.2% | 1.4e+03 uA | 237.0% |
| SABL (entwine_sabl) | 210 uA | 9.9% | 833 uA | 37.6% |

## What was simulated

- hd: Yosys `synth` + `abc -liberty` onto sky130_fd_sc_hd__tt_025C_1v80.lib, K kept as an input so the key XOR is built: 78 cells (16 a21oi_1, 10 o21ai_0, 9 xor2_1, 7 nand2_1, 7 nor3_1, 6 xnor2_1, 2 a211oi_1, 2 nand3_1, 2 nor2_1, 2 o22ai_1, 2 o311ai_0, 2 o31ai_1, 1 a211o_1, 1 a311oi_1, 1 a31oi_1, 1 a32oi_1, 1 nand2b_1, 1 nand4_1, 1 nor3b_1, 1 o2111ai_1, 1 o211a_1, 1 o21ba_1, 1 o32ai_1). Each hd cell is Magic-extracted from the kit's .mag with its parasitic capacitances, as our cells are.
- SABL: the fragment as entwine.block builds it (mapper: Yosys/ABC generic gates, inversions as rail swaps; drives by fanout), 16 entry cells (L, R and K), 4 exit cells, clock buffers: 117 cells (17 oa21_1, 16 and2_1, 16 ao21_1, 16 entry_1, 11 mux2_1, 8 or2_1, 7 and2_2, 6 xor2_4, 4 exit_1, 4 xor2_1, 3 clkbuf_4, 3 clkbuf_8, 2 ao21_2, 2 or2_2, 2 or2_4), extracted netlists build/spice/<cell>.pex.spice.
- Cells are wired by a written netlist with ideal wires: **no inter-cell routing parasitics and no wire-load estimate** are included (the paper's first setup; its Fig. 8 shows what routing added).
- Registers are ideal sources: every input bit (L, R, and K held static) is a PWL step 40 ps after the cycle starts, through an extracted hd buf_1 on its own, unmeasured supply, so hd gates and SABL entry cells see real input edges; the SABL entry cells' D changes during precharge. Each C output is loaded with 1.7 fF (dfxtp_1's D pin). CLK is an ideal source into the SABL clock buffers. The registers' own current is therefore not in either trace (the paper's SC-CMOS peaks came mostly from its L register).
- Cycle 5 ns; SABL precharges for 1.5 ns (CLK low) and evaluates for 3.5 ns. The paper's 4 ns cycle with 2 ns evaluation was too short: the fragment is 9 SABL cells deep. Both versions use the same cycle.
- Measured current: the supplies of the cells under attack with their n-wells (VPB tied to the cell's supply); hd: VPWR; SABL: VPWR (gates) + VENT (entry cells) + VEXT (exit cells) + VCKB (clock buffers). Not the input buffers.
- ngspice-45, tt, 25 C, 1.8 V, `.tran 10p` with a largest step of 10 ps, KLU; the current is read on ngspice's linearized 10 ps grid. The FET model cards are the kit's pm3 files with the mismatch terms evaluated at mc_mm_switch=0 and moved out of the device subcircuits (entwine/dpa/models.py): same values, 12x faster netlist expansion.
- Inputs: 1000 random (L, R) pairs from Python's random.Random(8), the same sequence for both versions; every chunk also runs the 2 cycles before it, uncounted, to carry the state; key 46.

## Checks on the simulation

- hd (sky130_fd_sc_hd): C at the end of every cycle equals des.fragment(L, R, K) in 1000 of 1000 cycles; 0 C samples between 20 % and 80 % of VDD; the last C output edge in any cycle came 1.62 ns after the cycle started (read at 4.95 ns).
- SABL (entwine_sabl): C at the end of every cycle equals des.fragment(L, R, K) in 1000 of 1000 cycles; 0 C samples between 20 % and 80 % of VDD; the last C output edge in any cycle came 3.89 ns after the cycle started (read at 4.95 ns).

## Notes

- The correct key's largest difference is 59.8 uA in hd and 37.5 uA in SABL (1.6x); the paper found almost 2 orders of magnitude, with its registers inside the measured current.
- With a finite number of cycles every difference trace keeps a floor from the rest of the fragment (the S-box's own data-dependent current, uncorrelated with L): the random-selection curve shows it. A key is disclosed when its trace rises above that floor and above every wrong guess, so the p2p and rms over the whole cycle rank the key first only once the floor, falling as 1/sqrt(cycles), is below the key's peak.
- Wrong guesses are not independent of the right one: S1 makes some guesses agree with the correct prediction in many cycles, so their traces carry part of the real leak (the 'ghost peaks' of DPA).
- Nothing here favours SABL: both versions see the same inputs, drivers, loads, sampling and solver settings, and both are extracted cell netlists without routing.
