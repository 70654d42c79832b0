* iffy-effort testbench: five-stage fanout-4 chain of sky130_fd_sc_hd__inv_1
@HEADER@
@NETLIST@

* supplies
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@

* chain input, one rising and one falling edge of the driver waveform
vin n0 0 @SOURCE@

* stages 0 to 3, each into the next stage and three side copies
xs0 n0 VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_1
xl0a n1 VGND VNB VPB VPWR o0a sky130_fd_sc_hd__inv_1
xl0b n1 VGND VNB VPB VPWR o0b sky130_fd_sc_hd__inv_1
xl0c n1 VGND VNB VPB VPWR o0c sky130_fd_sc_hd__inv_1
xs1 n1 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_1
xl1a n2 VGND VNB VPB VPWR o1a sky130_fd_sc_hd__inv_1
xl1b n2 VGND VNB VPB VPWR o1b sky130_fd_sc_hd__inv_1
xl1c n2 VGND VNB VPB VPWR o1c sky130_fd_sc_hd__inv_1
xs2 n2 VGND VNB VPB VPWR n3 sky130_fd_sc_hd__inv_1
xl2a n3 VGND VNB VPB VPWR o2a sky130_fd_sc_hd__inv_1
xl2b n3 VGND VNB VPB VPWR o2b sky130_fd_sc_hd__inv_1
xl2c n3 VGND VNB VPB VPWR o2c sky130_fd_sc_hd__inv_1
xs3 n3 VGND VNB VPB VPWR n4 sky130_fd_sc_hd__inv_1
xl3a n4 VGND VNB VPB VPWR o3a sky130_fd_sc_hd__inv_1
xl3b n4 VGND VNB VPB VPWR o3b sky130_fd_sc_hd__inv_1
xl3c n4 VGND VNB VPB VPWR o3c sky130_fd_sc_hd__inv_1

* last stage into four terminal copies
xs4 n4 VGND VNB VPB VPWR n5 sky130_fd_sc_hd__inv_1
xl4a n5 VGND VNB VPB VPWR o4a sky130_fd_sc_hd__inv_1
xl4b n5 VGND VNB VPB VPWR o4b sky130_fd_sc_hd__inv_1
xl4c n5 VGND VNB VPB VPWR o4c sky130_fd_sc_hd__inv_1
xl4d n5 VGND VNB VPB VPWR o4d sky130_fd_sc_hd__inv_1

.control
tran @STEP@ @STOP@ 0 @STEP@

* inner nodes 3 and 4, between the slew thresholds
meas tran r3 trig v(n3) val=@LOW_RISE@ rise=1 targ v(n3) val=@UP_RISE@ rise=1
meas tran f3 trig v(n3) val=@UP_FALL@ fall=1 targ v(n3) val=@LOW_FALL@ fall=1
meas tran r4 trig v(n4) val=@LOW_RISE@ rise=1 targ v(n4) val=@UP_RISE@ rise=1
meas tran f4 trig v(n4) val=@UP_FALL@ fall=1 targ v(n4) val=@LOW_FALL@ fall=1

echo "iffy n3 slew_rise $&r3"
echo "iffy n3 slew_fall $&f3"
echo "iffy n4 slew_rise $&r4"
echo "iffy n4 slew_fall $&f4"
echo "iffy done"
quit
.endc
.end
