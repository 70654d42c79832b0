iffy_effort library datasheet
=============================

1. Library
----------

The iffy_effort libraries are NLDM Liberty files made from a fitted model of the project's own ngspice runs on a C-only extraction of the kit's layout of each sky130_fd_sc_hd cell, with the combined sky130 device models. The header of each library is copied by value from the kit Liberty of its corner, and the tables are the fitted lumped-load model sampled on the library's own grid. Every input edge of the characterisation has the driver waveform of section 2.1. capacitance is the charge over swing of the pin, and rise_capacitance and fall_capacitance are the delay-equivalent loads of the chain context. A driver's slew into a heavy pin is slower than STA computes with the pin's delay-equivalent load, so the tt and ss libraries fail the whole-path bound on a path in which weak drivers feed heavy pins (``signoff/pending``). max_transition and max_capacitance are the tops of the slew and load axes of section 2.2. No kit table is copied.

The release contents are given in the table below. Every other cell and corner of the study stands on ``signoff/pending``.

=======================================  ======  ====================  =========  ===============================
cell                                     corner  arcs                  fit        role
=======================================  ======  ====================  =========  ===============================
sky130_fd_sc_hd__inv_1                   tt, ss  A to Y                CI         reference for tau
sky130_fd_sc_hd__lpflow_clkinvkapwr_2    tt, ss  A to Y                CI         netlist fault
sky130_fd_sc_hd__lpflow_clkinvkapwr_8    tt, ss  A to Y                CI         sense fault
sky130_fd_sc_hd__lpflow_clkbufkapwr_2    tt, ss  A to X                committed
sky130_fd_sc_hd__lpflow_inputiso1p_1     tt, ss  A to X, SLEEP to X    committed
sky130_fd_sc_hd__lpflow_inputiso0n_1     tt, ss  A to X, SLEEP_B to X  committed
sky130_fd_sc_hd__lpflow_isobufsrc_4      tt, ss  A to X, SLEEP to X    CI         rise and fall swap fault
sky130_fd_sc_hd__lpflow_inputisolatch_1  tt, ss  D to Q, SLEEP_B to Q  committed  latch: setup, hold, pulse width
=======================================  ======  ====================  =========  ===============================

The cells marked CI are listed in ``tests/cases/ci_sample.txt`` and are fitted afresh in every CI run. The committed cells are listed in ``tests/cases/committed.txt`` and are written from the committed fits in ``src/iffy_effort/coefficients/CORNER/``, which ``make coefficients`` regenerates. signoff simulates every cell afresh. sky130_fd_sc_hd__lpflow_inputisolatch_1 is characterised and committed at every corner and written at tt and ss. Its D to Q arc (both load contexts) and its SLEEP_B to Q arc (rising_edge, lumped context only) hold their held-out bound, and the sign-off judges them with its held-out row and the whole chains of its chain model and of sta. Its setup_falling and hold_falling of D against SLEEP_B and the min_pulse_width of SLEEP_B (section 2.4) are written on grids refined from 5 ps to 1.5 ns, with 2 fF on Q, until the checks between their points hold the bound in the ngspice mode of section 2.1, and the between-points gate of the sign-off judges their quarter points at tt. At ff the pulse width has no failing lower end at 1.5 ns of SLEEP_B slew, so the latch is left out of the ff library and stands on ``signoff/pending``. Its pins carry the kit's clock and isolation flags, and SLEEP_B, which has no chain context, has its charge over swing as its rise and fall capacitance.

The tt conventions are read from the header of sky130_fd_sc_hd__tt_025C_1v80 and are listed below.

================  ===============================================================
convention        value
================  ===============================================================
conditions        tt_025C_1v80, 1.80 V, 25 C
delay thresholds  50 % of the swing, input and output
slew thresholds   20 % to 80 %, slew_derate_from_library 1.0
units             1 ns, 1 pF, 1 V, 1 nW
rails             every pg_pin at its voltage_map value (KAPWR, VPWR, VPB 1.80 V)
================  ===============================================================

2. Method
---------

2.1 Benches
~~~~~~~~~~~

Every bench simulates a C-only extraction of the kit's layout. Magic 8.3 runs headless on the cell's layout in ``libs.ref/sky130_fd_sc_hd/mag`` with the kit's magicrc and the template ``src/iffy_effort/templates/extract.tcl``, which sets ``extract no resistance`` and ``ext2spice cthresh 0``. The threshold must be set because the kit's magicrc leaves it at 2 fF, which drops every wiring capacitor of a small cell. The capacitors are sorted by node pair and renumbered, and a cell is extracted again only when the hash of its layout, the template, the magicrc or the Magic version changes (``src/iffy_effort/extract.py``). lpflow_clkinvkapwr_2, for example, extracts with 21 capacitors, 0.816 fF on Y and 0.775 fF on A. signoff simulates its own extraction of the same layout (``parasitics = "c"`` in ``signoff/iffy_effort.toml``). The ``.spiceinit`` of every run folder and signoff's ``[spice] init`` hold only ``set num_threads=1``, so ngspice runs with no compatibility mode, not with the kit's own init (``ngbehavior=hsa`` in ``libs.tech/ngspice/spinit``), which evaluates sky130_fd_pr__pfet_01v8_hvt of 0.55 um and 1 um width differently.

A probe deck per cell measures the input capacitance of every pin as charge over swing and, for every arc, the steady output slew of a 4-stage chain of the cell at fanout 8, each stage loaded by real copies of its own input pin. inv_1 also gets a fanout-4 chain, whose steady slew is the reference slew t_ref. The lumped-load bench then drives the related pin with the driver waveform and loads the output with a capacitor, and measures both output edges in one transient per point. One ngspice process runs every point of an arc, each process in its own folder with ``set num_threads=1``. Each point sets the driver with ``alter @vrel[pwl] = [...]`` and the load with ``alter cload0 = value`` before its ``tran``, so the circuit is set up once per deck and not ``reset``. A pool of decks starts its costliest decks first, by an estimate of their instances times the time points that their step limits allow, so that no worker is left alone with a long deck at the end of the pool.

The driver waveform is the shape of an inv_1 output in a fanout-4 chain. It was measured at the third stage input of a 5-stage fanout-4 chain of inv_1 at tt driven with an 80 ps edge, normalised to its own 20 % to 80 % time, and rise and fall were averaged (``tools/driver_waveform.py``, which writes ``src/iffy_effort/templates/driver_waveform.txt``). Each imposed edge is that shape scaled so that its time between the slew thresholds is the Liberty slew, and the falling edge is its mirror. Near that condition a straight ramp of the same slew drives a gate faster than the gate before it does, and with straight ramps the whole-chain rows missed their bound (Design review table, section 4). A slower edge from a gate driving a large load is nearer a straight ramp, and the tables read its delay high. The same shape is given to the sign-off under ``[models] waveform``. It is used at every corner.

