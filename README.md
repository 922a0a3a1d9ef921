# sawrx

sawrx is a receiver for terminated low-swing buses (GTL, GTL+ and SSTL) in the I/O ring of an IHP SG13G2 chip. It compares the single-ended input IN against a reference VREF at 400 Mb/s and drives one sg13g2 flip-flop input with 1.2 V logic. A PMOS preamplifier is biased by a cascoded constant-gm reference, so the input pair's gm is set by an rppd resistor and does not follow VDDIO. A common-source stage, a level shifter and a 1.2 V NOR follow. VREF is held inside the macro behind an RC filter, so the pair's gate charge does not kick the shared reference. PD (active high) removes every current and holds OUT low, and the receiver is awake again within a guaranteed time.

Every block is hand-written SPICE on the kit's sg13_hv devices (3.3 V domain) and sg13_lv devices (1.2 V domain). The input pair and the bias core are drawn by `layout/draw.py`, and every bench simulates their extracted layouts. A continuous-time Verilog-A model (`model/sawrx.va`) is fitted to the transistors at every corner, and a small wake-up sequencer (`rtl/sawrx_wake.sv`) drives PD from the core clock and tells the core when OUT is valid. The datasheet is `doc/datasheet.rst`.

```
          VDDIO 3.0-3.6 V                                    VDD 1.08-1.32 V
 pad ->IN ------------+--------------+      +-------+      +--------+      +--------+
 pad ->VREF -[0.5k]-+-| sawrx_preamp |-PRE->| sawrx |-CSO->| sawrx  |-LSO->| sawrx  |--> OUT
                9.6p  | (sawrx_pair) |      | _gain |      | _lshift|      | _outbuf|   (flip-flop D)
                   |  +------^-------+      +---^---+      +--------+      +---^----+
                  VSS     BP BPC                BN                             |
                      +------+-------+                                         |
                      |  sawrx_bias  |<- PDH PDHB -[ sawrx_pdlvl ]<----- PD ---+
                      +--------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | input | VDDIO analog | data from the pad, behind the pad cell's secondary protection |
| VREF | input | VDDIO analog | reference, 0.8 to 1.25 V |
| PD | input | VDD logic | power-down, active high |
| OUT | output | VDD logic | data, high when IN is above VREF, low whenever PD is high |
| VDDIO | supply | | 3.0 to 3.6 V |
| VDD | supply | | 1.08 to 1.32 V |
| VSS | ground | | common to both domains and the substrate |

The top subcircuit is `sawrx IN VREF PD OUT VDDIO VDD VSS` in `spice/sawrx.spice`.

VREF must be at its level before PD falls, because the wake bench holds it there. Behind the pad and a 500 ohm source the internal VREF filter settles with a time constant of about 30 ns at slow, -40 C. A VREF that ramps up as PD falls gave a correct OUT 74 ns after PD fell at that corner (a working run outside CI). At tt and fast that run stalled in ngspice during the ramp.

## Blocks

| Block | File | Contents |
|---|---|---|
| sawrx_pdlvl | spice/sawrx_pdlvl.spice | lv inverter and hv cross-coupled level-up, PDH and PDHB from one latch node, power-down by default without VDD |
| sawrx_bias | spice/sawrx_bias.spice, layout/bias.py | cascoded constant-gm core (K = 4, rppd R), cascode bias, start-up released by PMOS-side current and rearmed in every power-down, power-down switches |
| sawrx_pair | spice/sawrx_pair.spice, layout/pair.py | common-centroid hv PMOS input pair, 8 fingers of 10u/0.5u a side, end dummies, n-well on the common source, substrate ring on its own port SUB |
| sawrx_preamp | spice/sawrx_preamp.spice | cascoded 160 uA tail, the pair and its n-well junction, a 100 fF kick from IN into the tail node for large swings, hv NMOS mirror load, PRE window clamp on a quiet balance node |
| sawrx_gain | spice/sawrx_gain.spice | hv NMOS common-source stage, current limit at about 3.5 times the load, local load bias, two-diode high clamp, CSO held high from power-down until the load current flows |
| sawrx_lshift | spice/sawrx_lshift.spice | hv NMOS input on CSO with an lv current-source load, trip near one hv NMOS VGS, one lv inverter (LSO is the inverted data), X held low while VDDIO is absent |
| sawrx_outbuf | spice/sawrx_outbuf.spice | NOR of PD and LSO |
| sawrx | spice/sawrx.spice | top level: the VREF filter (0.5 kohm rppd, 9.6 pF cap_cmim), the junction of the bias's MP2 wells and the wiring |

## Layout

`layout/draw.py CELL OUT.gds` draws one cell with klayout.db and the kit's PCells (`make layout` writes both under `build/layout/`). `layout/common.py` holds the few primitives both cells use, and `layout/pair.py` and `layout/bias.py` place and wire each cell from explicit coordinates, with no router. No GDS is committed.

| Cell | Area | Wiring | Matching |
|---|---|---|---|
| sawrx_pair | 768 um2 | 62 fF | two rows of one 10-finger PCell each (dummy A B dummy, dummy B A dummy), gates on mirrored Metal2 tracks, one n-well on S with two ntap strips, a ptap ring labelled SUB on Metal1 |
| sawrx_bias | 5195 um2 | 282 fF | MP2 and MP1 interleaved B2 A1 B4 A1 B2 from the pair's finger, each in its own n-well on its source, the NMOS mirror ABBA, R as two series strips and xr3 as four, each with a dummy strip at both ends |

Areas are signoff's bounding boxes and wiring is the extracted capacitance (`signoff run` of each cell's configuration in the CI run of ee88110, 2026-12-26). The figures for single nets that follow come from extracted netlists of 2026-12-25 and were not read again from this run. The extracted pair puts 23.2 fF on each drain and 51.0 fF on S, and the drains differ by less than 1 aF. The extracted bias puts 28 fF on BP, 16 fF on BPC, 17 fF on BN and 14 fF on BNC. The whole receiver's BP carries 255 fF and BN 176 fF at tt with the extracted bias and the other blocks as schematics (read from an AC source forced on each line at its operating voltage), against a budget of 0.3 pF each.

The kit's extraction leaves out n-well junctions, so the preamp adds the pair's well to its common node as the kit's n-well to substrate diode of the isolation box (`ddnwpsub`, 463.4 um2 and 88.4 um of perimeter), for lack of a plain n-well diode in the kit. It gives about 80 fF at 0 V and 46 to 49 fF over the common node's 1.7 to 2.2 V at tt, beside the 51 fF of wiring on S. In the same way the top netlist loads MP2's source (the bias port src2) with the junction of MP2's three wells (209.1 um2, 104.6 um). Each n-well of the bias carries its net's name on NWell.text, and `tests/test_wells.py` checks both diodes against the drawn wells.

The extracted bias runs 1.5 % below its schematic (39.4 against 40.0 uA at tt), because the two strips of R add two heads of about 17.5 ohm each. Each drawn cell has its own configuration of kind analog (`signoff/sawrx_pair.toml`, `signoff/sawrx_bias.toml`) with DRC, LVS, capacitance-only extraction and its locked row on that block alone. `layout/rules.py` measures LU.b and the wide-metal spacings of SG13G2 Layout Rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on both cells, and `make check` runs it. Only P+ with a contact on it counts as a substrate tie, and a neighbour of a wide line is judged whole, so a jog in its edge does not split the parallel run. On this commit the worst N+ to substrate tie distance is 12.5 um (bias, at most 20 um).

![sawrx_pair](doc/img/sawrx_pair.png) ![sawrx_bias](doc/img/sawrx_bias.png)

The pictures are written by `make picture` (layout/picture.py).

## Model and sequencer

`model/sawrx.va` models the receiver in continuous time, with no events, and OpenVAF compiles it (`make model`, into `build/model/sawrx.osdi`). A tanh transconductor limited at the tail current charges PRE inside its clamp window, a second limited stage with its own pole follows, and an output stage drives OUT between VSS and VDD. The preamp's gm follows VDDIO by a fitted slope, an input offset moves the trip, and a bias state rises with a first-order time constant once PD falls. While PD is high the model holds OUT at VSS. `model/README.md` gives the equations and the parameters.

The model bench (`model`, a command bench in `signoff/sawrx.toml`) simulates the transistors at its own corner in the same run. It fits the model to the delay of each edge at 50 and 500 mV overdrive, the gm at VDDIO 3.0, 3.3 and 3.6 V, the offset and the wake-up time. It then compares model and transistors at 100, 300 and 600 mV, which are never fitted, and on the DJ of 127 bits of PRBS-7 at 500 mV about VREF, and measures the model's own gm and offset. Last, it runs 1016 bits of PRBS-7 at 400 Mb/s on the fitted model and reads the DJ and the eye. The eye bench runs 127 bits of the same PRBS on the transistors at tt, so the two eyes can be compared. Both read the eye height as the lowest one less the highest zero anywhere within 0.4 UI of the eye's centre, so an edge that wanders into the middle 0.8 UI closes the eye before a bit is wrong. The fit is made at VREF 0.8 V with each corner's own tail current. The model's pair has a common node fed through its own tail node and cascode, which the drawn 100 fF kick from IN lifts on a rising edge, so the model carries the delay out to 600 mV of overdrive (row model_tpd_600) and the DJ of a PRBS at 500 mV about VREF (row model_dj_500).

`rtl/sawrx_wake.sv` holds PD high in reset, and the reset takes effect without a clock. A request (`wake_req`, synchronised in two stages) drops PD, and RDY rises WAKE_CYCLES clock periods later, 32 by default (80 ns at 400 MHz). That lies between twice the worst wake-up on transistors (2 x 23.23 ns, at slow, 105 C) and the 100 ns of the specification, and elaboration stops on a count outside that window. RDY falls on the clock edge at which PD rises. The logic bench runs the RTL in Icarus through ngspice's d_cosim, driving the Verilog-A receiver while a PRBS drives IN, and counts wrong bits after RDY, an RDY before OUT is settled, a wrong request latency and a PD low during reset. An Icarus reset test counts X and Z on the outputs after reset. `flow/run.sh` takes the sequencer through the kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5 % derate, and the flow bench times the routed design at each corner.

## Results

The figures below come from one `.ci/run` on a clean clone of commit ee88110 with an empty HOME, on 2026-12-26, which ran `signoff run signoff/sawrx.toml` at the three corners of the limits file (tt at 25 C, slow at ss, -40 C, 1.08 V and 3.0 V, fast at ff, 105 C, 1.32 V and 3.6 V) and at each row's extra conditions, and ended SIGNOFF PASS on all three configurations. Every bench simulates the extracted sawrx_pair and sawrx_bias, and the other blocks as schematics with the kit's cparasitic wire loads, so the source column reads "extracted core". The model rows come from the fitted Verilog-A model against those transistors, the logic rows from the RTL with the model, and the flow rows from the routed sequencer. Where gives the corner and the conditions of the worst value. The commits after ee88110 change documents and move two repeated blocks of the measurement scripts into functions, which the tests cover. The datasheet (`doc/datasheet.rst`) carries the same run's figures with the plots of the model beside the transistors.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| tpd | at most 1.5 ns | 1.276 ns | slow, 105 C, VREF 0.8 V | extracted core |
| dcd | at most 10 % UI | 4.11 % UI | fast, -40 C, VREF 1.25 V | extracted core |
| dcd_800 (stretch) | at most 10 % UI | 4.94 % UI | tt | extracted core |
| offset_sigma | at most 5 mV | 2.56 mV | tt, sigma of 50 samples | extracted core |
| gm_supply | at most 5 % | 1.20 % | tt, -40 C | extracted core |
| input_range | at most 5 % | 1.95 % | fast, 105 C | extracted core |
| function_tt, function | 0 wrong bits | 0 | every corner, -40 and 105 C | extracted core |
| wake | at most 100 ns | 23.2 ns | slow, 105 C, VDDIO 3.0 V | extracted core |
| first_edge | at most 1.5 ns | 1.246 ns | slow, 105 C, VDDIO 3.0 V | extracted core |
| first_edge_rise (project) | at most 1.5 ns | 1.268 ns | slow, 105 C | extracted core |
| wake_glitch | at most 10 % of VDD | 0.014 % | slow, -40 C, VDDIO 3.6 V | extracted core |
| pulse_wake (project) | at most 100 ns | 23.2 ns | slow, 105 C | extracted core |
| pulse_first_edge (project) | at most 1.5 ns | 1.358 ns | slow, -40 C | extracted core |
| pulse_glitch (project) | at most 10 % of VDD | 0.113 % | tt, -40 C | extracted core |
| vddio_absent_out (project) | at most 50 mV | 0.011 mV | fast, 105 C | extracted core |
| vddio_absent_current (project) | at most 1 uA | 0.151 uA | fast, 105 C | extracted core |
| pd_current | at most 1 uA | 0.054 uA | fast, 105 C, VDDIO 3.6 V | extracted core |
| pd_out_low | at most 50 mV | 0.0002 mV | fast, 105 C, VDDIO 3.0 V | extracted core |
| pd_no_float | at most 50 mV | 3e-6 mV | slow, 105 C, VDDIO 3.6 V | extracted core |
| power | at most 5 mW | 1.93 mW | tt | extracted core |
| loop_gain | at most 0.9 | 0.603 | fast, 105 C | extracted core |
| startup | at least 1 uA | 29.6 uA | slow, -40 C, 10 ns ramp | extracted core |
| startup_off | at most 1 % | 5e-6 % | slow, 105 C, 10 ns ramp | extracted core |
| swing_dcd (project) | at most 5 % UI | 4.88 % UI | fast, 105 C, VREF 0.8 V | extracted core |
| swing_tpd (project) | at most 1.5 ns | 0.945 ns | slow, 105 C, VREF 1.25 V | extracted core |
| swing_dj (project) | at most 0.1 UI | 0.049 UI | fast, 105 C, VREF 0.8 V | extracted core |
| vref_kick (project) | at most 5 mV | 2.26 mV | fast, VREF 0.8 V | extracted core |
| vref_kick_gate (project) | at most 5 mV | 3.24 mV | fast, VREF 0.8 V | extracted core |
| kick_settle (project) | at most 1 % | 0.0065 % | fast, 105 C | extracted core |
| kick_ring (project) | at most 20 % | 6.58 % | fast, 105 C | extracted core |
| model_tpd | at most 15 % | 6.56 % | fast | model against extracted core |
| model_tpd_300 (project) | at most 15 % | 5.18 % | fast, 105 C | model against extracted core |
| model_tpd_600 (project) | at most 15 % | 4.20 % | fast, 105 C | model against extracted core |
| model_dj_500 (project) | at most 0.02 UI | 0.0155 UI | tt, 105 C | model against extracted core |
| model_offset (project) | at most 0.5 mV | 2e-6 mV | tt, 105 C | model against extracted core |
| model_gm (project) | at most 2 % | 1.04 % | slow, -40 C | model against extracted core |
| model_defaults (project) | at most 2 % | 0.0003 % | tt | model |
| model_eye_dj (project) | at most 0.1 UI | 0.062 UI | fast | model |
| model_eye_width (project) | at least 0.9 UI | 0.938 UI | fast | model |
| model_eye_height (project) | at least 80 % of VDD | 98.1 % | slow | model |
| eye_dj (project) | at most 0.1 UI | 0.040 UI | tt | extracted core |
| eye_width (project) | at least 0.9 UI | 0.960 UI | tt | extracted core |
| eye_height (project) | at least 80 % of VDD | 99.9 % | tt | extracted core |
| logic_bench | 0 failures | 0 | RTL and model at tt | RTL |
| logic_reset | 0 unknown outputs | 0 | RTL | RTL |
| flow_reset (project) | 0 unknown outputs | 0 | routed netlist, zero delay | routed netlist |
| flow_setup | at least 0 ns | 1.014 ns | slow and fast Liberty, 5 % derate | routed netlist |
| flow_hold | at least 0 ns | 0.073 ns | slow and fast Liberty, 5 % derate | routed netlist |
| flow_route | 0 violations | 0 | detailed routing | routed netlist |

Every row is met. The same run signed off both drawn cells on their own (SIGNOFF PASS): gm_supply on the extracted pair (with the bias as its schematic) reads at most 1.20 %, and startup on the extracted bias at least 29.6 uA. The figures for large swings, power-down pulses and an absent VDDIO are new in this run, and `doc/swing.rst` has the large-swing rows at each corner.

On the schematic (every block, `signoff sim signoff/sawrx.toml tpd --schematic --corner slow` on commit 2e2c07a, whose circuit is that of ee88110, 2026-12-26) the delay is 1.245 ns at slow, 105 C, VREF 0.8 V, so the extracted core adds 31 ps. That run's bias schematic carries no wire-load estimates any more, because the drawn bias replaced them.

### Delay by stage

Times from the pad crossing VREF at slow, 105 C, VREF 0.8 V, ±100 mV, on the schematic. PRE is timed at its balance level, CSO at the shifter's static trip (0.98 V), X (the shifter's input node), LSO and OUT at VDD/2. The runs were copies of the tpd deck with stage probes, made on 2026-12-25 before and after the changes below, and the after rows were taken with the first VREF filter (10 kohm, 4.8 pF), which the final one replaced for the reasons in the next paragraph.

| Circuit | Edge | PRE | CSO | X | LSO | OUT |
|---|---|---|---|---|---|---|
| before | rising | 0.606 | 1.053 | 1.200 | 1.358 | 1.466 |
| before | falling | 0.645 | 1.055 | 1.150 | 1.334 | 1.439 |
| after | rising | 0.518 | 0.876 | 1.026 | 1.139 | 1.201 |
| after | falling | 0.531 | 0.914 | 1.010 | 1.122 | 1.184 |

Three changes brought the 0.27 ns:

- VREF is held inside the macro. A first filter of 10 kohm and 4.8 pF took the kick on the VREF pin from +43/-40 mV to 0.36 mV for a ±100 mV edge, and the delay from 1.466 to 1.370 ns. It still let the pair's gate move by 7.2 mV for a ±200 mV edge, and with the pad's protection resistor in series it settled with a time constant of 69 ns. The final filter is 0.5 kohm and 9.6 pF: the gate moves by at most 3.5 mV and the pin by 2.4 mV, and the time constant is about 30 ns at slow, -40 C.
- The CS stage's current limit is about 3.5 times the load current instead of 2, with the driver narrowed from 11.5 to 9.5 um so that it still carries the load current at the balanced PRE level. The delay fell to 1.289 ns.
- The shifter's second inverter and the buffer's first inverter only restored the polarity and are gone. LSO is the inverted data and is high in power-down, and the NOR takes it directly.

The attempts that did not help are in `doc/notes.rst`. At VREF 1.25 V the stages are 10 to 20 ps faster on both edges.

### Margins outside CI

- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (slow and cold at both supply ends, fast and hot at low supply, and ss or ff devices with the opposite passives). Every row holds with the extracted core, the worst delay being 1.121 ns, and `doc/crossings.rst` has the figures.
- `make mismatch` runs tpd and dcd with 20 mismatch samples at the slow corner, at VREF 0.8 V and at -40 and 105 C, and the ±600 mV swing at VREF 1.25 V. With the extracted core the worst sample reaches 1.418 ns, 4.36 % UI at ±200 mV and 7.10 % UI at ±600 mV (mean plus three sigma 1.461 ns, 6.54 % and 8.98 % UI), and `doc/mismatch.rst` has the statistics and the devices behind the spread.
- `doc/swing.rst` gives the delay by stage at ±200 and ±600 mV before and after the tail-node kick, and the large-swing rows at each corner.
- `doc/input_range.rst` derives the input range term by term at slow, -40 C, VDDIO 3.0 V from the operating point.

### Stability of the reference

The loopgain bench reads the positive-feedback return ratio at DC (0.601 to 0.603 at every corner and at -40 and 105 C). The kick bench shows the dynamics: a 1 ns, 20 uA pulse into BN and then out of BP moves the reference current by 52 to 92 %, and 20 ns later it is back within 0.007 % at every corner and at -40 and 105 C (CI run of ee88110, extracted core). The only swing past the resting current is one undershoot of at most 6.6 % of the peak deviation. On the schematic at slow, 105 C the next swing is under 0.1 %, so the loop is well damped.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. All three configurations, `signoff/sawrx.toml`, `signoff/sawrx_pair.toml` and `signoff/sawrx_bias.toml`, end in SIGNOFF PASS. `signoff/pending` holds one item of the project's own, the redraw of the bias core with the whole macro, which no check of signoff reads. The model, logic and flow benches also need OpenVAF, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`.

