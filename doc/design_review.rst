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
     - Fixed. ``fit`` runs, through the cache, 3-stage chains at fanouts 1 to 8 of every arc of every listed cell, and fits the chain context from their first stages. ``iffy-effort chain`` runs one chain more and reuses the corner's fit, characterising the cell first where the fit lacks it.
     - ``tests/test_chain_fit.py`` (chain rows of every fanout in the measurement tables), ``tests/test_wholechain.py`` (the ``chain`` command on the fitted build).
   * - R2
     - inv_1 A to Y fall at tt: a slew term linear over 20 to 160 ps is 13.7 % low at 80 ps. The textbook form missed by 3.18 times the bound, knots alone by 1.97.
     - serious
     - Fixed. The written model has coefficients linear between knots spaced by 2 and a curvature term in effort. With the load axis taken down to 0.5 fF, A + B h + E sqrt(h) missed again (1.02), so the form is now a cubic in sqrt(h). The textbook fit is kept and its error reported: 0.35 to 5.41 of the bound on the delay of the seven cells' arcs on the extracted netlists (column textbook of ``build/fit/tt/summary.txt`` from ``make main`` at tt on the tree of the commit that adds table 5), after 2.43 to 4.29 on the two cells of the plain netlists (commit that adds table 4) and 2.24 to 3.76 with straight ramps (commit that adds table 3).
     - Held-out rows ``heldout_CELL`` of the seven cells in ``signoff/iffy_effort.toml`` (0.19 to 0.68 of the bound at tt, 0.16 to 0.59 at ss, 0.25 to 0.86 at ff, ``reports/heldout.md``). ``reports/model_form.md``. Unit tests of the model in ``tests/test_fit.py``.
   * - R3
     - sta with charge-over-swing pin capacitance sums 373.5 ps on a 5-stage fanout-4 chain of lpflow_clkinvkapwr_2 against 336.5 ps from ngspice (+11 %).
     - serious
     - Fixed. rise_capacitance and fall_capacitance are the load per pin and input edge at which the lumped model gives the chain model's delay at fanout 4 and t_ref, kept within 1.35 of charge over swing. ``capacitance`` stays charge over swing. lpflow_clkinvkapwr_2 fall came out at 3.241 fF and is written at the limit, 3.329 fF.
     - ``tests/test_chain_fit.py`` (hand calculation from the two fits, and the written attributes). Whole-chain rows ``chain_sta_inv_1`` and ``chain_sta_lpflow_clkinvkapwr_2`` (``reports/whole_chain_tt.md``).
   * - R4
     - lpflow_inputisolatch_1 has Q = "IQ", so Boolean analysis finds no D.
     - serious
     - Fixed. The latch's state variable is replaced by its data_in with the enable held true before the analysis. D to Q comes out positive_unate with SLEEP_B at 1, and timing_type comes from the kit.
     - ``tests/test_logic.py::test_latch_substitution`` on the kit's cell.
   * - R5
     - One library median of the ss/tt ratio over both edges flags 16 of 22 arc-edges.
     - serious
     - Fixed. ``iffy-effort compare`` takes the library median of each ratio per output edge, corner pair, figure (tau·g, tau·p), source (textbook fit, tangent of the written model at fanout 4 and t_ref) and context, and flags a ratio outside 0.95 to 1.05 of it; each ratio carries its standard error from the two fits, and a flag within two standard errors of the median says "not resolved". On the brief's fit of the tree of commit e9a1949 the ss/tt medians of tangent tau·g are 1.366 for rises and 1.506 for falls, and the ff/tt medians 0.923 and 0.739 (``reports/corner_sensitivity.md``). The chain context's tangent ratios are left out because that fit has no standard error (G8).
     - ``tests/test_compare.py::test_band_verdict_of_every_arc`` (rise and fall groups of different medians, whose pooled median judges them otherwise), the band at 1.0499, 1.0501, 0.9499 and 0.9501 of the median, both signs of the median, the fault ``band_minmax`` of the sign-off, and one ratio against four direct runs.
   * - R6
     - ngspice ignores OMP_NUM_THREADS and runs two threads.
     - serious
     - Fixed. Every run folder gets a ``.spiceinit`` with ``set num_threads=1``, and ``[spice] init`` of the sign-off holds the same line.
     - ``tests/test_spice.py::test_run_folder_holds_one_thread`` (one thread with the line, two without).
   * - R7
     - One process per arc, corner and fanout, repeated per fanout, exceeds the 60 minute limit.
     - serious
     - Fixed. Held-out and whole-chain rows are written per cell, so the netlist fault refits lpflow_clkinvkapwr_2 alone and the other cells come from the cache. One process runs every lumped point of an arc. The chains of every fanout first shared one deck, as the review proposed, but that deck cost far more than the models it saved, so every fanout of an arc now has a deck of its own and the points of a deck change the source by ``alter`` instead of ``reset`` (table 5, E1). The CI sample is fitted afresh and the other cells are written from committed fits.
     - ``reports/ci_time.md`` (whole CI run on 2 cores). ``tests/test_chain_fit.py::test_every_fanout_has_a_deck_of_its_own``.
   * - R8
     - At ss, lpflow_clkinvkapwr_2's fanout-8 slews (212 and 178 ps) leave a 160 ps slew axis.
     - serious
     - Fixed for the lumped bench. Each cell's slew axis reaches the first 5 ps times a power of 2 above 1.2 times the steady slew of its own fanout-8 chain (at tt, 198 ps for inv_1 and 156 ps for lpflow_clkinvkapwr_2, so both axes end at 320 ps, from ``steady_slew`` in ``build/fit/tt/model.json`` of the same run). Every stage of the chain bench is checked to lie inside the axis, and a fit fails where one does not. That check found inv_1's fanout-1 chain at 9.69 ps at tt, below the first knot of 10 ps, so the knots now start at 5 ps.
     - ``tests/test_fit.py::test_slew_knots``. ``tests/test_chain_fit.py`` (every chain stage inside the axis, ``flow.inside_axis`` at its limits). ``project:bench:steady-slew`` on ``signoff/pending``.
   * - R9
     - report_dcalc through the latch with a constant enable uses a zero input slew.
     - minor
     - Fixed in the bench. report_dcalc of the kit Liberty is logged for every stage at every imposed slew with the input slew it used, in ``build/measure/CORNER/CELL.dcalc.csv``, and ``iffy-effort compare`` lines it up with ngspice, the model and both tables on every stage (R19). The zero input slew at the later stages of lpflow_inputisolatch_1 came from the enable tied to 1, not from sta (R18), and the finding is dropped: with the enable clocked from a port, every stage sees the slew of the stage before it.
     - ``tests/test_chain.py`` (report_dcalc parser), ``tests/test_chain_fit.py`` (the logged table). ``tests/test_sources.py`` (R19).
   * - R10
     - lpflow_isobufsrc_4 X: one max_capacitance of 69.4 fF lets STA read the A to X tables 3.6 times past their fitted range.
     - minor
     - Fixed in the flow. Every arc of an output pin shares one load axis up to the largest fanout-8 load of its arcs, and the lumped points of each arc cover it. The release has no cell with two arcs on one output.
     - ``tests/test_axes.py`` (both orders of the two input capacitances).
   * - R11
     - lpflow_isobufsrc_4 A to X rise and fall cross inside the grid, so a swap there may pass.
     - minor
     - Fixed. The swap is planted on SLEEP to X, whose rise delay effort is 5 times its fall at tt (g of 2.86 and 0.58 in ``build/fit/tt/summary.txt`` of ``make main``).
     - Fault ``isobufsrc_4_swap`` of ``signoff/iffy_effort.toml`` (arcs on SLEEP to X rise).
   * - R12
     - With the kit's magicrc alone, ``ext2spice cthresh`` stays at 2 fF, so lpflow_clkinvkapwr_2 extracts with five transistors and no capacitor, and its fall delay at 32 ps and 4.49 fF is 9.1 % fast.
     - serious
     - Fixed. ``templates/extract.tcl`` sets ``extract no resistance`` and, after ``ext2spice lvs``, which raises the threshold again, ``ext2spice cthresh 0``. lpflow_clkinvkapwr_2 then has 21 capacitors, 0.816 fF on Y and 0.775 fF on A, the same values as the extraction that signoff simulates. The kit median was measured again on the project's own extraction (``reports/kit_median.md``).
     - ``tests/test_extract.py::test_wiring_capacitance_is_kept``. ``tests/test_hand.py::test_extracted_pin_capacitance_by_hand`` (inv_1's pin capacitance against the hand sum of its capacitors on A). The held-out rows, which simulate signoff's extraction against fits of the project's own.
   * - R13
     - Magic writes the capacitor lines in another order on every run, so the netlist fault fails to apply at random and every extraction changes every cache key.
     - serious
     - Fixed. The capacitors are sorted by node pair and renumbered, and a cell is extracted again only when the hash of its layout, the template, the kit's magicrc or the Magic version changes. A netlist edited in place is kept while those stay the same. The netlist fault is cut against the sorted form.
     - ``tests/test_extract.py`` (two extractions give one text, order of Magic's lines, kept while the inputs stay, every input in the hash). Fault ``clkinvkapwr_2_pullup_length``.
   * - R14
     - If emit-lib refuses ss and no configuration names an ss library, the ss kit median is never measured again, and ``emit-lib --corner ss`` fails on every run.
     - serious
     - Fixed. ``make main`` fits every corner (the CI sample afresh and the other cells from committed fits) and emit-lib writes the library of every corner; its header and terminal line say whether the corner is signed (``signoff/iffy_effort.toml`` names its library) or left out, with the reason from the corner's row on ``signoff/pending``. ``signoff/iffy_effort_corners.toml`` names every written corner, and CI runs it with ``--only reference`` (``make medians``). ``iffy-effort medians`` then fails on a missing report, check, item or figure, on a corner that misses and is signed, on a missed corner without a ``project:corner:CORNER`` row that quotes this run's median to two decimals, and on a corner that holds and is neither signed nor listed. The run on the tree of the commit that adds this text gave 6.86 % at tt, 10.35 % at ss and 14.53 % at ff.
     - ``tests/test_medians.py`` (the bound at 10.0, 10.0001 and 9.9999 %, a row with another median in both corners, a signed miss, an unlisted hold, missing and garbled report, check, item and figure, a crashed check), ``tests/test_flow.py`` (corner status with its reason). ``make medians`` in ``.ci/run``. ``project:corner:ss`` and ``project:corner:ff`` on ``signoff/pending``.
   * - R15
     - A whole-chain row that holds both the model and sta fails at a corner with no signed library, or hides the model's gate there.
     - serious
     - Fixed. Each cell has one whole-chain bench, ``chain_CELL``, whose single simulation gives two rows: ``chain_model_CELL`` at every corner, and ``chain_sta_CELL`` at the signed corners, tt and ss since the written domain reached the kit's limits (tt alone before), with that reason. At an unsigned corner the bench prints the model's figure alone and says why sta has no figure. The held-out rows ``heldout_CELL`` stand at every corner too.
     - ``tests/test_wholechain.py`` (both figures from one run). Rows of ``signoff/iffy_effort.toml``, run whole in CI.
   * - R16
     - The legacy-model explanation rests on one fall point of inv_1, and its rise at ss does not fit it.
     - serious
     - Fixed. ``iffy-effort cause`` runs one point of every arc and edge of the seven cells at tt, ss and ff with the combined and the legacy models on the extracted netlists, and interpolates the kit's table at the same point. The legacy models are named only where the kit's ratio lies within 5 % of the legacy ratio and more than 5 % from the combined one. They are named for 18 of 20 arc edges at ss and 16 of 20 at ff, and not for inv_1 rise at ss, where neither model set comes within 5 %.
     - ``tests/test_cause.py`` (rule at its limits and in both orders, bilinear interpolation off the grid and in the last interval, missing inputs). ``reports/kit_corners.md``.
   * - R17
     - lpflow_inputisolatch_1 at tt, 10 ps slews, 2 fF, D falling a separation before SLEEP_B falls: D to Q is flat at 233.3 ps from 240 ps of separation, +2.8 % at 180 ps, and Q keeps its old value at 160 ps, so setup lies between 160 and 180 ps. The time from SLEEP_B's fall to Q crosses zero while D to Q is still flat, so a 10 % push-out on it puts setup at 923 ps with a 1 ns bracket top. Hold has no Q edge at all.
     - serious
     - Fixed. Setup is the least separation at which D to Q, measured from D's threshold crossing, is at most 1.1 times its flat value (taken at a separation of the flat delay plus both whole input edges) while Q holds the new level at the end, and hold the least separation at which Q stays within 10 % of the swing of its old level and ends there (``src/iffy_effort/constraints.py``). Each is found by a bisection of a fixed count from a bracket whose ends are checked first, in rounds that advance every grid point at once. On the C-only extraction at tt, 10 ps slews and 2 fF, a scratch run put the flat D to Q delay of D falling at 299.7 ps and setup at 218.2 ps, against 234.8 ps and 176.3 ps on the kit's plain netlist, which agree with the failing case. A coarse sweep of separations at one grid point brackets the bisection within one 20 ps step at tt and ss (``reports/constraint_cost.md``).
     - ``tests/test_constraints.py`` (``test_setup_push_out_limit`` at 10.1 % and 9.9 %, ``test_hold_stray_limit``, ``test_bisection_one_step_short_fails``, ``test_bracket_check``, ``test_bracket_that_does_not_straddle_fails``, ``test_latch_whose_q_never_moves_fails``, ``test_setup_separation_by_hand``, ``test_sweep_agrees_with_the_bisection``), ``tests/test_flow.py::test_check_tables_run_over_enable_slew_then_data_slew`` (both orders), ``test_latch_cell_is_written_with_its_checks``. With the latch in the tt and ss libraries, signoff's arcs check simulates each of its checks once at both corners, and the between-points gate of R24 judges the quarter points at tt.
   * - R18
     - A 3-stage fanout-4 chain of lpflow_inputisolatch_1 with SLEEP_B tied to 1, kit tt Liberty, 20 ps input: ``report_checks -unconstrained`` ends at the first latch, and report_dcalc gives stage 2 a zero input slew and 174.7 ps (D rising) against 88.6 ps and 202.2 ps with SLEEP_B clocked.
     - serious
     - Fixed. Every sta script of a latch chain connects the enable of every latch to one port and clocks it (``create_clock``, a 1 us period whose open phase outlasts any chain), so report_dcalc gives each later stage the slew of the stage before it. A whole latch chain in sta is the arrival at its output less the input delay of 10 ns (``report_checks -path_delay max`` to the output). The ngspice decks of the latch still tie SLEEP_B high, which is its transparent state. The SLEEP_B to Q arc, which a chain moves one way only, has lumped rows only, from a bench of its own that closes the latch, moves D and opens it with the point's edge (``src/iffy_effort/templates/enable.sp``). A fit of inv_1 and the latch at tt, ss and ff (``iffy-effort fit`` on the tree of the commit that adds the bench) put its held-out worst at 0.19, 0.19 and 0.22 of the bound, with no retried point and its quarter-step checks at 0.04 of their allowance.
     - ``tests/test_chain.py::test_latch_chain_carries_the_real_slew_to_its_second_stage`` (88.6 ps and 202.2 ps at stage 2), ``test_latch_chain_reaches_its_output_in_sta`` (the arrival less the input delay equals the sum of the three stages' report_dcalc delays), ``test_latch_enable_is_a_clock_port_and_other_cells_have_none``. ``tests/test_enable.py`` (one opening delay of each edge against a deck written apart from the bench, a latch that does not hold its old level or does not move, the side states in both orders), ``tests/test_flow.py::test_latch_setup_and_jobs_hold_its_enable_arc``.
   * - R19
     - OpenSTA's report_dcalc is the kit's table at its own slew and load, K(s_sta, C_sta), so the slew, load and table parts sum to report_dcalc minus ngspice at the chain's own slew, not at the slew that report_dcalc logged: on stage 2 of the inv_1 fanout-4 chain at tt every 10 ps between the two slews moves that whole by 3.6 ps, 5 %. At a stage below the table's first slew index OpenSTA extrapolates (174.7 ps at the latch's zero-slew stage) where a clamped lookup gives 178.1 ps.
     - serious
     - Fixed. ``iffy-effort compare`` writes ``build/compare/sources.csv``, one row a chain stage and quantity of every arc and corner that the fit ran: ngspice at the stage's own slew and real loads, the chain model there, report_dcalc with the kit's Liberty and with the written one (a second sta run on the same chains), and both tables at ngspice's slew and the delay-equivalent load (fanout times the pin's delay-equivalent capacitance of the fit, for the loads' input edge). The whole is report_dcalc minus ngspice on the same stage, split into the slew part K(s_sta, C_sta) - K(s_ngspice, C_sta), the load part K(s_ngspice, C_sta) - K(s_ngspice, C_eq) and the table part K(s_ngspice, C_eq) - ngspice, with K bilinear and extrapolated linearly as OpenSTA does (``src/iffy_effort/sources.py``). A stage whose parts miss the whole by more than sta's printed digits allow (half a step of the figure, and of the slew and load times the table's slope there) fails naming the stage. On the 5-stage fanout-4 inv_1 chain at tt and 20 ps, report_dcalc's 81.4 ps shortfall with a rising input is the slew part -32.9 ps, the load part +20.3 ps and the table part -68.8 ps (``iffy-effort chain``, ``reports/sources.md``).
     - ``tests/test_sources.py`` (the parts add up on every row of the tt table; K at report_dcalc's logged slew and load reproduces its figure on every logged stage of the sample, stages below the first slew index among them; one report_dcalc figure by hand from the kit's file, with a swapped edge and a load in the wrong unit missing; the table off the grid in both axes in the last interval and extrapolated below and above its index, on a table whose corners all differ; the split by hand; parts just inside and just past the printed digits; a NaN, a missing column, a stage that report_dcalc lacks and a missing measurement, each failing with the file and stage named; the worst in both orders). ``tests/test_wholechain.py::test_chain_command_rows`` (the parts of each printed stage add up to report_dcalc minus ngspice). ``tests/test_compare.py::test_compare_and_findings_commands``.
   * - R20
     - A step limit set by the faster of the input edge and the output transition is never coarser than the input-edge rule, so the 127 s ss lumped deck of lpflow_isobufsrc_4 A to X could not get cheaper under it, and the 29 s of the probe came from a window-tied limit that moved a slew by 1.3 %. Fast inputs into large loads still need a fine step. The 36 min CI run left out the costliest decks at ss and ff, and the budget counted 88 and 104 lumped points an arc at tt and ss.
     - serious
     - Fixed. The step limit of a lumped transient is its expected output slew over 60, never below 0.25 ps, and the corners of the driver waveform are breakpoints that ngspice steps on. Every arc runs its fastest input into its largest load again at a quarter of the step, and the fit fails where a delay or slew moves by more than a tenth of the bound. In the full fit at commit 139b024 the largest such move was 0.48 of that tenth (ff, lpflow_isobufsrc_4 A to X, 5 ps input, fall slew). The ss lumped deck of lpflow_isobufsrc_4 A to X took 64.4 s of ngspice CPU against 123.5 s and two retry decks of 9.8 s before (bare runs of ``reports/bench.md``). No saving was counted until CI was timed with the whole sample fitted at three corners (``reports/ci_time.md``). The full fit counts 132 to 240 lumped points an arc at tt and ff and 156 to 272 at ss, each with both input edges.
     - ``tests/test_flow.py`` (the check point in both orders of the points, the lumped step check just inside and just past its tenth, the check rows as written), ``tests/test_benches.py`` (the step limit just either side of its floor, a garbled slew). ``reports/bench.md`` sections 3 and 4, ``reports/ci_time.md``.
   * - R21
     - Extended to the kit's loads (fanout 75 at tt, 173 at ss) and 1.5 ns, a textbook fit over every lumped point moves inv_1's tau from 12.45, 17.60 and 10.78 ps to 12.75, 17.89 and 11.11 ps, its fall tau·p at tt from 15.5 to 23.9 ps and the ss/tt ratio of that tau·p from 1.315 to 0.931.
     - serious
     - Fixed. Every arc's domain keeps the effort axis of the earlier releases (knots from 5 ps to 1.2 times the steady fanout-8 slew) beside its written knots, and the textbook fit, its findings and the chain context take only the points on that axis at fanouts 1 to 8 (``flow.effort_domain``). The extension feeds the written model only. In the full fit of the eight cells with the extension (``reports/domain.md``), tau is 12.45, 17.60 and 10.78 ps at tt, ss and ff, the figures of the fit before it, and at tt inv_1's lumped rise and fall delay slopes and intercepts were compared with that fit's and are equal to every digit of ``model.json``.
     - ``tests/test_domain.py::test_textbook_fit_and_tau_are_unchanged_by_the_extension`` (on a cell that is concave in h, the textbook figures and tau of the extended fit equal those of the effort points alone, while the same form over the whole domain moves tau by more than 5 %), ``test_effort_domain_edges`` (fanout 1 and 8, just outside each, a slew just past the effort axis). ``tests/test_flow.py::test_effort_domain_starts_at_fanout_one``.
   * - R22
     - inv_1 A to Y fall delay at tt, 905 ps input, 0.5 fF: 17.09 ps measured against 14.05 ps from the form of section 6.1 fitted with knots to 1.5 ns and loads to 181 fF, 1.52 of the bound.
     - serious
     - Fixed. The written model gains a segment beyond fanout 8: the cubic in sqrt(h) is held at its fanout-8 value there and two hinge terms, (h - 8) and (sqrt(h) - sqrt(8)), carry the rest, so the model is continuous in h and fanout 8 is a grid point of every table. The knots step by sqrt(2) from 640 ps to the top. Both were proven on inv_1 and lpflow_isobufsrc_4 at tt, ss and ff before the other cells followed (``tools/domain_forms.py``, ``reports/domain.md`` section 3, from the full fit of run 5 of ``reports/bench.md``): one segment with knots of ratio 2 missed by 1.52 (tt, this case, 17.10 ps against 14.06 ps), 0.83 (ss) and 1.62 (ff), the segment alone by 0.99, 0.60 and 1.19, the denser knots alone by 1.12, 0.70 and 1.32, and both together held 0.71, 0.55 and 0.86. In the full fit every arc of the eight cells holds its held-out bound over the whole domain at every corner, so no arc is written to a smaller rectangle. An arc that misses would be written to the rectangle of a knot and a fitted load that holds the most held-out points (``fit.written_rectangle``, shared by the cell's arcs for the slew and by an output's arcs for the load), and would stand on ``signoff/pending`` with its range and error.
     - ``tests/test_domain.py`` (the segment recovered and continuous at fanout 8, hinge terms only as far as the fanouts beyond 8 allow, tangents on both sides by finite differences, a model without its segment or with a garbled one failing; the knots, an effort knot off the series and a top below the effort axis; the rectangle with the whole domain, a point at the bound and one just past it, misses placed to favour either axis, a miss on the effort domain, garbled points; the shared tops of a cell and a pin; tables off the grid in both axes in the last interval with all four corners different, a load or slew just past the top refused, tables cut at the rectangle). The signoff held-out rows simulate the held-out points of the whole written range afresh at every corner.
   * - R23
     - The ss_100C_1v60 Liberty indexes slews to 5.0 ns and loads to about 3.5 times max_capacitance (inv_1 409.7 fF against 115.4 fF), so axes taken to the index tops would allow output slews of three times max_transition.
     - serious
     - Fixed. The load axis of every arc reaches the max_capacitance of its output pin, and its slew axis the max_transition of its related input pin, both read from the corner's kit Liberty (``kit.pin_limit``), never the index tops. A missing or garbled limit stops the fit with the file, cell and pin named, and a max_capacitance below fanout 8 of an arc stops it too. The written max_transition and max_capacitance are the tops of the written axes, so they equal the kit's where every arc holds (inv_1 at ss: 1.5 ns and 115.4 fF).
     - ``tests/test_axes.py`` (the tops at tt, ss and ff, inv_1 at ss below its index top, a copy of the kit Liberty with another max_capacitance followed, a pin without max_capacitance failing with the file named, a garbled max_transition, fanouts doubling past 8 to the top as a point, max_capacitance just below fanout 8 failing).
   * - R24
     - A between-points gate on the midpoints that the refinement of a check grid stops on repeats a deterministic verdict, so no check point that the fit never saw is judged.
     - serious
     - Fixed. The refinement (``src/iffy_effort/checkgrid.py``) starts each setup, hold and pulse-width grid from 5 ps and the top of the written slew axis (1.5 ns) and judges every interval at its geometric and its arithmetic midpoint, on the lines of the grid and at every pair of them in each cell, by a two-transient bracket check. A miss adds the geometric midpoint of its interval, and an axis past 12 points fails naming the check and the interval. The between-points gate (``iffy-effort checkgate``, bench ``checkgate_lpflow_inputisolatch_1``) judges the geometric quarter points of the written tables afresh on signoff's extraction, points that the refinement never simulated. It found what the midpoints missed: with the geometric midpoints alone it failed 3 of 1280 quarter points at tt (setup with D falling at SLEEP_B 1.5 ns held 1.00 of the bound at D 20.8 ps and missed by 1.26 at 29.7 and 42.4 ps, a scan of that interval by bisection), and with the arithmetic midpoints added but only the two cell centres it failed 1 of 1292 at ss (setup with D rising at SLEEP_B 42.45 ps and D 10.2 ps; the pairs of a geometric and an arithmetic midpoint of that cell missed by 1.25). With the rule above the gate checked 1412 points at tt and 1408 at ss and none failed (``signoff sim`` on two cores, datasheet section 2.4). The latch is back in the tt and ss libraries; at ff its pulse width has no failing lower end at 1.5 ns (``signoff/pending``).
     - ``tests/test_checkgrid.py`` (a plane needs no point; a curve ends with every midpoint held; unequal misses in both orders split both intervals; a geometric and an arithmetic midpoint just inside and just past the bound; a cell whose points miss alone splits both axes; the points on a cell's edges; no quarter point among the midpoints; a grid past its point count; a missing or non-finite figure and a missing verdict fail). ``tests/test_constraints.py`` (the bracket of a reading moved by 0.99 and 1.01 of the bound either way for setup, hold and pulse width; a refinement against a stand-in; a pulse that stores at zero width leaves the checks out while a lost measure stops the fit; flats shared across SLEEP_B slews). ``tests/test_checkgate.py`` (the written grids equal the fit's tables; a garbled, missing or non-finite entry and a missing table fail; one quarter point on ngspice; a corner that the gate does not judge prints no figure). The ``[[spec]]`` rows ``checkgate_lpflow_inputisolatch_1_failed`` and ``_checked`` at tt in every CI run.
   * - R25
     - The check decks use a fixed 0.5 ps step: a setup transient at tt cost about 0.8 s with 320 ps edges and 2.0 to 3.9 s with 1.5 ns edges, so a refined grid to 1.5 ns costs several times the 3 x 3 grid, and CI took 52 and 59 minutes against its 45 minute budget.
     - serious
     - Fixed: the step rule and the cost of the gate are fixed, and the project's CI of the landing of 3b75ddc, with the gate at tt, passed in 2554 s, within the budget. A check transient takes its step from the expected Q slew of the arc that moves Q (the written model at the transient's slew) over 60, never below 0.25 ps, a deck that ngspice gives up runs again with the step halved, and the point of each check whose step is finest for its window is run again at a quarter of the step, where its figure less and plus a tenth of the bound must still fail and pass (it held at tt and ss). The flat D to Q delay is taken once per D slew and edge at a 5 ps SLEEP_B edge, because a fit with a flat at every point gave the same flat to the femtosecond at every SLEEP_B slew of each D slew at tt; this cut the gate at tt from 3464 to 2892 transients. The refined grid was run at tt first, and its cost from an empty cache is in ``reports/constraint_cost.md`` section 7. The gate runs in CI at tt only: it took 411 s on two cores of the development machine at tt and 346 s at ss, and CI's run of 3b75ddc had 146 s of the 45 minutes to spare, so the gate at ss waits (``project:gate:checkgate-ss``). Clean-clone runs on that machine, whose runs take 1.3 to 1.6 times CI's, took 54 min 18 s at commit 0fbadf6 and 59 min 50 s at 109b144, within the 60 minute limit (``reports/ci_time.md``).
     - ``tests/test_constraints.py`` (the step of a check transient from the expected Q slew and at its floor, a deck given up and run again with half the step, the quarter-step check at 0.08, 0.12 and -0.12 of the bound, the checks of every SLEEP_B slew sharing one flat). ``reports/constraint_cost.md``, ``reports/ci_time.md``.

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
     - fixed
     - The cells of ``tests/cases/committed.txt`` are written from fits committed under ``src/iffy_effort/coefficients/CORNER/`` at tt, ss and ff, and signoff's arcs check and held-out rows simulate them afresh in every CI run. A committed fit of another netlist, corner or arc set fails ``fit``.
     - ``tests/test_coefficients.py``. Rows ``heldout_CELL`` and ``chain_model_CELL`` of the committed cells in ``signoff/iffy_effort.toml``.
   * - S5
     - The planned chain decks alone exceed the CI time limit at ss.
     - fixed
     - Measured: in the CI run of commit 2436e91 on 2 cores, the fit of the four-cell sample took 12.5 min at tt and more than 12 min at ss, about three quarters of it in the chain decks, so the sample at three corners and the held-out rows at three corners do not fit 45 minutes together. CI fits the sample afresh at tt, and inv_1 and lpflow_clkinvkapwr_2 afresh at ss and ff, and writes the other cells of ss and ff from committed fits; the sign-off still simulates the held-out points and whole chains of every cell afresh at every corner. The chain decks were made cheaper first: model sections in place of ``.lib`` (G2), windows after each edge only (G1, G3), and held-out chains measured on their first stage alone, two stages long (G6, G7). A fit of the whole sample at tt, ss and ff on the tree of commit 3754c3c took 7040 s of CPU (31 min 22 s with six runs at once on this machine, beside other jobs), 1895, 3070 and 2179 s of ngspice runs at tt, ss and ff, of which lpflow_isobufsrc_4 took 1289, 2127 and 1451 s and lpflow_clkinvkapwr_8 460, 727 and 549 s: the two cells at ss and ff alone are 4854 s, 81 minutes of one core or about 40 on two, which is why they stayed committed there. Since the window and step repair (T6) CI fits the whole sample afresh at tt, ss and ff. With merged side loads the whole CI run took 35 min 8 s at commit 841b93d, its fit 729 s, inside the 45 minute budget.
     - ``reports/ci_time.md``.

3. Review of the first release
------------------------------

The cases below were found by reading or running the first release on a clean clone. Each was fixed at its cause with a test that fails without the fix, and no bound was eased. Rows F12 and F13 were found while the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 33

   * - case
     - failing case
     - fix
     - test
   * - F1
     - ``fit.worst`` kept a NaN first row and ``max(0.0, nan)`` gave 0.0, so a 3.0 miss behind a NaN passed. A model.json entry with no arcs made ``iffy-effort heldout`` print a worst of 0 and exit 0.
     - A non-finite or non-numeric ratio is an error naming the cell, arc, edge, quantity, slew and fanout. A cell with no compared point is an error, both in ``fit`` and in ``heldout``. ``passes`` requires a finite value.
     - ``tests/test_fit.py::test_worst_refuses_a_non_finite_ratio`` (first and last position), ``test_worst_of_a_miss_behind_nan_is_no_pass``, ``test_passes_needs_a_finite_value``. ``tests/test_cli.py::test_heldout_cell_without_arcs_fails``.
   * - F2
     - ``fit`` on ``tests/cases/lpflow.txt`` then ``emit-lib`` wrote lpflow_inputisolatch_1 with its D to Q arc alone, and OpenSTA warned "no latch enable found for D -> Q" (1121), which fails signoff's liberty check on the whole library.
     - emit-lib leaves out every cell for which the kit Liberty has a timing group that the fit of that corner lacks, and names the groups in ``left_out.txt`` and on the terminal.
     - ``tests/test_flow.py::test_emit_leaves_the_latch_out`` (SLEEP_B to Q rising_edge, D setup_falling and hold_falling against SLEEP_B, SLEEP_B min_pulse_width named, inv_1 kept), ``test_missing_groups_of_the_latch``.
   * - F3
     - ``.ci/run`` printed the open list with ``grep``, which exits 1 on an empty list and ended the run under ``pipefail`` before ``signoff run``.
     - ``.ci/print_pending`` prints the rows, or "signoff/pending is empty", and fails only on a missing list.
     - ``tests/test_pending.py::test_empty_list_prints_and_goes_on``, ``test_rows_are_printed``, ``test_missing_list_fails``.
   * - F4
     - The 'tool:' row said less than signoff 1.6c does. Without [[spec]] rows the liberty check fails ss/present and ff/present. With the held-out [[spec]] rows, with or without ``corners = ["tt"]``, it only prints the note "corners with no lib: ss, ff".
     - The row ``project:tool:corner-present`` now says what ``signoff run --only liberty`` printed on copies of the configuration. ``project:corner:ss`` and ``project:corner:ff`` still stand in.
     - ``tests/test_pending.py::test_every_corner_without_lib_is_pending``.
   * - F5
     - The function parser put XOR below AND. "A ^ B & C" at A=1, B=1, C=0 gave 1, where Yosys gives 0.
     - The precedence is now ! and ', then ^, then & and juxtaposition, then | and +, as Yosys builds it.
     - ``tests/test_logic.py::test_parser_agrees_with_yosys`` on every input vector of ten functions in ``tests/cases/functions.lib``, and the corrected ``test_precedence``.
   * - F6
     - The slew g and p, g4 and p4 and t_ref had no independent check, and the fanout-4 check re-simulated a fitted point with the bench itself.
     - Checks were added against two measured points, the fit solved by linear algebra, a separately written lumped deck at fanouts 3, 4 and 5 at t_ref, and a separately written fanout-4 chain of inv_1. The written model is compared at fanout 6 and 60 ps, a point the fit never saw. With straight ramps the slew p missed its two-point hand calculation by 21 to 41 % on all four arc edges. With the driver waveform of table 4, inv_1 fall alone missed, by 26 %, which stood as a listed miss. On the extracted netlists of table 5 all four lie within 7 % (inv_1 rise -1.6 %, fall +6.8 %, lpflow_clkinvkapwr_2 rise +2.0 %, fall -2.8 %, from ``make main`` on the tree of the commit that adds table 5), so the miss is closed.
     - ``tests/test_hand.py``: ``test_slew_effort_by_hand``, ``test_slew_parasitic_by_algebra``, ``test_slew_parasitic_by_hand``, ``test_tangent_at_fanout_4_against_a_direct_run``, ``test_t_ref_against_a_second_chain``, ``test_model_against_a_direct_run``.
   * - F7
     - The domain tolerance of 1e-6 was tested only 2.5 % to 20 % out, ``effort_fails_above`` in one order, and a wrong corner used a made-up name.
     - Tests at 2e-6 outside and 0.5e-6 inside each end of both axes and of the fanout-8 floor, both orders of the failing slews, and the kit's own ss_n40C_1v28 as a corner the project does not build.
     - ``tests/test_fit.py::test_model_domain_just_outside_fails``, ``test_model_domain_just_inside_passes``, ``test_fanouts_top_below_eight_fails``, ``test_effort_misses_apart_in_every_order`` (``effort_fails_above`` became ``effort_misses`` with U2). ``tests/test_kit.py::test_unknown_corner_fails``.
   * - F8
     - The cache key did not hold the run folder's ``.spiceinit``, so a changed init line reused an old result.
     - The key holds the ``.spiceinit`` text, and a missing ``.spiceinit`` is an error.
     - ``tests/test_spice.py::test_cache_key_holds_the_spiceinit``, ``test_cache_key_without_spiceinit_fails``.
   * - F9
     - This table quoted "2.24 to 3.76 of the bound" and the steady slews 198 ps and 156 ps with no run.
     - Rows R2 and R8 now name the run and the file.
     - The figures were made again by ``make main`` at tt on the tree of the commit that adds this table.
   * - F10
     - ``fit`` at ss stopped with "point p4 state 0 output sits at 1.563 V before the next edge" on lpflow_inputisolatch_1 D to Q, because the window was estimated once. A short window also leaves delay and slew measures without a crossing.
     - A point that has not settled runs again in a retry deck with its window doubled, at most three times, and then fails naming the deck, the point and the last window. Its settling levels are judged before its failed measures, and a settled point with a failed measure still fails.
     - ``tests/test_benches.py::test_short_window_settles_on_a_retry`` (inv_1 at tt, 40 fF settles after one doubling), ``test_window_that_never_suffices_fails_after_three_doublings`` (300 fF). ``tests/test_spice.py::test_failed_measure_kept_where_the_deck_allows_it``. With the fix, ``iffy-effort fit --cells tests/cases/lpflow.txt --corners ss`` runs through. lpflow_inputisolatch_1 D to Q settled after one doubling, and every cell of the list passed its held-out bound at ss (0.13 to 0.65 of the bound).
   * - F11
     - When ngspice stopped a transient with "Timestep too small", the run failed as "measure d0_rise of point p121 failed (no value)".
     - A log that holds "Timestep too small" or "simulation(s) aborted" fails with ngspice's own lines and the last point reported before them.
     - ``tests/test_spice.py::test_aborted_transient_fails_with_its_own_line`` on ``tests/cases/log_timestep_too_small.txt``, ``test_aborted_transient_before_done_line``.
   * - F12
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless one is given, which is a whole picosecond or femtofarad on figures kept in SI units. A check written as 15 % of a 2.4 ps figure passed at 21 %.
     - The tests take ``approx`` from ``tests/conftest.py``, which sets the absolute tolerance to zero unless a test gives one. Every test passed again after the change, except the slew p hand calculation of F6.
     - The whole suite.
   * - F13
     - ``fit`` moved t_ref into the slew knots before it took the tangent, so g4 and p4 would silently be taken at another slew than the one the summary names.
     - The tangent is taken at t_ref itself, and a t_ref outside the fitted slews is an error of the model's domain check.
     - ``tests/test_fit.py::test_model_domain_just_outside_fails`` covers the domain check that now applies.


4. Findings of the chain bench
------------------------------

The cases below were found while the chain bench was built and run on inv_1 and lpflow_clkinvkapwr_2 at tt. Each figure was measured on this machine with the command named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 33

   * - case
     - failing case
     - fix
     - test or run
   * - C1
     - With straight input ramps, the chain model missed the 5-stage fanout-4 chain by -9.0 % (inv_1) and -10.7 % (lpflow_clkinvkapwr_2), and sta with the written Liberty by -11.7 % and -15.3 %, against a 10 % bound (``iffy-effort wholechain`` on the kit netlists, with ``driver_waveform.txt`` holding the straight ramp ``0 0`` and ``1 1``). The third stage of that lpflow_clkinvkapwr_2 chain took 76.62 ps after a real 79.66 ps edge. Driven directly by a ramp of that slew it took 72.13 ps (-5.9 %), and by the measured shape of that edge 76.95 ps (+0.4 %).
     - Every imposed input edge has the driver waveform, a real gate output measured on inv_1 and written by ``tools/driver_waveform.py``. The sign-off simulates with the same shape (``[models] waveform``). The whole-chain errors became 2.6 % and 2.4 % for the model, 6.3 % and 6.8 % for sta.
     - Rows ``chain_model_*`` and ``chain_sta_*`` of ``signoff/iffy_effort.toml`` (``reports/whole_chain_tt.md``). ``tests/test_benches.py`` (shape read, scaled and checked against the sign-off configuration).
   * - C2
     - The fanout-1 chain of inv_1 at tt gives 9.69 ps at its second stage, below the first knot of 10 ps, so the fit read its model outside the fitted axis.
     - The knots start at 5 ps, and a fit fails where a chain stage leaves the axis.
     - ``tests/test_chain_fit.py``.
   * - C3
     - sta finds no path through lpflow_inputisolatch_1 with a constant enable (error 1931, "No paths found"), where an empty deck was expected.
     - The latch chains are written from the project's own template with the same stage structure and checks.
     - ``tests/test_chain.py`` (own template, rails and names).
   * - C4
     - At a 0.25 ps step limit the chain deck of lpflow_clkinvkapwr_2 took 95 s for two slews. The step limit of the imposed edge is not needed by the later, slower stages.
     - Chain decks run at a 2 ps limit, which moved every stage delay and slew by 0.08 ps at most at 5 and 10 ps inputs (30 s). The first deck of each cell reruns its smallest slew at 0.5 ps and fails if any stage moves by more than a tenth of the bound.
     - The quarter-step check in every ``fit``.
   * - C5
     - The chain model, fitted on first stages driven by the shape, misses single later stages (driven by the real edge before them) by up to 2.54 times the bound at tt (column stages of ``build/fit/tt/summary.txt``), while whole chains hold within 2.6 %.
     - None. No gate is set on single later stages, and the figure is reported beside the held-out errors. The held-out rule of the design judges first stages and whole chains.
     - ``build/fit/tt/summary.txt`` of ``make main``.
   * - C6
     - The review left open whether write_path_spice ties KAPWR (pg_type backup_power) as the Liberty says, and whether ``.temp`` reaches the chain decks.
     - Every pg pin and side pin source of every chain deck is checked against voltage_map and the side state, and a deck fails on any other value. KAPWR came out at voltage_map's KAPWR at tt and ss. At both corners KAPWR equals VPWR in this kit, so the check cannot tell a tie to KAPWR from a tie to VPWR here. The chain decks take the header of the lumped bench, which holds ``.temp`` of the corner, and drop the model include of write_path_spice.
     - ``tests/test_chain.py`` (rails at tt and ss, a wrong KAPWR voltage fails, the header holds the corner's ``.lib`` once).

5. Findings of the extraction and the seven cells
-------------------------------------------------

The cases below were found while the extraction was built and the seven combinational cells were fitted at tt. Each figure was measured on this machine with the command or deck named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 33

   * - case
     - failing case
     - fix
     - test or run
   * - E1
     - The chains of every fanout of lpflow_clkinvkapwr_8 A to Y in one deck took 192 s for one 40 ps point on the extracted netlist, 30 s of it expanding subcircuits, against 5.1 s for the fanout-1 chain alone and 15.6 s for fanout 8. A second point after ``reset`` cost 7.4 s more, and 1.7 s more without it. The isobufsrc_4 chain decks had not finished in 26 minutes before.
     - Every fanout has a deck of its own, and each point sets the driver by ``alter @vin[pwl]`` (the lumped bench also sets its load by ``alter``), so the circuit is set up once per deck. The same point gave the same delays both ways within 4 fs. The settling window of a fanout-h deck is (h + 1)/9 of the fanout-8 window. The seven cells and the latch fitted at tt in 685 s on 7 workers.
     - ``tests/test_chain_fit.py::test_every_fanout_has_a_deck_of_its_own``, ``tests/test_benches.py`` (the retry's source). ``reports/ci_time.md``.
   * - E2
     - In the fanout-1 deck of inv_1 A to Y at tt, ngspice stopped the 320 ps point ("Timestep too small", at the second breakpoint of the falling input) at a 2 ps step limit, and ran it through at 1 ps. Other solver options (gear, reltol, abstol, itl4) did not help.
     - A point whose measures failed in a deck that ngspice stopped runs again at half its step, at most twice, and then fails with ngspice's own words. A stopped deck in which no point failed is an error. ngspice writes its abort to stderr, so the log no longer claims which point came before it.
     - ``tests/test_benches.py`` (half step, last halving, an abort that names no point), ``tests/test_spice.py``.
   * - E3
     - With the step of a chain deck taken from the cell's steady slew, the quarter-step check failed on lpflow_isobufsrc_4 A to X at fanout 8 (stage 0 slew moved 0.814 ps at a 10 ps limit), because the cell's steady slew comes from SLEEP to X, whose loads are 3.7 times heavier.
     - The step comes from the arc's own fanout-8 slew, and the first and last fanout decks of every arc run the quarter-step check. On the kit's plain netlists the check then failed on SLEEP to X at fanout 8 (0.480 ps moved at a 10 ps limit, for ``reports/kit_median.md``), so the step limit of a chain deck is at most 5 ps.
     - The quarter-step check in every ``fit``.
   * - E4
     - Yosys 0.69 abc stops on a library without a buffer cell ("ABC failed with status B"), and its default area mapping never uses one.
     - The mapping test picks the smallest buffer cell of the written library by its function and places it on the design's feed-through with ``insbuf``. The proof takes the cells' functions from the kit's Liberty, so a wrong function in the written library fails it.
     - ``tests/test_yosys_mapping.py``.

6. Findings of the ss and ff corners
------------------------------------

The cases below were found while the fit was brought to three corners in CI. Each figure was measured on this machine with the run named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 33

   * - case
     - failing case
     - fix
     - test or run
   * - G1
     - The lumped and chain benches ran the falling input edge of a point after a wait behind its rising edge, so each second edge started from whatever state the first left. lpflow_isobufsrc_4 SLEEP to X at tt, 14.1 ps input, rose in 57.65, 58.68, 59.54, 60.25, 60.76 and 61.14 ps after 0.1, 0.5, 2, 8, 30 and 100 ns of rest, and in 62.21 ps from the operating point with SLEEP high. The fit's windows (0.5 ns or more) left that arc's rise about 1 ps short, a third of the bound, and the figure moved with any change of window. At the cause bench's point (32 ps, 4 fF, tt) the rise came out 78.6 ps before the fix and 82.4 ps after it, against 90.4 ps in the kit's table (``reports/kit_corners.md``).
     - Each input edge runs in a transient of its own that starts from the operating point before it (``templates/lumped.sp``, ``templates/chain.sp``). The window after an edge then only has to hold the output edge: its floor went from 0.5 ns to 0.1 ns, and a point that has not settled runs again with its window doubled.
     - ``tests/test_benches.py::test_edge_does_not_depend_on_the_window_before_it`` (the same arc at one and four windows), the retry tests at 4, 7 and 40 fF.
   * - G2
     - ``.lib sky130.lib.spice tt`` made ngspice read every file of every section before it picked one: a one-resistor deck took 5.4 s against 0.14 s, and a chain deck of lpflow_clkinvkapwr_2 23.2 s against 12.1 s.
     - Decks hold the section's own ``.param`` and ``.include`` lines with absolute paths, as signoff's header does. The measures of that chain deck and of a lumped deck at ss came out identical to the last digit.
     - ``tests/test_benches.py`` (section lines, a missing section, an unclosed one, a nested ``.lib``, a missing include, a missing library, and one inverter point under both headers giving the same delay).
   * - G3
     - With a chain window of 1.5 steady slews a stage, taken from the arc's own steady slew, the A to X chains of lpflow_isobufsrc_4 at tt needed their window doubled on 11 of 15 points, because a buffer's stage delay, not its output slew, sets its time.
     - The probe measures the last stage's delay of each arc's fanout-8 chain, and the window is 1.25 times (stages x delay + 1.5 slews), scaled by (h + 8)/16 below fanout 8. No chain point of the sample needed a retry at tt after the change.
     - ``tests/test_flow.py::test_chain_window_by_hand``, ``test_chain_window_of_an_older_fit_fails``, ``tests/test_chain.py::test_window_share_of_fanouts``.
   * - G4
     - A step limit per chain point from the slower of the imposed edge and the stage edges, up to 20 ps, was tried to make slow points cheaper.
     - Not adopted: the chain decks of the sample at tt took 981 s of runs against 775 s with one limit per fanout, so the limit stays as section 4.4 of the design gives it.
     - The quarter-step check in every ``fit``.
   * - G5
     - tau at ss and ff had no check of its own.
     - tau at each corner is compared with two direct inv_1 runs at fanouts 1 and 8 and a 5 ps input at that corner (``tests/cases/tb_inv_1_tau.sp``): 17.89 ps by hand against 17.60 ps fitted at ss, 11.25 ps against 10.78 ps at ff, within the 10 % of the test, and every other corner's tau lies outside it.
     - ``tests/test_hand.py::test_tau_at_the_corner_by_hand``.

   * - G6
     - The held-out bench under signoff ran its three-stage chains for the window of all three stages, though its held-out points lie on the first stage alone.
     - Only the first stage of a held-out chain is measured and must settle, in the window of one stage; the later stages are still in the deck and load it as in the fit. ``signoff sim signoff/iffy_effort.toml heldout_lpflow_clkinvkapwr_8 --corner tt`` then took 152 s on one core and gave the fit's worst, 0.6788 of the bound.
     - ``tests/test_chain_fit.py::test_first_stage_alone_gives_the_first_stage_of_the_whole_chain`` (fanouts 1 and 8 of lpflow_clkinvkapwr_2, first stage within a hundredth of the bound of the whole chain's).
   * - G7
     - The fit ran the chains of fanouts 3, 5, 6 and 7, which hold held-out points on their first stage only, as three-stage chains measured for the window of all three stages, and the held-out bench under signoff ran three-stage chains at every fanout. These decks were about half of the chain cost of a fit and most of the held-out rows' cost.
     - At those fanouts the fit measures the first stage alone in the window of one stage, and every held-out chain is two stages long: the second stage drives its own fanout of terminal copies and loads the first as the second stage of a fitted chain does. Measured at tt on lpflow_clkinvkapwr_8 (fanouts 3 and 6) and lpflow_isobufsrc_4 (both arcs, fanout 7) at the first, middle and last knot, the first stage's delay and slew stayed within 0.0018 of the bound of the three-stage chain's, and the decks took 11.5 s against 16 to 23 s. Stage rows and the check that every stage lies inside the slew axis now come from the fitted fanouts, whose fanout-8 chain runs the slowest stages.
     - ``tests/test_chain_fit.py::test_first_stage_alone_gives_the_first_stage_of_the_whole_chain`` (first stage alone on three and on two stages, and the fit's mix of lengths, against the whole chain), ``tests/test_flow.py::test_fit_measures_every_stage_at_fitted_fanouts_and_the_first_elsewhere``, ``tests/test_chain.py::test_chain_lengths_per_fanout``, ``test_per_fanout_values_must_name_exactly_the_fanouts``, ``test_measured_stages_past_the_chain_fail``.
   * - G8
     - The chain fit holds fanouts 1, 2, 4 and 8 at every knot for the written model's four terms, so it meets its points exactly, and lmfit scaled the covariance by a residual of rounding size: the chain context's tangent errors in ``model.json`` came out near 1e-26 s (inv_1 A to Y fall at tt, tau·g: 1.7e-26 s, against 6.6e-14 s in the lumped context, from a fit of the CI sample at tt, ss and ff on the tree of commit 3754c3c). A corner ratio judged with them would never have been "not resolved". The textbook fit likewise reported 0.0 for a standard error it could not estimate.
     - A fit in which any knot has only as many points as terms keeps no covariance and says why; ``model.json`` then gives no standard error for the tangent and an ``error_reason`` beside it, and the textbook fit writes no error (``null``) where lmfit has none. Where a later step needs the error, the figure is left out with that reason, never judged as exact: ``iffy-effort compare`` leaves out the chain context's tangent ratios and prints why, and ``project:compare:chain-tangent`` stands on ``signoff/pending``.
     - ``tests/test_fit.py::test_a_knot_with_one_point_per_term_leaves_no_standard_error``, ``test_textbook_fit_without_spare_point_has_no_error``.
   * - G9
     - KLU as ngspice's linear solver was tried on the chain decks to cut their cost. On one transient of a fanout-8 chain of inv_1 at tt, ngspice's own count gave a matrix factor time of 0.96 s with KLU against 0.74 s without, and most of the analysis (3.9 to 4.8 s of 6.2 to 7.4 s) is device evaluation, which the solver does not touch; whole-deck times moved by less than the spread between runs on a loaded machine.
     - First not adopted. The chain decks took KLU later without a run that isolated it, and U3 measured it: with whole ngspice processes on the fanout-8 chain deck of lpflow_isobufsrc_4 SLEEP to X, KLU took 0.895 (tt), 0.944 (ss) and 0.840 (ff) of the default solver's median CPU time with every measure unchanged, so the chain decks keep it. On that arc's lumped decks it took 1.021 to 1.032 of it, so they keep the default solver. The factor-time count above did not carry over to whole runs of the costlier decks.
     - ``rusage all`` on copies of the chain decks of that fit; ``tools/solver_check.py`` and ``reports/solver.md`` (U3).

7. Review of the third release
------------------------------

The cases below were found by reading or running the third release on a clean clone of commit 40e020f. T1 to T5 were fixed at their cause with a test that fails without the fix. T6, the simulation cost, is fixed for the retries and the CI sample, and its cost goals that were not met stand on ``signoff/pending`` with their measured figures. No bound was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 33

   * - case
     - failing case
     - fix
     - test
   * - T1
     - ``iffy-effort medians`` compared the median quoted in a ``project:corner:CORNER`` row with the run's only where the corner missed. With ss at 9.20 % in report.json and its row still quoting 12.40 %, the command printed "holds; left out, on signoff/pending" and exited 0.
     - A row that quotes a kit median says that its corner misses. Where the corner holds, such a row fails with the instruction to name the corner's library in ``signoff/iffy_effort.toml`` and remove the row, whatever figure it quotes. Where the corner misses, the quoted figure must equal the run's at two decimals. A row that gives another reason and quotes no median may still stand beside a corner that holds.
     - ``tests/test_medians.py::test_corner_that_holds_while_its_row_says_it_misses_fails`` (row at 9.20 and at 12.40 %), ``test_signed_corner_with_a_row_that_says_it_misses_fails``, ``test_corner_that_holds_with_another_reason_on_the_list_passes``, ``test_row_at_two_decimals_passes``, ``test_row_just_past_its_rounding_fails`` (12.394 and 12.406 % against 12.40).
   * - T2
     - Neither ``medians`` nor emit-lib compared the input hashes of the corners report with the libraries in ``build/lib``. A copy of the report with every hash set to 64 zeros passed ``medians.judge``, and in a kept build folder emit-lib quoted the median of the previous libraries in every header.
     - ``medians`` fails where the report gives no SHA-256 for ``build/lib/CORNER/iffy_effort_CORNER.lib``, where that file is gone, or where its hash differs from the report's, and asks for ``make medians`` again. emit-lib quotes a median only where the report's hash is that of the file it replaces and the new library, below its comment block, has the same text as that file. Otherwise it writes "kit median not measured yet" with the reason.
     - ``tests/test_medians.py::test_report_of_other_libraries_fails`` (hashes of 64 zeros), ``test_library_rewritten_after_the_report_fails``, ``test_report_without_the_hash_of_a_library_fails``, ``test_report_of_a_library_that_is_gone_fails``. ``tests/test_flow.py::test_corner_status_of_a_report_of_other_libraries``, ``test_corner_status_of_new_tables_in_a_kept_build``, ``test_library_body_without_its_comment_fails``.
   * - T3
     - Every inv_1 tau·g row of ``build/compare/sensitivity.csv`` said that it was the ratio of tau itself (1.413 at ss/tt), also the rise row of the lumped textbook fit, whose own value is 1.351, and the tangent and chain rows. Only the mean of the rise and fall textbook tau·g of the lumped context is tau.
     - The note stands only on the two rows whose mean is tau (inv_1, textbook, lumped, tau·g) and says so, with tau's own ratio beside the row's value. ``reports/corner_sensitivity.md`` says the same in its hand-written section.
     - ``tests/test_compare.py::test_reference_note_stands_only_where_it_is_true`` (on the fits of the CI run: the noted rows are exactly those two, and the mean of their figures is each corner's tau), ``test_ratios_by_hand_and_the_reference_note``.
   * - T4
     - ``wholechain`` built the chain of a cell's first arc only, so lpflow_isobufsrc_4 SLEEP to X (the arc of the swap fault), lpflow_inputiso1p_1 SLEEP to X and lpflow_inputiso0n_1 SLEEP_B to X had no whole-chain row, and ``signoff/pending`` did not name them.
     - The bench of each cell runs one chain through every input pin, the other pins at their sensitising state, in one pool of runs, and prints one figure per arc and source (``model_SLEEP_X``, ``sta_SLEEP_X``). ``signoff/iffy_effort.toml`` has the rows ``chain_model_CELL_ARC`` and ``chain_sta_CELL_ARC`` for every arc. ``signoff sim`` of lpflow_isobufsrc_4 gave 1.86 % (model) and 3.13 % (sta) on SLEEP to X at tt, 2.61 % and 1.98 % (model) at ss and ff.
     - ``tests/test_wholechain.py::test_every_arc_of_every_fitted_cell_has_its_whole_chain_rows`` (every arc of every cell in the fits of all three corners, and no row without an arc), ``test_figure_lines_of_two_arcs``, ``test_whole_chain_extracted_netlist``. The rows themselves run in every ``signoff run``.
   * - T5
     - ``heldout`` printed ``worst = {worst:.4f}`` and ``wholechain`` its percentages to four decimals, and signoff judges the printed figure, so a held-out worst of 1.00004 printed as 1.0000 and passed ``max = 1``.
     - Every figure that signoff reads is printed by one function at full precision (the shortest text that reads back as the same double), and a figure that is not finite is an error.
     - ``tests/test_measure.py::test_figure_keeps_the_side_of_its_bound`` (1.00004, 0.99996 and 10.00004), ``test_figure_that_is_not_a_number_fails``. ``tests/test_cli.py::test_heldout_figure_just_past_the_bound_prints_past_it``. ``tests/test_wholechain.py::test_figure_lines_of_two_arcs`` (10.000004 % against 10 %).
   * - T6
     - The windows of the lumped points followed the cell's steady slew alone, and their step limit the input edge alone. In the full fit at commit d6bec7c the retry decks held 1062, 2058 and 516 transients against 4064, 4416 and 4064 in the first decks at tt, ss and ff (26, 47 and 13 %), the fit took 5064 s of CPU, and CI fitted the sample afresh at tt only (``project:ci:three-corners``).
     - Each lumped point's window and step follow its expected output, estimated from the probe's fanout-8 stage delay and slew of its arc, scaled by the point's load and input slew (datasheet section 2.1). The window is 1.25 times the expected delay plus two expected slews, less the part of the input edge after its threshold crossing. Against the settling times of all 6224 lumped points of the first full fit it sends none to a retry (worst 0.83 of its window), and the full fit at commit 139b024 retried no transient. Every deck keeps only the nodes its measures read, and chain decks use the KLU solver, which gave the same measures. CI now fits the whole sample afresh at tt, ss and ff. The full fit took 4267 s of CPU, 16 % less, because the chain decks (2955 s of 4162 s of ngspice CPU) keep their step: twice the step on the fanout-8 chain deck of lpflow_isobufsrc_4 A to X at ss moved a stage output slew by 1.85 tenths of the bound, past the tenth that the chain step check allows, and the step left to ngspice's own error control was never cheaper (``reports/chain_step.md``, made by ``tools/chain_step.py``). The half of 4917 s that the goal asks for stands on ``signoff/pending`` (``project:bench:full-fit-cpu``), and so does the CI budget: the whole CI run took 45 min 2 s on two cores at commit 4356ac8, 2 s past it (``project:ci:budget``, ``reports/ci_time.md``). With the latch in the library and its rows in the sign-off, the run at commit 1a3d63f took 62 min 44 s on a slower session of the same machine. Since then the pools start their costliest decks first, a deck dearer than its share of the pool runs as parts with its points dealt in turn (the lone chain deck of a whole-chain row no longer leaves a core idle), and the probes and the lumped and chain decks of all three corners share one pool each; the run at commit 4f5f180 took 52 min 0 s, inside the 60 minute limit and still past the 45 minute budget.
     - ``tests/test_benches.py::test_probe_window_settles_or_retries_once`` (inv_1 at 40 ps into 9.69 fF settles at its first window with the probe's figures and needs exactly one retry with 0.4 of them), ``test_settle_wait_by_hand``, ``test_settle_wait_floor_just_past``, ``test_settle_wait_refuses_a_garbled_expectation``, ``test_output_step_floor_just_past``, ``test_save_line_keeps_the_measured_nodes_once``. ``tests/test_flow.py::test_expected_output_by_hand``, ``test_step_check_point_is_the_fastest_input_into_the_largest_load``, ``test_lumped_step_check_passes_just_inside``, ``test_lumped_step_check_fails_just_past``. ``tests/test_bench_tool.py``. ``make bench`` (``reports/bench.md``), ``tools/settle_times.py``, ``tools/chain_step.py`` with ``tests/test_chain_step_tool.py`` (``reports/chain_step.md``).

8. Review of the fourth release
-------------------------------

The cases below were found by reading or running the fourth release on a clean clone of commit 3e29616, and U7 on later trees. Each was fixed at its cause with a test that fails without the fix, or stands on ``signoff/pending`` with its reason, except U7, which changed documents alone. No bound was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 33

   * - case
     - failing case
     - fix
     - test
   * - U1
     - The 3 x 3 setup, hold and pulse-width tables of lpflow_inputisolatch_1 missed the checks measured at their geometric midpoints by up to 3.42 of max(5 %, 2 ps) at tt and 2.32 at ss (``reports/constraint_grid.md``), yet ``build/lib/tt/iffy_effort_tt.lib`` held them in the signed library, and ``signoff/pending`` carried the miss of an accuracy gate as ``project:arc:lpflow_inputisolatch_1/check-grid``.
     - emit-lib leaves out a cell with setup, hold or pulse width while no figure judges its check tables between their grid points, so the latch is out of the library of every corner. Since the check grids are refined and gated between their points (R24), the latch is written at tt and ss, and the tt, ss and chain-sta rows have left ``signoff/pending``; at ff it stays out for its pulse width. ff was measured too: up to 3.60 of the bound, 19 of 66 figures past it (``tools/constraint_grid.py run --corner ff``, twice with the same figures). ``signoff/pending`` lists the latch as ``iffy_effort:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt/present`` with the tt figure, and with project rows at ss and ff, where signoff raises no present item because no lib is named (``project:tool:corner-present``). The sta whole-chain row of the latch left with it and is listed (``project:gate:lpflow_inputisolatch_1/chain-sta``); its held-out and chain-model rows stay. The check-grid row is gone.
     - ``tests/test_flow.py::test_emit_leaves_out_a_latch_whose_checks_are_not_judged_between_points`` (a latch with every kit group and its held-out bound met stays out), ``test_emit_names_a_latch_that_misses_its_held_out_bound_by_that``, ``test_latch_cell_is_written_with_its_checks`` (the writer still gives the groups that sta reads), ``test_emit_load_floor_just_below_cin``. ``tests/test_wholechain.py::test_every_arc_of_every_fitted_cell_has_its_whole_chain_rows`` (sta rows only for cells in the signed library). signoff's liberty check fails the tt present item, which the pending row holds open.
   * - U2
     - ``findings.fails_above`` returned the least input slew at which any point missed, and the textbook finding said "from X ps of input slew up". inv_1 A to Y lumped fall delay at tt read "from 5.0 ps up", while every point of fanouts 1 to 8 was inside the bound at 14.1, 20.0 and 28.3 ps; 28 of the 29 tt textbook findings had such a slew. ``fit.effort_fails_above`` in ``model.json`` had the same flaw.
     - One function, ``fit.effort_misses``, gives the runs of neighbouring measured slews at which a point misses, with whether each reaches the lowest or highest measured slew. The finding names them ("misses the bound at input slews of 5.0 to 10.0 ps (the lowest measured) and 40.0 to 320 ps (the highest measured), and holds it at the other measured slews"), its detail holds the same ranges in ps, and ``model.json`` holds ``effort_misses`` in place of ``effort_fails_above``.
     - ``tests/test_fit.py::test_effort_misses_apart_in_every_order`` (ascending, descending and shuffled), ``test_effort_misses_in_one_run`` (bottom, top, middle), ``test_effort_misses_just_past_the_bound_and_on_it`` (1.0000001 and 1.0), ``test_effort_misses_leave_fanouts_below_one_out``, ``test_effort_misses_of_empty_or_garbled_points_fail``. ``tests/test_findings.py::test_textbook_misses_apart_in_every_order``, ``test_textbook_slew_ranges_in_words``.
   * - U3
     - ``templates/chain.sp`` turned on ``.option klu`` with the comment that it gave the same measures in less time, while G9 said the decks kept the default solver because KLU was slower (0.96 s against 0.74 s of factor time). Runs 1 and 2 of ``reports/bench.md`` changed windows, steps, saved nodes and solver at once, so no run isolated the solver.
     - ``tools/solver_check.py`` runs the fanout-8 chain deck and the lumped deck of the costliest chain arc of the build at tt (lpflow_isobufsrc_4 SLEEP to X) at tt, ss and ff, with and without the option, three pairs each from one build of the CI sample at commit 3e29616 with these changes, and keeps KLU on a deck kind only where its median CPU time is lower at every corner and no delay or slew moves by more than a hundredth of the bound. On the chain decks KLU took 0.895 (tt), 0.944 (ss) and 0.840 (ff) of the default solver's median CPU time (77.1 against 86.1 s, 118.1 against 125.2 s, 76.5 against 91.1 s) with every measure unchanged, so it stays, and the comment of ``chain.sp`` gives these figures. On the lumped decks it took 1.026, 1.021 and 1.032 of it, with the largest change 4.2e-05 of the bound, so they keep the default solver (``reports/solver.md``). G9 is mended to match.
     - ``tests/test_solver_check_tool.py`` (the option toggled in both directions, a deck without its header fails, the largest change with unequal values in both orders, a change just past and just inside a hundredth of the bound, a missing or non-finite measure failing, the decision per kind). The run itself is ``reports/solver.md``.
   * - U4
     - ``constraints.DEGRADE = 0.10`` was written in the code, while the kit's Liberty gives ``violation_delay_degrade_pct : 10`` in the setup_falling and hold_falling groups of the latch at every corner.
     - ``kit.read_degrade_pct`` reads the figure from every setup and hold group of the cell in that corner's Liberty and fails, naming the file, the cell and the attribute, where one lacks it, gives it twice, the groups differ or the value is not a positive finite number. The bench takes its share from there, and the fit records it beside the check tables. It reads 10 % at tt, ss and ff. At tt a setup with 5 ps slews and D rising moved from [-15.34, -15.18] ps to [-18.54, -18.38] ps with 20 %; with D falling the figure did not move the setup at the points tried, which the end level of Q sets.
     - ``tests/test_kit.py::test_latch_degrade_from_the_kit`` (tt, ss, ff), ``test_degrade_missing_from_one_check_fails`` (setup and hold), ``test_degrade_that_differs_between_checks_fails`` (both orders), ``test_garbled_degrade_fails``, ``test_degrade_given_twice_fails``, ``test_degrade_of_a_cell_without_checks_fails``, ``test_degrade_of_an_unknown_kit_or_file_fails``. ``tests/test_constraints.py::test_larger_push_out_gives_a_smaller_setup`` (one bisection at the kit's 10 % and at a copy giving 20 %), ``test_setup_push_out_limit`` (just either side of 10 % and 20 %), ``test_bench_takes_the_push_out_from_the_kit``, ``test_fit_records_the_push_out_beside_the_checks``.
   * - U5
     - histograms imported wholechain, wholechain imported sources, and sources imported histograms for ``plot``, ``histogram_rows`` and ``write_histogram_csv``. The notes on earlier issues found the lookup of an arc's timing groups written twice (``sources.arc_tables``, ``cause.kit_delay``), ``sources.write_csv`` repeating ``measure.write_rows``, a dead ``compare.findings_table``, the cause record written by cli.py, and ``findings.from_sensitivity`` pairing two filtered lists by zip.
     - The drawing and binning helpers moved to ``src/iffy_effort/plots.py``, which imports nothing of the package, so data flows plots, sources, wholechain, histograms. ``kit.arc_timings`` serves both lookups, ``sources.write_csv`` calls ``measure.write_rows``, ``compare.findings_table`` is removed, ``cause.write_record`` writes the cause record, and each sensitivity finding is built from its own row by ``compare.finding``.
     - ``tests/test_findings.py::test_each_sensitivity_finding_follows_its_own_row`` (both orders; the zip pairing fails it), ``tests/test_sources.py::test_sources_table_is_written_as_before`` (byte for byte against ``tests/cases/sources_small.csv``, written by the old writer), ``test_sources_table_without_a_column_fails``, ``tests/test_cause.py::test_arc_timings_leave_the_checks_out`` (both orders), ``test_arc_timings_of_an_unknown_cell_fail``, ``test_record_is_read_back_by_findings``. ``tests/test_histograms.py`` (binning, on ``plots``).
   * - U6
     - ``.ci/run`` with only PATH, HOME, PDK_ROOT and TMPDIR set hung in the three Yosys mapping tests until their 300 s limit. Yosys 0.69 waits on yosys-abc after its YOSYS_ABC_DONE line when ABC's readline redraws a command line scrolled sideways, which it does with TERM unset or dumb once the echo of ``source $TMPDIR/yosys-abc-XXXXXX/abc.script`` passes 80 columns: a TMPDIR of 25 characters passed, 45 and 81 hung, and TERM=xterm passed at any length.
     - ``mapping.run`` gives Yosys TERM=dumb and COLUMNS=4096, so the run does not depend on the caller's terminal or on the length of its folder. The cause is in Yosys and ABC, and ``project:tool:yosys-abc-terminal`` on ``signoff/pending`` says what was seen.
     - ``tests/test_yosys_mapping.py::test_run_without_a_terminal`` (``mapping.run`` in a process whose environment holds only PATH, HOME, PDK_ROOT and TMPDIR, in a folder deep enough to pass 80 columns; without the fix it stops at its 60 s limit).
   * - U7
     - The documents claimed the driver waveform for any edge, listed mixed-cell paths only as not built though the tt and ss libraries miss them, and named no ngspice mode for latch checks.
     - Documents corrected; ``project:gate:mixed-cell-chains`` stays open.
     - No test.
