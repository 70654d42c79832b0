* iffy-effort testbench: sky130_fd_sc_hd__inv_1 at fanout 1 and fanout 8 with one fast input, for tau by hand
@HEADER@
@NETLIST@

* supplies
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@

* input, one rising and one falling edge of the driver waveform
va a 0 @SOURCE@

* fanouts 1 and 8 as capacitors of the corner's input capacitance
x1 a VGND VNB VPB VPWR y1 sky130_fd_sc_hd__inv_1
c1 y1 0 @LOAD_1@
x8 a VGND VNB VPB VPWR y8 sky130_fd_sc_hd__inv_1
c8 y8 0 @LOAD_8@

.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran d1f trig v(a) val=@VIN_RISE@ rise=1 targ v(y1) val=@VOUT_FALL@ fall=1
meas tran d1r trig v(a) val=@VIN_FALL@ fall=1 targ v(y1) val=@VOUT_RISE@ rise=1
meas tran d8f trig v(a) val=@VIN_RISE@ rise=1 targ v(y8) val=@VOUT_FALL@ fall=1
meas tran d8r trig v(a) val=@VIN_FALL@ fall=1 targ v(y8) val=@VOUT_RISE@ rise=1
echo "iffy h1 delay_fall $&d1f"
echo "iffy h1 delay_rise $&d1r"
echo "iffy h8 delay_fall $&d8f"
echo "iffy h8 delay_rise $&d8r"
echo "iffy done"
quit
.endc
.end
