.subckt sawrx_gain PRE CSO BN PDH PDHB VDDIO VSS

* DRIVER AND CURRENT LIMIT
xdriver CSO PRE limit VSS sg13_hv_nmos w=9.5u l=0.5u ng=2 $ carries I_L at the balanced PRE level
xlimit limit limit_gate VSS VSS sg13_hv_nmos w=160u l=0.5u ng=32 $ about 3.5 I_L, 21 times its diode

* The limit has its own diode fed from the load's, so its 0.4 pF of gate stays
* off BN and its current follows I_L.
xlimcopy limit_gate load_gate VDDIO VDDIO sg13_hv_pmos w=4u l=0.5u $ half the load diode, 30 uA
xlimdio limit_gate limit_gate VSS VSS sg13_hv_nmos w=7.5u l=0.5u $ sets the limit at about 640 uA

* LOAD
xleg load_gate BN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ one bias unit, 60 uA without a cascode, 3.1 mV sigma against 4.4 mV for half a unit
xloaddio load_gate load_gate VDDIO VDDIO sg13_hv_pmos w=8u l=0.5u ng=2 $ local diode, a third of the load
xload CSO load_gate VDDIO VDDIO sg13_hv_pmos w=24u l=0.5u ng=6 $ three diodes, I_L 180 uA
xdecap load_gate VDDIO cap_cmim w=10u l=10u $ 150 fF against the CSO kick through the load

* HIGH CLAMP
* The switch sits at the foot of the stack, where its capacitance stays off CSO.
xclamp1 CSO CSO clamp_mid VSS sg13_hv_nmos w=14u l=0.5u ng=2 $ one VGS at I_L
xclamp2 clamp_mid clamp_mid clamp_foot VSS sg13_hv_nmos w=14u l=0.5u ng=2 $ one VGS at I_L
xclampon clamp_foot PDHB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ opens the stack in power-down

* POWER-DOWN
* The stack nodes go to VDDIO, so no clamp device has a voltage across it.
xoff_cso CSO hold VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u $ holds CSO high against the shifter load
xoff_load load_gate PDHB VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u $ holds an idle node
xoff_limit limit PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_limgate limit_gate PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ holds an idle node
xoff_mid clamp_mid PDHB VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.5u $ holds an idle node
xoff_foot clamp_foot PDHB VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.5u $ holds an idle node

* CSO HOLD
* CSO stays held after PD falls, until the load leg carries current. Released
* with no current flowing, it sagged through the clamp stack below the
* shifter's trip and put a pulse on OUT.
xhold_pd hold PDH VSS VSS sg13_hv_nmos w=1u l=0.5u $ sets the hold at every power-down
xhold_run hold load_gate VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u $ quarter of the load diode, releases the hold in about 2 ns

* WIRING
xc_limit limit VSS cparasitic c=3f
xc_limgate limit_gate VSS cparasitic c=3f
xc_load load_gate VSS cparasitic c=3f
xc_cso CSO VSS cparasitic c=4f
xc_mid clamp_mid VSS cparasitic c=2f
xc_foot clamp_foot VSS cparasitic c=2f
xc_hold hold VSS cparasitic c=1f

.ends