The chain bench is the logical-effort experiment. Python writes a Verilog chain of like cells in which every stage drives fanout copies of the same input pin, one of them the next stage, and the last stage drives fanout terminal copies. sta reads the kit Liberty of the corner, logs report_dcalc of every stage at every imposed slew, and writes each chain with write_path_spice. The decks are then repaired as listed below.

============================================================  =================================================================================
hazard (OpenSTA 3.1.0, ngspice 45)                            repair
============================================================  =================================================================================
error 1605 on a subcircuit file whose cells hold subcircuits  sta reads port-only stubs, the deck includes the netlist
pins joined by 0.1 mOhm, a slow or singular operating point   joins written as 1 Ohm
the model file is written as an ``.include``                  sta is given a one-line ``.lib`` file, and the deck's own header holds the models
no path through the transparent latch (error 1931)            the latch chains are written from the project's own template
``-through`` in the path arguments crashes sta                paths named by their ports only
pg pins and side pins tied by sta                             every tie checked against voltage_map and the side state
============================================================  =================================================================================

Every fanout of an arc has a chain deck of its own, and its points set the chain inputs by ``alter`` of their ``pwl`` sources as in the lumped bench. On lpflow_clkinvkapwr_8 one deck with the chains of all fanouts took 192 s for one point, against 5.1 s to 15.6 s for each fanout deck. Fit chains are 3 stages long. The first stage of each chain, driven at a knot or a knot midpoint, gives the points of the chain context, and the later stages run at the chain's own slews. The settling window of a fanout-h deck is (h + 8)/16 of the fanout-8 window. The step limit of a chain deck is a twentieth of the ramp of the fastest expected stage edge, taken as 0.3 times the arc's steady fanout-8 slew times h/8, but never below 2 ps or above 5 ps. Chain decks use ngspice's KLU solver, which took 0.84 to 0.94 of the default solver's median CPU time on the fanout-8 chain decks of lpflow_isobufsrc_4 SLEEP to X at tt, ss and ff and gave the same measures. Lumped decks keep the default solver, because KLU took 1.02 to 1.03 of its median CPU time on the lumped decks of the same arc (KLU solver check, sections 3 and 4, at commit 3e29616 with working-tree changes).

A stage's loads besides the next stage, its fanout − 1 side loads and the last stage's fanout terminal loads, are identical cells on one net with open outputs and the same ties, so they carry identical currents. Each group of k ≥ 2 such loads is written as one instance of a scaled copy of the cell, in which every instance of a kit device (sky130_fd_pr__*) carries m = k, every capacitor is k times its value and every resistor a k-th of it, and the group's join resistor is 1/k Ohm. The copy is generated beside the deck as CELL_mK.spice. A group is merged only when every member has the same cell, the same net on the related pin, the same rail and side ties and the same open pins, and any other group stops the run with the stage named. The fit's chains, the probe chains, the held-out chains and the whole chains of ``chain`` and of the sign-off's rows all merge their loads. The multiplier is never placed on the cell's own instance, because ngspice 45 drops it there for the cell's transistors. ``tests/test_loads.py`` runs the fanout-8 chain decks of inv_1 A to Y and lpflow_isobufsrc_4 SLEEP to X (3 stages, one point at 40 ps) with the loads repeated and merged at tt, ss and ff, and fails if any of the 18 delays and slews of a deck moves by more than 0.01 ps. In one run of those decks at commit fa5159d every figure was equal to the printed precision (0.1 fs), and the merged decks took 0.4 to 0.6 s of ngspice CPU against 1.5 to 2.2 s for inv_1 and 2.7 to 3.4 s against 13.1 to 14.6 s for lpflow_isobufsrc_4. The same test shows that a copy without the first device on the related pin, and a group written as the cell itself with m = 8, both move the figures past 0.01 ps.

The window and step of each lumped point follow its expected output. The probe's fanout-8 chain of the arc gives a stage delay d8 and an output slew s8 at the load 8 Cin. At an input slew t and a load C the expected delay is d8 (0.7 + 0.3 C / 8 Cin) + 0.4 t and the expected output slew is s8 (0.05 + 0.95 C / 8 Cin). The window after the input edge is 1.25 times the expected delay plus two expected slews, less the part of the input edge after its threshold crossing (1.87 t), and never below 0.1 ns. The step limit is the expected output slew over 60, never below 0.25 ps. The corners of the driver waveform are breakpoints, which ngspice steps on whatever the limit, so a fast input edge is resolved by its own corners. The constants were chosen on the settling times and measures of the first full fit of the eight cells (reports/bench.md), and every deck keeps only the node voltages that its measures read.

The enable arc of lpflow_inputisolatch_1 (SLEEP_B to Q, rising_edge) has a bench of its own (``src/iffy_effort/templates/enable.sp``), because a latch that is open at the operating point follows D, and a closed one has two stable states. Each transient starts with SLEEP_B high and D at the old level, closes SLEEP_B with a 20 ps edge, moves D to the new level 400 ps later with a 20 ps edge, and opens SLEEP_B 800 ps after that with the point's edge of the driver waveform. One latch takes D to 1 and gives the rising output, the other takes it to 0 and gives the falling one, each into the point's load. At ss the opening delay still moved by 1.4 ps between 200 and 400 ps of wait after the D edge and by 0.4 ps between 800 ps and 3.2 ns, which set the 800 ps. A point fails, naming it, where Q is not within 2 % of its old level when SLEEP_B begins to rise. The arc takes the slew axis of the cell, the load axis of Q and the windows of the D to Q arc's probe figures, and it has lumped rows only, because a chain through SLEEP_B moves Q one way only (design-review R18). ``tests/test_enable.py`` compares one point with a deck written apart from the bench.

Every bench applies the rules below to every point.

================  ============================================================================================================================================
rule              action
================  ============================================================================================================================================
settling          every output within 2 % of its rail before the next edge, else the point runs again with its window doubled, at most three times
step halving      a point whose transient ngspice stops ("Timestep too small") runs again at half its step, at most twice, then fails with ngspice's own words
lumped time step  on every arc, the fastest input into the largest load runs again at a quarter of its step
chain time step   the first and last fanout decks of every arc run their smallest slew again at a quarter of the step
================  ============================================================================================================================================

