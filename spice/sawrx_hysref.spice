.subckt sawrx_hysref OUT PDHB HA HB VDD VSS

* DIVIDER
* The two gate levels of the hysteresis pairs are taps at 0.6 and 0.35 of VDD,
* so their difference is a fixed share of VDD. The foot is an hv NMOS on PDHB,
* which opens in power-down and whenever VDDIO is absent.
xr_top VDD tap_high VSS rppd w=1u l=80u $ 0.4 of the string
xr_mid tap_high tap_low VSS rppd w=1u l=50u $ 0.25 of the string, the gate step
xr_bottom tap_low foot VSS rppd w=1u l=70u $ 0.35 of the string, 60 kohm in all
xfoot foot PDHB VSS VSS sg13_hv_nmos w=4u l=0.5u $ under 1 % of the string

* OUTPUT STATE
xoutb_p outb OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ smallest load on OUT, about 0.4 fF
xoutb_n outb OUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xouta_p outa outb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xouta_n outa outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* GATE LEVELS
* Inverters between the two taps. HB drives the mirror-side device of each
* pair and goes high while OUT is high, which holds PRE high.
xha_p HA outa tap_high tap_high sg13_lv_pmos w=1u l=0.13u $ well on its tap for a lower threshold
xha_n HA outa tap_low VSS sg13_lv_nmos w=0.5u l=0.13u
xhb_p HB outb tap_high tap_high sg13_lv_pmos w=1u l=0.13u $ well on its tap for a lower threshold
xhb_n HB outb tap_low VSS sg13_lv_nmos w=0.5u l=0.13u

* POWER-DOWN
* With the foot open both taps rest at VDD, and HB would lie between two off
* devices. An hv PMOS, whose gate can take PDHB, ties it to VDD.
xhb_off HB PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ holds an idle node

* WIRE LOADS
xc_high tap_high VSS cparasitic c=2f
xc_low tap_low VSS cparasitic c=2f
xc_outb outb VSS cparasitic c=1f
xc_outa outa VSS cparasitic c=1f
xc_ha HA VSS cparasitic c=3f
xc_hb HB VSS cparasitic c=3f

.ends
