* sawrx duty-cycle distortion at 800 Mb/s
.param interval=1.25n
.include dcd_pattern.sp

.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
run
wrdata dcd.txt v(OUT)
.endc
.end
