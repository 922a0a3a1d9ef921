.subckt sawrx_pair G1 G2 D1 D2 S SUB

* ROW 1 (dummy A B dummy)
xd11 S S S S sg13_hv_pmos w=10u l=0.5u ng=1 $ end dummy
xa1 D1 G1 S S sg13_hv_pmos w=40u l=0.5u ng=4 $ half of IN side, 8 fingers a side for low input capacitance
xb1 D2 G2 S S sg13_hv_pmos w=40u l=0.5u ng=4 $ half of VREF side
xd12 S S S S sg13_hv_pmos w=10u l=0.5u ng=1 $ end dummy

* ROW 2 (dummy B A dummy)
xd21 S S S S sg13_hv_pmos w=10u l=0.5u ng=1 $ end dummy
xb2 D2 G2 S S sg13_hv_pmos w=40u l=0.5u ng=4 $ half of VREF side
xa2 D1 G1 S S sg13_hv_pmos w=40u l=0.5u ng=4 $ half of IN side
xd22 S S S S sg13_hv_pmos w=10u l=0.5u ng=1 $ end dummy

.ends
