* sawrx PRBS at 400 Mb/s about VREF, behind the test fixture
.include @HEADER@
.include @NETLIST@
@RECEIVER@
@FIXTURE@

.param vref=@VREF@
.param low={vref-@SWING@} high={vref+@SWING@}
@PATTERN@
vpd pd_source 0 0
vclk clk_source 0 0

.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 20p @STOP@ 0 100p
wrdata @WAVES@ v(OUT)
.endc
.end
