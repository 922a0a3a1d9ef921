* sawrx hysteresis width of code 10 from a slow ramp of IN up and down, for mismatch samples
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 {vref}
* The swept source is IN - VREF itself, at 22 mV/us as in the hys bench.
vin IN VREF pwl(0 -40m 3.636u 40m 7.273u -40m)
vpd PD 0 0
vdiff DIFF 0 0
vhys1 HYS1 0 {vdd}
vhys0 HYS0 0 0
xdut IN VREF VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* Backward Euler and a 5 ns step limit, as in the hys bench
.option maxord=1
.save v(IN) v(VREF) v(OUT) v(VDD)
.control
tran 20n 7.273u 0 5n
let share = v(OUT)/v(VDD)
let sweep = v(IN) - v(VREF)
meas tran trip_up find sweep when share=0.5 rise=1
meas tran trip_down find sweep when share=0.5 fall=1
let width_mv = (trip_up - trip_down)*1e3
let centre_mv = (trip_up + trip_down)/2*1e3
echo "width_mv = $&width_mv"
echo "centre_mv = $&centre_mv"
.endc
.end
