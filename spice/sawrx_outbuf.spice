.subckt sawrx_outbuf LSO PD OUT VDD VSS

* NOR WITH PD
xn2 OUT LSO VSS VSS sg13_lv_nmos w=1u l=0.13u $ matches the PMOS pair into the flip-flop
xn3 OUT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clamp only, off the data path
xp2 M PD VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair at twice the NMOS width
xp3 OUT LSO M VDD sg13_lv_pmos w=2u l=0.13u

* POWER-DOWN
xsm M PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ M lies between two off PMOS in power-down
.ends sawrx_outbuf
