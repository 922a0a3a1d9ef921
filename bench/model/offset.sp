* sawrx input offset from DC sweeps of IN up and down
.include @HEADER@
.include @NETLIST@
@RECEIVER@

vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 @VREF@
vin IN VREF 0
rinb VREF INB 50
vpd PD 0 0
vdiff DIFF 0 0
vhys1 HYS1 0 0
vhys0 HYS0 0 0
@DUT@
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* The coarse sweeps find each trip within 0.2 mV, and the fine ones read it
* on a 2 uV grid about that point, so a model and transistors that differ by
* less than the coarse step still differ in the figure.
.control
dc vin -30m 30m 0.2m
let share = v(OUT)/v(VDD)
meas dc coarse_up find v-sweep when share=0.5 rise=1
let low = coarse_up - 0.4m
let high = coarse_up + 0.4m
dc vin $&low $&high 2u
let share = v(OUT)/v(VDD)
meas dc trip_up find v-sweep when share=0.5 rise=1
set up = $&trip_up

dc vin 30m -30m -0.2m
let share = v(OUT)/v(VDD)
meas dc coarse_down find v-sweep when share=0.5 fall=1
let low = coarse_down - 0.4m
let high = coarse_down + 0.4m
dc vin $&high $&low -2u
let share = v(OUT)/v(VDD)
meas dc trip_down find v-sweep when share=0.5 fall=1
let offset_mv = ($up+trip_down)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
