* iffy-effort testbench: RC step for the run cache
.include "tb_rc.spice"

vin in 0 pwl(0 0 10p 0 20p 1)
xrc in out tb_rc

.control
tran 0.1p 200p
meas tran d0_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "iffy p0 d0_rise $&d0_rise"
echo "iffy done"
quit
.endc
.end
