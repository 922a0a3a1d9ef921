.subckt sawrx IN VREF PD OUT VDDIO VDD VSS

* BIAS AND POWER-DOWN
xlevel PD PDH PDHB VDDIO VDD VSS sawrx_pdlvl
xbias PDH PDHB BP BPC BN BNC VDDIO VDDIO VSS sawrx_bias

* SIGNAL PATH
xpreamp IN VREF PRE BP BPC PDH PDHB VDDIO VSS sawrx_preamp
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
.ends sawrx
