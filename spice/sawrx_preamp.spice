.subckt sawrx_preamp IN VREF PRE BP BPC PDH PDHB VDDIO VSS

* TAIL
xtop1 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop2 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop3 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop4 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xcas1 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas2 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas3 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas4 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit

* INPUT PAIR
xpair IN VREF mirror PRE common VSS sawrx_pair
xpair_well common VSS ddnwpsub w=17.1u l=27.1u $ pair's n-well junction, 463.4 um2 and 88.4 um, which extraction leaves out

* SWING COMPENSATION
* A large swing leaves the common node far below its balanced level, and on a
* rising edge the tail current alone lifts it too slowly. The input edge kicks
* the tail node through this capacitor, and the cascodes pass the charge on to
* the common node. On a falling edge the kick only holds back the tail current
* for under a nanosecond. The size balances the two edges at +/-600 mV.
xkick IN tail cap_cmim w=8.1u l=8.1u $ about 100 fF

* MIRROR LOAD
xload1 mirror mirror VSS VSS sg13_hv_nmos w=10u l=1.2u ng=2 $ 12 um2 and gm half the pair's, 1.4 mV offset sigma
xload2 PRE mirror VSS VSS sg13_hv_nmos w=10u l=1.2u ng=2 $ 12 um2 and gm half the pair's, 1.4 mV offset sigma

* BALANCE REFERENCE
* A scaled copy of the mirror diode gives the balanced PRE level on a quiet
* node, so the clamp gates do not follow the signal.
xbalsrc balance BP VDDIO VDDIO sg13_hv_pmos w=5u l=0.5u $ quarter bias unit, 10 uA
xbaldio balance balance VSS VSS sg13_hv_nmos w=2.5u l=2.4u $ mirror diode density at 10 uA, tracks it within 15 mV
xbalcap balance VSS cap_cmim w=8u l=8u $ holds the window while the clamps conduct

* PRE WINDOW CLAMP
* Each clamp device is a fifth of its replica, so at balance it sits 0.5 uA
* deep in weak inversion and turns on as PRE leaves the window. Its current
* returns through the mirror diode, which keeps the mirror near balance.
* The PMOS wells sit on the balance node to keep their capacitance off PRE.
* PRE stays within about 0.35 V of that node, so their junctions stay off.
xlowsrc low_gate BP VDDIO VDDIO sg13_hv_pmos w=2.5u l=1u $ 2.5 uA
xlowdio low_gate low_gate balance VSS sg13_hv_nmos w=30u l=0.5u ng=6 $ replica, five clamp devices
xlow mirror low_gate PRE VSS sg13_hv_nmos w=6u l=0.5u ng=2 $ sources up to half the tail current
xhighdio high_gate high_gate balance balance sg13_hv_pmos w=160u l=0.5u ng=32 $ replica, five clamp devices
xhighsink high_gate balance VSS VSS sg13_hv_nmos w=0.5u l=2u $ 2.5 uA from the balance diode
xhigh mirror high_gate PRE balance sg13_hv_pmos w=32u l=0.5u ng=8 $ sinks up to half the tail current, wide for the falling edge at large swings

* POWER-DOWN
xoff_tail tail PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ holds an idle node
xoff_common common PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_mirror mirror PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_pre PRE PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_balance balance PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_low low_gate PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ holds an idle node
xoff_high high_gate PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ holds an idle node

* WIRING
xc_tail tail VSS cparasitic c=5f
xc_common common VSS cparasitic c=10f
xc_mirror mirror VSS cparasitic c=8f
xc_pre PRE VSS cparasitic c=6f
xc_balance balance VSS cparasitic c=3f
xc_low low_gate VSS cparasitic c=2f
xc_high high_gate VSS cparasitic c=2f

.ends
