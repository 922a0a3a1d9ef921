.subckt sawrx_bias BP VDDIO VSS
xr VDDIO src VSS rppd w=2u l=30u
xmp BP BP src src sg13_hv_pmos w=40u l=0.5u ng=4
.ends
