.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

* SUPPLIES
* The receiver has its own two sources, so their currents are its own.
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vpadio PADIO 0 {vddio}
vpadcore PADCORE 0 {vdd}
vlogic LOGIC 0 {vdd}

* PADS
* The pad cells tie resistor bodies and clamp wells to the global substrate net sub!.
.global sub!
vsubstrate sub! 0 0
rsource data_source INPAD 50
xpadin 0 PADCORE 0 PADIO INPAD IN sg13g2_IOPadAnalog
rreference ref_source REFPAD 500
xpadref 0 PADCORE 0 PADIO REFPAD VREF sg13g2_IOPadAnalog

* RECEIVER
xdut IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx
xpdbuffer PD pd_source LOGIC 0 sg13g2_buf_1
xdiffbuffer DIFF diff_source LOGIC 0 sg13g2_buf_1
xhys1buffer HYS1 hys1_source LOGIC 0 sg13g2_buf_1
xhys0buffer HYS0 hys0_source LOGIC 0 sg13g2_buf_1
xcapture Q CLK OUT LOGIC LOGIC 0 sg13g2_dfrbpq_1
xclkbuffer CLK clk_source LOGIC 0 sg13g2_buf_1
