* sawrx wake-up after short power-down pulses, two receivers with opposite IN levels
.include fixture.sp
.include single_ended.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}

* SCHEDULE
* PD is high from the start until 5 ns, then pulses for 2, 4, 7, 10, 13, 16 and
* 20 ns. Both IN levels swap 40 ns after each fall of PD, which times the first
* edge in both directions and gives each receiver both levels across the pulses.
* The edge comes well before the 100 ns wake-up time, since the sequencer may
* raise RDY as early as twice the worst wake-up.
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0
+ 55n 0 55.1n {vdd} 57n {vdd} 57.1n 0
+ 107n 0 107.1n {vdd} 111n {vdd} 111.1n 0
+ 161n 0 161.1n {vdd} 168n {vdd} 168.1n 0
+ 218n 0 218.1n {vdd} 228n {vdd} 228.1n 0
+ 278n 0 278.1n {vdd} 291n {vdd} 291.1n 0
+ 341n 0 341.1n {vdd} 357n {vdd} 357.1n 0
+ 407n 0 407.1n {vdd} 427n {vdd} 427.1n 0)

vdata data_source 0 pwl(0 {high} 45n {high} 45.1n {low}
+ 97n {low} 97.1n {high} 151n {high} 151.1n {low}
+ 208n {low} 208.1n {high} 268n {high} 268.1n {low}
+ 331n {low} 331.1n {high} 397n {high} 397.1n {low}
+ 467n {low} 467.1n {high})

* SECOND RECEIVER
vquiet quiet_source 0 pwl(0 {low} 45n {low} 45.1n {high}
+ 97n {high} 97.1n {low} 151n {low} 151.1n {high}
+ 208n {high} 208.1n {low} 268n {low} 268.1n {high}
+ 331n {high} 331.1n {low} 397n {low} 397.1n {high}
+ 467n {high} 467.1n {low})
rquiet quiet_source QUIETPAD 50
xpadquiet 0 PADCORE 0 PADIO QUIETPAD INQUIET sg13g2_IOPadAnalog
xquiet INQUIET INB VREF PD DIFF HYS1 HYS0 OUTQUIET VDDIO VDD 0 sawrx
xcapturequiet QQUIET CLK OUTQUIET LOGIC LOGIC 0 sg13g2_dfrbpq_1

vclk clk_source 0 0

.save v(PD) v(OUT) v(OUTQUIET) v(INPAD) v(QUIETPAD) v(ref_source)
.control
set wr_singlescale
set wr_vecnames
tran 50p 480n
wrdata pdpulse.txt v(PD) v(ref_source) v(INPAD) v(OUT) v(QUIETPAD) v(OUTQUIET)
.endc
.end
