* iffy-effort testbench: sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B opening into a lumped load
@HEADER@
@NETLIST@

* supplies
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@

* SLEEP_B high at the operating point, low at 0.1 ns, opening at 2.5 ns
vsleep sleep_b 0 @SLEEP@

* one latch storing 0 and taking 1, one storing 1 and taking 0; D moves at 0.6 ns
vd1 d1 0 @D_RISE@
vd0 d0 0 @D_FALL@
xrise d1 sleep_b VGND VNB VPB VPWR q1 sky130_fd_sc_hd__lpflow_inputisolatch_1
xfall d0 sleep_b VGND VNB VPB VPWR q0 sky130_fd_sc_hd__lpflow_inputisolatch_1
crise q1 0 @LOAD@
cfall q0 0 @LOAD@

.control
tran 0.25p 4n 0 0.25p
meas tran old_rise find v(q1) at=2.5n
meas tran old_fall find v(q0) at=2.5n
meas tran delay_rise trig v(sleep_b) val=@HALF@ rise=1 targ v(q1) val=@HALF@ rise=1
meas tran delay_fall trig v(sleep_b) val=@HALF@ rise=1 targ v(q0) val=@HALF@ fall=1
echo "iffy direct old_rise $&old_rise"
echo "iffy direct old_fall $&old_fall"
echo "iffy direct delay_rise $&delay_rise"
echo "iffy direct delay_fall $&delay_fall"
echo "iffy done"
quit
.endc
.end
