* sawrx eye on transistors, PRBS-7 at 400 Mb/s, 500 mV either side of VREF
.include fixture.sp
.include model/prbs7.sp

.param vref=1.0
.param low={vref-0.5} high={vref+0.5}
vpd pd_source 0 0
vclk clk_source 0 0

* Same step limit as the 200 mV eye, so the two are sampled alike.
.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 20p 322.5n 0 100p
wrdata eye.txt v(OUT)
.endc
.end
