.subckt sawrx_preamp IN VREF PRE BP BPC PDH PDHB VDDIO VSS INB BN HA HB HYS0HB HYS1HB DIFFH DIFFHB

* TAIL
xtop1 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop2 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop3 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xtop4 tail BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ bias unit, 40 uA
xcas1 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas2 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas3 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit
xcas4 common BPC tail VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ cascode of the bias unit

* INPUT SELECTOR
* The pair's second gate takes VREF behind its filter, or INB in the
* differential mode. IN has no switch. Each gate is an NMOS and a PMOS, so it
* passes 0.6 to 1.9 V at slow, -40 C with VDDIO 3.0 V.
xselref_n gate DIFFHB VREF VSS sg13_hv_nmos w=80u l=0.45u ng=16 $ about 50 ohm at slow, -40 C, so the gate kick stays small
xselref_p gate DIFFH VREF VDDIO sg13_hv_pmos w=80u l=0.45u ng=16 $ carries the upper end of the range, and half the kick at 1.25 V
xselinb_n gate DIFFH INB VSS sg13_hv_nmos w=30u l=0.45u ng=6 $ about 100 ohm with the PMOS at slow, -40 C
xselinb_p gate DIFFHB INB VDDIO sg13_hv_pmos w=30u l=0.45u ng=6 $ carries the upper end of the range

* INPUT PAIR
xpair IN gate mirror PRE common VSS sawrx_pair
xpair_well common VSS ddnwpsub w=17.1u l=27.1u $ pair's n-well junction, 463.4 um2 and 88.4 um, which extraction leaves out

* SWING COMPENSATION
* A large swing leaves the common node far below its balanced level, and on a
* rising edge the tail current alone lifts it too slowly. The input edge kicks
* the tail node through this capacitor, and the cascodes pass the charge on to
* the common node. On a falling edge the kick only holds back the tail current
* for under a nanosecond. The size balances the two edges at +/-600 mV.
* In the differential mode the common node hardly moves, and a kick from IN
* alone favoured one edge (12 % UI of DCD at +/-500 mV a leg), so the switch
* opens and the plate is tied to VDDIO.
xkick IN kick cap_cmim w=8.5u l=8.5u $ about 110 fF, 100 fF at the tail node past the switch's junction
xkick_on kick DIFFH tail VDDIO sg13_hv_pmos w=10u l=0.45u ng=2 $ closed in the single-ended mode, 15 ps with the capacitor
xkick_off kick DIFFHB VDDIO VDDIO sg13_hv_pmos w=2u l=0.45u $ holds the plate in the differential mode

* HYSTERESIS PAIRS
* Two small degenerated pairs, weights 1 and 2, whose gates sit a fixed share
* of VDD apart. Each gives dV/(R_d + 2/gm), and both terms follow R of the
* bias core as the main pair's gm does. Only their difference reaches the
* mirror diode: one side feeds it, the other is taken off it by its own
* NMOS mirror, so the common-mode current never moves the balanced PRE level.
* HB is high while OUT is high, so the mirror then takes less and PRE is held
* high.
xhleg hbias BN VSS VSS sg13_hv_nmos w=2.5u l=0.5u $ quarter unit, 10 uA
xhdio hbias hbias VDDIO VDDIO sg13_hv_pmos w=5u l=0.5u $ local diode, keeps the tails off BP
xhdecap hbias VDDIO cap_cmim w=5u l=5u $ about 40 fF against the pairs' edges

xh1tail h1tail hbias VDDIO VDDIO sg13_hv_pmos w=7u l=0.5u $ about 13 uA a side at tt, three times dI of code 01
xh1on h1common HYS0HB h1tail VDDIO sg13_hv_pmos w=2u l=0.5u $ HYS0 closes it
xh1off h1common HYS0HB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ grounds the pair while HYS0 is low
xh1r1 h1common h1feed VSS rppd w=1u l=71u $ half of R_d, 18.5 kohm
xh1r2 h1common h1take VSS rppd w=1u l=71u $ half of R_d
xh1feed mirror HB h1feed VDDIO sg13_hv_pmos w=8u l=0.5u ng=2 $ 2/gm about 30 kohm, near R_d
xh1take hdio HA h1take VDDIO sg13_hv_pmos w=8u l=0.5u ng=2

xh2tail h2tail hbias VDDIO VDDIO sg13_hv_pmos w=14u l=0.5u ng=2 $ twice the weight-1 tail
xh2on h2common HYS1HB h2tail VDDIO sg13_hv_pmos w=4u l=0.5u ng=2 $ HYS1 closes it
xh2off h2common HYS1HB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ grounds the pair while HYS1 is low
xh2r1 h2common h2feed VSS rppd w=1u l=36u $ half of R_d
xh2r2 h2common h2take VSS rppd w=1u l=36u $ half of R_d
xh2feed mirror HB h2feed VDDIO sg13_hv_pmos w=16u l=0.5u ng=4 $ twice the weight-1 device
xh2take hdio HA h2take VDDIO sg13_hv_pmos w=16u l=0.5u ng=4

xhdio_n hdio hdio VSS VSS sg13_hv_nmos w=8u l=1u ng=2 $ takes both pairs' other side, long for matching
xhtake mirror hdio VSS VSS sg13_hv_nmos w=8u l=1u ng=2 $ copy off the mirror diode, 2 % is under 1 mV at code 11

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
xoff_hbias hbias PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ holds an idle node
xoff_h1tail h1tail PDHB VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.5u $ holds an idle node
xoff_h2tail h2tail PDHB VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.5u $ holds an idle node
xoff_hdio hdio PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ holds an idle node

* WIRING
xc_tail tail VSS cparasitic c=5f
xc_common common VSS cparasitic c=10f
xc_mirror mirror VSS cparasitic c=8f
xc_pre PRE VSS cparasitic c=6f
xc_balance balance VSS cparasitic c=3f
xc_low low_gate VSS cparasitic c=2f
xc_high high_gate VSS cparasitic c=2f
xc_gate gate VSS cparasitic c=5f
xc_hbias hbias VSS cparasitic c=2f
xc_h1common h1common VSS cparasitic c=2f
xc_h2common h2common VSS cparasitic c=2f

.ends
