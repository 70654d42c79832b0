# Whole chains at tt

A whole chain is a 5-stage fanout-4 chain of like cells, built through sta and write_path_spice, simulated afresh in ngspice on the netlist that signoff supplies, and driven at every slew knot of the cell with both input edges. Its path delay is compared with two predictions. The chain model predicts each stage from the input slew that it predicted for the stage before. sta reads the written Liberty, with its delay-equivalent rise_capacitance and fall_capacitance, and reports the arrival at the chain output. The bound is 10 % of the ngspice path delay, and the worst error of each row is judged.

The worst errors were as follows.

| cell | chain model | sta with the written Liberty |
|---|---|---|
| inv_1 | 2.59 % | 6.30 % |
| lpflow_clkinvkapwr_2 | 2.38 % | 6.77 % |

Every point is listed below.

| cell | input edge | input slew (ps) | ngspice (ps) | chain model (ps) | error | sta (ps) | error |
|---|---|---|---|---|---|---|---|
| inv_1 | rise | 5.0 | 355.60 | 346.39 | -2.59 % | 333.21 | -6.30 % |
| inv_1 | fall | 5.0 | 405.72 | 401.51 | -1.04 % | 385.51 | -4.98 % |
| inv_1 | rise | 10.0 | 358.01 | 348.83 | -2.56 % | 335.67 | -6.24 % |
| inv_1 | fall | 10.0 | 408.40 | 404.21 | -1.03 % | 388.31 | -4.92 % |
| inv_1 | rise | 20.0 | 362.84 | 354.17 | -2.39 % | 340.99 | -6.02 % |
| inv_1 | fall | 20.0 | 414.01 | 409.82 | -1.01 % | 393.78 | -4.89 % |
| inv_1 | rise | 40.0 | 372.35 | 365.23 | -1.91 % | 351.75 | -5.53 % |
| inv_1 | fall | 40.0 | 425.64 | 421.85 | -0.89 % | 405.83 | -4.65 % |
| inv_1 | rise | 80.0 | 389.10 | 385.01 | -1.05 % | 370.25 | -4.84 % |
| inv_1 | fall | 80.0 | 449.46 | 447.56 | -0.42 % | 431.15 | -4.07 % |
| inv_1 | rise | 160.0 | 415.43 | 416.74 | +0.32 % | 399.45 | -3.85 % |
| inv_1 | fall | 160.0 | 494.10 | 495.85 | +0.36 % | 477.63 | -3.33 % |
| inv_1 | rise | 320.0 | 453.61 | 463.66 | +2.22 % | 441.78 | -2.61 % |
| inv_1 | fall | 320.0 | 570.22 | 578.14 | +1.39 % | 555.43 | -2.59 % |
| lpflow_clkinvkapwr_2 | rise | 5.0 | 394.93 | 391.26 | -0.93 % | 368.19 | -6.77 % |
| lpflow_clkinvkapwr_2 | fall | 5.0 | 405.84 | 403.95 | -0.47 % | 379.87 | -6.40 % |
| lpflow_clkinvkapwr_2 | rise | 10.0 | 397.17 | 393.48 | -0.93 % | 370.42 | -6.73 % |
| lpflow_clkinvkapwr_2 | fall | 10.0 | 408.79 | 406.89 | -0.46 % | 382.82 | -6.35 % |
| lpflow_clkinvkapwr_2 | rise | 20.0 | 401.72 | 398.16 | -0.89 % | 375.11 | -6.62 % |
| lpflow_clkinvkapwr_2 | fall | 20.0 | 414.75 | 412.87 | -0.45 % | 388.78 | -6.26 % |
| lpflow_clkinvkapwr_2 | rise | 40.0 | 411.08 | 408.84 | -0.55 % | 385.71 | -6.17 % |
| lpflow_clkinvkapwr_2 | fall | 40.0 | 426.73 | 425.79 | -0.22 % | 401.88 | -5.82 % |
| lpflow_clkinvkapwr_2 | rise | 80.0 | 429.57 | 430.64 | +0.25 % | 406.67 | -5.33 % |
| lpflow_clkinvkapwr_2 | fall | 80.0 | 450.29 | 452.12 | +0.41 % | 428.16 | -4.92 % |
| lpflow_clkinvkapwr_2 | rise | 160.0 | 461.62 | 466.87 | +1.14 % | 441.90 | -4.27 % |
| lpflow_clkinvkapwr_2 | fall | 160.0 | 492.50 | 498.23 | +1.16 % | 473.38 | -3.88 % |
| lpflow_clkinvkapwr_2 | rise | 320.0 | 511.25 | 523.40 | +2.38 % | 494.93 | -3.19 % |
| lpflow_clkinvkapwr_2 | fall | 320.0 | 562.73 | 573.84 | +1.97 % | 547.22 | -2.76 % |

Run: `signoff run signoff/iffy_effort.toml` on two cores on the tree of the commit that adds this report, rows `chain_model_inv_1`, `chain_sta_inv_1`, `chain_model_lpflow_clkinvkapwr_2` and `chain_sta_lpflow_clkinvkapwr_2` (build/signoff/iffy_effort/spec/*/tt/command.log). The same run gave held-out worsts of 0.58 of the bound for both cells over both load contexts, and a median error of 10.2 % against the kit's tables (check reference, kit netlists, bound 25 %).

With straight input ramps in place of the driver waveform, the same benches gave -9.0 % and -10.7 % for the chain model and -11.7 % and -15.3 % for sta, which is why every bench drives its inputs with the driver waveform (design review table, section 4).
