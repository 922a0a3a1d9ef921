* sawrx hysteresis transfer curve, OUT against IN - VREF swept up and down for codes 00, 01, 10 and 11
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=0.8
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 {vref}
* INB is unused in this mode, so it is tied to VREF as a board would tie it.
rinb VREF INB 50
vpd PD 0 0
vdiff DIFF 0 0
xdut IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* SWEEP
* One DC sweep of an index runs IN from -50 to +50 mV about VREF and back for
* each code in turn, in steps of 0.25 mV. A fresh operating point inside a
* band could settle on either branch, so the codes follow each other in one
* sweep, and the pins change at -50 mV where OUT is low. With PD low a pin
* takes effect at once. Each trip is a regenerative jump that can outrun the
* default 50 iterations of a DC point. With 500 the sweep stopped at one trip
* of code 10 at slow, -40 C, and with 1000 it finished at every corner.
vsweep sweep 0 0
bin IN VREF v = pwl(v(sweep), 0, -0.05, 400, 0.05, 800, -0.05, 820, -0.05, 1220, 0.05, 1620, -0.05,
+ 1640, -0.05, 2040, 0.05, 2440, -0.05, 2460, -0.05, 2860, 0.05, 3260, -0.05)
bhys1 HYS1 0 v = v(VDD)*pwl(v(sweep), 0, 0, 1625, 0, 1635, 1, 3260, 1)
bhys0 HYS0 0 v = v(VDD)*pwl(v(sweep), 0, 0, 805, 0, 815, 1, 1625, 1, 1635, 0, 2445, 0, 2455, 1, 3260, 1)
.option itl2=1000

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 3260 1
let overdrive = v(IN) - v(VREF)
wrdata hys_transfer.txt overdrive v(OUT) v(HYS1) v(HYS0)
.endc
.end