Four faults are planted, each a patch that signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| pdlvl_pulldown_gate | the level-up's second pull-down takes PD in place of its inverse | row startup |
| open_gate_stub | one gate bar of the drawn pair is left unconnected | LVS of sawrx_pair |
| fault_circuit_model | the level shifter's current-source load is drawn 1.3 um long in place of 0.13 um | row model_eye_dj, the fitted model's DJ on the PRBS |
| fault_logic | the sequencer raises RDY one clock period early | row logic_bench |

## Commands

| Command | What it does |
|---|---|
| `make sim` | draws the cells, compiles the model, writes the stimulus, runs every bench of `signoff/sawrx.toml` at the typical corner, prints what each measured, and fails if any bench failed or missed a row |
| `make layout` | draws sawrx_pair and sawrx_bias into build/layout/ |
| `make rules` | measures LU.b and the wide-metal spacings on both drawn cells |
| `make picture` | redraws the layout pictures in doc/img/ |
| `make model` | compiles the Verilog-A model into build/model/sawrx.osdi |
| `make agreement` | runs the fitted model and the transistors over overdrive, VDDIO, wake-up and the PRBS eye at each corner, into CSV files in build/agreement/ (outside CI, about 10 minutes on 3 cores) |
| `make logic`, `make flow` | the sequencer's logic bench and its flow, alone |
| `make datasheet RUN=FOLDER` | writes the datasheet's row table and plots from a finished signoff run (FOLDER holds sawrx/, sawrx_pair/ and sawrx_bias/) and build/agreement/, with PLOT_PYTHON naming a Python that has matplotlib |
| `make crossings` | the crossing runs, outside CI (about 7 minutes on 2 cores, 4.5 on 4) |
| `make mismatch` | tpd, dcd and the ±600 mV swing with mismatch at the slow corner, outside CI |
| `make check` | runs the tests, the rule script and `signoff run` on every configuration in `signoff/`, as CI does |

