iffy_effort library datasheet
=============================

1. Library
----------

The iffy_effort libraries are NLDM Liberty files made from a fitted model of the project's own ngspice runs on the kit's sky130_fd_sc_hd netlists, with the combined sky130 device models. The header of each library is copied by value from the kit Liberty of its corner, and the tables are the fitted lumped-load model sampled on the library's own grid. No kit table is copied.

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

A probe deck per cell measures the input capacitance of every pin as charge over swing and the steady output slew of a 4-stage chain of the cell at fanout 8, each stage loaded by real copies of its own input pin. inv_1 also gets a fanout-4 chain, whose steady slew is the reference slew t_ref. The lumped-load bench then drives the related pin with a straight ramp and loads the output with a capacitor, and measures both output edges in one transient per point. One ngspice process runs all points of an arc through ``alterparam``, ``reset`` and ``tran``, each process in its own folder with ``set num_threads=1``.

2.2 Domain
~~~~~~~~~~

The input-slew axis runs from 10 ps to the first power-of-two multiple of 10 ps that reaches 1.2 times the steady fanout-8 slew, and its knots are that series. The load axis of an output runs from 0.5 fF, below the smallest input capacitance of the library, to 8 times the largest input capacitance of the arcs on that output.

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

A cell is written into the library only if every held-out point of every arc, edge, delay and slew is within the bound, and only if every timing group that the kit's Liberty gives the cell (arcs, setup, hold, pulse width) is characterised at that corner. Each table of a timing group gains grid points until the bilinear interpolation of the model itself is within a tenth of the bound.

3. Figures at tt
----------------

The figures below come from ``make main`` on the tree of the commit that adds them (``build/fit/tt/summary.txt`` and ``model.json``).

==========================================  ==============
figure                                      value
==========================================  ==============
tau                                         10.26 ps
t_ref (inv_1 fanout-4 chain)                77.1 ps
inv_1 A, charge over swing                  2.056 fF
lpflow_clkinvkapwr_2 A, charge over swing   4.494 fF
inv_1 steady fanout-8 slew                  198.1 ps
lpflow_clkinvkapwr_2 steady fanout-8 slew   155.5 ps
slew axis, both cells                       10 ps to 320 ps
load axis inv_1 Y                           0.5 fF to 16.45 fF
load axis lpflow_clkinvkapwr_2 Y            0.5 fF to 35.95 fF
==========================================  ==============

The effort figures of each arc and edge are listed in the next table, in units of tau. g and p are the textbook fit, g4 and p4 the tangent of the written model at fanout 4 and t_ref. The last two columns give the worst error of the written model on held-out points and of the textbook fit on every point of fanout 1 and up, as shares of the bound.

=======================  ======  =====  ====  ====  ====  ====  ========  ========
cell                     edge    qty    g     p     g4    p4    held-out  textbook
=======================  ======  =====  ====  ====  ====  ====  ========  ========
inv_1                    rise    delay  1.46  1.26  1.45  4.53  0.36      2.24
inv_1                    rise    slew   2.11  0.17  2.01  0.88  0.48      1.88
inv_1                    fall    delay  0.54  1.40  0.74  3.01  0.51      3.76
inv_1                    fall    slew   0.78  0.12  0.66  1.58  0.40      1.84
lpflow_clkinvkapwr_2     rise    delay  1.02  1.16  1.08  4.28  0.39      2.81
lpflow_clkinvkapwr_2     rise    slew   1.51  0.10  1.37  1.11  0.48      1.86
lpflow_clkinvkapwr_2     fall    delay  1.06  1.49  1.16  3.66  0.52      3.26
lpflow_clkinvkapwr_2     fall    slew   1.44  0.07  1.31  1.17  0.52      1.84
=======================  ======  =====  ====  ====  ====  ====  ========  ========

The slew p figures lie within their own standard error of zero. They also miss the intercept of the line through the measured slews at fanouts 1 and 8 (10 ps input) by 21 to 41 %, because output slew is not linear in fanout, so they describe the fit and not the cell (``project:test:slew-p-two-point``).

The textbook form misses the bound on every arc. Its misses start at the 10 ps knot on all but inv_1's rise delay, which holds below 80 ps, because a slew term linear over 10 ps to 320 ps cannot follow the measured delays. Effort-based sizing should use the written model (g4, p4) on these cells.

4. Verification
---------------

The written library is judged by ``signoff run signoff/iffy_effort.toml``, which simulates it again in ngspice and runs the project's held-out bench on each cell. The project's own checks are listed below.

========================================  ==============================================================
check                                     where
========================================  ==============================================================
held-out points, fresh ngspice, bound 1   ``[[bench]]`` and ``[[spec]]`` rows ``heldout_CELL``
committed sample equals the rebuilt lib   ``[[rebuilt]]`` on ``doc/lib/iffy_effort_tt.lib``
time step                                 one point per cell rerun at a quarter step, within a tenth of the bound
settling                                  every output within 2 % of its rail before the next edge, else the point runs again with its window doubled, at most three times
planted netlist fault                     ``[[fault]]`` clkinvkapwr_2_pullup_length
unit tests and hand calculations          ``make test``
========================================  ==============================================================
