* iffy-effort chain bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@, fanouts @FANOUTS@, @STAGES@ stages
*@section deck
@HEADER@
* KLU solver: 0.84 to 0.94 of the default solver's median CPU time, with the same measures, on the
* fanout-8 chain decks of lpflow_isobufsrc_4 SLEEP to X at tt, ss and ff (tools/solver_check.py,
* reports/solver.md)
.option klu

* scaled copies of the cell for merged load groups, generated beside the deck
@COPIES@

* chain inputs: one edge of the driver waveform per transient, set per point and edge
@SOURCES@

* chains from write_path_spice, pins joined by 1 Ohm
@CHAINS@

.control
@SAVES@
@POINTS@
echo "iffy done"
quit
.endc
.end
*@section source
v@PORT@ @PORT@ 0 pwl(@VALUES@)
*@section alter
alter @v@PORT@[pwl] = [ @VALUES@ ]
*@section edge
@ALTERS@
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
*@section measure
meas tran d@ID@_@ORDER@ trig v(@IN@) val=@VIN@ @EDGE_IN@=1 targ v(@OUT@) val=@VOUT@ @EDGE_OUT@=1
meas tran i@ID@_@ORDER@ trig v(@IN@) val=@IN_FROM@ @EDGE_IN@=1 targ v(@IN@) val=@IN_TO@ @EDGE_IN@=1
meas tran o@ID@_@ORDER@ trig v(@OUT@) val=@OUT_FROM@ @EDGE_OUT@=1 targ v(@OUT@) val=@OUT_TO@ @EDGE_OUT@=1
meas tran v@ID@_@ORDER@ find v(@OUT@) at=@SETTLE@
echo "iffy @POINT@ d@ID@_@ORDER@ $&d@ID@_@ORDER@"
echo "iffy @POINT@ i@ID@_@ORDER@ $&i@ID@_@ORDER@"
echo "iffy @POINT@ o@ID@_@ORDER@ $&o@ID@_@ORDER@"
echo "iffy @POINT@ v@ID@_@ORDER@ $&v@ID@_@ORDER@"
