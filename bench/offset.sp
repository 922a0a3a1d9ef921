* sawrx input offset from DC sweeps of IN up and down
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 {vref}
* The swept source is IN - VREF itself.
vin IN VREF 0
vpd PD 0 0
xdut IN VREF VREF PD 0 0 0 OUT VDDIO VDD 0 sawrx
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

.control
dc vin -30m 30m 0.2m
let share = v(OUT)/v(VDD)
meas dc trip_up find v-sweep when share=0.5 rise=1
set up = $&trip_up
dc vin 30m -30m -0.2m
let share = v(OUT)/v(VDD)
meas dc trip_down find v-sweep when share=0.5 fall=1
let offset_mv = ($up+trip_down)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
