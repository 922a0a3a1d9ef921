# sawrx Verilog-A model

`sawrx.va` holds `sawrx_model`, a continuous-time model of the receiver for OpenVAF. It has no events, so it runs in any ngspice transient beside transistors. `make model` compiles it into `build/model/sawrx.osdi`, which the `[spice]` section of `signoff/sawrx.toml` loads into every run.

```
.model rxmodel sawrx_model
Nrx IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 rxmodel
```

The pins are in the order of the transistor subcircuit `sawrx`.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | data, draws no current |
| inb | input | second input, compared with IN while DIFF is high, draws no current |
| vref | input | reference, draws no current |
| pd | input | power-down, read against VDD/2 |
| diff | input | differential mode, read against VDD/2 |
| hys1, hys0 | input | hysteresis code, read against VDD/2 |
| out | output | 0 to VDD through `output_resistance` |
| vddio | supply | sets the preamp gm, draws no current |
| vdd | supply | the output level and the PD threshold |
| vss | ground | |

## Equations

The model keeps the receiver's three stages and its bias as internal states.

- The input pair is two square-law PMOS on an internal common node, each carrying `beta / 2 * Vov^2` with `beta = gm^2 / tail_current`, so the small-signal gm is `gm` and the difference current is limited at the tail current. The overdrive is softened below `pair_knee` so that an off device carries a little current. The common node holds `common_capacitance`. After a long low on IN the node sits low, and a rising edge waits while it slews up, which is how the rising delay moves with swing. The falling edge turns the IN side on at once.
- The tail current reaches the common node through the cascode, whose source is an internal tail node with `tail_capacitance`, kicked from IN by `kick_capacitance` as the drawn capacitor does. The cascode's current is a square law of the tail node's rise, equal to the tail current at rest with an overdrive of `cascode_overdrive`. A rising kick is passed on to the common node within about 0.1 ns, so the node is lifted by the swing and the rising delay keeps falling up to 600 mV. A falling kick turns the cascode off until the tail current has recharged the tail node, which takes about 0.75 ns at 600 mV.
- The preamp output is the pair's difference current into a capacitance on PRE. PRE is clamped to a window of 0.3 V, as the transistors clamp it, so every edge starts from the window's edge and the preamp's delay falls as 1/overdrive. The capacitance is taken by the direction of the drive (`rise_capacitance`, `fall_capacitance`), because the transistors' falling delay grows faster at low overdrive than the rising one.
- gm follows VDDIO as `gm_nominal * (1 + gm_slope * (V(vddio) - 3.3))`.
- The gain stage is a tanh of PRE that drives a pole towards three times its clamp level and is clamped there. Its time constants (`rise_time_constant`, `fall_time_constant`) set the fixed part of the delay, and the clamp leaves no memory of earlier bits, as the clamped CSO does.
- The output stage is a tanh of the gain stage between VSS and VDD behind 1 kohm, gated by PD.
- The bias state rises to 1 with `wake_time_constant` when PD falls and decays when PD rises. It scales the preamp's drive, and while it is low the preamp is pulled to its low side, so OUT stays low during wake-up with IN low and is held at VSS while PD is high.

### Modes

- DIFF, HYS1 and HYS0 are read as logic levels through a tanh of their distance from VDD/2 (`pd_knee`), and each is multiplied by the PD gate of the bias state. This is how the circuit behaves, because its mode level-ups pass `M and not PD` as a level, not as a latch. While PD is high the model sits in the default mode, and it takes the pins as PD falls. The pins are read continuously while PD is low, which the sequencer never exercises.
- The pair's second gate is an internal node that follows VREF, or INB while DIFF is high, with the lag `selector_time_constant`. The blend between the two is as smooth as the DIFF level. The circuit opens IN's kick capacitor in the differential mode, and the model does not. A kick gated by the DIFF level (tried from INB) made the model's differential delay run take 489 s at tt against 11 s without it, so the model keeps IN's kick in both modes and `model_diff_tpd` judges it so.
- The hysteresis moves IN's trip by half the code's width against the output state, `tanh(V(gain) / output_knee)`, which follows OUT as the circuit's side currents do. OUT therefore rises at VREF + offset + H/2 and falls at VREF + offset - H/2, with H one of `hysteresis_01`, `hysteresis_10` and `hysteresis_11`. With code 00 the trip does not move. The fit sets `hysteresis_01` and `hysteresis_11` to one half and three halves of `hysteresis_10`, so the width is linear in the code.

