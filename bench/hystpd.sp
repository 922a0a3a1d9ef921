* sawrx propagation delay at 100 mV overdrive about VREF with hysteresis code 11
.include fixture.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}
vreference ref_source 0 {vref}
vinb inb_tie 0 {vref}
rinb inb_tie INB 50
vdiff diff_source 0 0
vhys1 hys1_source 0 {vdd}
vhys0 hys0_source 0 {vdd}

vdata data_source 0 pwl(0 {low} 10n {low} 10.1n {high} 20n {high} 20.1n {low})
vpd pd_source 0 0
vclk clk_source 0 0

* Timed from VREF at the pad as in the tpd bench, so the delay holds the
* time the edge takes to reach the trip 30 mV beyond VREF.
.tran 10p 30n
.save v(INPAD) v(OUT)
.meas tran tpd_rise_s trig v(INPAD) val={vref} rise=1 targ v(OUT) val={vdd/2} rise=1
.meas tran tpd_fall_s trig v(INPAD) val={vref} fall=1 targ v(OUT) val={vdd/2} fall=1
.meas tran tpd_rise_ns param='tpd_rise_s*1e9'
.meas tran tpd_fall_ns param='tpd_fall_s*1e9'
.meas tran tpd_ns param='max(tpd_rise_ns, tpd_fall_ns)'
.end
