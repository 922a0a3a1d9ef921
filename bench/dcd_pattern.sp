* sawrx 1010 pattern, IN from VREF - 200 mV to VREF + 200 mV, unit interval set by the including deck
.include fixture.sp
.include single_ended.sp

.param vref=1.0
vdata data_source 0 pulse({vref-0.2} {vref+0.2} 5n 100p 100p {interval-100p} {2*interval})
vpd pd_source 0 0
vclk clk_source 0 0

.tran 10p {5n+20*interval}
