# iffy-effort

iffy-effort fits logical-effort parameters to the sky130_fd_sc_hd lpflow cells and reports where that model, the kit's shipped Liberty tables and transistor-level ngspice runs disagree. Every number it writes comes from its own ngspice runs with the combined sky130 device models, on netlists that it extracts itself with Magic from the kit's layout of each cell, capacitance only. The kit's plain SPICE netlists carry no junction or wiring capacitance, so a parasitic delay fitted on them describes a cell that does not exist. The kit's Liberty files are read for their headers and cell metadata only, and no table is copied from them.

The release characterises eight cells, the seven combinational ones (inv_1, the reference for tau, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8, lpflow_clkbufkapwr_2, lpflow_inputiso1p_1, lpflow_inputiso0n_1 and lpflow_isobufsrc_4) and the latch lpflow_inputisolatch_1, at tt, ss (ss_100C_1v60) and ff (ff_n40C_1v95), each corner with its own tau from inv_1, in two load contexts, a capacitor on the output (lumped) and chains of like cells built through OpenSTA's write_path_spice (chain), and writes a Liberty library that OpenSTA and Yosys read. Every imposed input edge has the shape of an inv_1 output in a fanout-4 chain (the driver waveform), because near that condition a straight ramp of the same slew drives a gate faster than the gate before it does, and each edge runs in a transient of its own that starts from the operating point before it, because lpflow_isobufsrc_4 SLEEP to X rises 4.5 ps later after 100 ns of rest than after 0.1 ns (`tests/test_benches.py`). lpflow_inputisolatch_1 has its D to Q arc in both contexts, its SLEEP_B to Q arc in the lumped context (a chain through SLEEP_B moves Q one way only), and setup, hold and SLEEP_B pulse width found by bisection on benches of their own (`reports/constraint_cost.md`). Each check grid is refined from the ends of the written slew axis until the check at the geometric and at the arithmetic midpoint of every interval lies within max(5 %, 2 ps) of the table's reading, and a between-points gate of the sign-off judges the geometric quarter points of the written tables afresh, points that the refinement never simulated (`iffy-effort checkgate`, at tt). The latch is written at tt and ss. At ff a SLEEP_B pulse with 1.5 ns edges whose threshold crossings meet already stores D, so its pulse width has no failing lower end, and the latch is left out of the ff library (`signoff/pending`). Every arc is written over the kit's own domain: its slew axis runs to the max_transition of the related pin and its load axis to the max_capacitance of the output, both read from the corner's kit Liberty, and the held-out points of the fit and of the sign-off reach the tops of both (`reports/domain.md`). The textbook fit and tau stay on fanouts 1 to 8 and the slews of the earlier axis. The tt and ss libraries are signed. At ff every cell has a fit (in CI the sample afresh and the others from committed fits) whose held-out rows and whole chains the sign-off simulates afresh, but the median error of that library against the kit's tables misses the 10 % bound (the figure of the last run stands on `signoff/pending`), so it is written and left out of the signed configuration, and CI measures its median in every run. `reports/kit_corners.md` measures, arc by arc, how far the legacy device models of the kit explain that spread. `reports/corner_sensitivity.md` answers the lead paper's claim of cell-specific corner sensitivity with the ss/tt and ff/tt ratios of tau·g and tau·p of every arc (`iffy-effort compare`, `iffy-effort findings`). `reports/sources.md` lines up every chain stage of the fit from ngspice, the chain model, report_dcalc and the kit's and written tables, and splits report_dcalc's error into the slew that sta propagates, the kit's pin capacitance and the kit's table, and `reports/findings.md` ranks every disagreement of five kinds with its cause and an action. Everything else of the design stands on `signoff/pending` with its reason.

## 1. Setting up a machine

The two commands below set up a fresh machine from a clone. The first runs the main job on the default inputs (the kit under `$PDK_ROOT`, corners tt, ss and ff) and writes `build/lib/CORNER/iffy_effort_CORNER.lib` for each: at every corner it characterises the cells of `tests/cases/ci_sample.txt` afresh and writes those of `tests/cases/committed.txt` from their committed fits. The second passes the tests.

    make main
    make test

