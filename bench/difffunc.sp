* sawrx differential function, PRBS-5 at 400 Mb/s captured by a flip-flop at mid-eye
.include fixture.sp
.include diff_mode.sp
.include prbs5.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}

* INB mirrors the generated IN pattern about the common mode.
vcommon common 0 {2*vref}
einb inb_source common data_source 0 -1

vpd pd_source 0 0

* Rising clock edges 2.25 ns into each bit, as in the func bench. One pass of
* the sequence is run to hold the CPU time.
vclk clk_source 0 pulse(0 {vdd} 7.2n 100p 100p 1.15n 2.5n)

.save v(CLK) v(Q)
.control
set wr_singlescale
set wr_vecnames
tran 10p 86n
wrdata func.txt v(CLK) v(Q)
.endc
.end
