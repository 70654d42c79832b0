* iffy-effort latch constraint bench: @CELL@ @BENCH@ at @CORNER@
*@section deck
@HEADER@

* supplies and bias, from voltage_map
@RAILS@

* data and enable: one pwl each, set per transient
vdata data 0 pwl(@DATA@)
vsleep sleep 0 pwl(@SLEEP@)

xdut @CONNECTIONS@ @CELL@
cload q 0 @LOAD@

.control
save v(data) v(sleep) v(q)
@TRANSIENTS@
echo "iffy done"
quit
.endc
.end
*@section transient
alter @vdata[pwl] = [ @DATA@ ]
alter @vsleep[pwl] = [ @SLEEP@ ]
tran @STEP@ @STOP@ 0 @STEP@
meas tran q0 find v(q) at=@BEFORE@
meas tran qend find v(q) at=@END@
echo "iffy @ID@ q0 $&q0"
echo "iffy @ID@ qend $&qend"
*@section delay
meas tran dq trig v(data) val=@VIN@ @EDGE@=1 targ v(q) val=@VOUT@ @EDGE@=1
echo "iffy @ID@ dq $&dq"
*@section extremes
meas tran qmax max v(q) from=0 to=@END@
meas tran qmin min v(q) from=0 to=@END@
echo "iffy @ID@ qmax $&qmax"
echo "iffy @ID@ qmin $&qmin"
