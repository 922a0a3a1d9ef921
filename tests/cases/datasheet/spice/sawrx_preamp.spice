.subckt sawrx_preamp IN VREF PRE VDDIO VSS
xtop tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2
xpair IN VREF mirror PRE tail VSS sawrx_pair
.ends