Both install the package and its Python dependencies with pip first. `.ci/run` runs them in this order, prints `signoff/pending`, measures the kit median of every written corner (`make medians`), runs the sign-off and then draws the error histograms of every corner (`make histograms`).

The tools below must be on the machine. None of them is installed by pip.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| Magic 8.3 | C-only extraction of each cell's layout, headless |
| the sky130A kit under `$PDK_ROOT` | layouts and magicrc, netlists (port order), device models, Liberty headers, LEF |
| OpenSTA (`sta`) | chain decks through write_path_spice, report_dcalc, whole chains with the written Liberty |
| Yosys | reading the written Liberty, and mapping a small design onto it with a proof of equivalence (tests and sign-off); the mapping runs Yosys with TERM=dumb and COLUMNS=4096, because its abc pass hangs on a long $TMPDIR under a terminal type without automatic margins (`signoff/pending`, `project:tool:yosys-abc-terminal`) |
| signoff | the project's sign-off (section 3) |
| patch | planting faults during sign-off |

The Python dependencies (numpy, scipy, pandas, lmfit, liberty-parser, matplotlib, pytest) are all served by PyPI under their own names, so no substitute was needed.

## 2. Commands

The session below runs the flow on the default inputs.

    iffy-effort fit --cells tests/cases/ci_sample.txt --committed tests/cases/committed.txt --corners tt,ss,ff
    iffy-effort emit-lib --corner tt -o build/      # and likewise for ss and ff

The full characterisation of every cell afresh at every corner is a benchmark with its own report. `make bench` runs it from an empty cache in `build/bench`, runs the same decks again with ngspice alone, and writes `reports/bench.md` (wall time, CPU, transients run and retried per corner and deck kind, ngspice CPU per deck kind):

    iffy-effort fit --cells tests/cases/lpflow.txt --corners tt,ss,ff
    make bench

The corner study reads the fits of every corner:

    iffy-effort compare --corners tt,ss,ff
    iffy-effort findings

The error histograms of every corner read the fit, the whole-chain logs of the sign-off and the entry tables of the corners run, so they are drawn after both (`make histograms`). `reports/kit_errors.md` holds the per-cell errors against the kit's tables of one CI run:

    iffy-effort histograms --corners tt,ss,ff --report reports/kit_errors.md

