# Kit median at tt, plain and extracted netlists

signoff's reference check compares every delay and slew entry of the written library with the kit's own table of the same cell at the same slew and load, and judges the median of the absolute errors. The bound is 25 % when the characterisation and signoff's simulations use the kit's plain netlists and 10 % when both use a C-only extraction of the kit's layout. The library now characterises the extracted netlists, and the plain row is kept as the reason for that change.

The medians of the seven combinational cells at tt were as follows. The signed median is the median of (own - kit)/kit.

| netlists | entries | median | signed median | bound | verdict |
|---|---|---|---|---|---|
| plain (kit SPICE) | 2252 | 13.18 % | -11.98 % | 25 % | pass |
| C-only extraction | 2268 | 6.97 % | +5.01 % | 10 % | pass |

The plain netlists have no junction or wiring capacitance, so every cell but inv_1 came out fast against the kit's tables. The medians per cell are listed below.

| cell | plain, median | plain, signed | extracted, median | extracted, signed |
|---|---|---|---|---|
| inv_1 | 11.6 % | -0.5 % | 12.4 % | +12.4 % |
| lpflow_clkinvkapwr_2 | 9.2 % | -7.6 % | 6.1 % | +5.0 % |
| lpflow_clkinvkapwr_8 | 14.6 % | -14.6 % | 4.2 % | -0.9 % |
| lpflow_clkbufkapwr_2 | 17.0 % | -17.0 % | 2.7 % | +2.4 % |
| lpflow_inputiso1p_1 | 17.1 % | -17.1 % | 12.0 % | +12.0 % |
| lpflow_inputiso0n_1 | 20.1 % | -20.1 % | 7.9 % | +7.9 % |
| lpflow_isobufsrc_4 | 11.1 % | -10.9 % | 6.0 % | -0.1 % |

inv_1 and lpflow_inputiso1p_1 stay about 12 % slower than the kit's tables on the extracted netlists. Every input edge of the characterisation and of signoff's own simulations has the driver waveform, a real gate output, where the kit's tables were made with other input edges, which is one cause that was not separated here. The per-cell medians are read from signoff's entry tables (`build/signoff/iffy_effort/models/reference.tt.csv`) and are not a gate.

Runs:

- Extracted: `make main` and `signoff run signoff/iffy_effort.toml` within `.ci/run` on a fresh clone of commit d46edab (check reference, item tt/extracted, `reports/ci_time.md`). A run on a copy of the tree before it gave the same 6.97 %, and its entry table gave the per-cell figures.
- Plain: `iffy-effort fit --netlists plain` of the same seven cells at tt on the tree of commit 9b30533, `iffy-effort emit-lib --corner tt`, then `signoff run --only reference` on a copy of `signoff/iffy_effort.toml` without `parasitics = "c"` (item tt/plain). Every cell passed its held-out bound on the plain netlists too (0.18 to 0.81 of the bound).
