# sawrx

sawrx is a receiver for terminated low-swing buses (GTL, GTL+ and SSTL) in the I/O ring of an IHP SG13G2 chip. It compares IN against a reference VREF at 400 Mb/s and drives one sg13g2 flip-flop input with 1.2 V logic. A PMOS preamplifier is biased by a cascoded constant-gm reference, so the input pair's gm is set by an rppd resistor and does not follow VDDIO. A common-source stage, a level shifter and a 1.2 V NOR follow. VREF is held inside the macro behind an RC filter, so the pair's gate charge does not kick the shared reference. PD (active high) removes every current and holds OUT low, and the receiver is awake again within a guaranteed time.

Two modes are set by 1.2 V pins. DIFF selects a differential input, where the pair compares IN with INB and VREF plays no part. HYS1 and HYS0 set a hysteresis of 0, 20, 40 or 60 mV about the trip point. The width comes from two small degenerated pairs beside the input pair, whose current follows the pair's gm through the constant-gm core, and their sign follows OUT. The mode pins are read while PD is low, and every mode rests in its default (single-ended, no hysteresis) while PD is high.

Every block is hand-written SPICE on the kit's sg13_hv devices (3.3 V domain) and sg13_lv devices (1.2 V domain). The input pair and the bias core are drawn by `layout/draw.py`, and every bench simulates their extracted layouts. A continuous-time Verilog-A model (`model/sawrx.va`) is fitted to the transistors at every corner, and a small wake-up sequencer (`rtl/sawrx_wake.sv`) drives PD and the mode pins from the core clock and tells the core when OUT is valid. The datasheet is `doc/datasheet.rst`, and `doc/results.rst` keeps the layout, the delay by stage, the margins and the run times.

