* sawrx delay at one overdrive about VREF behind the test fixture
.include @HEADER@
.include @NETLIST@
@RECEIVER@
@FIXTURE@

.param vref=@VREF@
.param low={vref-@OVERDRIVE@} high={vref+@OVERDRIVE@}
vdata data_source 0 pwl(0 {low} 10n {low} 10.1n {high} 20n {high} 20.1n {low})
vpd pd_source 0 0
vclk clk_source 0 0

.save v(INPAD) v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p 30n
wrdata @WAVES@ v(INPAD) v(OUT)
.endc
.end
