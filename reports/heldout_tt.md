# Held-out error at tt

The written model of each arc, edge and load context is compared with the held-out points of its bench, which the fit never sees. The figure is the worst error as a share of the bound max(5 %, 2 ps). Every row is within the bound, so both cells are written into `iffy_effort_tt.lib`.

The lumped context (a capacitor on the output) gives the figures below.

| cell | arc | edge | delay | at slew, fanout | slew | at slew, fanout |
|---|---|---|---|---|---|---|
| inv_1 | A to Y | rise | 0.27 | 113 ps, 0.24 | 0.23 | 226 ps, 0.24 |
| inv_1 | A to Y | fall | 0.58 | 226 ps, 1.00 | 0.39 | 226 ps, 0.71 |
| lpflow_clkinvkapwr_2 | A to Y | rise | 0.34 | 226 ps, 0.11 | 0.32 | 226 ps, 0.11 |
| lpflow_clkinvkapwr_2 | A to Y | fall | 0.58 | 226 ps, 1.00 | 0.36 | 226 ps, 0.50 |

The chain context (first stages of chains of like cells, whole fanouts) gives the figures below.

| cell | arc | edge | delay | at slew, fanout | slew | at slew, fanout |
|---|---|---|---|---|---|---|
| inv_1 | A to Y | rise | 0.25 | 226 ps, 1 | 0.17 | 226 ps, 2 |
| inv_1 | A to Y | fall | 0.52 | 226 ps, 1 | 0.34 | 226 ps, 1 |
| lpflow_clkinvkapwr_2 | A to Y | rise | 0.25 | 226 ps, 1 | 0.19 | 10 ps, 3 |
| lpflow_clkinvkapwr_2 | A to Y | fall | 0.46 | 226 ps, 1 | 0.25 | 28 ps, 3 |

Run: `make main` on the tree of the commit that adds this report (`build/fit/tt/model.json`, `summary.txt` and `heldout.csv`). The same points simulated afresh by `signoff run signoff/iffy_effort.toml` on the netlists that signoff supplies are the rows `heldout_inv_1` and `heldout_lpflow_clkinvkapwr_2`, whose figure is the worst of both contexts; the figures of that run are given in `reports/whole_chain_tt.md`.
