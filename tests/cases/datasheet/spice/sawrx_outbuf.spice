.subckt sawrx_outbuf LSO OUT VDD VSS
xn2 OUT LSO VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
