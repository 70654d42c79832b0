* iffy-effort testbench: small-signal input capacitance of sky130_fd_sc_hd__inv_1
@HEADER@
@NETLIST@

* supplies
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@

* input held low and high, each with a 1 V small-signal drive and the output open
vlow a_low 0 dc 0 ac 1
vhigh a_high 0 dc @VDD@ ac 1
xlow a_low VGND VNB VPB VPWR y_low sky130_fd_sc_hd__inv_1
xhigh a_high VGND VNB VPB VPWR y_high sky130_fd_sc_hd__inv_1

.control
ac lin 1 @FREQ@ @FREQ@
let c_low = -imag(i(vlow)) / (2 * pi * @FREQ@)
let c_high = -imag(i(vhigh)) / (2 * pi * @FREQ@)
echo "iffy low cin $&c_low"
echo "iffy high cin $&c_high"
echo "iffy done"
quit
.endc
.end
