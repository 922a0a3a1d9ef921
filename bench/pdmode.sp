* sawrx power-down state after three histories in the differential mode with hysteresis code 11, IN below and above INB
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
vlow in_low 0 {vref-0.2}
vhigh in_high 0 {vref+0.2}
vlowb inb_low 0 {vref+0.2}
vhighb inb_high 0 {vref-0.2}

* MODES
* Each copy's mode pins sit at its own logic supply, so DIFF and code 11 are
* asserted whenever VDD is up. VREF plays no part in this mode and is held at 0 V.
vreference VREF 0 0

* ENTERING FROM OPERATION
* Both supplies up from the start, PD rises at 20 ns.
vio_entry_low VIO_ENTRY_LOW 0 {vddio}
vcore_entry_low VCORE_ENTRY_LOW 0 {vdd}
vio_entry_high VIO_ENTRY_HIGH 0 {vddio}
vcore_entry_high VCORE_ENTRY_HIGH 0 {vdd}
vlogic_entry LOGIC_ENTRY 0 {vdd}
vpd_entry pdsource_entry 0 pwl(0 0 20n 0 20.1n {vdd})
xpdbuffer_entry PD_ENTRY pdsource_entry LOGIC_ENTRY 0 sg13g2_buf_1
rin_entry_low in_low IN_ENTRY_LOW 50
rinb_entry_low inb_low INB_ENTRY_LOW 50
rin_entry_high in_high IN_ENTRY_HIGH 50
rinb_entry_high inb_high INB_ENTRY_HIGH 50
xh_entry_low IN_ENTRY_LOW INB_ENTRY_LOW VREF PD_ENTRY LOGIC_ENTRY LOGIC_ENTRY LOGIC_ENTRY OUT_ENTRY_LOW VIO_ENTRY_LOW VCORE_ENTRY_LOW 0 sawrx
xh_entry_high IN_ENTRY_HIGH INB_ENTRY_HIGH VREF PD_ENTRY LOGIC_ENTRY LOGIC_ENTRY LOGIC_ENTRY OUT_ENTRY_HIGH VIO_ENTRY_HIGH VCORE_ENTRY_HIGH 0 sawrx

* POWERING UP IN POWER-DOWN
* Both supplies ramp together from zero, PD follows VDD.
vio_powerup_low VIO_POWERUP_LOW 0 pwl(0 0 10n 0 110n {vddio})
vcore_powerup_low VCORE_POWERUP_LOW 0 pwl(0 0 10n 0 110n {vdd})
vio_powerup_high VIO_POWERUP_HIGH 0 pwl(0 0 10n 0 110n {vddio})
vcore_powerup_high VCORE_POWERUP_HIGH 0 pwl(0 0 10n 0 110n {vdd})
vlogic_powerup LOGIC_POWERUP 0 pwl(0 0 10n 0 110n {vdd})
xpdbuffer_powerup PD_POWERUP LOGIC_POWERUP LOGIC_POWERUP 0 sg13g2_buf_1
rin_powerup_low in_low IN_POWERUP_LOW 50
rinb_powerup_low inb_low INB_POWERUP_LOW 50
rin_powerup_high in_high IN_POWERUP_HIGH 50
rinb_powerup_high inb_high INB_POWERUP_HIGH 50
xh_powerup_low IN_POWERUP_LOW INB_POWERUP_LOW VREF PD_POWERUP LOGIC_POWERUP LOGIC_POWERUP LOGIC_POWERUP OUT_POWERUP_LOW VIO_POWERUP_LOW VCORE_POWERUP_LOW 0 sawrx
xh_powerup_high IN_POWERUP_HIGH INB_POWERUP_HIGH VREF PD_POWERUP LOGIC_POWERUP LOGIC_POWERUP LOGIC_POWERUP OUT_POWERUP_HIGH VIO_POWERUP_HIGH VCORE_POWERUP_HIGH 0 sawrx

* VDDIO FIRST
* VDDIO ramps while VDD stays at zero until 400 ns, then VDD ramps with PD high.
vio_iofirst_low VIO_IOFIRST_LOW 0 pwl(0 0 10n 0 110n {vddio})
vcore_iofirst_low VCORE_IOFIRST_LOW 0 pwl(0 0 400n 0 500n {vdd})
vio_iofirst_high VIO_IOFIRST_HIGH 0 pwl(0 0 10n 0 110n {vddio})
vcore_iofirst_high VCORE_IOFIRST_HIGH 0 pwl(0 0 400n 0 500n {vdd})
vlogic_iofirst LOGIC_IOFIRST 0 pwl(0 0 400n 0 500n {vdd})
xpdbuffer_iofirst PD_IOFIRST LOGIC_IOFIRST LOGIC_IOFIRST 0 sg13g2_buf_1
rin_iofirst_low in_low IN_IOFIRST_LOW 50
rinb_iofirst_low inb_low INB_IOFIRST_LOW 50
rin_iofirst_high in_high IN_IOFIRST_HIGH 50
rinb_iofirst_high inb_high INB_IOFIRST_HIGH 50
xh_iofirst_low IN_IOFIRST_LOW INB_IOFIRST_LOW VREF PD_IOFIRST LOGIC_IOFIRST LOGIC_IOFIRST LOGIC_IOFIRST OUT_IOFIRST_LOW VIO_IOFIRST_LOW VCORE_IOFIRST_LOW 0 sawrx
xh_iofirst_high IN_IOFIRST_HIGH INB_IOFIRST_HIGH VREF PD_IOFIRST LOGIC_IOFIRST LOGIC_IOFIRST LOGIC_IOFIRST OUT_IOFIRST_HIGH VIO_IOFIRST_HIGH VCORE_IOFIRST_HIGH 0 sawrx

* Only the last 150 ns are stored: every copy has been static in power-down long before.
.control
set filetype=ascii
tran 5n 2u 1.85u uic
write pdstate.raw
.endc
.end
