iffy_effort library datasheet
=============================

1. Library
----------

The iffy_effort libraries are NLDM Liberty files made from a fitted model of the project's own ngspice runs on the kit's sky130_fd_sc_hd netlists, with the combined sky130 device models. The header of each library is copied by value from the kit Liberty of its corner, and the tables are the fitted lumped-load model sampled on the library's own grid. Every input edge of the characterisation has the driver waveform of section 2.1. rise_capacitance and fall_capacitance are the delay-equivalent loads of the chain context. No kit table is copied.

The release contents are given in the table below. Every other cell and corner of the study stands on ``signoff/pending``.

=======================================  ======  ========  ===============================
cell                                     corner  arcs      role
=======================================  ======  ========  ===============================
sky130_fd_sc_hd__inv_1                   tt      A to Y    reference for tau
sky130_fd_sc_hd__lpflow_clkinvkapwr_2    tt      A to Y    first cell, netlist fault
=======================================  ======  ========  ===============================

The tt conventions are read from the header of sky130_fd_sc_hd__tt_025C_1v80 and are listed below.

==========================  ==========================================
convention                  value
==========================  ==========================================
conditions                  tt_025C_1v80, 1.80 V, 25 C
delay thresholds            50 % of the swing, input and output
slew thresholds             20 % to 80 %, slew_derate_from_library 1.0
units                       1 ns, 1 pF, 1 V, 1 nW
rails                       every pg_pin at its voltage_map value (KAPWR, VPWR, VPB 1.80 V)
==========================  ==========================================

2. Method
---------

2.1 Benches
~~~~~~~~~~~

A probe deck per cell measures the input capacitance of every pin as charge over swing and the steady output slew of a 4-stage chain of the cell at fanout 8, each stage loaded by real copies of its own input pin. inv_1 also gets a fanout-4 chain, whose steady slew is the reference slew t_ref. The lumped-load bench then drives the related pin with the driver waveform and loads the output with a capacitor, and measures both output edges in one transient per point. One ngspice process runs all points of an arc through ``alterparam``, ``reset`` and ``tran``, each process in its own folder with ``set num_threads=1``.

The driver waveform is the shape of a real gate output. It was measured at the third stage input of a 5-stage fanout-4 chain of inv_1 at tt, normalised to its own 20 % to 80 % time, and rise and fall were averaged (``tools/driver_waveform.py``, which writes ``src/iffy_effort/templates/driver_waveform.txt``). Each imposed edge is that shape scaled so that its time between the slew thresholds is the Liberty slew, and the falling edge is its mirror. A straight ramp of the same slew drives a gate faster than the gate before it does, and models made with ramps missed 5-stage chains by 9 % to 15 % (section 4 of the design review table). The same shape is given to the sign-off under ``[models] waveform``. It is used at every corner.

The chain bench is the logical-effort experiment. Python writes a Verilog chain of like cells in which every stage drives fanout copies of the same input pin, one of them the next stage, and the last stage drives fanout terminal copies. sta reads the kit Liberty of the corner, logs report_dcalc of every stage at every imposed slew, and writes each chain with write_path_spice. The decks are then repaired as listed below and joined into one deck per arc that holds the chains of fanouts 1 to 8 as separate, unconnected chains.

===============================================================  ==============================================================
hazard (OpenSTA 3.1.0, ngspice 45)                               repair
===============================================================  ==============================================================
error 1605 on a subcircuit file whose cells hold subcircuits     sta reads port-only stubs, the deck includes the netlist
pins joined by 0.1 mOhm, a slow or singular operating point      joins written as 1 Ohm
the model file is written as an ``.include``                     sta is given a one-line ``.lib`` file, and the deck's own header holds the models
no path through the transparent latch (error 1931)               the latch chains are written from the project's own template
``-through`` in the path arguments crashes sta                   paths named by their ports only
pg pins and side pins tied by sta                                every tie checked against voltage_map and the side state
===============================================================  ==============================================================

Fit chains are 3 stages long and run at a 2 ps step limit. The first stage of each chain, driven at a knot or a knot midpoint, gives the points of the chain context, and the later stages run at the chain's own slews. One point per cell is run again at a quarter of the step.