## Parameters

| Parameter | Default | Set by |
|---|---|---|
| gm_nominal | 696.21 uS | fit, gm at VDDIO 3.0, 3.3 and 3.6 V |
| gm_slope | 1.255 %/V | fit, the same gm readings |
| input_offset | -0.545 mV | fit, offset from DC sweeps of IN |
| rise_capacitance, fall_capacitance | 134.6 fF, 142.8 fF | fit, delay at 50 and 500 mV overdrive |
| rise_time_constant, fall_time_constant | 2.460 ns, 2.503 ns | fit, the same delays |
| wake_time_constant | 11.19 ns | fit, wake-up time |
| hysteresis_10 | 40.43 mV | fit, the width of code 10 from slow ramps of IN up and down |
| hysteresis_01, hysteresis_11 | 20.22, 60.65 mV | one half and three halves of `hysteresis_10` |
| selector_time_constant | 170 ps | fixed, the lag of INB's path to the pair's gate, set once at tt, 25 C (below) |
| tail_current | 156.3 uA | fit, the preamp current with the pair fully switched |
| common_capacitance | 100 fF | fixed, the extracted pair and its well |
| kick_capacitance | 100 fF | fixed, the drawn kick capacitor (`xkick`) |
| tail_capacitance, cascode_overdrive | 200 fF, 0.1 V | fixed, the cascodes' gates and the sources' drains, and the cascode near weak inversion |
| threshold, pair_knee, common_leak | 0.6 V, 40 mV, 1 nS | fixed |
| window | 0.3 V | the PRE clamp |
| preamp_resistance, clamp_conductance, clamp_knee | 100 kohm, 10 mS, 10 mV | fixed |
| gain_knee, gain_overdrive, stage_clamp, edge_knee | 20 mV, 3, 100, 0.05 | fixed |
| output_knee, output_resistance, pd_knee | 0.1, 1 kohm, 30 mV | fixed, `pd_knee` for the mode pins too |

The defaults are the tt fit of `signoff sim signoff/sawrx.toml model --corner tt --at temp=25` on the circuit with both modes (commit 3a35657, 2026-12-26, extracted pair and bias, other blocks as schematics). The three hysteresis widths were typed later from the same command on the circuit of commit facec6f, when the fit changed to code 10 alone (2026-12-26). It is the command to run again whenever the circuit changes.

## Fit

The `model` bench (`python3 -m sawrx_meas.model`) fits the model at its own corner on every run and shares nothing with the other benches. It simulates the transistors through the netlist that signoff hands it, with the levels above the leaves and the fixture of `bench/fixture.sp` (pads, 50 ohm source, flip-flop load):

