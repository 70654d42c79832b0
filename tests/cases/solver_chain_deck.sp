* iffy-effort chain bench: sky130_fd_sc_hd__inv_1 A to Y at tt, fanouts 2, 2 stages
.temp 25
.option seed=1
.include "../netlists/sky130_fd_sc_hd__inv_1.spice"
* sparse solver: the same measures in less time on chain decks of large fanout
.option klu

* chain inputs: one edge of the driver waveform per transient, set per point and edge
vin_f2 in_f2 0 pwl(0 0 5e-11 0 6.4e-11 1.8)

* chains from write_path_spice, pins joined by 1 Ohm
xf2 in_f2 out_f2 path_f2

.control
save v(in_f2) v(out_f2)
alter @vin_f2[pwl] = [ 0 0 5e-11 0 6.4e-11 1.8 ]
tran 2e-12 7.81049e-10 0 2e-12
meas tran df2_0_1 trig v(in_f2) val=0.9 rise=1 targ v(out_f2) val=0.9 fall=1
meas tran vf2_0_1 find v(out_f2) at=7.7e-10
echo "iffy t0 df2_0_1 $&df2_0_1"
echo "iffy t0 vf2_0_1 $&vf2_0_1"
echo "iffy done"
quit
.endc
.end
