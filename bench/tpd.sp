* sawrx propagation delay at 100 mV overdrive about VREF
.include fixture.sp
.include single_ended.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}
vdata data_source 0 pwl(0 {low} 10n {low} 10.1n {high} 20n {high} 20.1n {low})
vpd pd_source 0 0
vclk clk_source 0 0

.tran 10p 30n
.save v(INPAD) v(OUT)
.meas tran tpd_rise_s trig v(INPAD) val={vref} rise=1 targ v(OUT) val={vdd/2} rise=1
.meas tran tpd_fall_s trig v(INPAD) val={vref} fall=1 targ v(OUT) val={vdd/2} fall=1
.meas tran tpd_rise_ns param='tpd_rise_s*1e9'
.meas tran tpd_fall_ns param='tpd_fall_s*1e9'
.meas tran tpd_ns param='max(tpd_rise_ns, tpd_fall_ns)'
.end
