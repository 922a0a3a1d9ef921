.subckt sawrx IN VREF PD OUT VDDIO VDD VSS
xrref VREF HOLD VSS rppd w=2u l=3.5u
xc1 HOLD VSS cap_cmim w=10u l=20u $ half
xc2 HOLD VSS cap_cmim w=10u l=20u
xc_hold HOLD VSS cparasitic c=5f
.ends sawrx
