# sawrx

sawrx is a receiver for terminated low-swing buses (GTL, GTL+ and SSTL) in the I/O ring of an IHP SG13G2 chip. It compares the single-ended input IN against a reference VREF at 400 Mb/s and drives one sg13g2 flip-flop input with 1.2 V logic. A PMOS preamplifier is biased by a cascoded constant-gm reference, so the input pair's gm is set by an rppd resistor and does not follow VDDIO. A common-source stage, a level shifter and a 1.2 V buffer follow. PD (active high) removes every current and holds OUT low, and the receiver is awake again within a guaranteed time.

Every block is hand-written SPICE on the kit's sg13_hv devices (3.3 V domain) and sg13_lv devices (1.2 V domain). The layout, the Verilog-A model and the wake-up sequencer are not built yet.

```
          VDDIO 3.0-3.6 V                                    VDD 1.08-1.32 V
 pad ->IN --+--------------+      +-------+      +--------+      +--------+
 pad ->VREF-| sawrx_preamp |-PRE->| sawrx |-CSO->| sawrx  |-LSO->| sawrx  |--> OUT
            | (sawrx_pair) |      | _gain |      | _lshift|      | _outbuf|   (flip-flop D)
            +------^-------+      +---^---+      +--------+      +---^----+
              BP BPC                  BN                             |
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

## Blocks

| Block | File | Contents |
|---|---|---|
| sawrx_pdlvl | spice/sawrx_pdlvl.spice | lv inverter and hv cross-coupled level-up, PDH and PDHB from one latch node, power-down by default without VDD |
| sawrx_bias | spice/sawrx_bias.spice | cascoded constant-gm core (K = 4, rppd R), cascode bias, start-up released by PMOS-side current, power-down switches |
| sawrx_pair | spice/sawrx_pair.spice | common-centroid hv PMOS input pair, 8 fingers of 10u/0.5u a side, end dummies, n-well on the common source |
| sawrx_preamp | spice/sawrx_preamp.spice | cascoded 160 uA tail, the pair, hv NMOS mirror load, PRE window clamp on a quiet balance node |
| sawrx_gain | spice/sawrx_gain.spice | hv NMOS common-source stage, current limit at about twice the load, local load bias, two-diode high clamp |
| sawrx_lshift | spice/sawrx_lshift.spice | hv NMOS input on CSO with an lv current-source load, trip near one hv NMOS VGS, two lv inverters |
| sawrx_outbuf | spice/sawrx_outbuf.spice | lv inverter and a NOR of PD and the inverted data |
| sawrx | spice/sawrx.spice | top level, wires only |

## Results

The figures below come from `signoff run signoff/sawrx.toml` on the schematics, with the kit's cparasitic wire loads, at the three corners of the limits file (tt at 25 C, slow at ss, -40 C, 1.08 V and 3.0 V, fast at ff, 105 C, 1.32 V and 3.6 V) and at each row's extra conditions. Every figure is from the schematic. None is from an extracted layout or from a model yet.

The run was made on 2026-12-25 with the circuits of this commit. Where gives the corner and the conditions of the worst value.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tpd | at most 1.5 ns | 1.466 ns | slow, 105 C, VREF 0.8 V | met, schematic |
| dcd | at most 10 % UI | 3.42 % UI | fast, 105 C, VREF 0.8 V | met, schematic |
| dcd_800 (stretch) | at most 10 % UI | 2.49 % UI | tt | met, schematic |
| offset_sigma | at most 5 mV | 2.88 mV | tt, sigma of 50 samples | met, schematic |
| gm_supply | at most 5 % | 0.97 % | slow, -40 C | met, schematic |
| input_range | at most 5 % | 2.02 % | fast, 105 C | met, schematic |
| function_tt | 0 wrong bits | 0 | tt | met, schematic |
| function | 0 wrong bits | 0 | tt, slow and fast | met, schematic |
| wake | at most 100 ns | 11.7 ns | slow, VDDIO 3.0 V | met, schematic |
| first_edge | at most 1.5 ns | 1.30 ns | slow, VDDIO 3.0 V | met, schematic |
| wake_glitch | at most 10 % of VDD | 0.012 % | slow, VDDIO 3.0 V | met, schematic |
| pd_current | at most 1 uA | 0.070 uA | fast, VDDIO 3.6 V | met, schematic |
| pd_out_low | at most 50 mV | 0.0002 mV | fast, VDDIO 3.0 V | met, schematic |
| pd_no_float | at most 50 mV | 4e-8 mV | fast, VDDIO 3.6 V | met, schematic |
| power | at most 5 mW | 1.82 mW | tt | met, schematic |
| loop_gain | at most 0.9 | 0.603 | fast | met, schematic |
| startup | at least 1 uA | 30.0 uA | slow, 10 ns ramp | met, schematic |
| startup_off | at most 1 % | 3e-7 % | fast, 10 ns ramp | met, schematic |
| model_tpd | at most 15 % | | | open, no model yet |
| logic_bench, logic_reset | 0 failures | | | open, no sequencer yet |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | | | open, no sequencer yet |

The delay at slow and 105 C leaves only 2 % of margin, before the layout's parasitics are added. BP carries 0.29 pF and BN 0.21 pF of line capacitance at tt (schematic, read from an AC source forced on each line at its operating voltage), against a budget of 0.3 pF each.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not built yet: the Verilog-A model, the wake-up sequencer and its flow, the layouts of sawrx_bias and sawrx_pair, and the planted faults.

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole receiver at the typical corner and prints its results |
| `make check` | runs the measurement tests and `signoff run` on every configuration in `signoff/`, as CI does |

`.ci/run` installs what the checks use and calls `make check`.

## Testbenches

The decks are in `bench/`. IN reaches the receiver from a 50 ohm source with 100 ps edges and VREF from 500 ohm, both through the kit's sg13g2_IOPadAnalog cell. PD and the flip-flop clock come through sg13g2_buf_1 cells, and OUT drives an sg13g2_dfrbpq_1. Pads, buffers and the flip-flop have their own supplies, so the supply currents read are the receiver's own. Python scripts in `sawrx_meas/` measure what a deck can't (the worst DCD cycle, the captured PRBS bits and the power-down state across histories), and `tests/` holds their tests. `bench/prbs5.sp` is generated by `python3 -m sawrx_meas.prbs --pwl bench/prbs5.sp`.

The run times were measured in one `signoff run` on 7 cores of this machine. Devices count transistors, resistors and capacitors of the kit, fixtures included.

| Bench | Runs | Simulated per run | Devices | Seconds per run | Seconds in all |
|---|---|---|---|---|---|
| tpd | 12 | 30 ns | 304 | 10.7 | 129 |
| dcd | 12 | 55 ns | 305 | 26.1 | 313 |
| dcd800 | 1 | 30 ns | 305 | 15.0 | 15 |
| offset | 50 | two DC sweeps of 301 points | 160 | 3.4 | 170 |
| gm | 6 | 27 operating points, 9 AC points | 88 | 8.7 | 52 |
| func | 3 | 165 ns | 305 | 85.4 | 256 |
| wake | 6 | 120 ns | 530 | 49.1 | 295 |
| pdcurrent | 6 | 2 us | 762 | 20.8 | 125 |
| power | 1 | 55 ns | 304 | 22.5 | 23 |
| loopgain | 3 | one operating point, one AC point | 54 | 0.5 | 1 |
| startup | 6 | 0.41 us and 10.4 us | 55 | 3.1 | 18 |

The whole configuration took 3.5 minutes on 7 cores.
