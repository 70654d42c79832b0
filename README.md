# iffy-effort

iffy-effort fits logical-effort parameters to the sky130_fd_sc_hd lpflow cells and reports where that model, the kit's shipped Liberty tables and transistor-level ngspice runs disagree. Every number it writes comes from its own ngspice runs on the kit's SPICE netlists with the combined sky130 device models. The kit's Liberty files are read for their headers and cell metadata only, and no table is copied from them.

The release characterises inv_1 (the reference for tau) and lpflow_clkinvkapwr_2 at the tt corner in two load contexts, a capacitor on the output (lumped) and chains of like cells built through OpenSTA's write_path_spice (chain), and writes a Liberty library that OpenSTA and Yosys read. Every imposed input edge has the shape of a real gate output (the driver waveform), because a straight ramp of the same slew drives a gate faster than the gate before it does. Everything else of the design stands on `signoff/pending` with its reason.

## 1. Setting up a machine

The two commands below set up a fresh machine from a clone. The first runs the main job on the default inputs (the kit under `$PDK_ROOT`, the cells of `tests/cases/ci_sample.txt`, corner tt) and writes `build/lib/tt/iffy_effort_tt.lib`. The second passes the tests.

    make main
    make test

Both install the package and its Python dependencies with pip first. `.ci/run` runs them in this order, prints `signoff/pending` and then runs the sign-off.

The tools below must be on the machine. None of them is installed by pip.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| the sky130A kit under `$PDK_ROOT` | netlists, device models, Liberty headers, LEF |
| OpenSTA (`sta`) | chain decks through write_path_spice, report_dcalc, whole chains with the written Liberty |
| Yosys | reading the written Liberty (tests and sign-off) |
| signoff | the project's sign-off (section 3) |
| patch | planting faults during sign-off |

The Python dependencies (numpy, scipy, pandas, lmfit, liberty-parser, matplotlib, pytest) are all served by PyPI under their own names, so no substitute was needed.

## 2. Commands

The session below runs the flow on the default inputs.

    iffy-effort fit --cells tests/cases/ci_sample.txt --corners tt
    iffy-effort emit-lib --corner tt -o build/

| command | reads | writes |
|---|---|---|
| `fit --cells FILE --corners tt` | kit netlists and Liberty header | `build/netlists/`, `build/runs/`, `build/cache/`, `build/measure/tt/CELL.csv`, `build/fit/tt/{model.json,heldout.csv,summary.txt}` |
| `emit-lib --corner tt -o build/` | `build/fit/tt/model.json` | `build/lib/tt/iffy_effort_tt.lib` |
| `chain CELL --stages N --fanout H --corner tt [--slew PS]` | the corner's fit (made first where it lacks the cell) | one chain, stage by stage: ngspice, the chain model and report_dcalc of the kit Liberty |
| `heldout --cell NAME` | `build/fit/CORNER/model.json`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | the held-out figure of both load contexts that signoff judges |
| `wholechain --cell NAME --against model\|sta` | the fit, the written Liberty, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | the whole-chain error that signoff judges |
| `compare`, `findings` | | not built yet (exit status 2) |

`fit` also writes `build/measure/tt/CELL.dcalc.csv`, the delay, slew and input slew that report_dcalc of the kit Liberty gives every chain stage. It characterises from its own copy of each kit netlist in `build/netlists/`. A copy that was edited while the kit's text stayed the same is kept, so a netlist can be studied by editing its copy.

## 3. Sign-off

The project is signed off by the `signoff` command, which the machine provides and the project needs:

    signoff run signoff/iffy_effort.toml

It simulates the written Liberty again in ngspice (logic, pins, senses, tables on and between grid points, pin capacitance), compares it with the kit's tables, reruns the held-out bench of every cell and its whole-chain benches (the chain model, and sta with the written Liberty, each within 10 % of ngspice on a 5-stage fanout-4 chain), and plants the faults of `tests/faults/`. It drives its own simulations with the project's driver waveform, given under `[models]` in the configuration. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

## 4. Layout

| path | contents |
|---|---|
| `src/iffy_effort/` | the package and its deck templates |
| `tests/` | pytest suites; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | `iffy_effort.toml` and `pending` |
| `doc/` | the datasheet, the design review table and the committed sample of the tt library |
| `reports/` | short reports, each naming the run that made it |
| `tools/` | `model_forms.py`, which refits the measured points with other model forms for `reports/model_form.md`, and `driver_waveform.py`, which writes `src/iffy_effort/templates/driver_waveform.txt` |
