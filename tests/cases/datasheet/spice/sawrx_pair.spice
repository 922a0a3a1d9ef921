.subckt sawrx_pair G1 G2 D1 D2 S SUB
xa D1 G1 S S sg13_hv_pmos w=40u l=0.5u ng=4
xb D2 G2 S S sg13_hv_pmos w=40u l=0.5u ng=4
.ends
