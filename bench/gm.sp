* sawrx preamp gm over VDDIO and input range
.include ../spice/sawrx_pdlvl.spice
.include ../spice/sawrx_bias.spice
.include ../spice/sawrx_pair.spice
.include ../spice/sawrx_preamp.spice

* SUPPLIES
* The preamp has its own VDDIO source, so the bias current stays out of the
* tail reading. That reading still holds the 12.5 uA of the preamp's clamp
* references.
vpreamp VDDIO_PREAMP 0 {vddio}
vbias VDDIO_BIAS 0 {vddio}
vlevel VDDIO_LEVEL 0 {vddio}
vcore VDD 0 {vdd}
vpd PD 0 0

* RECEIVER FRONT END
xlevel PD PDH PDHB VDDIO_LEVEL VDD 0 sawrx_pdlvl
xbias PDH PDHB BP BPC BN BNC VDDIO_BIAS BIAS_SRC2 VDDIO_BIAS 0 sawrx_bias
xbias_well BIAS_SRC2 0 ddnwpsub w=4.36u l=47.96u
* The hysteresis pairs' gates sit at VDD, above the mirror node, so the pairs
* stay off. At 0 V they conducted from the mirror node at fast, 105 C.
xdut IN VREF PRE BP BPC PDH PDHB VDDIO_PREAMP 0 VREF BN VDD VDD VDDIO_PREAMP VDDIO_PREAMP 0 VDDIO_PREAMP sawrx_preamp

* INPUTS
* Differential AC of 1 V in total.
vin IN 0 dc 1.0 ac 0.5
vref VREF 0 dc 1.0 ac 0.5 180

* PRE HOLD
* PRE follows the mirror diode at DC and is shorted at AC, so the AC current
* in vshort is the short-circuit output current.
ehold hold 0 xdut.mirror 0 1
lhold hold PRE 1
chold PRE short 1
vshort short 0 0

.control
* GRID
* gm is indexed by supply and reference, tail by supply, reference and step,
* so tail[13] is 3.3 V, VREF 1.0 V and IN at VREF.
let gm = vector(9)*0
let tail = vector(27)*0
let iv = 0
let ir = 0
let id = 0
let input = 0
foreach supply 3.0 3.3 3.6
  alter vpreamp dc = $supply
  alter vbias dc = $supply
  alter vlevel dc = $supply
  let const.ir = 0
  foreach reference 0.8 1.0 1.25
    alter vref dc = $reference
    let const.id = 0
    foreach step -0.2 0 0.2
      setplot const
      let input = $reference + $step
      alter vin dc = $&input
      op
      let const.tail[const.iv*9 + const.ir*3 + const.id] = -i(vpreamp)
      if $step = 0
        ac lin 1 1meg 1meg
        let const.gm[const.iv*3 + const.ir] = mag(i(vshort))
      end
      let const.id = const.id + 1
      destroy all
    end
    let const.ir = const.ir + 1
  end
  let const.iv = const.iv + 1
end
setplot const

* GM OVER VDDIO
let spread = vector(3)*0
let j = 0
while j < 3
  let low = min(min(gm[j], gm[3 + j]), gm[6 + j])
  let high = max(max(gm[j], gm[3 + j]), gm[6 + j])
  let spread[j] = (high - low)/gm[3 + j]*100
  let j = j + 1
end
let gm_spread_pct = vecmax(spread)

* TAIL CURRENT AND GM OVER THE GRID
let tail_ref = tail[13]
let tail_pct = vecmax(abs(tail - tail_ref))/tail_ref*100
let gm_pct = 0
let k = 0
while k < 3
  let mid = gm[k*3 + 1]
  let change = max(abs(gm[k*3] - mid), abs(gm[k*3 + 2] - mid))/mid*100
  let gm_pct = max(gm_pct, change)
  let k = k + 1
end
let range_pct = max(tail_pct, gm_pct)

print gm_spread_pct
print range_pct
.endc
.end
