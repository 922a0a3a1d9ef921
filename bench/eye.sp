* sawrx eye on transistors, PRBS-7 at 400 Mb/s, 200 mV either side of VREF
.param swing=0.2
.include eye_pattern.sp

* The step limit matches the model's long PRBS, so both eyes are sampled alike.
.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 20p 322.5n 0 100p
wrdata eye.txt v(OUT)
.endc
.end
