# Held-out error at tt

The written model of each arc and edge is compared with the held-out points of its lumped-load bench, which the fit never sees. The figure is the worst error as a share of the bound max(5 %, 2 ps). Every row is within the bound, so both cells are written into `iffy_effort_tt.lib`.

| cell | arc | edge | delay | at slew, fanout | slew | at slew, fanout |
|---|---|---|---|---|---|---|
| inv_1 | A to Y | rise | 0.36 | 226 ps, 2.00 | 0.48 | 113 ps, 2.00 |
| inv_1 | A to Y | fall | 0.51 | 226 ps, 1.00 | 0.40 | 113 ps, 6.00 |
| lpflow_clkinvkapwr_2 | A to Y | rise | 0.39 | 113 ps, 0.11 | 0.48 | 57 ps, 2.00 |
| lpflow_clkinvkapwr_2 | A to Y | fall | 0.52 | 226 ps, 1.00 | 0.52 | 57 ps, 2.00 |

Run: `make main` on the tree of the commit that adds this report (`build/fit/tt/summary.txt` and `heldout.csv`). The same points simulated afresh by `signoff run signoff/iffy_effort.toml` on the netlists that signoff supplies gave 0.5072 for inv_1 and 0.5228 for lpflow_clkinvkapwr_2 (rows `heldout_inv_1` and `heldout_lpflow_clkinvkapwr_2`).
