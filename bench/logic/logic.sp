* sawrx wake-up sequencer in Icarus through d_cosim, around the receiver model at tt
.param vdd=1.2 vddio=3.3 vref=1.0
.param low={vref-0.2} high={vref+0.2}

* SUPPLIES
vcore VDD 0 {vdd}
vio VDDIO 0 {vddio}
vreference VREF 0 {vref}

* SEQUENCER AND CHECKER
* The sequencer's outputs, PD first, map onto the vector's bits from the top.
asequencer [OUTBIT] [PDBIT DATABIT RDYBIT] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sawrx_wake_bench.vvp"] delay=1p

* BRIDGES
* Every bridge edge is 100 ps. The delays are 1 ps in place of the 1 ns that
* XSPICE bridges and d_cosim take by default.
apd [PDBIT RDYBIT] [PD RDY] logicbridge
.model logicbridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
adata [DATABIT] [DATA] databridge
.model databridge dac_bridge out_low={low} out_high={high} t_rise=100p t_fall=100p
aout [OUT] [OUTBIT] railbridge
.model railbridge adc_bridge in_low={0.1*vdd} in_high={0.9*vdd} rise_delay=1p fall_delay=1p

* RECEIVER MODEL
rsource DATA IN 50
Nrx IN VREF PD OUT VDDIO VDD 0 rxmodel
.model rxmodel sawrx_model
cload OUT 0 1.42f  $ D of one sg13g2_dfrbpq_1, typical Liberty

.control
set num_threads=1
pre_osdi sawrx.osdi
tran 10p 900n
.endc
.end
