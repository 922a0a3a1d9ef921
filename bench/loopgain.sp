sawrx_bias loop gain, current injected into BN
.include ../spice/sawrx_pdlvl.spice
.include ../spice/sawrx_bias.spice

* SUPPLIES
vio vddio 0 {vddio}
vd vdd 0 {vdd}
vsu vsu vddio 0
vpd pd 0 0

xlevel pd pdh pdhb vddio vdd 0 sawrx_pdlvl
xbias pdh pdhb bp bpc bn bnc vsu src2 vddio 0 sawrx_bias
xbias_well src2 0 ddnwpsub w=4.36u l=47.96u

* NMOS DIODE COPY
* The copy repeats the diode with its cascode, and its drain follows BN,
* so its current is the diode current at DC and in AC.
ehold hold 0 bn 0 1
vcopy hold copyd 0
xcopyc copyd bnc copym 0 sg13_hv_nmos w=10u l=0.5u ng=2
xcopy copym bn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* Start the operating point near the running state, since source stepping
* from zero can stall on the start-up circuit.
.nodeset v(bp)={vddio-0.9} v(bpc)={vddio-1.5} v(bn)=0.8 v(bnc)=1.25

* INJECTION
iinj 0 bn dc 0 ac 1

.control
op
let icopy_dc = i(vcopy)
let icopy_ua = icopy_dc*1e6
echo "copy current in uA: $&icopy_ua"
if icopy_dc < 1e-6
  echo "error: the reference is not running at the operating point"
else
  * Read at 1 kHz only: at high frequency the copy's capacitances spoil the return ratio.
  ac lin 1 1k 1k
  let returned = real(i(vcopy))
  let gain = 1 - 1/returned
  echo "loop_gain = $&gain"
end
.endc

.end
