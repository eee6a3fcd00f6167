"""DPA reproduction (the issue of that title): the last-round DES fragment of the SABL paper (Tiri and Verbauwhede,
"Securing Encryption Algorithms against DPA at the Logic Level: Next Generation Smart Card
Technology", section 4.1, Fig. 1) built twice, in hd cells and in our SABL cells, simulated in
ngspice on extracted cell netlists for a few hundred random cycles, and attacked with the paper's selection function.

- circuits: the two versions as SPICE subcircuits (hd: Yosys/ABC onto the kit's liberty; SABL:
  entwine.block's mapper, entry and exit cells, clock buffers).
- sim: stimulus, decks, chunked parallel ngspice runs, per-cycle current traces.
- attack: selection function D, difference traces, p2p/rms against cycles, key ranks.
- report: figures and reports/dpa.md.

Run with `python -m entwine.dpa`. inputs_digest (from run) is the digest reports/dpa.md records.
"""
from .run import inputs_digest  # noqa: F401
