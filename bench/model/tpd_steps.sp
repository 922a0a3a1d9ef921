* sawrx delay at several overdrives about VREF in turn, behind the test fixture
.include @HEADER@
.include @NETLIST@
@RECEIVER@
@FIXTURE@

.param vref=@VREF@
@PATTERN@
vpd pd_source 0 0
vclk clk_source 0 0

.save v(INPAD) v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@
wrdata @WAVES@ v(INPAD) v(OUT)
.endc
.end
