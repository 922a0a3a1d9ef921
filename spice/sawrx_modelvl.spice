.subckt sawrx_modelvl M PD MH MHB VDDIO VDD VSS

* PIN GATE
* The latch is set from M and not PD, so every mode rests in its default while
* PD is high and the power-down state is the same whatever the pins do.
xmpi mb M VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long to cut leakage at fast, 105 C
xmni mb M VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ long to cut leakage at fast, 105 C
xmps1 gate_mid PD VDD VDD sg13_lv_pmos w=1u l=0.3u $ series pair of the NOR, twice the NMOS
xmps2 set mb gate_mid VDD sg13_lv_pmos w=1u l=0.3u
xmns1 set PD VSS VSS sg13_lv_nmos w=0.5u l=0.3u
xmns2 set mb VSS VSS sg13_lv_nmos w=0.5u l=0.3u
xmsm gate_mid PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ gate_mid lies between two off PMOS in power-down
xmpr reset set VDD VDD sg13_lv_pmos w=0.5u l=0.3u
xmnr reset set VSS VSS sg13_lv_nmos w=0.5u l=0.3u

* LEVEL-UP LATCH
xmna latch set VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 7x the pull-up at ss, -40 C, VDD 1.08 V, VDDIO 3.6 V, as the PD level-up
xmnb latchb reset VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 7x the pull-up at that split
xmpa latch latchb VDDIO VDDIO sg13_hv_pmos w=0.5u l=2u $ weak
xmpb latchb latch VDDIO VDDIO sg13_hv_pmos w=0.5u l=2u $ weak

* Always-on pull of latch to VDDIO, so that the latch rests in the default
* mode while VDD is absent. It agrees with the power-down state, and draws
* about 1 uA only while the pin is high in operation.
xmw1 weak1 VSS VDDIO VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmw2 weak2 VSS weak1 VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmw3 latch VSS weak2 VDDIO sg13_hv_pmos w=0.3u l=10u $ three long devices for 1 uA
xmwn latchb latch VSS VSS sg13_hv_nmos w=0.3u l=10u $ completes the default state, off with the pin high

* OUTPUT INVERTERS
xmphb MHB latchb VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u $ drives switch gates of a few tens of fF
xmnhb MHB latchb VSS VSS sg13_hv_nmos w=1u l=0.5u
xmph MH MHB VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u
xmnh MH MHB VSS VSS sg13_hv_nmos w=1u l=0.5u

* WIRE LOADS
xc_mb mb VSS cparasitic c=1f
xc_set set VSS cparasitic c=2f
xc_reset reset VSS cparasitic c=2f
xc_latch latch VSS cparasitic c=2f
xc_latchb latchb VSS cparasitic c=2f
xc_weak1 weak1 VSS cparasitic c=1f
xc_weak2 weak2 VSS cparasitic c=1f

.ends
