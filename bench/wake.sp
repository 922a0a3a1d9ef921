* sawrx wake-up from the zero-current power-down state, IN high on one receiver and low on another
.include fixture.sp
.include single_ended.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}

* IN high, falling 100 ns after PD falls
vdata data_source 0 pwl(0 {high} 105n {high} 105.1n {low})

* SECOND RECEIVER, IN LOW
* IN rises 100 ns after PD falls, so the first edge is timed in both directions.
vquiet quiet_source 0 pwl(0 {low} 105n {low} 105.1n {high})
rquiet quiet_source QUIETPAD 50
xpadquiet 0 PADCORE 0 PADIO QUIETPAD INQUIET sg13g2_IOPadAnalog
xquiet INQUIET INB VREF PD DIFF HYS1 HYS0 OUTQUIET VDDIO VDD 0 sawrx
xcapturequiet QQUIET CLK OUTQUIET LOGIC LOGIC 0 sg13g2_dfrbpq_1

vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk_source 0 0

.tran 20p 120n
.save v(PD) v(OUT) v(OUTQUIET) v(INPAD) v(QUIETPAD)
.meas tran wake_s trig v(PD) val={vdd/2} fall=1 targ v(OUT) val={0.9*vdd} rise=last
.meas tran wake_ns param='wake_s*1e9'
.meas tran first_s trig v(INPAD) val={vref} fall=1 targ v(OUT) val={vdd/2} fall=last
.meas tran first_tpd_ns param='first_s*1e9'
.meas tran first_rise_s trig v(QUIETPAD) val={vref} rise=1 targ v(OUTQUIET) val={vdd/2} rise=last
.meas tran first_rise_tpd_ns param='first_rise_s*1e9'
.meas tran glitch_v max v(OUTQUIET) from=5n to=105n
.meas tran glitch_pct param='glitch_v/vdd*100'
.end