`make -j 8 sim` on a fresh clone of 2e2c07a with an empty HOME ran every bench at tt, met every row and exited 0 in 17.4 minutes, most of it the model bench's three temperatures on one core each. `.ci/run` installs what the checks use and calls `make check`. matplotlib is needed by `make datasheet` only, and neither the machine nor CI has it. A virtual environment serves, for example `python3 -m venv build/plot`, `build/plot/bin/pip install matplotlib` and then `make datasheet RUN=build/signoff PLOT_PYTHON=build/plot/bin/python`.

## Testbenches

The decks are in `bench/`. IN reaches the receiver from a 50 ohm source with 100 ps edges and VREF from 500 ohm, both through the kit's sg13g2_IOPadAnalog cell. PD and the flip-flop clock come through sg13g2_buf_1 cells, and OUT drives an sg13g2_dfrbpq_1. Pads, buffers and the flip-flop have their own supplies, so the supply currents read are the receiver's own. Python scripts in `sawrx_meas/` measure what a deck can't (the worst DCD cycle, the captured PRBS bits and the power-down state across histories), and `tests/` holds their tests and those of the rule script. `bench/prbs5.sp` is generated by `python3 -m sawrx_meas.prbs --pwl bench/prbs5.sp`. The model bench writes its own decks from the templates in `bench/model/` into its run folder, and `bench/model/prbs7.sp` is generated by `python3 -m sawrx_meas.eye --pwl bench/model/prbs7.sp`. The logic bench's deck and SystemVerilog testbenches are in `bench/logic/`.

