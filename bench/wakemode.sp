* sawrx wake-up in the differential mode with hysteresis code 11, IN above INB on one receiver and below on another
.include fixture.sp
.include inb_pad.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}

* MODES
* The mode pins are set while PD is high and take effect as it falls. VREF
* plays no part in this mode, so its pin is held at 0 V.
vreference ref_source 0 0
vdiff diff_source 0 {vdd}
vhys1 hys1_source 0 {vdd}
vhys0 hys0_source 0 {vdd}

* IN above INB, crossing it 100 ns after PD falls
vdata data_source 0 pwl(0 {high} 105n {high} 105.1n {low})
vinb inb_source 0 pwl(0 {low} 105n {low} 105.1n {high})

* SECOND RECEIVER, IN BELOW INB
vquiet quiet_source 0 pwl(0 {low} 105n {low} 105.1n {high})
rquiet quiet_source QUIETPAD 50
xpadquiet 0 PADCORE 0 PADIO QUIETPAD INQUIET sg13g2_IOPadAnalog
vquietb quietb_source 0 pwl(0 {high} 105n {high} 105.1n {low})
rquietb quietb_source QUIETBPAD 50
xpadquietb 0 PADCORE 0 PADIO QUIETBPAD INBQUIET sg13g2_IOPadAnalog
xquiet INQUIET INBQUIET VREF PD DIFF HYS1 HYS0 OUTQUIET VDDIO VDD 0 sawrx
xcapturequiet QQUIET CLK OUTQUIET LOGIC LOGIC 0 sg13g2_dfrbpq_1

vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk_source 0 0

* First edges are timed from the crossing of IN and INB at their pads.
.save v(PD) v(OUT) v(OUTQUIET) v(INPAD) v(INBPAD) v(QUIETPAD) v(QUIETBPAD) v(VDD)
.control
tran 20p 120n
let middle = v(VDD)[0]/2
let settled = 0.9*v(VDD)[0]
meas tran wake_s trig v(PD) val=$&middle fall=1 targ v(OUT) val=$&settled rise=last
let wake_ns = wake_s*1e9

let difference = v(INPAD) - v(INBPAD)
meas tran first_s trig difference val=0 fall=1 targ v(OUT) val=$&middle fall=last
let first_tpd_ns = first_s*1e9
let quiet_difference = v(QUIETPAD) - v(QUIETBPAD)
meas tran first_rise_s trig quiet_difference val=0 rise=1 targ v(OUTQUIET) val=$&middle rise=last
let first_rise_tpd_ns = first_rise_s*1e9

meas tran glitch_v max v(OUTQUIET) from=5n to=105n
let glitch_pct = glitch_v/v(VDD)[0]*100
echo "wake_ns = $&wake_ns"
echo "first_tpd_ns = $&first_tpd_ns"
echo "first_rise_tpd_ns = $&first_rise_tpd_ns"
echo "glitch_pct = $&glitch_pct"
.endc
.end
