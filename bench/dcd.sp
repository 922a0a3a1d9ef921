* sawrx duty-cycle distortion at 400 Mb/s
.param interval=2.5n
.include dcd_pattern.sp

.save v(OUT)
.control
set wr_singlescale
set wr_vecnames
run
wrdata dcd.txt v(OUT)
.endc
.end