2.2 Domain
~~~~~~~~~~

The input-slew axis runs from 5 ps to the first power-of-two multiple of 5 ps that reaches 1.2 times the steady fanout-8 slew, and its knots are that series. It starts at 5 ps because the fanout-1 chain of inv_1 gives 9.69 ps at tt, and every chain stage must lie inside the axis. The load axis of an output runs from 0.5 fF, below the smallest input capacitance of the library, to 8 times the largest input capacitance of the arcs on that output.

The points of each arc are fixed by the rules below before any fit is made.

=============  =====================================================  ===========================================
set            input slew                                             electrical effort h = C/Cin
=============  =====================================================  ===========================================
fitted         every knot                                             the floor 0.5 fF/Cin, halving powers of 2 above it, then 1, 2, 4, 8
held out       every knot                                             geometric midpoints below 1, then 3, 5, 6, 7
held out       geometric midpoint of each pair of knots               every fitted and held-out h
=============  =====================================================  ===========================================

2.3 Fits
~~~~~~~~

Every fit is made with lmfit, with each residual divided by its bound, max(5 % of the measured value, 2 ps). The textbook fit is tau (g h + p) + (k + m h) t on fanouts 1 to 8, and tau is the mean of inv_1's delay slopes tau g of rise and fall. The written model is a cubic in sqrt(h) at each slew knot, A + E sqrt(h) + B h + F h^1.5, with the coefficients linear in t between knots. The h^1.5 term was added when the load axis was taken below fanout 1 (``reports/model_form.md``).

The chain context is fitted in the same form on the first stages of the chains, on fanouts 1, 2, 4 and 8 at the knots, and the same held-out rule applies with fanouts 3, 5, 6 and 7. The pin capacitance per input edge (rise_capacitance, fall_capacitance) is the load per pin at which the lumped model gives the delay of the chain model at fanout 4 and t_ref, kept within a factor of 1.35 of charge over swing.

A cell is written into the library only if every held-out point of every arc, edge, delay and slew is within the bound in both contexts, and only if every timing group that the kit's Liberty gives the cell (arcs, setup, hold, pulse width) is characterised at that corner. Each table of a timing group gains grid points until the bilinear interpolation of the model itself is within a tenth of the bound.

3. Figures at tt
----------------

The figures below come from ``make main`` on the tree of the commit that adds them (``build/fit/tt/summary.txt`` and ``model.json``).

==========================================  ==============
figure                                      value
==========================================  ==============
tau                                         10.45 ps
t_ref (inv_1 fanout-4 chain)                77.1 ps
inv_1 A, charge over swing                  2.056 fF
lpflow_clkinvkapwr_2 A, charge over swing   4.494 fF
inv_1 steady fanout-8 slew                  198.1 ps
lpflow_clkinvkapwr_2 steady fanout-8 slew   155.5 ps
slew axis, both cells                       5 ps to 320 ps
load axis inv_1 Y                           0.5 fF to 16.45 fF
load axis lpflow_clkinvkapwr_2 Y            0.5 fF to 35.95 fF
==========================================  ==============

The effort figures of each arc and edge in the lumped context are listed in the next table, in units of tau. g and p are the textbook fit, g4 and p4 the tangent of the written model at fanout 4 and t_ref. The last two columns give the worst error of the written model on held-out points and of the textbook fit on every point of fanout 1 and up, as shares of the bound.

=======================  ======  =====  ====  =====  ====  ====  ========  ========
cell                     edge    qty    g     p      g4    p4    held-out  textbook
=======================  ======  =====  ====  =====  ====  ====  ========  ========
inv_1                    rise    delay  1.44   1.36  1.54  5.05  0.27      2.43
inv_1                    rise    slew   2.02   0.45  1.90  1.79  0.23      0.77
inv_1                    fall    delay  0.56   1.28  0.81  2.99  0.58      4.29
inv_1                    fall    slew   0.79   0.18  0.75  1.60  0.39      1.35
lpflow_clkinvkapwr_2     rise    delay  1.02   1.19  1.19  4.55  0.34      2.93
lpflow_clkinvkapwr_2     rise    slew   1.46   0.34  1.37  1.77  0.32      0.78
lpflow_clkinvkapwr_2     fall    delay  1.07   1.46  1.25  3.82  0.58      3.43
lpflow_clkinvkapwr_2     fall    slew   1.42   0.23  1.32  1.62  0.36      0.88
=======================  ======  =====  ====  =====  ====  ====  ========  ========

