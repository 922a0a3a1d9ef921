* sawrx eye on transistors, PRBS-7 at 400 Mb/s, 500 mV either side of VREF
.param swing=0.5
.include eye_pattern.sp

* Same step limit as the 200 mV eye, so the two are sampled alike.
.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 20p 322.5n 0 100p
wrdata eye.txt v(OUT)
.endc
.end
