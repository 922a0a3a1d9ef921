* sawrx PRBS-7 at 400 Mb/s about VREF, swing set by the including deck
.include fixture.sp
.include single_ended.sp
.include model/prbs7.sp

.param vref=1.0
.param low={vref-swing} high={vref+swing}
vpd pd_source 0 0
vclk clk_source 0 0
