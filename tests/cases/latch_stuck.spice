* latch whose Q never leaves VGND: ports of lpflow_inputisolatch_1, inputs loaded only
.subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
C1 D VGND 1f
C2 SLEEP_B VGND 1f
R1 Q VGND 1k
.ends
