* sawrx function, PRBS-5 twice at 400 Mb/s captured by a flip-flop at mid-eye
.include fixture.sp
.include single_ended.sp
.include prbs5.sp

.param vref=1.0
.param low={vref-0.2} high={vref+0.2}
vpd pd_source 0 0

* Rising clock edges 2.25 ns into each bit: mid-eye after about 1 ns of receiver delay.
vclk clk_source 0 pulse(0 {vdd} 7.2n 100p 100p 1.15n 2.5n)

.tran 10p 165n
.save v(CLK) v(Q)
.control
set wr_singlescale
set wr_vecnames
run
wrdata func.txt v(CLK) v(Q)
.endc
.end