| command | reads | writes |
|---|---|---|
| `fit --cells FILE [--committed FILE] --corners tt,ss,ff` | kit layouts, Liberty header, committed fits | `build/netlists/`, `build/runs/`, `build/cache/`, `build/measure/CORNER/CELL.csv`, `build/fit/CORNER/{model.json,heldout.csv,summary.txt,step_check.csv}` for each corner, with the setup, hold and pulse width of a latch in its model.json and summary (`step_check.csv`: every quarter-step rerun against its point, as a share of the tenth of the bound that it may move) |
| `coefficients --cells FILE --corners tt,ss,ff` | as `fit` | a fresh fit of the cells (and inv_1), committed as `src/iffy_effort/coefficients/CORNER/CELL.json` |
| `emit-lib --corner C -o build/` | `build/fit/C/model.json`, `signoff/iffy_effort.toml` | `build/lib/C/iffy_effort_C.lib`, whose header and terminal line say whether the corner is signed or left out, with its kit median where `signoff/iffy_effort_corners.toml` has measured these very tables (the report's hash of the library it replaces, and the same text below the comment) and "not measured yet" otherwise |
| `chain CELL --stages N --fanout H --corner tt [--slew PS]` | the corner's fit (made first where it lacks the cell) | one chain, stage by stage: ngspice, the chain model and report_dcalc of the kit Liberty |
| `checkgate --cell NAME --corners tt` | the written Liberty of `$SIGNOFF_CORNER`, the fit, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | under signoff, at a listed corner: the geometric quarter points of every interval of the latch's written setup, hold and pulse-width tables, each judged afresh by two transients (the reading less the bound must fail, the reading plus the bound must pass), with `checked` and `failed` and a line for every failing point; at any other corner a line saying why it judged nothing and no figure |
| `heldout --cell NAME` | `build/fit/CORNER/model.json`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | the held-out figure of both load contexts that signoff judges |
| `wholechain --cell NAME --against both\|model\|sta` | the fit, the written Liberty, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | the whole-chain error of every arc of the cell (one chain through each input pin), one figure per arc and source, that signoff judges |
| `cause --corners tt,ss,ff` | the kit Liberty tables, the extracted netlists | `reports/kit_corners.md`: one point of every arc at each corner with the combined and the legacy device models, against the kit's tables (a report only; no library figure comes from the legacy models) |
| `medians [--corners tt,ss,ff] [--report PATH]` | `build/signoff/iffy_effort_corners/report.json`, `signoff/iffy_effort.toml`, `signoff/pending` | the kit median of every written corner; fails where the report lacks a corner's figure, where it measured another library than the one in `build/lib` now (its input hash), where a row quotes another median than the run's, where a corner that holds still has a row quoting a median (sign it and remove the row), where a corner that misses is signed or has no `project:corner:CORNER` row quoting that median, or where a corner that holds is neither signed nor listed |
| `compare [--corners tt,ss,ff]` | `build/fit/CORNER/model.json` of every corner | `build/compare/sensitivity.csv` (every ss/tt and ff/tt ratio of tau·g and tau·p of the combinational cells, from the textbook fit and the written model's tangent at fanout 4 and t_ref, in both load contexts, with its standard error, the library median of its edge, corner pair, figure, source and context, the band of 0.95 to 1.05 of that median and the verdict), `build/compare/left_out.json` (sources left out, with the fit's reason), `build/compare/sensitivity.png`; prints the table. It fails, naming the cell and arc, on a missing corner, a figure without a standard error and a ratio that is not finite. Beside it, `build/compare/sources.csv`: every chain stage of the fit (`build/measure/CORNER/CELL.csv` and `.dcalc.csv`) with ngspice, the chain model, report_dcalc with the kit's Liberty and with the written one (`build/lib/CORNER/`, a second sta run), and both tables at ngspice's slew and the delay-equivalent load, with report_dcalc minus ngspice split into its slew, load and table parts; `build/compare/sources_delay.png` and `sources_slew.png` with the CSVs of their bins; prints the median and worst error of each source and the median share of each part per cell, arc, edge and corner. With `--report FILE` it also runs the 5-stage fanout-4 chain of each cell at tt and 20 ps and writes the report (`reports/sources.md`). A stage that report_dcalc lacks, a NaN or a stage whose parts miss report_dcalc by more than sta's printed digits fails, naming the file and the stage |
| `histograms [--corners tt,ss,ff] [-o build/plots] [--report reports/kit_errors.md]` | `build/fit/CORNER/{heldout.csv,model.json}`, the whole-chain logs of the sign-off (`build/signoff/iffy_effort/spec/chain_*/CORNER/command.log`), signoff's entry tables of the corners run (`build/signoff/iffy_effort_corners/models/reference.CORNER.csv`) and its report | `build/plots/{heldout,whole_chain,kit_errors}.{png,csv}` (signed held-out error of both contexts as a share of max(5 %, 2 ps), whole-chain error of the chain model and of sta in %, and the signed error of every delay and slew entry of each written library against the kit's table, one panel per corner and table kind; each CSV gives the bins and counts) and `build/plots/kit_errors.md`, the median absolute and signed error per cell and table kind, which it prints. It fails, naming the file and line, on a missing input, an unparsed or non-finite line, a held-out row whose ratio does not follow from its values or whose largest figure per cell is not the fit's held-out worst, a whole-chain figure that is not the worst of its points, and a library median that differs from the report's by more than 0.01 percentage points |
| `findings [--corners tt,ss,ff] [--kind KIND] [--cell NAME] [--corner C] [--all] [--report FILE]` | `build/compare/sensitivity.csv` and `sources.csv` (compare), `build/fit/CORNER/model.json` and `heldout.csv` (fit), and `build/cause/kit_corners.json` (`iffy-effort cause`) where it was run | `build/findings.json`: one record a finding, of five kinds: *sensitivity* (a corner ratio of tau·g or tau·p outside its band), *sources* (a source of a chain stage off ngspice by more than max(5 %, 2 ps), grouped per cell, arc, edge, corner, quantity and source, with the dominant part of report_dcalc's error as its cause), *textbook* (the textbook fit off its points by more than the bound, with the input slew above which it misses), *contexts* (the lumped and chain fits apart by more than the bound at fanout 4 and t_ref) and *kit-corners* (the kit's corner ratio more than 5 % from the project's, naming the legacy models where they explain it). Each holds the figure, its two values and their sources, the cause where one was measured, an action, a severity (the disagreement as a share of its bound) and the input that made it. Prints them ranked worst first; the ones not resolved are counted and listed with `--all`. A missing input fails naming it, except the cause record, which is named as not run unless `--kind kit-corners` asks for it |

`fit` also writes `build/measure/CORNER/CELL.dcalc.csv`, the delay, slew and input slew that report_dcalc of the kit Liberty gives every chain stage. It characterises each cell from its C-only extraction in `build/netlists/CELL.spice`, which Magic writes from the kit's layout with `src/iffy_effort/templates/extract.tcl`. A cell is extracted again only when its layout, the template, the kit's magicrc or the Magic version changes, so a netlist can be studied by editing its extraction in place. `fit --netlists plain` characterises the kit's plain netlists instead, for comparison only.

The cells of `tests/cases/committed.txt` are written from their committed fits at every corner, which one command regenerates after any change to the benches, the fit or the netlists:

    make coefficients

A committed fit whose cell or corner the kit lacks, which lacks an arc of its cell, or which was fitted on another netlist than the current extraction fails `fit` with its file named. signoff simulates every cell afresh against its fit, committed or not.

## 3. Sign-off

The project is signed off by the `signoff` command, which the machine provides and the project needs:

    signoff run signoff/iffy_effort.toml

It extracts each cell's layout itself (`parasitics = "c"`), simulates the written Liberty again in ngspice (logic, pins, senses, tables on and between grid points, pin capacitance), compares it with the kit's tables (median error at most 10 % for extracted netlists), reruns the held-out bench of every cell and its whole-chain benches through every input pin (the chain model, and sta with the written Liberty, each within 10 % of ngspice on a 5-stage fanout-4 chain), and plants the faults of `tests/faults/`. The held-out rows and the chain model's rows stand at tt, ss and ff; sta's rows stand at the signed corners, tt and ss, because only a signed library is read. A second configuration, `signoff/iffy_effort_corners.toml`, names the library of every written corner and is run with `--only reference` (`make medians`): its failing median is a figure for `signoff/pending`, not a failure, while a crash or a missing figure fails CI. It drives its own simulations with the project's driver waveform, given under `[models]` in the configuration. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

## 4. Layout

| path | contents |
|---|---|
| `src/iffy_effort/` | the package and its deck templates |
| `tests/` | pytest suites; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | `iffy_effort.toml`, `iffy_effort_corners.toml` and `pending` |
| `doc/` | the datasheet, the design review table and the committed sample of the tt library |
| `reports/` | short reports, each naming the run that made it |
| `tools/` | `model_forms.py`, which refits the measured points with other model forms for `reports/model_form.md`, `driver_waveform.py`, which writes `src/iffy_effort/templates/driver_waveform.txt`, `heldout_report.py`, which writes `reports/heldout.md` from the fits of every corner, `sensitivity_report.py`, which writes the tables of `reports/corner_sensitivity.md` from `build/compare/sensitivity.csv` and keeps its hand-written section, `bench.py`, which runs `make bench`, `settle_times.py`, which measures the settling time of every lumped point of a full fit against its window, `chain_step.py`, which reruns chain-deck points of a full fit at coarser steps and under ngspice's own error control against a quarter step and writes `reports/chain_step.md`, `solver_check.py`, which runs a fanout-8 chain deck and a lumped deck of a full fit at each corner with and without ngspice's KLU solver and writes `reports/solver.md`, and `constraint_grid.py`, which measures the latch's checks between the points of their grid and writes `reports/constraint_grid.md` |
