.subckt sawrx_pdlvl PD PDH PDHB VDDIO VDD VSS

* PD INVERTER
xmpi pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long to cut leakage at fast, 105 C
xmni pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ long to cut leakage at fast, 105 C

* LEVEL-UP LATCH
xmna latch PD VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 7x the pull-up at ss, -40 C, VDD 1.08 V, VDDIO 3.6 V
xmnb latchb pdb VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 7x the pull-up at ss, -40 C, VDD 1.08 V, VDDIO 3.6 V
xmpa latch latchb VDDIO VDDIO sg13_hv_pmos w=0.5u l=2u $ weak, 31 uA at that split
xmpb latchb latch VDDIO VDDIO sg13_hv_pmos w=0.5u l=2u $ weak, 31 uA at that split

* Always-on pull of latchb to VDDIO, so that the latch rests in power-down
* while VDD is absent. xmnb overrides it, and it draws about 1 uA in operation.
xmw1 weak1 VSS VDDIO VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmw2 weak2 VSS weak1 VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmw3 latchb VSS weak2 VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmwn latch latchb VSS VSS sg13_hv_nmos w=0.3u l=10u $ completes the default state, off in operation

* OUTPUT INVERTERS
xmphb PDHB latchb VDDIO VDDIO sg13_hv_pmos w=8u l=0.5u $ drives the PMOS switch gates
xmnhb PDHB latchb VSS VSS sg13_hv_nmos w=4u l=0.5u $ drives the PMOS switch gates
xmph PDH PDHB VDDIO VDDIO sg13_hv_pmos w=8u l=0.5u $ drives the NMOS switch gates
xmnh PDH PDHB VSS VSS sg13_hv_nmos w=4u l=0.5u $ drives the NMOS switch gates

* WIRE LOADS
xc_pdb pdb VSS cparasitic c=2f
xc_latch latch VSS cparasitic c=2f
xc_latchb latchb VSS cparasitic c=2f
xc_weak1 weak1 VSS cparasitic c=1f
xc_weak2 weak2 VSS cparasitic c=1f

.ends