The same figures in the chain context are listed below. The last column gives the worst error of the chain model on the later stages of the chains, which run at the chain's own slews and are not held-out points of the fit.

=======================  ======  =====  ====  =====  ====  ====  ========  ========
cell                     edge    qty    g     p      g4    p4    held-out  stages  
=======================  ======  =====  ====  =====  ====  ====  ========  ========
inv_1                    rise    delay  1.48   1.04  1.60  4.55  0.25      2.35
inv_1                    rise    slew   2.22   0.22  2.05  1.83  0.17      2.54
inv_1                    fall    delay  0.44   1.29  0.69  2.75  0.52      1.23
inv_1                    fall    slew   0.83  -0.09  0.84  1.24  0.34      2.21
lpflow_clkinvkapwr_2     rise    delay  1.09   0.99  1.25  4.37  0.25      1.81
lpflow_clkinvkapwr_2     rise    slew   1.59   0.18  1.47  1.70  0.19      2.29
lpflow_clkinvkapwr_2     fall    delay  0.77   1.47  0.97  3.51  0.46      1.89
lpflow_clkinvkapwr_2     fall    slew   1.55  -0.18  1.55  1.14  0.25      2.45
=======================  ======  =====  ====  =====  ====  ====  ========  ========

The pin capacitances are listed below in fF. The fall load of lpflow_clkinvkapwr_2 came out below charge over swing by more than the factor 1.35 and is written at that limit.

=======================  ===  ======  ======  ======  ==============
cell                     pin  charge  rise    fall    fall, unkept
=======================  ===  ======  ======  ======  ==============
inv_1                    A     2.056   1.972   1.616   1.616
lpflow_clkinvkapwr_2     A     4.494   4.546   3.329   3.241
=======================  ===  ======  ======  ======  ==============

The slew p figures lie close to their own standard error. The slew p of inv_1 fall also misses the intercept of the line through the measured slews at fanouts 1 and 8 (10 ps input) by 26 %, because output slew is not linear in fanout, so it describes the fit and not the cell (``project:test:slew-p-two-point``). The other three slew p figures lie within 5 % to 13 % of that intercept.

The textbook form misses the bound on the delay of every arc, from the first knot (5 ps) up, because a slew term linear over 5 ps to 320 ps cannot follow the measured delays. On the output slew it holds the bound on three of the four arc edges and misses inv_1 fall above 320 ps. Effort-based sizing should use the written model (g4, p4) on these cells.

The whole-chain figures of the sign-off rows are given in ``reports/whole_chain_tt.md``.

4. Verification
---------------

The written library is judged by ``signoff run signoff/iffy_effort.toml``, which simulates it again in ngspice and runs the project's held-out bench on each cell. The project's own checks are listed below.

========================================  ==============================================================
check                                     where
========================================  ==============================================================
held-out points, fresh ngspice, bound 1   ``[[bench]]`` and ``[[spec]]`` rows ``heldout_CELL``, lumped and chain context
whole chains, fresh ngspice, 10 %         rows ``chain_model_CELL`` (chain model) and ``chain_sta_CELL`` (sta with the written Liberty)
committed sample equals the rebuilt lib   ``[[rebuilt]]`` on ``doc/lib/iffy_effort_tt.lib``
time step                                 one lumped point and one chain slew per cell rerun at a quarter step, within a tenth of the bound
settling                                  every output within 2 % of its rail before the next edge, else the point runs again with its window doubled, at most three times
planted netlist fault                     ``[[fault]]`` clkinvkapwr_2_pullup_length
unit tests and hand calculations          ``make test``
========================================  ==============================================================
