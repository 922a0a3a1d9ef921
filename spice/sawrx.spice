.subckt sawrx IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD VSS

* BIAS AND POWER-DOWN
xlevel PD PDH PDHB VDDIO VDD VSS sawrx_pdlvl
xbias PDH PDHB BP BPC BN BNC VDDIO BIAS_SRC2 VDDIO VSS sawrx_bias
xbias_well BIAS_SRC2 VSS ddnwpsub w=4.36u l=47.96u $ MP2's three n-wells, 209.1 um2 and 104.6 um, which extraction leaves out

* MODES
xdifflevel DIFF PD DIFFH DIFFHB VDDIO VDD VSS sawrx_modelvl
xhys1level HYS1 PD HYS1H HYS1HB VDDIO VDD VSS sawrx_modelvl
xhys0level HYS0 PD HYS0H HYS0HB VDDIO VDD VSS sawrx_modelvl
xhysref OUT PDHB HA HB VDD VSS sawrx_hysref

* VREF FILTER
* The pair's gate charge kicks VREF on every input edge. The capacitors hold
* the gate, and the small series resistor keeps most of the kick off the
* shared bus. It is kept small because the pad's protection resistor already
* sits in series, and the filter must settle within the wake-up time when
* VREF arrives with PD falling (about 30 ns at slow, -40 C).
xrref VREF VREF_HOLD VSS rppd w=2u l=3.5u $ about 0.5 kohm
xcref1 VREF_HOLD VSS cap_cmim w=40u l=40u $ quarter of 9.6 pF, 3.5 mV of gate kick for a 200 mV step
xcref2 VREF_HOLD VSS cap_cmim w=40u l=40u $ quarter of 9.6 pF
xcref3 VREF_HOLD VSS cap_cmim w=40u l=40u $ quarter of 9.6 pF
xcref4 VREF_HOLD VSS cap_cmim w=40u l=40u $ quarter of 9.6 pF

* SIGNAL PATH
xpreamp IN VREF_HOLD PRE BP BPC PDH PDHB VDDIO VSS INB BN HA HB HYS0HB HYS1HB DIFFH DIFFHB sawrx_preamp
xgain PRE CSO BN PDH PDHB VDDIO VSS sawrx_gain
xshift CSO LSO PD PDH VDDIO VDD VSS sawrx_lshift
xbuffer LSO PD OUT VDD VSS sawrx_outbuf

* WIRE LOADS
xc_bp BP VSS cparasitic c=8f
xc_bpc BPC VSS cparasitic c=8f
xc_bn BN VSS cparasitic c=8f
xc_pdh PDH VSS cparasitic c=15f
xc_pdhb PDHB VSS cparasitic c=15f
xc_pre PRE VSS cparasitic c=3f
xc_cso CSO VSS cparasitic c=4f
xc_lso LSO VSS cparasitic c=3f
xc_vref_hold VREF_HOLD VSS cparasitic c=5f
xc_diffh DIFFH VSS cparasitic c=5f
xc_diffhb DIFFHB VSS cparasitic c=5f
xc_hys1hb HYS1HB VSS cparasitic c=3f
xc_hys0hb HYS0HB VSS cparasitic c=3f
.ends sawrx
