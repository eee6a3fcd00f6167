# The cells moved to the dense generator (the issue "Dense cells with room to route")

Written by `python -m entwine.costs --dense a34e864`: each figure as `before -> now`: before from the files committed at a34e864 (every cell drawn by the slot placer), now from the files `make` wrote in the work tree on top of commit 6321196 (the commit that adds this report holds them); nothing is simulated here. Sites, area: reports/cells.md; x hd peer: the area over the hd peer's (the kit's LEF width times the row height); CLK->Q and energy at 0.1 ns / 5 fF from lib/, read as the not-met list reads them; spread and NSD the worse arrival style of reports/spread.md.

| cell | placer | sites | area um2 | x hd peer | CLK->Q tt (ns) | CLK->Q ss (ns) | energy/cycle tt (pJ) | spread | NSD |
|---|---|---|---|---|---|---|---|---|---|
