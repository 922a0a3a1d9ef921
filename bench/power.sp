* sawrx active power at 400 Mb/s
.param interval=2.5n
.include dcd_pattern.sp

* Averaged over whole cycles after settling. A source that delivers current reads negative.
.save i(vio) i(vcore)
.meas tran io_a avg i(vio) from=25n to=55n
.meas tran core_a avg i(vcore) from=25n to=55n
.meas tran power_mw param='-(io_a*vddio+core_a*vdd)*1e3'
.end
