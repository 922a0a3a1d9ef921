* sawrx hysteresis width of codes 01, 10 and 11 from slow ramps of IN up and down
.include @HEADER@
.include @NETLIST@
@RECEIVER@

.param span=10m bit1=0 bit0=0
.param rate=22k $ V/s
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 @VREF@
rinb VREF INB 50
vin IN VREF pwl(0 {-span} {2*span/rate} {span} {4*span/rate} {-span})
vpd PD 0 0
vdiff DIFF 0 0
vhys1 HYS1 0 {bit1*vdd}
vhys0 HYS0 0 {bit0*vdd}
@DUT@
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* TRIANGLES
* A DC sweep read code 11 narrower than slow ramps did (43.6 against
* 52.7 mV at slow, 105 C) and lost points at the trips, so IN - VREF is a
* slow triangle as in bench/hys.sp. PD is low, so the pins take effect at
* once, and each code has its own transient from a fresh operating point.
* Backward Euler and the 5 ns step limit (0.11 mV of input) follow that
* bench, where gear of order 2 stopped at a trip.
.option maxord=1
.save v(IN) v(VREF) v(OUT)

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
