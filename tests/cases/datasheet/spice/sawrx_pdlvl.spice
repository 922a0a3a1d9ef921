.subckt sawrx_pdlvl PD PDH VDDIO VSS
xmn PDH PD VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
xc_pdh PDH VSS cparasitic c=15f
.ends
