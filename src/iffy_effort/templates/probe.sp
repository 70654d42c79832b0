* iffy-effort input capacitance and steady-slew chains: @CELL@ at @CORNER@
*@section deck
@HEADER@

* supplies and bias, from voltage_map
@RAILS@

* scaled copies of the cell for merged load groups, generated beside the deck
@COPIES@

@BLOCKS@

.control
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
echo "iffy done"
quit
.endc
.end
*@section source
v@NODE@ @NODE@ 0 pwl(0 0 @START@ 0 @RISE_END@ @VIN@ @FALL_START@ @VIN@ @FALL_END@ 0)
*@section instance
x@NAME@ @CONNECTIONS@ @CELL@
*@section cin_measure
meas tran q@ID@_rise integ i(v@NODE@) from=@FROM1@ to=@TO1@
meas tran q@ID@_fall integ i(v@NODE@) from=@FROM2@ to=@TO2@
echo "iffy @ID@ q_rise $&q@ID@_rise"
echo "iffy @ID@ q_fall $&q@ID@_fall"
*@section chain_measure
meas tran sr@ID@ trig v(@NODE@) val=@LOW_RISE@ rise=1 targ v(@NODE@) val=@UP_RISE@ rise=1
meas tran sf@ID@ trig v(@NODE@) val=@UP_FALL@ fall=1 targ v(@NODE@) val=@LOW_FALL@ fall=1
meas tran v@ID@_1 find v(@NODE@) at=@SETTLE1@
meas tran v@ID@_2 find v(@NODE@) at=@SETTLE2@
echo "iffy @ID@ slew_rise $&sr@ID@"
echo "iffy @ID@ slew_fall $&sf@ID@"
echo "iffy @ID@ v_1 $&v@ID@_1"
echo "iffy @ID@ v_2 $&v@ID@_2"
*@section chain_delay
meas tran dr@ID@ trig v(@IN@) val=@VIN_RISE@ rise=1 targ v(@OUT@) val=@VOUT_RISE@ @OUT_RISE@=1
meas tran df@ID@ trig v(@IN@) val=@VIN_FALL@ fall=1 targ v(@OUT@) val=@VOUT_FALL@ @OUT_FALL@=1
echo "iffy @ID@ delay_rise $&dr@ID@"
echo "iffy @ID@ delay_fall $&df@ID@"
