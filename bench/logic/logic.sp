* sawrx wake-up sequencer in Icarus through d_cosim, around the receiver model at tt
.param vdd=1.2 vddio=3.3 vref=1.0

* SUPPLIES
vcore VDD 0 {vdd}
vio VDDIO 0 {vddio}
vreference VREF 0 {vref}

* SEQUENCER AND CHECKER
* The sequencer's outputs, PD first, map onto the vector's bits from the top.
asequencer [OUTBIT] [PDBIT BIGBIT SMALLBIT BIGBBIT SMALLBBIT RDYBIT DIFFBIT HYS1BIT HYS0BIT] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sawrx_wake_bench.vvp"] delay=1p

* BRIDGES
* Every bridge edge is 100 ps. The delays are 1 ps in place of the 1 ns that
* XSPICE bridges and d_cosim take by default.
apd [PDBIT RDYBIT DIFFBIT HYS1BIT HYS0BIT] [PD RDY DIFF HYS1 HYS0] logicbridge
.model logicbridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
abig [BIGBIT BIGBBIT] [BIG BIGB] bigbridge
.model bigbridge dac_bridge out_low={vref-0.2} out_high={vref+0.2} t_rise=100p t_fall=100p
asmall [SMALLBIT SMALLBBIT] [SMALL SMALLB] smallbridge
.model smallbridge dac_bridge out_low={vref-0.168} out_high={vref+0.168} t_rise=100p t_fall=100p
aout [OUT] [OUTBIT] railbridge
.model railbridge adc_bridge in_low={0.1*vdd} in_high={0.9*vdd} rise_delay=1p fall_delay=1p

* RECEIVER MODEL
* IN and INB each sum two bits through 100 ohm, a 50 ohm source: 184 mV from
* VREF when the bits agree and 16 mV when they differ.
rbig BIG IN 100
rsmall SMALL IN 100
rbigb BIGB INB 100
rsmallb SMALLB INB 100
Nrx IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 rxmodel
.model rxmodel sawrx_model
cload OUT 0 1.42f  $ D of one sg13g2_dfrbpq_1, typical Liberty

.control
set num_threads=1
pre_osdi sawrx.osdi
tran 10p 1830n
.endc
.end
