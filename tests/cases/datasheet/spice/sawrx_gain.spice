.subckt sawrx_gain PRE CSO VDDIO VSS
xdriver CSO PRE VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
.ends
