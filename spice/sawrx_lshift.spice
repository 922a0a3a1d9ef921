.subckt sawrx_lshift CSO LSO PD PDH VDDIO VDD VSS

* REFERENCE
xpref VR PDH VDDIO VDDIO sg13_hv_pmos w=0.5u l=8u $ 5.3 to 6.1 uA over the three corners, off while PDH is high
xnref VR VR VSS VSS sg13_hv_nmos w=2u l=2u $ reference diode, 3.5 mV threshold sigma against 14 mV at 0.5/0.5 um
xnmir G VR VSS VSS sg13_hv_nmos w=16u l=2u ng=8 $ eight copies into the load diode, 1.2 mV sigma
xpdio G G VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4 $ load diode, four of the load's fingers, 3.9 mV sigma
xcg VDD G cap_cmim w=6u l=6u $ about 55 fF, keeps the X edges from moving G
xc_vr VR VSS cparasitic c=2f
xc_g G VSS cparasitic c=2f

* INPUT STAGE
xpload X G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=5 $ about 70 uA, sets the slew of X
xnin X CSO VSS VSS sg13_hv_nmos w=3.5u l=0.5u ng=2 $ 20 uA/um at the load current, trip near 0.96 V
xc_x X VSS cparasitic c=1f

* OUTPUT
* LSO is the inverted data. The buffer's NOR takes it directly, which saves
* two gate delays.
xn1 LSO X VSS VSS sg13_lv_nmos w=1u l=0.13u $ ratio sets equal rise and fall delay
xp1 LSO X VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the LSO route and the NOR

* POWER-DOWN
xsvr VR PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ stops the reference and both mirrors
xsg VDD PDH G VSS sg13_hv_nmos w=0.5u l=0.5u $ lifts G to VDD so the load is off
xsx X PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds X low and LSO high, which mean OUT low

* VDDIO ABSENT
* Without VDDIO nothing else drives X or G, so X would float up and take OUT
* high. An inverter of VDDIO on VDD flags the state. Its devices are hv because
* their gates see VDDIO, and it draws no current with VDDIO either up or absent.
xnoio_p noio VDDIO VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ on while VDDIO is below VDD
xnoio_n noio VDDIO VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ holds the flag low with VDDIO up
xsxio X noio VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds X low
xsgio G VDDIO VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ lifts G to VDD so the load is off
xc_noio noio VSS cparasitic c=1f
.ends sawrx_lshift
