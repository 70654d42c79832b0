* iffy-effort lumped-load bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
*@section deck
@HEADER@

* supplies and bias, from voltage_map
@RAILS@

* related pin: one edge of the driver waveform per transient, set per point and edge
vrel rel 0 pwl(@SOURCE@)

* one cell per sensitising side state
@DUTS@

.control
@SAVES@
@POINTS@
echo "iffy done"
quit
.endc
.end
*@section dut
xdut@STATE@ @CONNECTIONS@ @CELL@
cload@STATE@ out@STATE@ 0 @LOAD@
*@section load
alter cload@STATE@ = @LOAD@
*@section edge
alter @vrel[pwl] = [ @SOURCE@ ]
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
*@section measure
meas tran d@STATE@_@EDGE_OUT@ trig v(rel) val=@VIN@ @EDGE_IN@=1 targ v(out@STATE@) val=@VOUT@ @EDGE_OUT@=1
meas tran s@STATE@_@EDGE_OUT@ trig v(out@STATE@) val=@SLEW_FROM@ @EDGE_OUT@=1 targ v(out@STATE@) val=@SLEW_TO@ @EDGE_OUT@=1
meas tran v@STATE@_@ORDER@ find v(out@STATE@) at=@SETTLE@
echo "iffy @POINT@ d@STATE@_@EDGE_OUT@ $&d@STATE@_@EDGE_OUT@"
echo "iffy @POINT@ s@STATE@_@EDGE_OUT@ $&s@STATE@_@EDGE_OUT@"
echo "iffy @POINT@ v@STATE@_@ORDER@ $&v@STATE@_@ORDER@"
