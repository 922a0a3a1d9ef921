* sawrx differential duty-cycle distortion, 400 Mb/s 1010 pattern, IN and INB 100 mV either side of the common mode
.include fixture.sp
.include diff_mode.sp

.param vref=1.0
.param interval=2.5n
vdata data_source 0 pulse({vref-0.1} {vref+0.1} 5n 100p 100p {interval-100p} {2*interval})
vinb inb_source 0 pulse({vref+0.1} {vref-0.1} 5n 100p 100p {interval-100p} {2*interval})
vpd pd_source 0 0
vclk clk_source 0 0

.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p 55n
wrdata dcd.txt v(OUT)
.endc
.end
