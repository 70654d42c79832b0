* iffy-effort lumped-load bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
*@section deck
@HEADER@

* supplies and bias, from voltage_map
@RAILS@

* related pin: one rising and one falling edge of the driver waveform, set per point
vrel rel 0 pwl(@SOURCE@)

* one cell per sensitising side state
@DUTS@

.control
@POINTS@
echo "iffy done"
quit
.endc
.end
*@section dut
xdut@STATE@ @CONNECTIONS@ @CELL@
cload@STATE@ out@STATE@ 0 @LOAD@
*@section point
alter @vrel[pwl] = [ @SOURCE@ ]
@LOADS@
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
*@section load
alter cload@STATE@ = @LOAD@
*@section measure
meas tran d@STATE@_@EDGE1@ trig v(rel) val=@VIN_RISE@ rise=1 targ v(out@STATE@) val=@VOUT1@ @EDGE1@=1
meas tran s@STATE@_@EDGE1@ trig v(out@STATE@) val=@SLEW1_FROM@ @EDGE1@=1 targ v(out@STATE@) val=@SLEW1_TO@ @EDGE1@=1
meas tran v@STATE@_1 find v(out@STATE@) at=@SETTLE1@
meas tran d@STATE@_@EDGE2@ trig v(rel) val=@VIN_FALL@ fall=1 targ v(out@STATE@) val=@VOUT2@ @EDGE2@=1
meas tran s@STATE@_@EDGE2@ trig v(out@STATE@) val=@SLEW2_FROM@ @EDGE2@=1 targ v(out@STATE@) val=@SLEW2_TO@ @EDGE2@=1
meas tran v@STATE@_2 find v(out@STATE@) at=@SETTLE2@
echo "iffy @POINT@ d@STATE@_@EDGE1@ $&d@STATE@_@EDGE1@"
echo "iffy @POINT@ s@STATE@_@EDGE1@ $&s@STATE@_@EDGE1@"
echo "iffy @POINT@ v@STATE@_1 $&v@STATE@_1"
echo "iffy @POINT@ d@STATE@_@EDGE2@ $&d@STATE@_@EDGE2@"
echo "iffy @POINT@ s@STATE@_@EDGE2@ $&s@STATE@_@EDGE2@"
echo "iffy @POINT@ v@STATE@_2 $&v@STATE@_2"
