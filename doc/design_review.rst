Design review table
===================

1. Findings of the design review
--------------------------------

Each finding of the design review is listed below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the issue step that will build it and the row of ``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - After one ``chain`` call the chain fit of every other cell and corner has no points, and lpflow_clkinvkapwr_2 has one fanout.
     - serious
     - Not built yet. ``fit`` will run the chains at fanouts 1 to 8 of every listed cell through the cache (chain bench issue, step 3).
     - ``project:bench:chain`` and ``project:fit:chain-context`` on ``signoff/pending``.
   * - R2
     - inv_1 A to Y fall at tt: a slew term linear over 20 to 160 ps is 13.7 % low at 80 ps. The textbook form missed by 3.18 times the bound, knots alone by 1.97.
     - serious
     - Fixed. The written model has coefficients linear between knots spaced by 2 and a curvature term in effort. With the load axis taken down to 0.5 fF, A + B h + E sqrt(h) missed again (1.02), so the form is now a cubic in sqrt(h). The textbook fit is kept and its error reported (2.24 to 3.76 of the bound on this release's arcs).
     - Held-out rows ``heldout_inv_1`` and ``heldout_lpflow_clkinvkapwr_2`` in ``signoff/iffy_effort.toml`` (0.51 and 0.52 of the bound). ``reports/model_form.md``. Unit tests of the model in ``tests/test_fit.py``.
   * - R3
     - sta with charge-over-swing pin capacitance sums 373.5 ps on a 5-stage fanout-4 chain of lpflow_clkinvkapwr_2 against 336.5 ps from ngspice (+11 %).
     - serious
     - Not built yet. rise_capacitance and fall_capacitance come from the chain and lumped fits at fanout 4 (chain bench issue, step 4). The release writes ``capacitance`` alone, as charge over swing.
     - ``project:pin:rise-fall-capacitance`` and ``project:gate:whole-chain-sta`` on ``signoff/pending``.
   * - R4
     - lpflow_inputisolatch_1 has Q = "IQ", so Boolean analysis finds no D.
     - serious
     - Fixed. The latch's state variable is replaced by its data_in with the enable held true before the analysis. D to Q comes out positive_unate with SLEEP_B at 1, and timing_type comes from the kit.
     - ``tests/test_logic.py::test_latch_substitution`` on the kit's cell.
   * - R5
     - One library median of the ss/tt ratio over both edges flags 16 of 22 arc-edges.
     - serious
     - Not built yet. The median will be taken per output edge and corner pair, with standard errors from the fit covariance (the fits already keep them in ``model.json``).
     - ``project:rule:corner-sensitivity`` and ``project:fault:band-minmax`` on ``signoff/pending``.
   * - R6
     - ngspice ignores OMP_NUM_THREADS and runs two threads.
     - serious
     - Fixed. Every run folder gets a ``.spiceinit`` with ``set num_threads=1``, and ``[spice] init`` of the sign-off holds the same line.
     - ``tests/test_spice.py::test_run_folder_holds_one_thread`` (one thread with the line, two without).
   * - R7
     - One process per arc, corner and fanout, repeated per fault, exceeds the 60 minute limit.
     - serious
     - Partly fixed. Held-out rows are written per cell, so the netlist fault refits lpflow_clkinvkapwr_2 alone and inv_1 comes from the cache. One process runs every lumped point of an arc. Chain decks are not built yet.
     - ``reports/ci_time.md`` (whole CI run on 2 cores). ``project:bench:chain`` and ``project:ci:chain-budget`` on ``signoff/pending``.
   * - R8
     - At ss, lpflow_clkinvkapwr_2's fanout-8 slews (212 and 178 ps) leave a 160 ps slew axis.
     - serious
     - Fixed for the lumped bench. Each cell's slew axis reaches the first 10 ps times a power of 2 above 1.2 times the steady slew of its own fanout-8 chain (at tt, 198 ps for inv_1 and 156 ps for lpflow_clkinvkapwr_2, so both axes end at 320 ps). The check that every stage of the sta chain lies inside the axis waits for the chain bench.
     - ``tests/test_fit.py::test_slew_knots``. ``project:bench:steady-slew`` on ``signoff/pending``.
   * - R9
     - report_dcalc through the latch with a constant enable uses a zero input slew.
     - minor
     - Not built yet (chain bench issue, step 6).
     - ``project:measure:report-dcalc`` on ``signoff/pending``.
   * - R10
     - lpflow_isobufsrc_4 X: one max_capacitance of 69.4 fF lets STA read the A to X tables 3.6 times past their fitted range.
     - minor
     - Fixed in the flow. Every arc of an output pin shares one load axis up to the largest fanout-8 load of its arcs, and the lumped points of each arc cover it. The release has no cell with two arcs on one output.
     - ``tests/test_axes.py`` (both orders of the two input capacitances).
   * - R11
     - lpflow_isobufsrc_4 A to X rise and fall cross inside the grid, so a swap there may pass.
     - minor
     - Not built yet. The swap will be planted on SLEEP to X.
     - ``project:fault:isobufsrc_4-swap`` on ``signoff/pending``.

2. Cases of the second review
-----------------------------

The cases below were raised against the plan by reading it. Each was checked with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - case
     - failing case
     - status
     - fix or reason
     - covered by
   * - S1
     - Tables started at fanout 1, so a strong cell driving one small gate is read below the fitted range. A model fitted on fanouts 1 to 8 misses by 5.2 times the bound below fanout 1 (measured on inv_1 and lpflow_clkinvkapwr_2 at tt).
     - fixed
     - Every output's load axis starts at 0.5 fF, below the smallest input capacitance of the library (2.06 fF). Fitted loads halve down to that floor and held-out loads lie at the geometric midpoints. The form was refit as a cubic in sqrt(h), because A + B h + E sqrt(h) then missed by 1.02.
     - ``reports/model_form.md``. emit-lib refuses a load floor that is not below every input capacitance (``tests/test_flow.py``).
   * - S2
     - The latch is written without its SLEEP_B to Q arc and its setup and hold checks, and the pending list did not name them.
     - still open, listed
     - The latch stays out of the library until those arcs are characterised. The kit also has a min_pulse_width check on SLEEP_B, listed as well.
     - ``project:arc:lpflow_inputisolatch_1/*`` rows on ``signoff/pending``.
   * - S3
     - Pin capacitances tuned and checked only on chains of like cells can leave STA 25 % wrong where one cell drives another.
     - not built yet, listed
     - Whole-chain rows where different cells drive each other, covering every input pin, are added with the chain bench.
     - ``project:gate:mixed-cell-chains`` on ``signoff/pending``.
   * - S4
     - CI writes only the sample, so cells outside it are either never gated or block every release.
     - still open, listed
     - The release's two cells are both in the sample. Committed coefficients for the other cells, written and judged in CI, come with those cells.
     - ``project:ci:cells-outside-sample`` on ``signoff/pending``.
   * - S5
     - The planned chain decks alone exceed the CI time limit at ss.
     - not built yet, listed
     - CI will run only the fanout-4 chains that the pin capacitances need and the whole-chain rows, and the CPU time is added up before the sample is fixed.
     - ``project:ci:chain-budget`` on ``signoff/pending``.
