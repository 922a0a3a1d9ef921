* sawrx differential delay, IN and INB 50 mV either side of the common mode, moving in opposite directions
.include fixture.sp
.include diff_mode.sp

.param vref=1.0
.param low={vref-0.05} high={vref+0.05}
vdata data_source 0 pwl(0 {low} 10n {low} 10.1n {high} 20n {high} 20.1n {low})
vinb inb_source 0 pwl(0 {high} 10n {high} 10.1n {low} 20n {low} 20.1n {high})
vpd pd_source 0 0
vclk clk_source 0 0

* Timed from the crossing of IN and INB at their pads.
.save v(INPAD) v(INBPAD) v(OUT) v(VDD)
.control
tran 10p 30n
let difference = v(INPAD) - v(INBPAD)
let middle = v(VDD)[0]/2
meas tran tpd_rise_s trig difference val=0 rise=1 targ v(OUT) val=$&middle rise=1
meas tran tpd_fall_s trig difference val=0 fall=1 targ v(OUT) val=$&middle fall=1
let tpd_rise_ns = tpd_rise_s*1e9
let tpd_fall_ns = tpd_fall_s*1e9
let tpd_ns = max(tpd_rise_ns, tpd_fall_ns)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