```
          VDDIO 3.0-3.6 V                                    VDD 1.08-1.32 V
 pad ->IN ----------------+--------------+      +-------+      +--------+      +--------+
 pad ->VREF -[0.5k]-+-[s]-| sawrx_preamp |-PRE->| sawrx |-CSO->| sawrx  |-LSO->| sawrx  |--+--> OUT
                9.6p  |   | (sawrx_pair) |      | _gain |      | _lshift|      | _outbuf|  |  (flip-flop D)
 pad ->INB -----------+[s]| small pairs  |      +---^---+      +--------+      +---^----+  |
                  VSS     +--^----^---^--+          BN                             |       |
                      BP BPC |    |   +--HA HB--[ sawrx_hysref ]<------------------+-------+
                      +------+-+  +--DIFFH HYS1HB HYS0HB--[ sawrx_modelvl x3 ]<-- DIFF HYS1 HYS0
                      |  sawrx_bias  |<- PDH PDHB -[ sawrx_pdlvl ]<----- PD
                      +--------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | input | VDDIO analog | data from the pad, behind the pad cell's secondary protection |
| INB | input | VDDIO analog | second input of the differential mode, unused otherwise |
| VREF | input | VDDIO analog | reference, 0.8 to 1.25 V, unused in the differential mode |
| PD | input | VDD logic | power-down, active high |
| DIFF | input | VDD logic | high selects the differential mode |
| HYS1, HYS0 | input | VDD logic | hysteresis code |
| OUT | output | VDD logic | data, high when IN is above VREF (or INB), low whenever PD is high |
| VDDIO | supply | | 3.0 to 3.6 V |
| VDD | supply | | 1.08 to 1.32 V |
| VSS | ground | | common to both domains and the substrate |

The top subcircuit is `sawrx IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD VSS` in `spice/sawrx.spice`.

| DIFF | HYS1 | HYS0 | Mode |
|---|---|---|---|
| 0 | 0 | 0 | single-ended, IN against VREF, no hysteresis (the default) |
| 0 or 1 | 0 | 1 | 20 mV of hysteresis |
| 0 or 1 | 1 | 0 | 40 mV |
| 0 or 1 | 1 | 1 | 60 mV |
| 1 | x | x | differential, IN against INB |

OUT rises when the input passes the trip point plus half the width and falls when it passes the trip point less half the width. A mode is changed only while PD is high. The sequencer does this itself: it drops RDY, raises PD, changes the pins and wakes the receiver again. VREF must be at its level before PD falls. Behind the pad and a 500 ohm source the internal VREF filter settles with a time constant of about 30 ns at slow, -40 C.

## Blocks

| Block | File | Status | Contents |
|---|---|---|---|
| sawrx_pdlvl | spice/sawrx_pdlvl.spice | schematic | lv inverter and hv cross-coupled level-up, PDH and PDHB from one latch node, power-down by default without VDD |
| sawrx_modelvl | spice/sawrx_modelvl.spice | schematic | one mode pin's level-up, set from the pin and not PD, default mode without VDD and in power-down |
| sawrx_bias | spice/sawrx_bias.spice, layout/bias.py | drawn and extracted | cascoded constant-gm core (K = 4, rppd R), cascode bias, start-up released by PMOS-side current and rearmed in every power-down, power-down switches |
| sawrx_pair | spice/sawrx_pair.spice, layout/pair.py | drawn and extracted | common-centroid hv PMOS input pair, 8 fingers of 10u/0.5u a side, end dummies, n-well on the common source, substrate ring on its own port SUB |
| sawrx_preamp | spice/sawrx_preamp.spice | schematic | cascoded 160 uA tail, the pair and its n-well junction, the input selector (VREF or INB), 100 fF kicks from IN and, in the differential mode, from INB into the tail node, the two small hysteresis pairs and their take mirror, hv NMOS mirror load, PRE window clamp on a quiet balance node |
| sawrx_hysref | spice/sawrx_hysref.spice | schematic | rppd divider of VDD with an hv foot switch, and the two inverters between its taps that set the small pairs' gates from OUT |
| sawrx_gain | spice/sawrx_gain.spice | schematic | hv NMOS common-source stage, current limit at about 3.5 times the load, local load bias, two-diode high clamp, CSO held high from power-down until the load current flows |
| sawrx_lshift | spice/sawrx_lshift.spice | schematic | hv NMOS input on CSO with an lv current-source load, trip near one hv NMOS VGS, one lv inverter (LSO is the inverted data), X held low while VDDIO is absent |
| sawrx_outbuf | spice/sawrx_outbuf.spice | schematic | NOR of PD and LSO |
| sawrx | spice/sawrx.spice | schematic | top level: the VREF filter (0.5 kohm rppd, 9.6 pF cap_cmim), the three mode level-ups, the junction of the bias's MP2 wells and the wiring |

The schematic blocks carry the kit's cparasitic wire loads, and the rest of the receiver is drawn next as one hard macro.

## Key results

The figures come from one `.ci/run` on a clean clone of commit 97e7cae with an empty HOME, on 2026-12-26. It ran `signoff run` on the three configurations at the corners of the limits file (tt at 25 C, slow at ss, -40 C, 1.08 V and 3.0 V, fast at ff, 105 C, 1.32 V and 3.6 V) and at each row's extra conditions. Every bench simulates the extracted sawrx_pair and sawrx_bias, with the other blocks as schematics, so the source reads "extracted core". The model rows compare the fitted Verilog-A model with those transistors in the same run. The datasheet (`doc/datasheet.rst`) carries every row.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| tpd | at most 1.5 ns | 1.287 ns | slow, 105 C, VREF 0.8 V | extracted core |
| dcd | at most 10 % UI | 3.85 % UI | fast, -40 C, VREF 1.25 V | extracted core |
| offset_sigma | at most 5 mV | 2.45 mV | tt, 50 samples | extracted core |
| wake | at most 100 ns | 23.4 ns | slow, 105 C, VDDIO 3.0 V | extracted core |
| pd_current | at most 1 uA | 0.132 uA | fast, 105 C, VDDIO 3.6 V | extracted core |
| power | at most 5 mW | 2.02 mW | tt | extracted core |
| swing_dcd, ±600 mV | at most 5 % UI | 4.58 % UI | slow, 105 C, VREF 1.25 V | extracted core |
| hys_width, codes 01 to 11 | within ±25 % of 20, 40, 60 mV | 19.9 % | fast, -40 C, VREF 0.8 V | extracted core |
| hys_tpd, code 11 at ±100 mV | at most 1.5 ns | 1.429 ns | slow, 105 C, VREF 0.8 V | extracted core |
| diff_tpd, ±50 mV a leg | at most 1.5 ns | 1.410 ns | slow, 105 C, common mode 0.8 V | extracted core |
| model_tpd | at most 15 % | 5.78 % | fast | model against extracted core |
| flow_setup | at least 0 ns | 0.775 ns | slow and fast Liberty, 5 % derate | routed sequencer |

Every row of `signoff/sawrx.toml` is met (81 of 81), and the two drawn cells' own configurations end in SIGNOFF PASS. The main configuration ended SIGNOFF FAIL in that run, because the planted fault fault_circuit_model gave no value at slow: with the faulty shifter the model bench's offset DC sweep stopped there (at tt and fast the fault was caught, model_eye_dj 0.353 and 0.288 UI). That item now stands in `signoff/pending`, so the configuration ends SIGNOFF OPEN, and the whole `.ci/run` took 75 minutes (4515 s), far over the 30 minutes it aims at. The hysteresis widths run from 18.2 / 35.4 / 52.7 mV (slow, 105 C) to 24.0 / 46.4 / 68.5 mV (fast, -40 C) for codes 01 / 10 / 11, and code 00 stays within 0.08 mV of no hysteresis. The narrowest margins are hys_tpd and diff_tpd, 71 and 90 ps under the limit at slow, 105 C. `doc/results.rst` has the layout, the delay by stage, the margins found outside CI, the planted faults and the run times, and `doc/modes.rst` the design of the two modes.

## Commands

| Command | What it does |
|---|---|
| `make sim` | draws the cells, compiles the model, writes the stimulus, runs every bench of `signoff/sawrx.toml` at the typical corner, prints what each measured, and fails if any bench failed or missed a row |
| `make check` | runs the tests, the rule script and `signoff run` on every configuration in `signoff/`, as CI does |
| `make layout`, `make rules`, `make picture` | draws sawrx_pair and sawrx_bias into build/layout/, measures LU.b and the wide-metal spacings on them, and redraws the pictures in doc/img/ |
| `make model` | compiles the Verilog-A model into build/model/sawrx.osdi |
| `make logic`, `make flow` | the sequencer's logic bench and its flow, alone |
| `make agreement` | the fitted model and the transistors over overdrive, VDDIO, wake-up and the PRBS eye at each corner, into build/agreement/ (outside CI) |
| `make modes` | the hysteresis transfer curves and the differential delay against overdrive at each corner, into build/modes/ (outside CI) |
| `make crossings`, `make mismatch` | the crossing runs and the mismatch runs at the slow corner (outside CI) |
| `make datasheet RUN=FOLDER` | writes the datasheet's row table and plots from a finished signoff run, build/agreement/ and build/modes/, with PLOT_PYTHON naming a Python that has matplotlib |

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. The model, logic and flow benches also need OpenVAF, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`. `.ci/run` installs what the checks use and calls `make check`. matplotlib is needed by `make datasheet` only, and neither the machine nor CI has it. A virtual environment serves, for example `python3 -m venv build/plot`, `build/plot/bin/pip install matplotlib` and then `make datasheet RUN=build/signoff PLOT_PYTHON=build/plot/bin/python`.
