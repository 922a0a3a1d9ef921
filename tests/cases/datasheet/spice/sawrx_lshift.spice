.subckt sawrx_lshift CSO LSO VDD VSS
xn1 LSO CSO VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
