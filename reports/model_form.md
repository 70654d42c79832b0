# Model form on the extended load axis

The written model is fitted per knot of input slew as a function of the electrical effort h. Once the load axis was taken down to 0.5 fF (fanouts 0.24 for inv_1 and 0.11 for lpflow_clkinvkapwr_2, with fitted loads halving down to that floor and held-out loads at the geometric midpoints), the form A + B h + E sqrt(h) of the first plan missed the held-out bound with straight input ramps (1.02 of the bound on lpflow_clkinvkapwr_2 A-Y rise slew at fanout 3 and 113 ps, from `make main` and this tool on commit 17f1d3b). A term in h^1.5 was added, so the written model is a cubic in sqrt(h) at each knot.

Since every bench drives its inputs with the driver waveform and the knots start at 5 ps, both forms hold the bound on the extended axis, and the written form keeps the smaller error. The table below gives the worst error over both cells, both edges, delay and slew, as a share of max(5 %, 2 ps), in the lumped context. The second row of each form shows what a model fitted on fanouts 1 to 8 alone does below fanout 1, where a strong cell driving one small gate is read: it misses by three times the bound.

| form | fitted on | judged on | worst | at |
|---|---|---|---|---|
| A + B h + E sqrt(h) | fanouts 1 to 8 | held-out points | 0.53 | inv_1 A-Y fall delay, fanout 1.00, 226 ps |
| A + B h + E sqrt(h) | fanouts 1 to 8 | every point below fanout 1, extrapolated | 3.37 | lpflow_clkinvkapwr_2 A-Y fall slew, fanout 0.11, 320 ps |
| A + B h + E sqrt(h) | 0.5 fF to fanout 8 | held-out points | 0.66 | lpflow_clkinvkapwr_2 A-Y fall delay, fanout 0.11, 226 ps |
| A + E sqrt(h) + B h + F h^1.5 (written) | fanouts 1 to 8 | held-out points | 0.54 | inv_1 A-Y fall delay, fanout 1.00, 226 ps |
| A + E sqrt(h) + B h + F h^1.5 (written) | fanouts 1 to 8 | every point below fanout 1, extrapolated | 3.15 | lpflow_clkinvkapwr_2 A-Y fall delay, fanout 0.11, 320 ps |
| A + E sqrt(h) + B h + F h^1.5 (written) | 0.5 fF to fanout 8 | held-out points | 0.58 | inv_1 A-Y fall delay, fanout 1.00, 226 ps |

Run: `make main` at tt on the tree of the commit that adds this report, then `python3 tools/model_forms.py --corner tt`, which refits the measured lumped points of `build/measure/tt/` with each form and prints the table. The measurements are the same ngspice runs for every row, only the fit differs.
