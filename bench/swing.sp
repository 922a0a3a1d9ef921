* sawrx 1010 pattern at 400 Mb/s, IN from VREF - 600 mV to VREF + 600 mV
.include fixture.sp
.include single_ended.sp

.param vref=1.0
.param interval=2.5n
.param swing=0.6
vdata data_source 0 pulse({vref-swing} {vref+swing} 5n 100p 100p {interval-100p} {2*interval})
vpd pd_source 0 0
vclk clk_source 0 0

.save v(INPAD) v(OUT) v(VDD) v(ref_source)
.control
set wr_singlescale
set wr_vecnames
tran 10p 40n
wrdata dcd.txt v(OUT)

* DELAYS AFTER SETTLING
let middle = v(VDD)[0]/2
let reference = v(ref_source)[0]
meas tran tpd_rise_s trig v(INPAD) val=$&reference td=24n rise=1 targ v(OUT) val=$&middle td=24n rise=1
meas tran tpd_fall_s trig v(INPAD) val=$&reference td=24n fall=1 targ v(OUT) val=$&middle td=24n fall=1
let tpd_rise_ns = tpd_rise_s*1e9
let tpd_fall_ns = tpd_fall_s*1e9
let tpd_ns = max(tpd_rise_ns, tpd_fall_ns)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
