* iffy-effort lumped-load bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
*@section deck
@HEADER@
.param iffy_slew=10p iffy_load=1f iffy_wait=1n

* supplies and bias, from voltage_map
@RAILS@

* related pin: one rising and one falling edge of the driver waveform
vrel rel 0 @SOURCE@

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
cload@STATE@ out@STATE@ 0 {iffy_load}
*@section point
alterparam iffy_slew=@SLEW@
alterparam iffy_load=@LOAD@
alterparam iffy_wait=@WAIT@
reset
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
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