A quarter-step rerun must agree with its point within a tenth of the bound of section 2.3, or the fit fails.

2.2 Domain
~~~~~~~~~~

The written domain of every arc is the kit's own. Its slew axis runs from 5 ps to the max_transition of the related input pin and its load axis from 0.5 fF, below the smallest input capacitance of the library, to the max_capacitance of the output pin, both read from the corner's kit Liberty (1.5 ns at every corner, and for example 181.3 fF on inv_1 Y at tt, 115.4 fF at ss and 237.1 fF at ff). The index tops of the kit's tables are not used, because at ss they run to 5.0 ns and to about 3.5 times max_capacitance. A pin without the attribute, or with a value that is not a positive number, stops the fit with the file, cell and pin named. The slew knots double from 5 ps to 640 ps, step by sqrt(2) from there, and end at the top. Every arc of an output shares its load axis.

The textbook fit, tau, the corner ratios and the chain context keep the effort axis of the earlier releases: knots from 5 ps to the first power-of-two multiple of 5 ps that reaches 1.2 times the cell's largest steady fanout-8 slew, and fanouts 1 to 8. Every chain stage must lie inside that axis, or the fit fails.

The points of each arc are fixed by the rules below before any fit is made.

========  ========================================  =============================================================================================================================
set       input slew                                electrical effort h = C/Cin
========  ========================================  =============================================================================================================================
fitted    every knot                                the floor 0.5 fF/Cin, halving powers of 2 above it, then 1, 2, 4, 8, further powers of 2 below the load axis top, and the top
held out  every knot                                geometric midpoints of neighbouring fitted h up to 1 and from 8, then 3, 5, 6, 7
held out  geometric midpoint of each pair of knots  every fitted and held-out h
========  ========================================  =============================================================================================================================

The written range of each cell and corner against the kit's limits, with the held-out worst inside the range of the earlier releases and in the extension, is given in ``reports/domain.md``. Every arc of the eight cells holds its bound over the whole domain at every corner, so max_transition and max_capacitance of every written pin equal the kit's. An arc that missed in part of the extension would be written to the rectangle of a knot and a fitted load that holds the most held-out points, shared by the arcs of the cell for the slew and by the arcs of an output for the load, and would stand on ``signoff/pending`` with its range and error.

2.3 Fits
~~~~~~~~

Every fit is made with lmfit, with each residual divided by its bound, max(5 % of the measured value, 2 ps). The textbook fit is tau (g h + p) + (k + m h) t on fanouts 1 to 8, and tau is the mean of inv_1's delay slopes tau g of rise and fall. The written model is a cubic in sqrt(h) at each slew knot, A + E sqrt(h) + B h + F h^1.5, with the coefficients linear in t between knots. The h^1.5 term was added when the load axis was taken below fanout 1 (``reports/model_form.md``). Beyond fanout 8 the cubic is held at its fanout-8 value and two hinge terms, H (h - 8) + J (sqrt(h) - sqrt(8)), carry the rest, so the model is continuous at fanout 8 and the far loads do not bend the curve below it. On inv_1 and lpflow_isobufsrc_4, one segment with knots of ratio 2 missed the held-out bound by up to 1.52 (tt), 0.83 (ss) and 1.62 (ff), and the segment and the denser knots above 640 ps together held 0.71, 0.55 and 0.86 (``tools/domain_forms.py``, ``reports/domain.md``).

The chain context is fitted in the same form on the first stages of the chains, on fanouts 1, 2, 4 and 8 at the knots, and the same held-out rule applies with fanouts 3, 5, 6 and 7. The pin capacitance per input edge (rise_capacitance, fall_capacitance) is the load per pin at which the lumped model gives the delay of the chain model at fanout 4 and t_ref, kept within a factor of 1.35 of charge over swing.

A cell is written into the library only if every held-out point of every arc, edge, delay and slew is within the bound in both contexts, and only if every timing group that the kit's Liberty gives the cell (arcs, setup, hold, pulse width) is characterised at that corner. Each table of a timing group gains grid points until the bilinear interpolation of the model itself is within a tenth of the bound. A committed fit is read only if it names a cell and corner of the kit, holds every arc of the cell, and was fitted on the current extraction (sha256 of the netlist), and ``fit`` fails with its file named otherwise.

2.4 Latch checks
~~~~~~~~~~~~~~~~

