sawrx_bias start-up from zero current on a VDDIO ramp
.include ../spice/sawrx_pdlvl.spice
.include ../spice/sawrx_bias.spice
.param ramp=1e-8

* SUPPLIES
vio vddio 0 pwl(0 0 {ramp} {vddio})
vd vdd 0 pwl(0 0 1n {vdd})
vsu vsu vddio 0
vpd pd 0 0

xlevel pd pdh pdhb vddio vdd 0 sawrx_pdlvl
xbias pdh pdhb bp bpc bn bnc vsu src2 vddio 0 sawrx_bias
xbias_well src2 0 ddnwpsub w=4.36u l=47.96u

* TAIL COPY
xtail tailm bp vddio vddio sg13_hv_pmos w=20u l=0.5u ng=2
xtailc taild bpc tailm vddio sg13_hv_pmos w=20u l=0.5u ng=2
vtail taild 0 0

* The step is bounded by the ramp, so a slow ramp still resolves the kick.
.tran 0.1n {ramp+400n} 0 {min(ramp/100, 2n)} uic

.control
run
let last = length(time) - 1
let iref = i(vtail)[last]*1e6
let injected = -i(vsu)[last]*1e6
let share = 100*injected/iref
echo "iref_ua = $&iref"
echo "injector_pct = $&share"
.endc

.end
