.subckt sawrx_bias PDH PDHB BP BPC BN BNC VSU src2 VDDIO VSS

* CONSTANT-GM CORE
xmp1 pmid1 BP VDDIO VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ MP1 diode, one PMOS mirror unit
xmp1c BP BPC pmid1 VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ unit cascode
xmn1c BP BNC nmid1 VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ unit cascode
xmn1 nmid1 BN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ one NMOS mirror unit

xr VDDIO src2 VSS rppd w=2u l=28.5u $ 40 uA at tt, gm(MP1) R = 1.05
xmp2 pmid2 BP src2 src2 sg13_hv_pmos w=80u l=0.5u ng=8 $ MP2, K = 4, eight pair fingers, well on its source
xmp2c BN BPC pmid2 VDDIO sg13_hv_pmos w=20u l=0.5u ng=2 $ unit cascode
xmn2c BN BNC nmid2 VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ unit cascode
xmn2 nmid2 BN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ NMOS diode, one mirror unit

* CASCODE GATES
xmp3 pmid3 BP VDDIO VDDIO sg13_hv_pmos w=5u l=0.5u $ quarter unit, 10 uA
xmp3c BNC BPC pmid3 VDDIO sg13_hv_pmos w=5u l=0.5u $ quarter unit cascode
xmn3c BNC BNC nmid3 VSS sg13_hv_nmos w=2.5u l=0.5u $ cascode replica at the unit's density
xr3 nmid3 VSS VSS rppd w=0.5u l=65u $ drop scales with 1/(mu R) as the overdrives do

xmn4 nmid4 BN VSS VSS sg13_hv_nmos w=5u l=0.5u $ half unit, 20 uA for the BPC slew at wake-up
xmn4c BPC BNC nmid4 VSS sg13_hv_nmos w=5u l=0.5u $ half unit cascode
xmp4 BPC BPC VDDIO VDDIO sg13_hv_pmos w=1.1u l=0.5u $ MP1 keeps 0.1 to 0.17 V over VDSAT

* START-UP
* The stack is released while no current reaches the PMOS side. The always-on
* leak holds the sense node low at zero current, so zero current is never a
* stable state, whatever BN alone does.
xmsen sense BP VDDIO VDDIO sg13_hv_pmos w=5u l=0.5u $ quarter unit, beats the leak from 15 uA of core current
xmlk1 sense VDDIO leak1 VSS sg13_hv_nmos w=0.3u l=10u $ leak, 3.5 uA in three long devices
xmlk2 leak1 VDDIO leak2 VSS sg13_hv_nmos w=0.3u l=10u $ leak
xmlk3 leak2 VDDIO VSS VSS sg13_hv_nmos w=0.3u l=10u $ leak

xmsk stk1 sense VDDIO VDDIO sg13_hv_pmos w=4u l=0.5u $ opens the stack once the core runs
xms0 stk2 PDH stk1 VDDIO sg13_hv_pmos w=4u l=0.5u $ opens the stack in power-down
xms1 kick kick stk2 VDDIO sg13_hv_pmos w=4u l=1u $ diode, kick node about one VSG below VDDIO
xmkill kick sense VSS VSS sg13_hv_nmos w=2u l=0.5u $ grounds the kick node once the core runs
xminj VSU kick BN VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ injector into BN, 0.3 to 0.6 mA peak
xminjc VSU kick BNC VSS sg13_hv_nmos w=2u l=0.5u $ raises BNC so that the NMOS cascodes conduct

* POWER-DOWN
xsbp BP PDHB VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u $ line switch
xsbpc BPC PDHB VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u $ line switch
xspm1 pmid1 PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ mid-node switch
xspm2 pmid2 PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ mid-node switch
xspm3 pmid3 PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ mid-node switch
xsbn BN PDH VSS VSS sg13_hv_nmos w=2u l=0.5u $ line switch
xsbnc BNC PDH VSS VSS sg13_hv_nmos w=2u l=0.5u $ line switch
xsnm1 nmid1 PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ mid-node switch
xsnm2 nmid2 PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ mid-node switch
xsnm4 nmid4 PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ mid-node switch
xsst2 stk2 PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ stack node switch
xskick kick PDH VSS VSS sg13_hv_nmos w=2u l=0.5u $ kick node switch
xssense sense PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ rearms the start-up however short the power-down

.ends
