* sawrx wake-up from the zero-current power-down state with IN high
.include @HEADER@
.include @NETLIST@
@RECEIVER@
@FIXTURE@

.param vref=@VREF@
.param high={vref+0.1}
vdata data_source 0 {high}
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk_source 0 0

.save v(PD) v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 20p 60n
wrdata @WAVES@ v(PD) v(OUT)
.endc
.end
