* sawrx model preamp gm at VDDIO 3.0, 3.3 and 3.6 V from a DC step of IN about its trip
.include @HEADER@
.include @NETLIST@
@RECEIVER@

vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vreference VREF 0 @VREF@
vin IN VREF 0
vpd PD 0 0
Nrx IN VREF VREF PD 0 0 0 OUT VDDIO VDD 0 rxmodel

* The step is centred on the trip, so PRE stays far inside its clamp and
* PRE over the preamp resistance is the preamp current.
.control
foreach supply 3.0 3.3 3.6
  alter vio dc = $supply
  dc vin @LOW@ @HIGH@ @STEP@
  let gm_us = (nrx#pre[1] - nrx#pre[0])/(@STEP@*@RESISTANCE@)*1e6
  echo "gm_$supply = $&gm_us"
  destroy all
end
.endc
.end