The setup, hold and pulse-width benches of lpflow_inputisolatch_1 (``src/iffy_effort/constraints.py``, ``src/iffy_effort/templates/constraint.sp``) measure every separation between the input threshold crossings of two driver-waveform edges. Each transient starts from its own operating point with SLEEP_B high and D at its old level. Setup is the least separation of a D edge before the falling SLEEP_B at which the D to Q delay, measured from D's crossing, exceeds its flat value by at most the push-out that the corner's kit Liberty gives as violation_delay_degrade_pct in the latch's setup and hold groups (10 % at tt, ss and ff), and Q holds the new level at the end. A missing, garbled or inconsistent value stops the run with the Liberty file named. Hold is the least separation of a D edge after the falling SLEEP_B at which Q stays within 10 % of the swing of its old level and ends there. The pulse width is the least high pulse of SLEEP_B that moves Q to the level D took while the latch was closed, the larger of both levels. Each figure is found by a bisection of a fixed count from a bracket whose ends are checked first, and every open bisection advances by one transient per round. The final interval is below 0.2 ps. A check transient takes its step from its own edges: the expected Q slew of the arc that moves Q, read from the written model of the D to Q or SLEEP_B to Q arc at the transient's slew, over 60, never below 0.25 ps, as the lumped points do (section 2.1), in place of the fixed 0.5 ps of the earlier grid. A deck that ngspice gives up runs again with the step halved, at most twice. The point of each check whose step is finest for its window is run again at a quarter of the step: its figure less a tenth of the bound must still fail and its figure plus a tenth must still pass. The flat D to Q delay of a check depends on the D slew and edge only, because its transient holds the delay and both whole edges before SLEEP_B moves, and a refined fit at tt that simulated a flat at every point gave one flat to the femtosecond at every SLEEP_B slew (6 to 8 of them) of each D slew, so every SLEEP_B slew takes the flat of a 5 ps SLEEP_B edge.
The check grids are SLEEP_B slew by D slew for setup and hold (both D edges) and SLEEP_B slew for the pulse width. Each starts from the two ends of the written slew axis, 5 ps and 1.5 ns, and is refined (``src/iffy_effort/checkgrid.py``): every interval of each axis is judged at its geometric and at its arithmetic midpoint, on the lines of the grid and at every pair of them inside each cell, by a bracket check of two transients (the table's bilinear reading less max(5 %, 2 ps) must fail and the reading plus the bound must pass), and a miss at any of them adds the geometric midpoint of its interval as a grid point, with a figure of its own by bisection. A cell point waits while a point on an edge of its cell misses. The refinement ends when every midpoint holds, and an axis that would need more than 12 points fails naming the check and the interval. The arithmetic midpoints are judged because STA reads a table linearly in slew, so on a wide interval the reading errs most near its arithmetic middle: with the geometric midpoints alone, the tt tables missed at 3 of 1280 quarter points (setup with D falling at SLEEP_B 1.5 ns held 1.00 of the bound at D 20.8 ps and missed by 1.26 at 29.7 and 42.4 ps), and with the cell centres alone the ss tables missed at 1 of 1292 (setup with D rising, SLEEP_B 42.45 ps, D 10.2 ps, where a scan of the cell put the pairs of a geometric and an arithmetic midpoint at 1.25 of the bound). The committed fits of tt and ss (``iffy-effort coefficients --cells tests/cases/latch.txt --corners tt,ss`` on the tree of the commit that adds this paragraph) give the grids below, in ps.

======  =============  ==============================================================  =======================================================
corner  table          SLEEP_B slews                                                   D slews
======  =============  ==============================================================  =======================================================
tt      setup, D rise  5, 86.6, 176.7, 252.3, 360.4, 514.8, 735.3, 1500                5, 86.6, 176.7, 360.4, 514.8, 735.3, 1050.2, 1500
tt      setup, D fall  5, 86.6, 176.7, 360.4, 735.3, 1500                              5, 20.8, 86.6, 360.4, 1500
tt      hold, D rise   5, 20.8, 86.6, 176.7, 252.3, 360.4, 514.8, 735.3, 1500          5, 20.8, 86.6, 176.7, 360.4, 514.8, 735.3, 1050.2, 1500
tt      hold, D fall   5, 86.6, 176.7, 360.4, 735.3, 1500                              5, 20.8, 86.6, 176.7, 360.4, 735.3, 1500
tt      pulse width    5, 86.6, 360.4, 735.3, 1500                                     -
ss      setup, D rise  5, 20.8, 86.6, 176.7, 252.3, 360.4, 514.8, 735.3, 1050.2, 1500  5, 20.8, 86.6, 360.4, 735.3, 1050.2, 1500
ss      setup, D fall  5, 86.6, 360.4, 735.3, 1500                                     5, 86.6, 360.4, 1500
ss      hold, D rise   5, 20.8, 86.6, 176.7, 252.3, 360.4, 514.8, 735.3, 1050.2, 1500  5, 20.8, 86.6, 176.7, 360.4, 514.8, 735.3, 1050.2, 1500
ss      hold, D fall   5, 86.6, 360.4, 735.3, 1050.2, 1500                             5, 86.6, 176.7, 360.4, 735.3, 1500
ss      pulse width    5, 86.6, 360.4, 1500                                            -
======  =============  ==============================================================  =======================================================

The midpoint figures of the same fits are given below per round: the midpoints judged afresh, the misses, and the worst miss at a point that became a grid point, as the distance of its figure from the reading before it in bounds. A miss at an arithmetic midpoint or at a cell point that waited has no figure of its own. The last round of each corner judged every midpoint of the final grids that had not kept its reading, and none missed. Each corner took 100 or 101 rounds of transients, 8180 transients at tt and 8174 at ss, with no deck given up, and the quarter-step checks held (``model.json``, ``iffy-effort fit``'s summary).

======  ======================  ==================  =========================================================
corner  judged per round        misses per round    worst miss with a figure (bounds, point)
======  ======================  ==================  =========================================================
tt      50, 164, 388, 780, 754  39, 90, 160, 78, 0  20.33, setup D rise, SLEEP_B 360.4 ps, D 1.5 ns (round 2)
ss      50, 164, 392, 672, 860  38, 85, 150, 25, 0  11.75, hold D rise, SLEEP_B 735.3 ps, D 1.5 ns (round 3)
======  ======================  ==================  =========================================================

The between-points gate (``iffy-effort checkgate``, ``[[bench]]`` ``checkgate_lpflow_inputisolatch_1``) reads the setup, hold and pulse-width tables of the written Liberty and judges every geometric quarter point of every interval, on the lines of the grid and their pairs inside each cell, points that the refinement never simulated, with the same two-transient bracket check on signoff's own extraction and models. It prints the points checked and failed and every failing point with its reading and both verdicts, and its ``[[spec]]`` rows fail on one failed point or on none checked. Run with ``signoff sim`` on two cores, on the libraries of ``make main`` of the same tree, it checked 1412 points at tt with none failing in 411 s, and 1408 points at ss with none failing in 346 s (on a copy of ``signoff/iffy_effort.toml`` whose gate rows list ss). CI runs it at tt only: the project's CI of the landing of commit 3b75ddc, with the gate at tt, passed in 2554 s, 146 s inside the 45 minute budget, fewer than the 346 s of the gate at ss (``reports/ci_time.md``, ``project:gate:checkgate-ss`` on ``signoff/pending``); clean-clone runs on two cores of the development machine took 54 min 18 s and 59 min 50 s at commits 0fbadf6 and 109b144. The refined grid's cost from an empty cache is in ``reports/constraint_cost.md`` section 7.

The check tables were refined and gated in the ngspice mode of section 2.1. Under the kit's init, at the points tried at ss, the hold table of D rising fails the bound at fast edges on the unsafe side, at its grid points as well as between them, and the setup table of D rising at fast edges and the hold table of D falling at a slow SLEEP_B edge fail it on the safe side. At tt the points tried held in both modes.

At ff the pulse width cannot be found at 1.5 ns of SLEEP_B slew: a high pulse whose threshold crossings meet already stores D, so its bisection has no failing lower end (bracket 0 to 4426.5 ps). The fit records that figure in place of the check tables, and emit-lib leaves the latch out of the ff library with it. A width between threshold crossings has no value below 0, and the kit's pulse widths at slow slews equal its ramp's full swing (0.833 and 2.5 ns at 0.5 and 1.5 ns), so the definition of the check for pulses narrower than their own edges is open on ``signoff/pending``.

signoff's arcs check simulates each written check once, and signoff's reference check puts the written checks 50 % (tt) and 54 % (ss) from the kit's at the median (``make medians`` on the libraries of ``make main`` of the tree of the commit that adds this paragraph) and does not judge them, because their definitions vary. The 3 x 3 grid of 5, 40 and 320 ps with the fixed step, which the fit no longer writes, missed the checks measured at its geometric midpoints by up to 3.42 of the bound at tt, 2.32 at ss and 3.60 at ff (``reports/constraint_grid.md``, made by ``tools/constraint_grid.py``), and cost 656 transients and 204 s of ngspice CPU at tt (``reports/constraint_cost.md``). CI takes the latch from its committed fit, so it runs the benches of the gate only.

2.5 Four sources of a chain stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``iffy-effort compare`` lines up every chain stage that the fit ran with five other figures of the same stage: the chain model at the stage's own input slew and fanout, report_dcalc with the kit's Liberty and with the written one, each at the input slew and load that sta used, and the kit's and the written tables at ngspice's input slew and the stage's delay-equivalent load (``build/compare/sources.csv``, ``reports/sources.md``). report_dcalc minus ngspice is split into three parts that add up to it: the slew that sta propagates, the kit's pin capacitance against the delay-equivalent load, and the kit's table against ngspice. The tables are evaluated as OpenSTA evaluates them, bilinear and extrapolated linearly outside their index, which reproduces report_dcalc's own figure on every logged stage within the digits that sta prints. On the 5-stage fanout-4 chain of inv_1 at tt and 20 ps (``iffy-effort chain sky130_fd_sc_hd__inv_1 --stages 5 --fanout 4 --corner tt --slew 20`` after ``make main`` on the tree of the commit that adds the comparison), report_dcalc gives 367.6 ps against ngspice's 449.1 ps with a rising input: of the -81.4 ps, the slew part is -32.9 ps, the load part +20.3 ps and the table part -68.8 ps. With a falling input it gives 400.9 ps against 509.8 ps: -39.8 ps, +19.3 ps and -88.5 ps. The kit's table is short of ngspice, sta's propagated slews are faster than the chain's own and make it shorter still, and the kit's pin capacitance, larger than the delay-equivalent load, gives some of it back.

3. Figures at tt
----------------

The figures below come from ``make main`` on the tree of the commit that adds them (``build/fit/tt/summary.txt`` and ``build/fit/tt/model.json``). The committed cells enter that run through their committed fits. The reference figures are listed below.

============================  ========
figure                        value
============================  ========
tau                           12.45 ps
t_ref (inv_1 fanout-4 chain)  97.8 ps
============================  ========

The axes of each arc are listed below. Every slew axis starts at 5 ps and every load axis at 0.5 fF. The slew axis follows the largest steady slew of the cell, so both arcs of a cell share it.

====================  =========  ================  ==================  ==================
cell                  arc        steady slew (ps)  slew axis top (ps)  load axis top (fF)
====================  =========  ================  ==================  ==================
inv_1                 A-Y                   242.6                 320               19.37
lpflow_clkinvkapwr_2  A-Y                   199.0                 320               44.03
lpflow_clkinvkapwr_8  A-Y                   199.9                 320              176.70
lpflow_clkbufkapwr_2  A-X                   110.4                 160               18.59
lpflow_inputiso1p_1   A-X                   174.4                 320               12.97
lpflow_inputiso1p_1   SLEEP-X               176.2                 320               12.97
lpflow_inputiso0n_1   A-X                   158.2                 320               13.01
lpflow_inputiso0n_1   SLEEP_B-X             170.2                 320               13.01
lpflow_isobufsrc_4    A-X                   140.7                 640               74.68
lpflow_isobufsrc_4    SLEEP-X               459.3                 640               74.68
====================  =========  ================  ==================  ==================

The effort figures of each arc and edge in the lumped context are listed in the next table, in units of tau. g and p are the textbook fit, g4 and p4 the tangent of the written model at fanout 4 and t_ref. The last two columns give the worst error of the written model on held-out points and of the textbook fit on every point of fanout 1 and up, as shares of the bound.

====================  =========  ====  =====  ====  =====  ====  =====  ========  ========
cell                  arc        edge  qty    g     p      g4    p4     held-out  textbook
====================  =========  ====  =====  ====  =====  ====  =====  ========  ========
inv_1                 A-Y        rise  delay  1.42   1.67  1.53   5.67      0.26      1.98
inv_1                 A-Y        rise  slew   2.01   1.04  1.89   2.42      0.20      0.78
inv_1                 A-Y        fall  delay  0.58   1.25  0.81   3.29      0.55      3.87
inv_1                 A-Y        fall  slew   0.79   0.38  0.75   1.94      0.41      0.90
lpflow_clkinvkapwr_2  A-Y        rise  delay  1.06   1.30  1.23   5.01      0.34      2.55
lpflow_clkinvkapwr_2  A-Y        rise  slew   1.51   0.63  1.41   2.13      0.19      0.78
lpflow_clkinvkapwr_2  A-Y        fall  delay  1.11   1.56  1.29   4.24      0.57      2.88
lpflow_clkinvkapwr_2  A-Y        fall  slew   1.47   0.53  1.37   2.00      0.38      0.89
lpflow_clkinvkapwr_8  A-Y        rise  delay  1.07   1.28  1.24   4.99      0.45      2.56
lpflow_clkinvkapwr_8  A-Y        rise  slew   1.52   0.58  1.42   2.08      0.26      0.78
lpflow_clkinvkapwr_8  A-Y        fall  delay  1.11   1.54  1.30   4.21      0.68      2.91
lpflow_clkinvkapwr_8  A-Y        fall  slew   1.47   0.48  1.38   1.96      0.53      0.90
lpflow_clkbufkapwr_2  A-X        rise  delay  0.73   5.02  0.72   8.19      0.19      0.57
lpflow_clkbufkapwr_2  A-X        rise  slew   0.95   1.15  0.93   1.25      0.05      0.26
lpflow_clkbufkapwr_2  A-X        fall  delay  0.57   6.12  0.58  10.48      0.14      0.46
lpflow_clkbufkapwr_2  A-X        fall  slew   0.60   1.23  0.58   1.39      0.05      0.22
lpflow_inputiso1p_1   A-X        rise  delay  0.99   4.56  0.98   7.28      0.28      1.38
lpflow_inputiso1p_1   A-X        rise  slew   1.35   1.47  1.34   1.52      0.07      0.28
lpflow_inputiso1p_1   A-X        fall  delay  0.76  15.74  0.77  19.67      0.10      0.54
lpflow_inputiso1p_1   A-X        fall  slew   0.58   3.18  0.58   3.36      0.16      0.74
lpflow_inputiso1p_1   SLEEP-X    rise  delay  1.00   4.85  0.99   7.70      0.27      1.29
lpflow_inputiso1p_1   SLEEP-X    rise  slew   1.35   1.49  1.35   1.53      0.06      0.23
lpflow_inputiso1p_1   SLEEP-X    fall  delay  0.77  17.24  0.77  20.70      0.07      0.34
lpflow_inputiso1p_1   SLEEP-X    fall  slew   0.59   3.18  0.58   3.35      0.11      0.56
lpflow_inputiso0n_1   A-X        rise  delay  1.02   6.43  1.01   9.29      0.23      1.02
lpflow_inputiso0n_1   A-X        rise  slew   1.32   1.91  1.32   1.96      0.11      0.20
lpflow_inputiso0n_1   A-X        fall  delay  0.58   8.81  0.58  13.22      0.17      0.60
lpflow_inputiso0n_1   A-X        fall  slew   0.53   1.86  0.52   2.04      0.08      0.53
lpflow_inputiso0n_1   SLEEP_B-X  rise  delay  1.01   6.82  1.00   9.27      0.20      0.73
lpflow_inputiso0n_1   SLEEP_B-X  rise  slew   1.31   1.90  1.31   1.94      0.08      0.20
lpflow_inputiso0n_1   SLEEP_B-X  fall  delay  0.58  10.14  0.59  14.71      0.15      0.53
lpflow_inputiso0n_1   SLEEP_B-X  fall  slew   0.52   1.96  0.51   2.10      0.06      0.53
lpflow_isobufsrc_4    A-X        rise  delay  0.79   7.30  0.80  10.16      0.32      1.84
lpflow_isobufsrc_4    A-X        rise  slew   1.05   2.90  1.05   2.99      0.12      0.63
lpflow_isobufsrc_4    A-X        fall  delay  0.24   9.95  0.32  14.02      0.23      1.44
lpflow_isobufsrc_4    A-X        fall  slew   0.20   2.14  0.21   2.26      0.37      0.88
lpflow_isobufsrc_4    SLEEP-X    rise  delay  2.85   4.94  2.89   8.32      0.30      1.44
lpflow_isobufsrc_4    SLEEP-X    rise  slew   3.89   2.74  3.85   3.26      0.13      0.58
lpflow_isobufsrc_4    SLEEP-X    fall  delay  0.58   1.69  0.77   3.89      0.68      5.41
lpflow_isobufsrc_4    SLEEP-X    fall  slew   0.75   0.84  0.73   2.22      0.46      1.54
====================  =========  ====  =====  ====  =====  ====  =====  ========  ========

The same figures in the chain context are listed below. The last column gives the worst error of the chain model on the later stages of the chains, which run at the chain's own slews and are not held-out points of the fit.

====================  =========  ====  =====  ====  =====  ====  =====  ========  ======
cell                  arc        edge  qty    g     p      g4    p4     held-out  stages
====================  =========  ====  =====  ====  =====  ====  =====  ========  ======
inv_1                 A-Y        rise  delay  1.39   1.51  1.50   5.41      0.22    2.62
inv_1                 A-Y        rise  slew   2.23   0.75  2.05   2.46      0.18    2.53
inv_1                 A-Y        fall  delay  0.45   1.26  0.69   3.12      0.53    1.54
inv_1                 A-Y        fall  slew   0.74   0.27  0.73   1.80      0.25    1.30
lpflow_clkinvkapwr_2  A-Y        rise  delay  1.06   1.17  1.22   4.87      0.27    2.26
lpflow_clkinvkapwr_2  A-Y        rise  slew   1.69   0.29  1.67   1.60      0.36    2.13
lpflow_clkinvkapwr_2  A-Y        fall  delay  0.81   1.55  0.99   3.99      0.38    2.07
lpflow_clkinvkapwr_2  A-Y        fall  slew   1.58   0.08  1.60   1.30      0.39    1.66
lpflow_clkinvkapwr_8  A-Y        rise  delay  1.05   1.14  1.21   4.81      0.27    2.17
lpflow_clkinvkapwr_8  A-Y        rise  slew   1.71   0.21  1.67   1.62      0.37    2.60
lpflow_clkinvkapwr_8  A-Y        fall  delay  0.80   1.53  0.98   3.93      0.39    1.98
lpflow_clkinvkapwr_8  A-Y        fall  slew   1.61  -0.03  1.66   1.18      0.33    1.74
lpflow_clkbufkapwr_2  A-X        rise  delay  0.66   4.96  0.65   8.12      0.17    0.39
lpflow_clkbufkapwr_2  A-X        rise  slew   0.94   0.97  0.93   0.93      0.02    0.15
lpflow_clkbufkapwr_2  A-X        fall  delay  0.45   6.01  0.45  10.35      0.12    0.41
lpflow_clkbufkapwr_2  A-X        fall  slew   0.51   1.22  0.49   1.40      0.05    0.19
lpflow_inputiso1p_1   A-X        rise  delay  0.85   4.48  0.83   7.18      0.26    0.42
lpflow_inputiso1p_1   A-X        rise  slew   1.53   1.09  1.58   0.76      0.33    0.35
lpflow_inputiso1p_1   A-X        fall  delay  0.67  15.56  0.67  19.49      0.09    0.70
lpflow_inputiso1p_1   A-X        fall  slew   0.50   3.11  0.48   3.28      0.13    0.07
lpflow_inputiso1p_1   SLEEP-X    rise  delay  0.84   4.79  0.82   7.63      0.25    0.45
lpflow_inputiso1p_1   SLEEP-X    rise  slew   1.53   1.05  1.59   0.62      0.43    0.45
lpflow_inputiso1p_1   SLEEP-X    fall  delay  0.66  17.07  0.66  20.50      0.06    0.48
lpflow_inputiso1p_1   SLEEP-X    fall  slew   0.51   3.15  0.50   3.31      0.09    0.04
lpflow_inputiso0n_1   A-X        rise  delay  0.89   6.36  0.87   9.20      0.20    0.17
lpflow_inputiso0n_1   A-X        rise  slew   1.31   1.67  1.31   1.49      0.08    0.12
lpflow_inputiso0n_1   A-X        fall  delay  0.51   8.71  0.51  13.11      0.16    0.80
lpflow_inputiso0n_1   A-X        fall  slew   0.47   1.86  0.46   2.04      0.06    0.14
lpflow_inputiso0n_1   SLEEP_B-X  rise  delay  0.87   6.71  0.86   9.15      0.18    0.19
lpflow_inputiso0n_1   SLEEP_B-X  rise  slew   1.42   1.66  1.43   1.41      0.06    0.09
lpflow_inputiso0n_1   SLEEP_B-X  fall  delay  0.50  10.02  0.50  14.59      0.14    0.68
lpflow_inputiso0n_1   SLEEP_B-X  fall  slew   0.45   1.94  0.44   2.08      0.04    0.15
lpflow_isobufsrc_4    A-X        rise  delay  0.75   7.21  0.73  10.13      0.30    0.54
lpflow_isobufsrc_4    A-X        rise  slew   1.04   2.77  1.04   2.77      0.08    0.12
lpflow_isobufsrc_4    A-X        fall  delay  0.28   9.61  0.28  13.91      0.21    1.00
lpflow_isobufsrc_4    A-X        fall  slew   0.20   2.10  0.20   2.27      0.29    0.08
lpflow_isobufsrc_4    SLEEP-X    rise  delay  2.79   4.66  2.84   7.86      0.20    2.40
lpflow_isobufsrc_4    SLEEP-X    rise  slew   4.24   2.46  4.13   3.34      0.07    1.33
lpflow_isobufsrc_4    SLEEP-X    fall  delay  0.45   1.71  0.63   3.78      0.57    1.85
lpflow_isobufsrc_4    SLEEP-X    fall  slew   0.66   0.82  0.66   2.20      0.34    1.38
====================  =========  ====  =====  ====  =====  ====  =====  ========  ======

The pin capacitances are listed below in fF. The fall loads of lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_clkbufkapwr_2 came out below charge over swing by more than the factor 1.35 and are written at that limit, and the last column gives the value before the limit.

====================  =======  ======  ======  ======  =================
cell                  pin      charge  rise    fall    fall before limit
====================  =======  ======  ======  ======  =================
inv_1                 A         2.421   2.269   1.939
lpflow_clkinvkapwr_2  A         5.504   5.303   4.077              4.006
lpflow_clkinvkapwr_8  A        22.088  20.765  16.361             15.675
lpflow_clkbufkapwr_2  A         2.324   2.038   1.721              1.704
lpflow_inputiso1p_1   A         1.614   1.330   1.322
lpflow_inputiso1p_1   SLEEP     1.621   1.319   1.298
lpflow_inputiso0n_1   A         1.626   1.371   1.341
lpflow_inputiso0n_1   SLEEP_B   1.611   1.336   1.310
lpflow_isobufsrc_4    A         2.509   2.268   2.027
lpflow_isobufsrc_4    SLEEP     9.335   8.807   7.356
====================  =======  ======  ======  ======  =================

The textbook form misses the bound on the delay of most arcs, but not at every slew above its first miss. Its misses fall in separate ranges of input slew, and between them are measured slews at which every point of fanouts 1 to 8 lies inside the bound. Each range is written into ``build/fit/CORNER/model.json`` as effort_misses, its lowest and highest missing slew. The ranges at tt are listed below in ps, read from ``build/fit/tt/model.json`` of ``make main`` (``iffy-effort fit --cells tests/cases/ci_sample.txt --committed tests/cases/committed.txt --corners tt,ss,ff``) on the tree of commit 611b353: the CI cells as fitted in that run, the committed cells from their committed fits, which ``make coefficients`` regenerated on the same tree. The slews were measured from 5 to 320 ps, and to 640 ps on lpflow_isobufsrc_4. An arc edge that is not listed holds the bound on delay and slew at every measured slew: both edges of lpflow_clkbufkapwr_2 A to X, lpflow_inputiso0n_1 SLEEP_B to X and lpflow_inputisolatch_1 SLEEP_B to Q, the fall of lpflow_inputiso0n_1 A to X and of lpflow_inputiso1p_1 A to X and SLEEP to X, and the rise of lpflow_inputisolatch_1 D to Q.

======================  =======  ====  =============================  ===========
cell                    arc      edge  delay misses                   slew misses
======================  =======  ====  =============================  ===========
inv_1                   A-Y      rise  56.6 to 160, 320
inv_1                   A-Y      fall  5.0 to 10.0, 40.0 to 320
lpflow_clkinvkapwr_2    A-Y      rise  5.0 to 7.1, 40.0 to 160, 320
lpflow_clkinvkapwr_2    A-Y      fall  5.0 to 10.0, 40.0 to 320
lpflow_clkinvkapwr_8    A-Y      rise  5.0 to 7.1, 40.0 to 160, 320
lpflow_clkinvkapwr_8    A-Y      fall  5.0 to 10.0, 40.0 to 320
lpflow_inputiso0n_1     A-X      rise  113
lpflow_inputiso1p_1     A-X      rise  5.0, 56.6 to 160, 320
lpflow_inputiso1p_1     SLEEP-X  rise  56.6 to 113, 320
lpflow_inputisolatch_1  D-Q      fall                                 5.0 to 320
lpflow_isobufsrc_4      A-X      rise  5.0 to 10.0, 80.0 to 320, 640
lpflow_isobufsrc_4      A-X      fall  5.0, 113 to 226, 640
lpflow_isobufsrc_4      SLEEP-X  rise  640
lpflow_isobufsrc_4      SLEEP-X  fall  5.0 to 14.1, 40.0 to 320, 640  80.0, 640
======================  =======  ====  =============================  ===========

The worst miss is 5.41 of the bound, on lpflow_isobufsrc_4 SLEEP to X fall delay. Effort-based sizing should use the written model (g4, p4) on these cells.

The slew p of inv_1 and lpflow_clkinvkapwr_2 is checked against the intercept of the line through the measured slews at fanouts 1 and 8 (10 ps input). All four lie within 7 % of it (inv_1 rise -1.6 %, fall +6.8 %, lpflow_clkinvkapwr_2 rise +2.0 %, fall -2.8 %), so the miss of inv_1 fall that stood on ``signoff/pending`` is closed.

4. Verification
---------------

The written library is judged by ``signoff run signoff/iffy_effort.toml``, which extracts each cell's layout itself, simulates the library again in ngspice and runs the project's own benches on every cell. The project's checks are listed below.

=======================================  =================================================================================================================================================================
check                                    where
=======================================  =================================================================================================================================================================
held-out points, fresh ngspice, bound 1  ``[[bench]]`` and ``[[spec]]`` rows ``heldout_CELL`` of the eight cells, lumped and chain context (the latch enable arc lumped only)
whole chains, fresh ngspice, 10 %        rows ``chain_model_CELL_ARC`` (chain model) and ``chain_sta_CELL_ARC`` (sta with the written Liberty, at tt and ss) of one bench ``chain_CELL``, a chain through every input pin, 5 stages at fanout 4, both input edges, chains of like cells only
latch checks between points, bound 1     bench ``checkgate_lpflow_inputisolatch_1`` at tt: every quarter point of the written setup, hold and pulse-width grids, two transients each
kit median, 10 %                         check reference on signoff's own C-only extraction
committed sample equals the rebuilt lib  ``[[rebuilt]]`` on ``doc/lib/iffy_effort_tt.lib``
time step                                quarter-step reruns of section 2.1 in every fit
settling and step halving                every point of both benches (section 2.1), ``tests/test_benches.py``
planted faults                           ``[[fault]]`` rows, listed in the fault table below
Yosys mapping                            ``tests/test_yosys_mapping.py``, a small design mapped with abc onto the written library and proved equal to its source
committed fits                           kit cell, corner, arcs and netlist hash checked on every read, ``tests/test_coefficients.py``
unit tests and hand calculations         ``make test``
error histograms                         ``make histograms`` after the sign-off: held-out, whole-chain and kit errors of every corner, each checked against the figure it comes from
=======================================  =================================================================================================================================================================

The error histograms (``iffy-effort histograms``, pictures and CSVs in ``build/plots/``) draw the signed held-out error of both load contexts as a share of the bound, the whole-chain error of the chain model and of sta in %, and the signed error of every delay and slew entry of each written library against the kit's table, per corner and table kind. The held-out errors come from the fit's own rows, and the largest of each cell must equal the held-out worst of its fit. The whole-chain errors come from the point lines of the sign-off's whole-chain benches, whose worst must equal the figure that signoff judged. The kit errors come from signoff's entry tables of the corners run, whose median must match signoff's kit median within 0.01 percentage points. ``reports/kit_errors.md`` gives the median absolute and signed error per cell and table kind of one CI run. It is a figure for the designer and gates nothing.

The six planted faults are listed below.

===========================  ===================================================================================  ===============================================
fault                        planted                                                                              caught by
===========================  ===================================================================================  ===============================================
clkinvkapwr_2_pullup_length  channel length of the three pull-up transistors doubled in the project's extraction  arcs, lpflow_clkinvkapwr_2 A-Y rise delay
tau_in_ns                    tau printed in ns under a ps label                                                   ``tests/test_hand.py``, hand calculation of tau
clkinvkapwr_8_sense          timing_sense positive_unate on every arc of lpflow_clkinvkapwr_8                     liberty, senses of lpflow_clkinvkapwr_8
isobufsrc_4_swap             rise and fall tables of lpflow_isobufsrc_4 SLEEP to X exchanged                      arcs, lpflow_isobufsrc_4 SLEEP-X rise delay
band_minmax                  lower and upper edge of the corner-sensitivity band exchanged                        ``tests/test_compare.py``, band verdict of every arc
merged_loads_multiplier      kit devices of the scaled copy of a merged load group written without m              ``tests/test_loads.py``, inv_1 A-Y at tt, merged against repeated loads
===========================  ===================================================================================  ===============================================

The sign-off figures come from ``signoff run signoff/iffy_effort.toml`` as ``.ci/run`` ran it on a fresh clone of commit 0fbadf6, restricted to two cores. Its last line was SIGNOFF PASS: rebuilt 1 of 1, liberty 56 of 56, reference 2 of 2, logic 16 of 16, arcs 226 of 226, spec 32 of 32 and faults 6 of 6 items passed, with lpflow_inputisolatch_1 in the tt and ss libraries. ``signoff/pending`` still holds the rows that signoff has no item for (the ff corner and the latch at ff among them), so no release is cut. The kit median on the extracted netlists (check reference) is 6.89 % over 7640 entries at tt and 9.26 % over 6160 entries at ss, against a bound of 10 %, the latch's arcs included; the latch's checks were 50 % (tt) and 54 % (ss) from the kit's at the median, which signoff reports and does not judge. ``make medians`` in the same run measured 15.42 % at ff over 8208 entries, so that library is written and left out. check faults caught all six faults. The between-points gate checked 1412 quarter points of the latch's check tables at tt and none failed. The median on the kit's plain netlists is reported in ``reports/kit_median.md`` for an earlier tree. The held-out and whole-chain rows of check spec are listed below per cell and arc (``build/signoff/iffy_effort/spec/values.csv``). ho is the held-out figure of the cell as a share of the bound over the whole written domain, cm the worst whole-chain error of the chain model against ngspice in %, and sta the same for sta with the written Liberty, which only the signed corners have. Each arc has a chain of its own through its input pin, and the latch's SLEEP_B to Q arc has lumped held-out rows only. Every figure but the latch's sta row equals that of the run at e64eb98 to the digits shown. ``.ci/run`` on a fresh clone of commit 034fac0 ended with the same last line, the same item counts and kit medians, and the same ``values.csv`` byte for byte.

======================  ============  ======  ======  ======  ======  ======  ======  =======  =======
cell                    arc            ho tt   ho ss   ho ff   cm tt   cm ss   cm ff   sta tt   sta ss
======================  ============  ======  ======  ======  ======  ======  ======  =======  =======
inv_1                   A to Y        0.7013  0.5494  0.7461    2.25    2.80    2.66     5.70     6.96
lpflow_clkinvkapwr_2    A to Y        0.6604  0.4848  0.6774    1.86    2.45    2.90     7.23     8.79
lpflow_clkinvkapwr_8    A to Y        0.8219  0.5753  0.8005    1.71    2.04    2.55     7.55     9.40
lpflow_clkbufkapwr_2    A to X        0.3912  0.2337  0.4503    1.61    1.94    0.97     2.12     2.55
lpflow_inputiso1p_1     A to X        0.4341  0.2590  0.4979    2.42    2.25    2.65     3.90     4.44
lpflow_inputiso1p_1     SLEEP to X                              1.72    2.65    1.70     3.98     4.45
lpflow_inputiso0n_1     A to X        0.3610  0.2023  0.4556    1.71    1.16    2.23     1.30     1.43
lpflow_inputiso0n_1     SLEEP_B to X                            1.49    0.93    2.04     2.34     2.38
lpflow_isobufsrc_4      A to X        0.6841  0.5207  0.8555    2.00    1.55    2.24     1.47     1.76
lpflow_isobufsrc_4      SLEEP to X                              1.86    2.61    1.98     3.12     3.47
lpflow_inputisolatch_1  D to Q        0.2571  0.2196  0.4430    1.94    1.96    1.77     1.39     1.51
======================  ============  ======  ======  ======  ======  ======  ======  =======  =======
