.subckt sawrx_lshift CSO LSO PD PDH VDDIO VDD VSS

* REFERENCE
xpref VR PDH VDDIO VDDIO sg13_hv_pmos w=0.5u l=8u $ 5.3 to 6.1 uA over the three corners, off while PDH is high
xnref VR VR VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ reference diode
xnmir G VR VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ 1:1 copy into the load diode
xpdio G G VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ load diode, about 1/13 of the load current
xcg VDD G cap_cmim w=6u l=6u $ about 55 fF, keeps the X edges from moving G
xc_vr VR VSS cparasitic c=2f
xc_g G VSS cparasitic c=2f

* INPUT STAGE
xpload X G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=5 $ about 70 uA, sets the slew of X
xnin X CSO VSS VSS sg13_hv_nmos w=3.5u l=0.5u ng=2 $ 20 uA/um at the load current, trip near 0.96 V
xc_x X VSS cparasitic c=1f

* OUTPUT
xn1 Y X VSS VSS sg13_lv_nmos w=0.72u l=0.13u $ ratio sets equal rise and fall delay
xp1 Y X VDD VDD sg13_lv_pmos w=0.68u l=0.13u
xn2 LSO Y VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the LSO route and the buffer
xp2 LSO Y VDD VDD sg13_lv_pmos w=2u l=0.13u

* POWER-DOWN
xsvr VR PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ stops the reference and both mirrors
xsg VDD PDH G VSS sg13_hv_nmos w=0.5u l=0.5u $ lifts G to VDD so the load is off
xsx X PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds X, and so LSO, low
.ends sawrx_lshift