The run times were measured in the same `.ci/run` on 8 cores, from the time stamps of each run's files, so a run's seconds include its share of the waiting for a core. Devices count the instances of the kit's cells and devices in each deck after its subcircuits are expanded, fixtures and the extracted core's dummies included, but not the cparasitic wire loads or the wire capacitors of the extracted core (a count made on the decks of that run).

| Bench | Runs | Simulated per run | Devices | Seconds per run | Seconds in all |
|---|---|---|---|---|---|
| tpd | 12 | 30 ns | 356 | 12.0 | 144 |
| dcd | 12 | 55 ns | 356 | 23.7 | 284 |
| dcd800 | 1 | 30 ns | 356 | 15.4 | 15 |
| swing | 12 | 40 ns | 356 | 18.2 | 219 |
| eye500 | 12 | 322.5 ns | 356 | 33.8 | 406 |
| offset | 50 | two DC sweeps of 301 points | 210 | 2.8 | 141 |
| gm | 6 | 27 operating points, 9 AC points | 133 | 12.1 | 73 |
| func | 7 | 165 ns | 356 | 73.9 | 517 |
| wake | 18 | 120 ns | 635 | 44.3 | 798 |
| pdpulse | 6 | 480 ns, two receivers | 635 | 106.8 | 641 |
| ioabsent | 6 | VDDIO held at 0, ramped up and down | 712 | 12.3 | 74 |
| pdcurrent | 12 | 2 us | 1080 | 21.3 | 256 |
| power | 1 | 55 ns | 356 | 23.8 | 24 |
| vrefkick | 6 | 30 ns | 356 | 12.4 | 74 |
| loopgain | 6 | one operating point, one AC point | 87 | 0.3 | 2 |
| startup | 12 | 0.41 us and 10.4 us | 87 | 4.1 | 49 |
| kick | 6 | 110 ns | 87 | 0.8 | 5 |
| model | 9 | transistor decks (delay at 50 and 500 mV and stepped 100 to 600 mV, gm, offset, wake-up, a 500 mV PRBS), the fit's model runs and the model PRBS | 356 in the delay decks | 322 | 2896 |
| eye | 1 | 322.5 ns | 356 | 35.6 | 36 |
| logic | 1 | the RTL in Icarus through d_cosim, against the model | the model | 2.4 | 2 |
| flow | 1 | synthesis to detailed routing, OpenSTA at two corners, the gate-level reset test | 43 cells after synthesis | 49 | 49 |

The whole of `.ci/run` took 25.7 minutes on 8 cores in the run of commit ee88110. Of that, the spec check of `signoff run signoff/sawrx.toml` took 14.7 minutes and its faults 10.0, most of both the model bench, which fault_circuit_model runs again at all three corners.
