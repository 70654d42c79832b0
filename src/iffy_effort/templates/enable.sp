* iffy-effort enable bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
*@section deck
@HEADER@

* supplies and bias, from voltage_map
@RAILS@

* enable: open at the operating point, then closed, then one opening edge of the driver waveform per transient
vrel rel 0 pwl(@SOURCE@)

* one latch per output edge, its data moved to the new level while the enable is closed
@DUTS@

.control
@SAVES@
@POINTS@
echo "iffy done"
quit
.endc
.end
*@section dut
vdata@STATE@ data@STATE@ 0 pwl(@DATA@)
xdut@STATE@ @CONNECTIONS@ @CELL@
cload@STATE@ out@STATE@ 0 @LOAD@
*@section load
alter cload@STATE@ = @LOAD@
*@section edge
alter @vrel[pwl] = [ @SOURCE@ ]
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
*@section measure
meas tran h@STATE@ find v(out@STATE@) at=@OPEN@
meas tran d@STATE@_@EDGE_OUT@ trig v(rel) val=@VIN@ @EDGE_IN@=1 targ v(out@STATE@) val=@VOUT@ @EDGE_OUT@=1
meas tran s@STATE@_@EDGE_OUT@ trig v(out@STATE@) val=@SLEW_FROM@ @EDGE_OUT@=1 targ v(out@STATE@) val=@SLEW_TO@ @EDGE_OUT@=1
meas tran v@STATE@_1 find v(out@STATE@) at=@SETTLE@
echo "iffy @POINT@ h@STATE@ $&h@STATE@"
echo "iffy @POINT@ d@STATE@_@EDGE_OUT@ $&d@STATE@_@EDGE_OUT@"
echo "iffy @POINT@ s@STATE@_@EDGE_OUT@ $&s@STATE@_@EDGE_OUT@"
echo "iffy @POINT@ v@STATE@_1 $&v@STATE@_1"
