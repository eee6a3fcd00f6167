# The cells moved to the dense generator (the issue "Dense cells with room to route")

Written by `python -m entwine.costs --dense a34e864`: each figure as `before -> now`: before from the files committed at a34e864 (every cell drawn by the slot placer), now from the files `make` wrote in the work tree on top of commit 32d15d7 (the commit that adds this report holds them); nothing is simulated here. Sites, area: reports/cells.md; x hd peer: the area over the hd peer's (the kit's LEF width times the row height); CLK->Q and energy at 0.1 ns / 5 fF from lib/, read as the not-met list reads them; spread and NSD the worse arrival style of reports/spread.md.

| cell | placer | sites | area um2 | x hd peer | CLK->Q tt (ns) | CLK->Q ss (ns) | energy/cycle tt (pJ) | spread | NSD |
|---|---|---|---|---|---|---|---|---|---|
| and2_1 | slot -> dense | 43 -> 40 | 53.8016 -> 50.048 | 8.60 -> 8.00 | 0.263 -> 0.273 | 0.612 -> 0.635 | 0.1018 -> 0.1027 | 0.814% -> 0.858% | 0.218% -> 0.237% |
