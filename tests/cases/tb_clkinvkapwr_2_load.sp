* iffy-effort testbench: lpflow_clkinvkapwr_2 into one capacitor with one input edge each way, for tau·g by hand
@HEADER@
@NETLIST@

* supplies, KAPWR at its own rail
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@
vKAPWR KAPWR 0 @KAPWR@

* input, one rising and one falling edge of the driver waveform
va a 0 @SOURCE@

* the load: fanout times the corner's input capacitance
x1 a KAPWR VGND VNB VPB VPWR y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
c1 y 0 @LOAD@

.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran df trig v(a) val=@VIN_RISE@ rise=1 targ v(y) val=@VOUT_FALL@ fall=1
meas tran dr trig v(a) val=@VIN_FALL@ fall=1 targ v(y) val=@VOUT_RISE@ rise=1
echo "iffy load delay_fall $&df"
echo "iffy load delay_rise $&dr"
echo "iffy done"
quit
.endc
.end
