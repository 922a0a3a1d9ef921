* sawrx delay in the differential mode, IN and INB moving apart about a common mode, behind the test fixture
.include @HEADER@
.include @NETLIST@
@RECEIVER@
@FIXTURE@

@DATA@
@INB@
vreference ref_source 0 @COMMON@
vpd pd_source 0 0
vdiff diff_source 0 {vdd}
vhys1 hys1_source 0 0
vhys0 hys0_source 0 0
vclk clk_source 0 0

.save v(INPAD) v(INBPAD) v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p 30n
wrdata @WAVES@ v(INPAD) v(INBPAD) v(OUT)
.endc
.end
