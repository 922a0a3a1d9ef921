* sawrx hysteresis width of codes 01, 10 and 11 from DC sweeps of IN up and down
.include @HEADER@
.include @NETLIST@
@RECEIVER@

vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 @VREF@
rinb VREF INB 50
vpd PD 0 0
vdiff DIFF 0 0
@DUT@
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* SWEEPS
* One DC sweep of an index runs IN up and down for every code in turn,
* because each new sweep would start from an operating point of several
* seconds, and one inside a band may settle on either side. Each trip is a
* regenerative jump that can outrun the default 50 iterations, and ngspice
* then falls back to gmin stepping. With 100 that stepping failed at one jump
* at tt and the sweep was lost, so the count is 500. A sweep lost even so is
* run again on a grid moved by half a step.
vsweep sweep 0 0
@SOURCES@
.option itl2=500

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 @STOP@ 1
let overdrive = v(IN) - v(VREF)
wrdata @WAVES@ overdrive v(OUT)
.endc
.end
