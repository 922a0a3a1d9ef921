* sawrx single-ended mode with INB toggling 200 mV either side of VREF at 400 Mb/s through its pad
.include fixture.sp
.include inb_pad.sp

.param vref=1.0
.param low={vref-0.1} high={vref+0.1}
.param inbswing=0.2
vreference ref_source 0 {vref}
vdiff diff_source 0 0
vhys1 hys1_source 0 0
vhys0 hys0_source 0 0
vpd pd_source 0 0
vclk clk_source 0 0

* IN held high, seven edges of a 1010 pattern from 12.5 ns, then held low.
vdata data_source 0 pwl(0 {high} 12.45n {high} 12.55n {low} 14.95n {low} 15.05n {high} 17.45n {high}
+ 17.55n {low} 19.95n {low} 20.05n {high} 22.45n {high} 22.55n {low} 24.95n {low} 25.05n {high}
+ 27.45n {high} 27.55n {low})

* INB toggles at every multiple of 2.5 ns and moves with IN at each of IN's
* edges, the sense in which its coupling into the pair's gate slows IN.
vinb inb_source 0 pulse({vref+inbswing} {vref-inbswing} 2.45n 100p 100p 2.4n 5n)

* The second run holds INB still at VREF, so each OUT edge can be compared
* with its own time in the first.
.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
tran 10p 37.5n
wrdata inbquiet_toggle.txt v(OUT)
alterparam inbswing=0
reset
tran 10p 37.5n
wrdata inbquiet_still.txt v(OUT)
.endc
.end
