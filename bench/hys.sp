* sawrx hysteresis, trip points and width of each code from slow ramps of IN up and down
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
.param span=10m bit1=0 bit0=0
.param rate=22k $ V/s
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 {vref}
* The swept source is IN - VREF itself.
vin IN VREF pwl(0 {-span} {2*span/rate} {span} {4*span/rate} {-span})
vpd PD 0 0
vdiff DIFF 0 0
vhys1 HYS1 0 {bit1*vdd}
vhys0 HYS0 0 {bit0*vdd}
xdut IN VREF VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* A DC sweep aborted at the regenerative jump of a trip with hysteresis (tt,
* -40 C, and a mismatch sample at 25 C), so the input is a slow triangle. At
* 110 mV/us code 11 read 1.3 mV wider than at 11 mV/us, and 3.7 mV/us agreed
* with 11 mV/us within 0.1 mV, so 22 mV/us stays within a few tenths of a
* millivolt of the static trips. With PD low a mode pin takes effect at once,
* and each code has its own transient from a fresh operating point. Each
* code's triangle spans 15 mV more than the last, which holds a width 25 %
* over nominal with 5 mV of offset.

* Integration is backward Euler, because gear of order 2 stopped a run at a
* trip with a timestep too small (tt, -40 C at a 20 ns step limit, slow,
* -40 C at 5 ns). Its damping costs nothing on a ramp this slow. The 5 ns step
* limit is 0.11 mV of input.
.option maxord=1
.save v(IN) v(VREF) v(OUT) v(VDD)
.control
let width = vector(4)*0
foreach bit1 0 1
foreach bit0 0 1
  let span = (10 + 15*(2*$bit1 + $bit0))*1e-3
  let stop = 4*span/22e3
  alterparam bit1 = $bit1
  alterparam bit0 = $bit0
  alterparam span = $&span
  reset
  tran 20n $&stop 0 5n

  let share = v(OUT)/v(VDD)
  let sweep = v(IN) - v(VREF)
  meas tran trip_up find sweep when share=0.5 rise=1
  meas tran trip_down find sweep when share=0.5 fall=1
  let rise_mv = trip_up*1e3
  let fall_mv = trip_down*1e3
  let width_mv = rise_mv - fall_mv
  let const.width[2*$bit1 + $bit0] = width_mv
  echo "rise_trip_mv_$bit1$bit0 = $&rise_mv"
  echo "fall_trip_mv_$bit1$bit0 = $&fall_mv"
  echo "width_mv_$bit1$bit0 = $&width_mv"
end
end
setplot const

* WIDTH AGAINST EACH CODE
* Codes 01, 10 and 11 are nominally 20, 40 and 60 mV wide.
let error = vector(4)*0
let error[1] = abs(width[1] - 20)/20*100
let error[2] = abs(width[2] - 40)/40*100
let error[3] = abs(width[3] - 60)/60*100
let width_error_pct = vecmax(error)
let off_mv = abs(width[0])
echo "width_error_pct = $&width_error_pct"
echo "off_mv = $&off_mv"
.endc
.end