- delay at 50 and 500 mV overdrive about VREF = 0.8 V (the VREF at which the tpd and dcd rows bind), both edges, timed from the pad crossing VREF to OUT crossing VDD/2 as in the tpd bench
- delay at 100, 200, 300 and 600 mV overdrive, timed the same way in one deck that swings IN about VREF at each overdrive in turn (30 ns per overdrive, the low level stepped before each rise)
- preamp gm at VDDIO 3.0, 3.3 and 3.6 V, as in the gm bench, and the preamp current with the pair fully switched (IN 400 mV either side of VREF, PRE held at the mirror's level), averaged over both sides and the three supplies
- offset from DC sweeps of IN up and down, as in the offset bench, each trip refined on a 2 uV grid
- wake-up time of one receiver with IN high, as in the wake bench
- 127 bits of PRBS-7 at 400 Mb/s, 500 mV either side of VREF
- the hysteresis width of codes 01, 10 and 11 from slow triangles of IN about VREF = 0.8 V, one transient for each code (`bench/model/hys.sp`, INB tied to VREF through 50 ohm)
- the delay in the differential mode, IN and INB 50 mV either side of a common mode of 0.8 V with 100 ps edges, INB through its own pad as in `bench/inb_pad.sp`, timed from the crossing of the two pads to OUT at VDD/2 (`bench/model/diff.sp`).

gm and its slope come from a least-squares line, and the offset and the tail current are taken as measured. Each edge's capacitance and time constant are then solved so that the model's own delays at 50 and 500 mV, with the same fixture, match the transistors' within 0.5 %. The capacitance scales the part of the delay in 1/overdrive and the time constant the fixed part, by secant steps, within 8 model runs. The wake time constant is solved the same way on the wake-up time. The common node, the kick and the cascode are not fitted. A failed simulation or a fit that does not close within its count stops the bench with an error.

The fit spans 50 mV and the 500 mV of the large-swing PRBS. The transistors' fall is 45 to 100 ps longer than their rise at 500 mV, and that difference is most of their large-swing DJ. With the upper point at 200 mV the model's two edges came out about equal there, and with it at 400 mV the model's rise at 600 mV was still 7 to 8 % long at 105 C, where the transistors' rise keeps falling faster than the model's. A fitted kick did not close either, because once the common node is lifted the 400 mV rise hardly moves with the kick, and each refit of the two delays undid the kick's step. The kick is therefore the drawn capacitor, and it must be changed in `sawrx.va` with the circuit.

The fitted model is then judged against the transistors in the same run:

| Figure | Measured on the model | Row |
|---|---|---|
| `tpd_error_pct` | delay at 100 mV, worse edge, in the stepped deck | `model_tpd`, at most 15 % |
| `tpd_300_error_pct` | delay at 300 mV, worse edge, in the stepped deck | `model_tpd_300`, at most 15 % |
| `tpd_600_error_pct` | delay at 600 mV, worse edge, in the stepped deck | `model_tpd_600`, at most 15 % |
| `dj_500_difference_ui` | DJ on the same 127 bits of PRBS-7 at 500 mV about VREF, model against transistors | `model_dj_500`, at most 0.02 UI |
| `offset_difference_mv` | offset from the same DC sweeps of IN as the transistors | `model_offset`, at most 0.5 mV |
| `gm_difference_pct` | gm at VDDIO 3.0, 3.3 and 3.6 V, worst supply | `model_gm`, at most 2 % |
| `hys_width_difference_mv` | width of codes 01, 10 and 11 from the same triangles as the transistors, worst code | `model_hys_width`, at most 2 mV |
| `diff_tpd_error_pct` | differential delay at 50 mV a leg, worse edge | `model_diff_tpd`, at most 15 % |
| `default_drift_pct` | largest relative difference of the tt fit from the defaults in `sawrx.va`, tt only | `model_defaults`, at most 2 % |

Only 50 and 500 mV are fitted. The 100, 200, 300 and 600 mV delays are only compared, so `model_tpd`, `model_tpd_300` and `model_tpd_600` judge the model at points that the fit does not set. The large-swing DJ is read at the fitted 500 mV, so its edge-to-edge part follows from the fit, and `model_dj_500` mainly judges how the model's delay depends on the earlier bits. The 100 mV delay lies 2.7 % (rise) and 4.5 % (fall) from the line that the fit draws through 50 and 500 mV at tt, 25 C, so it mostly shows how far the transistors are from that line. At 300 and 600 mV the tail-current limit, the common node and the kick carry the model's delay, and 600 mV lies beyond the fitted span. The 200 mV error is printed too (`tpd_200_error_pct`) and has no row.

Each corner runs at its own temperature, and the rows other than `model_tpd` and the eye rows also at -40 and 105 C, so the model is fitted and judged at both temperature ends of every corner.

The hysteresis deck ramps IN - VREF as a triangle at 22 mV/us in one transient for each code, with PD low and the mode pins static, so the code takes effect at once and each transient starts from its own operating point. Each trip is read where OUT crosses VDD/2, going up and going down. The triangles reach 17.5, 30 and 42.5 mV either side of VREF for codes 01, 10 and 11, which holds a width 25 % over nominal with 5 mV of offset. As in `bench/hys.sp`, integration is backward Euler (`.option maxord=1`) with a 5 ns step limit, which is 0.11 mV of input. OUT must rise once while IN rises and fall once while it falls, or the bench stops.

An earlier deck stepped IN through every code in one DC sweep of an index. At slow, 105 C it read code 11 as 43.6 mV wide, where the ramps of `bench/hys.sp` read 52.7 mV and separate DC sweeps with itl2=500 read 52.3 mV, and it lost points at the trips.

Only code 10 is fitted. The model's OUT lags the ramp much as the transistors' does (0.7 mV of width on code 10 at tt), so `hysteresis_10` is solved on the model's own triangle of code 10 until it reads the transistors' width within 0.2 %, and is not taken as the measured width. Codes 01 and 11 follow at one half and three halves of it, so `model_hys_width` judges the model at two codes that nothing sets.

`selector_time_constant` lumps the selector switch, the pair's gate and what else lies on INB's path inside the macro. With the 40 ps of the switch alone the model's differential delay ran 8 to 14 % short of the transistors' in runs at tt and slow. It was set once, in runs outside CI at tt, 25 C on the circuit of commit 3a35657, so that the model's differential delay at a common mode of 1.25 V (IN and INB 50 mV either side, mean of both edges) meets the transistors' 1.110 ns: 40, 150, 170 and 300 ps gave 1.012, 1.098, 1.112 and 1.195 ns. The row judges 0.8 V, where nothing is set, and the parameter is not fitted at each corner, to keep the differential deck to one short run.

The model's gm is read on the model itself. Its preamp current flows only into the internal node PRE, so the `model_gm` deck steps IN by 0.2 mV about the model's own measured trip and divides the step of `v(nrx#pre)` by `preamp_resistance` (the value in the model card, else the default in `sawrx.va`). Centring the step on the trip keeps PRE within about 7 mV of zero, where the clamp draws under 0.1 % of the preamp current.

The logic bench runs the model with the defaults typed into `sawrx.va`, so `model_defaults` fails at tt when a circuit change moves the fit by more than 2 %. The defaults must then be refitted from a tt run of this bench. The defaults are read from the `parameter real` lines of `sawrx.va`, and a missing, doubled or unreadable default stops the bench. Note that `input_offset` is judged by its relative difference as well, so at tt an offset moved by 0.012 mV from -0.56 mV already asks for a refit.

The same run then sends 1016 bits of PRBS-7 at 400 Mb/s, 200 mV either side of VREF with 100 ps edges, through the fixture into the fitted model. `sawrx_meas/eye.py` folds the OUT crossings at VDD/2 on the bit grid. DJ is their peak-to-peak spread, the eye width is 1 UI less the DJ, and the eye height is the lowest sampled one less the highest sampled zero at the eye's centre. The `eye` bench does the same on transistors for 127 bits at tt.

The PRBS runs use a 100 ps step limit. On a 200 ns piece at tt the DJ read 0.0385 UI against 0.0373 UI with a 10 ps limit, at a fifth of the run time.

## Results

Model bench in the CI run of commit ee88110 (`signoff run signoff/sawrx.toml`, 2026-12-26), one run for each corner and temperature. Transistor figures are from the extracted pair and bias with the other blocks as schematics, and model figures from the model fitted in the same run with the same fixture. The runs at slow, -40 C and fast, 105 C are the corners' own temperatures.

| Figure | tt -40 C | tt 25 C | tt 105 C | slow -40 C | slow 105 C | fast -40 C | fast 105 C |
|---|---|---|---|---|---|---|---|
| tpd_error_pct, 100 mV (at most 15 %) | 1.90 | 3.43 | 5.91 | 2.16 | 5.31 | 1.74 | 6.56 |
| tpd_300_error_pct (at most 15 %) | 2.96 | 1.07 | 4.52 | 3.28 | 3.86 | 2.33 | 5.18 |
| tpd_600_error_pct (at most 15 %) | 1.75 | 2.76 | 4.01 | 1.80 | 3.51 | 1.75 | 4.20 |
| transistor rise / fall at 600 mV, ns | 0.701 / 0.700 | 0.706 / 0.737 | 0.708 / 0.796 | 0.858 / 0.828 | 0.872 / 0.917 | 0.588 / 0.606 | 0.592 / 0.703 |
| model rise / fall at 600 mV, ns | 0.709 / 0.713 | 0.725 / 0.740 | 0.736 / 0.797 | 0.862 / 0.843 | 0.903 / 0.922 | 0.598 / 0.616 | 0.617 / 0.701 |
| DJ at 500 mV, transistors / model, UI | 0.0137 / 0.0042 | 0.0230 / 0.0087 | 0.0425 / 0.0269 | 0.0156 / 0.0073 | 0.0255 / 0.0118 | 0.0184 / 0.0098 | 0.0492 / 0.0365 |
| dj_500_difference_ui (at most 0.02) | 0.0096 | 0.0143 | 0.0155 | 0.0083 | 0.0137 | 0.0086 | 0.0127 |
| gm_difference_pct (at most 2 %) | 0.93 | 0.44 | 0.23 | 1.04 | 0.24 | 0.81 | 0.22 |
| offset_difference_mv (at most 0.5) | 0.000001 | 0.000001 | 0.000002 | 0 | 0.000001 | 0 | 0 |
| wake-up, transistors, ns | 12.86 | 14.86 | 17.01 | 17.64 | 23.17 | 9.85 | 12.95 |
| model DJ at 200 mV, 1016 bits, UI | 0.036 | 0.040 | 0.053 | 0.026 | 0.038 | 0.043 | 0.062 |

`default_drift_pct` is 0.0003 % at tt, 25 C, where the defaults were typed from the tt fit of the same circuit. At tt, 25 C the transistors read 0.963 and 1.041 ns at 100 mV (rise and fall) against the model's 0.930 and 1.030 ns, and 696.2 uS of gm at VDDIO 3.3 V against 693.2 uS, with an offset of -0.545 mV in both.

The model's DJ at 500 mV is lower than the transistors' at every corner, by 0.008 to 0.016 UI. The fit sets each edge at 500 mV, so the rise-to-fall part of the DJ follows, and what is left is how the transistors' delay depends on the bits before, which the model's stages, settling fully within a bit, carry only in part.

### Modes

The rows of the modes come from runs outside CI of `signoff sim signoff/sawrx.toml model` on the circuit of commit facec6f with the fit of code 10 alone (2026-12-26), at tt 25 C, slow 105 C and fast -40 C. The other corners and temperatures were not run with this fit.

| Figure | tt 25 C | slow 105 C | fast -40 C |
|---|---|---|---|
| transistor width of codes 01, 10 and 11, mV | 21.16, 41.09, 61.10 | 18.22, 35.37, 52.69 | 23.99, 46.39, 68.49 |
| model width of codes 01, 10 and 11, mV | 20.89, 41.10, 61.31 | 18.09, 35.39, 52.68 | 23.50, 46.40, 69.31 |
| hysteresis_10, mV | 40.43 | 34.60 | 45.83 |
| hys_width_difference_mv (at most 2) | 0.27 | 0.13 | 0.82 |
| transistor differential delay, rise / fall, ns | 1.076 / 1.148 | 1.410 / 1.380 | 0.844 / 0.980 |
| model differential delay, rise / fall, ns | 1.082 / 1.158 | 1.374 / 1.383 | 0.868 / 0.993 |
| diff_tpd_error_pct (at most 15 %) | 0.87 | 2.54 | 2.84 |

A triangle reads a width above the static one. The model read 41.10 mV on code 10 at tt with a parameter of 40.43 mV, and the transistors read 52.69 mV on code 11 at slow, 105 C against 52.3 mV from DC sweeps with itl2=500. The fit solves code 10 on the model's own triangle, so that lag is common to both. In these runs the worst code is 01 or 11, and the fitted code 10 agrees within 0.02 mV. The model has one input offset for every code, so it centres each band on the offset of code 00, which the transistors do not do exactly (band centres of -1.03 to -1.11 mV at tt against an offset of -0.55 mV).

## Planted fault

`tests/faults/lshift_load_length.patch` draws the level shifter's load with l=1.3u in place of 0.13u. In the faults check of the same CI run the transistors' rising delay at 100 mV grows to 1.573 ns at tt, 1.578 ns at slow and 1.675 ns at fast, and the fitted model follows it (tpd_error_pct 1.82, 1.18 and 2.95 %). Its DJ at 200 mV reaches 0.270, 0.237 and 0.341 UI against at most 0.062 UI on the clean copy, so `model_eye_dj` fails at every corner.

## Agreement tables

`make agreement` runs the fit at tt, slow and fast from `sweeps/agreement.toml` and writes, for the datasheet's plots, `build/agreement/overdrive.csv` (delay at 50 to 500 mV, both edges), `gm.csv`, `wake.csv` (OUT from PD falling, IN high) and `eye.csv` (the folded model PRBS at each corner and the transistor PRBS at tt). It is not part of CI.
