* sawrx differential mode behind the test fixture: INB through its pad, VREF at 0 V, DIFF high, code 00
.include inb_pad.sp

* VREF plays no part in this mode. Its pin is held at 0 V to show it.
vreference ref_source 0 0

vdiff diff_source 0 {vdd}
vhys1 hys1_source 0 0
vhys0 hys0_source 0 0
