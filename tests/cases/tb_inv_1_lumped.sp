* iffy-effort testbench: sky130_fd_sc_hd__inv_1 into lumped loads, four points in one transient
@HEADER@
@NETLIST@

* supplies
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 @VDD@
vVPWR VPWR 0 @VDD@

* inputs, one rising and one falling edge of the driver waveform
vref a_ref 0 @SOURCE_REF@
vmid a_mid 0 @SOURCE_MID@

* fanouts 3, 4 and 5 at the reference slew
x3 a_ref VGND VNB VPB VPWR y3 sky130_fd_sc_hd__inv_1
c3 y3 0 @LOAD_3@
x4 a_ref VGND VNB VPB VPWR y4 sky130_fd_sc_hd__inv_1
c4 y4 0 @LOAD_4@
x5 a_ref VGND VNB VPB VPWR y5 sky130_fd_sc_hd__inv_1
c5 y5 0 @LOAD_5@

* held-back fanout at the mid slew
xmid a_mid VGND VNB VPB VPWR ymid sky130_fd_sc_hd__inv_1
cmid ymid 0 @LOAD_MID@

.control
tran @STEP@ @STOP@ 0 @STEP@

* delays from the input threshold, slews between the slew thresholds
meas tran d3f trig v(a_ref) val=@VIN_RISE@ rise=1 targ v(y3) val=@VOUT_FALL@ fall=1
meas tran d3r trig v(a_ref) val=@VIN_FALL@ fall=1 targ v(y3) val=@VOUT_RISE@ rise=1
meas tran s3f trig v(y3) val=@UP_FALL@ fall=1 targ v(y3) val=@LOW_FALL@ fall=1
meas tran s3r trig v(y3) val=@LOW_RISE@ rise=1 targ v(y3) val=@UP_RISE@ rise=1
meas tran d4f trig v(a_ref) val=@VIN_RISE@ rise=1 targ v(y4) val=@VOUT_FALL@ fall=1
meas tran d4r trig v(a_ref) val=@VIN_FALL@ fall=1 targ v(y4) val=@VOUT_RISE@ rise=1
meas tran s4f trig v(y4) val=@UP_FALL@ fall=1 targ v(y4) val=@LOW_FALL@ fall=1
meas tran s4r trig v(y4) val=@LOW_RISE@ rise=1 targ v(y4) val=@UP_RISE@ rise=1
meas tran d5f trig v(a_ref) val=@VIN_RISE@ rise=1 targ v(y5) val=@VOUT_FALL@ fall=1
meas tran d5r trig v(a_ref) val=@VIN_FALL@ fall=1 targ v(y5) val=@VOUT_RISE@ rise=1
meas tran s5f trig v(y5) val=@UP_FALL@ fall=1 targ v(y5) val=@LOW_FALL@ fall=1
meas tran s5r trig v(y5) val=@LOW_RISE@ rise=1 targ v(y5) val=@UP_RISE@ rise=1
meas tran dmf trig v(a_mid) val=@VIN_RISE@ rise=1 targ v(ymid) val=@VOUT_FALL@ fall=1
meas tran dmr trig v(a_mid) val=@VIN_FALL@ fall=1 targ v(ymid) val=@VOUT_RISE@ rise=1
meas tran smf trig v(ymid) val=@UP_FALL@ fall=1 targ v(ymid) val=@LOW_FALL@ fall=1
meas tran smr trig v(ymid) val=@LOW_RISE@ rise=1 targ v(ymid) val=@UP_RISE@ rise=1

echo "iffy h3 delay_fall $&d3f"
echo "iffy h3 delay_rise $&d3r"
echo "iffy h3 slew_fall $&s3f"
echo "iffy h3 slew_rise $&s3r"
echo "iffy h4 delay_fall $&d4f"
echo "iffy h4 delay_rise $&d4r"
echo "iffy h4 slew_fall $&s4f"
echo "iffy h4 slew_rise $&s4r"
echo "iffy h5 delay_fall $&d5f"
echo "iffy h5 delay_rise $&d5r"
echo "iffy h5 slew_fall $&s5f"
echo "iffy h5 slew_rise $&s5r"
echo "iffy mid delay_fall $&dmf"
echo "iffy mid delay_rise $&dmr"
echo "iffy mid slew_fall $&smf"
echo "iffy mid slew_rise $&smr"
echo "iffy done"
quit
.endc
.end
