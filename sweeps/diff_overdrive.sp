* sawrx differential delay against overdrive, IN and INB moving apart about 0.8 V by 20 to 400 mV
.include ../bench/fixture.sp
.include ../bench/diff_mode.sp

* PATTERN
* One 30 ns period for each overdrive of IN - INB (20, 50, 100, 200 and
* 400 mV), each leg moving by half of it with 100 ps edges: a rise at 10 ns
* and a fall at 20 ns. The rest level steps out at the start of the next
* period, in the direction of the last fall, so it crosses nothing.
.param common=0.8
vdata data_source 0 pwl(0n {common-0.01} 10n {common-0.01} 10.1n {common+0.01} 20n {common+0.01} 20.1n {common-0.01}
+ 30.1n {common-0.025} 40n {common-0.025} 40.1n {common+0.025} 50n {common+0.025} 50.1n {common-0.025}
+ 60.1n {common-0.05} 70n {common-0.05} 70.1n {common+0.05} 80n {common+0.05} 80.1n {common-0.05}
+ 90.1n {common-0.1} 100n {common-0.1} 100.1n {common+0.1} 110n {common+0.1} 110.1n {common-0.1}
+ 120.1n {common-0.2} 130n {common-0.2} 130.1n {common+0.2} 140n {common+0.2} 140.1n {common-0.2}
+ 150n {common-0.2})
vinb inb_source 0 pwl(0n {common+0.01} 10n {common+0.01} 10.1n {common-0.01} 20n {common-0.01} 20.1n {common+0.01}
+ 30.1n {common+0.025} 40n {common+0.025} 40.1n {common-0.025} 50n {common-0.025} 50.1n {common+0.025}
+ 60.1n {common+0.05} 70n {common+0.05} 70.1n {common-0.05} 80n {common-0.05} 80.1n {common+0.05}
+ 90.1n {common+0.1} 100n {common+0.1} 100.1n {common-0.1} 110n {common-0.1} 110.1n {common+0.1}
+ 120.1n {common+0.2} 130n {common+0.2} 130.1n {common-0.2} 140n {common-0.2} 140.1n {common+0.2}
+ 150n {common+0.2})
vpd pd_source 0 0
vclk clk_source 0 0

* Each edge is timed from the crossing of IN and INB at their pads.
.save v(INPAD) v(INBPAD) v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p 150n
wrdata diff_overdrive.txt v(INPAD) v(INBPAD) v(OUT)
.endc
.end
