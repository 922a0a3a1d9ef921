* sawrx preamp gm and tail current at VDDIO 3.0, 3.3 and 3.6 V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sawrx_preamp.spice

* SUPPLIES
* The preamp, the bias and the level-up have their own VDDIO sources, as in
* the gm bench, so that each supply can be stepped.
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
vin IN 0 dc @VREF@ ac 0.5
vref VREF 0 dc @VREF@ ac 0.5 180

* PRE HOLD
ehold hold 0 xdut.mirror 0 1
lhold hold PRE 1
chold PRE short 1
vshort short 0 0

.control
foreach supply 3.0 3.3 3.6
  alter vpreamp dc = $supply
  alter vbias dc = $supply
  alter vlevel dc = $supply
  op
  ac lin 1 1meg 1meg
  let gm_us = mag(i(vshort))*1e6
  echo "gm_$supply = $&gm_us"
  destroy all

  * FULL SWITCHING
  * With the pair fully switched, the hold carries the whole tail current
  * into or out of PRE, which is the limit of the model's transconductor.
  alter vin dc = @LOW@
  op
  let sink_ua = abs(i(lhold))*1e6
  set sink = $&sink_ua
  alter vin dc = @HIGH@
  op
  let tail_ua = ($sink + abs(i(lhold))*1e6)/2
  echo "tail_$supply = $&tail_ua"
  alter vin dc = @VREF@
  destroy all
end
.endc
.end
