* sawrx with VDD up and VDDIO absent, ramped up and back down, PD low and high
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
vreference VREF 0 {vref}
vlow in_low 0 {vref-0.1}
vhigh in_high 0 {vref+0.1}
vpdlow PD_LOW 0 0
vpdhigh PD_HIGH 0 {vdd}

* VDDIO
* Absent until 200 ns, up from 300 to 500 ns, absent again from 600 ns.
vio VDDIO 0 pwl(0 0 200n 0 300n {vddio} 500n {vddio} 600n 0)

* RECEIVERS
* Each has its own VDD source, so its current is read alone.
vcore_run_low VDD_RUN_LOW 0 {vdd}
vcore_run_high VDD_RUN_HIGH 0 {vdd}
vcore_pd_low VDD_PD_LOW 0 {vdd}
vcore_pd_high VDD_PD_HIGH 0 {vdd}
rin_run_low in_low IN_RUN_LOW 50
rin_run_high in_high IN_RUN_HIGH 50
rin_pd_low in_low IN_PD_LOW 50
rin_pd_high in_high IN_PD_HIGH 50
xrun_low IN_RUN_LOW VREF VREF PD_LOW 0 0 0 OUT_RUN_LOW VDDIO VDD_RUN_LOW 0 sawrx
xrun_high IN_RUN_HIGH VREF VREF PD_LOW 0 0 0 OUT_RUN_HIGH VDDIO VDD_RUN_HIGH 0 sawrx
xpd_low IN_PD_LOW VREF VREF PD_HIGH 0 0 0 OUT_PD_LOW VDDIO VDD_PD_LOW 0 sawrx
xpd_high IN_PD_HIGH VREF VREF PD_HIGH 0 0 0 OUT_PD_HIGH VDDIO VDD_PD_HIGH 0 sawrx

* The step is bounded so that the ramps are resolved and the windows hold enough points.
.tran 0.1n 800n 0 1n
.save v(OUT_RUN_LOW) v(OUT_RUN_HIGH) v(OUT_PD_LOW) v(OUT_PD_HIGH) v(VDDIO)
+ i(vcore_run_low) i(vcore_run_high) i(vcore_pd_low) i(vcore_pd_high)

* OUT AND VDD CURRENT
* Read from 50 ns after each stretch of absent VDDIO begins, the currents
* averaged over its last 100 ns. A source delivering current reads negative.
.meas tran out_run_low_1 max v(OUT_RUN_LOW) from=50n to=200n
.meas tran out_run_high_1 max v(OUT_RUN_HIGH) from=50n to=200n
.meas tran out_pd_low_1 max v(OUT_PD_LOW) from=50n to=200n
.meas tran out_pd_high_1 max v(OUT_PD_HIGH) from=50n to=200n
.meas tran out_run_low_2 max v(OUT_RUN_LOW) from=650n to=800n
.meas tran out_run_high_2 max v(OUT_RUN_HIGH) from=650n to=800n
.meas tran out_pd_low_2 max v(OUT_PD_LOW) from=650n to=800n
.meas tran out_pd_high_2 max v(OUT_PD_HIGH) from=650n to=800n
.meas tran i_run_low_1 avg i(vcore_run_low) from=100n to=200n
.meas tran i_run_high_1 avg i(vcore_run_high) from=100n to=200n
.meas tran i_pd_low_1 avg i(vcore_pd_low) from=100n to=200n
.meas tran i_pd_high_1 avg i(vcore_pd_high) from=100n to=200n
.meas tran i_run_low_2 avg i(vcore_run_low) from=700n to=800n
.meas tran i_run_high_2 avg i(vcore_run_high) from=700n to=800n
.meas tran i_pd_low_2 avg i(vcore_pd_low) from=700n to=800n
.meas tran i_pd_high_2 avg i(vcore_pd_high) from=700n to=800n
.meas tran out_first param='max(max(out_run_low_1, out_run_high_1), max(out_pd_low_1, out_pd_high_1))'
.meas tran out_second param='max(max(out_run_low_2, out_run_high_2), max(out_pd_low_2, out_pd_high_2))'
.meas tran i_first param='min(min(i_run_low_1, i_run_high_1), min(i_pd_low_1, i_pd_high_1))'
.meas tran i_second param='min(min(i_run_low_2, i_run_high_2), min(i_pd_low_2, i_pd_high_2))'
.meas tran out_mv param='1e3*max(out_first, out_second)'
.meas tran ivdd_ua param='-1e6*min(i_first, i_second)'
.end
