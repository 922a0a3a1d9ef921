* sawrx OUT edges on a slow input edge with noise, hysteresis code 11 and code 00
.include fixture.sp
.include hysnoise_pattern.sp

.param vref=1.0
vreference ref_source 0 {vref}
vinb inb_tie 0 {vref}
rinb inb_tie INB 50
vdiff diff_source 0 0
vhys1 hys1_source 0 {vdd}
vhys0 hys0_source 0 {vdd}
vpd pd_source 0 0
vclk clk_source 0 0

* SECOND RECEIVER, CODE 00
* The same source feeds it through its own 50 ohm and pad. Both receivers
* share the VREF pad, as receivers on one bus do.
rplain data_source PLAINPAD 50
xpadplain 0 PADCORE 0 PADIO PLAINPAD INPLAIN sg13g2_IOPadAnalog
xplain INPLAIN INB VREF PD DIFF 0 0 OUTPLAIN VDDIO VDD 0 sawrx
xcaptureplain QPLAIN CLK OUTPLAIN LOGIC LOGIC 0 sg13g2_dfrbpq_1

.save v(OUT) v(OUTPLAIN)
.control
set wr_singlescale
set wr_vecnames
tran 10p 40n
wrdata hysnoise.txt v(OUT) v(OUTPLAIN)
.endc
.end
