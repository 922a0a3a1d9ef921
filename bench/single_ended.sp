* sawrx single-ended mode behind the test fixture: VREF driven, INB tied, mode pins low

vreference ref_source 0 {vref}

* INB is unused, so it is tied to the reference level as a board would tie it.
vinb inb_tie 0 {vref}
rinb inb_tie INB 50

vdiff diff_source 0 0
vhys1 hys1_source 0 0
vhys0 hys0_source 0 0
