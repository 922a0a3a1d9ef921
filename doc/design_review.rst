Design review
=============

The plan of the receiver was reviewed before any circuit was drawn. Each
reviewer worked concrete cases by hand through the plan and reported only
faults with a failing case. The table keeps each case, its fix and the bench or
row of ``signoff/sawrx.toml`` that shows the fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The buffer was LSO OR PD, so OUT sat at VDD in power-down and at the
       start of every wake-up with IN low.
     - high
     - The last gate of ``sawrx_outbuf`` is a NOR of PD and the inverted data.
       PRE is held low, CSO high and LSO low in power-down, the levels that
       mean OUT low. Since F1 the shifter has one inverter, so LSO is the
       inverted data and is held high in power-down, which still means OUT
       low.
     - rows pd_out_low and wake_glitch (benches pdcurrent and wake)
   * - R2
     - Overdrives scale as 1/(mu R) in a constant-gm bias, so the pair and tail
       ran out of headroom at VDDIO 3.0 V, VREF 1.25 V, IN high, at slow and
       fast 105 C.
     - high
     - The gm bench reads tail current and gm over VDDIO 3.0 to 3.6 V, VREF
       0.8 to 1.25 V and IN at VREF and VREF +/- 200 mV, at -40 and 105 C at
       every corner. The kit's hv PMOS threshold with the well on the source is
       about 0.6 V at slow and cold, not the 0.95 V of the plan, so a pair of
       8 fingers a side (effective overdrive 0.17 V there) keeps the tail
       saturated with 0.10 V to spare. A pair sized for 0.12 V was slower
       behind the pad resistor (see the design notes).
     - rows input_range and gm_supply (bench gm)
   * - R3
     - PRE rested near a rail and travelled about 1 V to the CS trip, 0.8 ns at
       slow, which put the delay at 1.57 ns.
     - high
     - A clamp referenced to the mirror's diode node bounds PRE to a window
       around its balanced level.
     - row tpd (bench tpd, rise and fall printed apart)
   * - R4
     - CSO rose on the load current alone and fell on up to 20 times that, and
       the shifter tripped near 1 V of a 3 V swing, which gave 190 to 490 ps
       of skew at slow.
     - high
     - The CS driver is current-limited to about twice the load current, and
       CSO is clamped high by two stacked hv NMOS diodes at about twice the
       shifter's trip voltage. Since F1 the limit is about 3.5 times the load
       current, and the dcd row reads at most 2.1 % UI.
     - rows dcd and dcd_800 (benches dcd and dcd800)
   * - R5
     - CSO edges pulled the cascoded load out of saturation and kicked BP and
       BPC, which the preamp tail shares.
     - medium
     - The CS load has its own diode fed from BN and decoupled locally.
     - rows dcd and function (benches dcd and func)
   * - R6
     - Nodes between two off devices were held only by leakage, so the
       power-down state depended on history by about 200 mV.
     - high
     - Each such node has its own power-down switch. The pdcurrent bench
       compares the receiver's own nets across histories.
     - row pd_no_float (bench pdcurrent)
   * - R7
     - With the kit level-up's proportions the PD level-up could not flip at
       ss, -40 C, VDD 1.08 V, VDDIO 3.6 V.
     - high
     - Pull-downs at least twice the pull-ups at that split. The wake and
       power-down rows run at VDDIO 3.0 and 3.6 V at every corner.
     - rows wake, first_edge, pd_current and pd_no_float
   * - R8
     - With VDDIO up and VDD at 0 both latch nodes could sit high, leaving a
       standing current in a state that is neither power-down nor operation.
     - medium
     - PDH and PDHB come from one latch node, and a weak always-on pull makes
       power-down the state without VDD. pdcurrent has a VDDIO-first history.
     - rows pd_current and pd_no_float
   * - R9
     - The power-down current counted the pads, buffers and a running clock,
       and 10 um of lv width alone took 0.41 uA at fast, 105 C.
     - medium
     - Fixtures have their own supplies. At most 7 um of lv width on leakage
       paths, or stacked devices.
     - row pd_current
   * - R10
     - At slow, 20 uA branches slewed 0.5 pF of bias line in 49 ns and
       settled in 27 to 49 ns more, 81 to 103 ns of wake-up.
     - medium
     - 40 uA per branch, at most 0.3 pF on BP and on BN, and a start-up kick
       well above the operating current. The gain stage's current limit has its
       own diode, which took BN from 0.37 to 0.21 pF at tt.
     - row wake (bench wake)
   * - R11
     - The run time was about 7 times low.
     - medium
     - Offset from DC sweeps, pads only in the signal benches, a bounded step
       on the slow ramp, and a measured table of runs in the README.
     - CI run time, bench table in the README

Second review
-------------

Two more cases were found by reading the plan and the specification. S1 held
for the first start-up circuit. S2 held for the wording of the plan, but the
skew that it predicts did not appear in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up bench read the reference from a copy on BN. The injector
       drives BN alone, and with BNC low the NMOS cascodes stay off, so BN can
       charge with no current in the core. The copy then reads tens of uA
       while the receiver is dead. The first start-up circuit showed exactly
       this: a tail copy read 13 nA.
     - high
     - A second injector raises BNC, the start-up is released only by current
       on the PMOS side, and the startup bench reads the reference from a
       cascoded copy of the PMOS tail on BP and BPC.
     - rows startup and startup_off (bench startup, 10 ns and 10 us ramps)
   * - S2
     - "200 mV swing" could be read as VREF +/- 100 mV, which is the easier
       case for this pair and hides up to 7 % of a unit interval of distortion
       at slow and cold.
     - medium
     - The dcd, dcd800 and func benches drive IN from VREF - 200 mV to
       VREF + 200 mV (400 mV peak to peak). At slow, -40 C the dcd bench gave
       1.12 % with +/- 100 mV and 1.10 % with +/- 200 mV at VREF 0.8 V
       (schematic), so this pair's common source does not add the predicted
       skew.
     - rows dcd, dcd_800 and function

Review of the first receiver
----------------------------

The first receiver was read as netlists and waveforms, with its benches run
at tt, slow and fast and a few runs outside them. Each finding below was
shown by a run of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - tpd was 1.466 ns at slow, 105 C, VREF 0.8 V, 2 % under the limit
       before the extracted core added its capacitance. The preamp and the CS
       stage took two thirds of it, and PRE rested 0.26 V from its balance
       level.
     - high
     - A schematic target of 1.30 ns at every corner and condition, with at
       most 2.5 mW at tt. The VREF filter (F2), a CS current limit at about
       3.5 times the load current with a narrower driver, and one inverter
       in place of three between the shifter and OUT bring it to 1.197 ns on
       the schematic and 1.234 ns with the extracted core, at 1.79 mW.
     - row tpd, stage-delay table in the README
   * - F2
     - The pair kicked VREF through its gate capacitance, +45/-42 mV on a
       ±100 mV edge at tt behind a 500 ohm source and the pad, and about
       90 mV on a ±200 mV edge. That is nearly half the overdrive, and
       crosstalk on a shared VREF.
     - high
     - VREF reaches the pair through a 0.5 kohm rppd onto 9.6 pF of MIM at
       the top level (10 kohm and 4.8 pF at first, see T1 and T2). For a
       ±200 mV edge the pin moves by at most 2.4 mV and the gate by 3.5 mV.
     - project rows vref_kick and vref_kick_gate (bench vrefkick), at most
       5 mV at every corner
   * - F3
     - The loop-gain bench's return ratio 1 - 1/returned holds at DC only,
       and reads above 1 near 1 GHz as an artefact of the copy's own
       capacitances.
     - low
     - The DC figure stays for the row. A 1 ns, 20 uA kick into BN and out
       of BP shows the reference settling within 0.012 % after 20 ns, with
       one undershoot of at most 5 % of the peak deviation.
     - project rows kick_settle and kick_ring (bench kick), every corner at
       -40 and 105 C

Review of the delay changes
---------------------------

The changes of F1 alter the architecture, so they were reviewed against the
specification and the plan by a reviewer who had no part in them. The
reviewer worked cases with runs on the extracted pair and bias and the other
blocks as schematics, and reported four faults. The cases that held were the
delay with the extracted core, a VREF that lags the bus by 25 mV (1.328 ns
at slow, 105 C), the pattern effect of the filter (no wrong bit in func),
the DCD with the stronger limit, kicks into BN, BP and BPC (unchanged), the
LSO level in power-down and through a wake-up with IN low, and the
power-down rows. Mismatch, VDDIO steps and the layout of the shifter and the
buffer were not checked.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The vref_kick row read the pin, which sat behind the 10 kohm
       resistor, while the kick that costs overdrive is at the pair's gate.
       There the first filter let VREF_HOLD move by 7.2 mV at fast, 105 C,
       VREF 0.8 V for a ±200 mV edge, while the row read 0.74 mV.
     - medium
     - The filter is 0.5 kohm and 9.6 pF, and the vrefkick bench reads the
       gate as well. The gate moves by at most 3.5 mV and the pin by 2.4 mV.
     - project rows vref_kick_gate and vref_kick (bench vrefkick)
   * - T2
     - With VREF ramping from 0 to 1.0 V as PD falls (a bus whose
       termination comes up with the receiver) and IN at VREF - 100 mV, the
       first filter left OUT wrong until 165 ns after PD fell at slow,
       -40 C. The pad's protection resistor and the source add to the rppd,
       so its time constant was 69 ns.
     - medium
     - The series resistor is 0.5 kohm, and the time constant is about
       30 ns. The same case then gives a correct OUT 74 ns after PD falls.
       The README states that VREF must be at its level before PD falls.
     - a working run at slow, -40 C outside CI. A bench of this case stalls
       in ngspice during the VREF ramp at tt and fast, so no row covers it.
   * - T3
     - The first_edge row times a falling first edge only, at the corners'
       own temperatures. The wake-up leaves VREF_HOLD a few mV high at
       100 ns, which slows a rising first edge: 1.259 ns against 1.189 ns
       falling at slow, 105 C with the first filter.
     - low
     - The quiet receiver of the wake bench gets a rising edge at 105 ns,
       timed by a project row at -40 and 105 C at every corner. It reads at
       most 1.23 ns.
     - project row first_edge_rise (bench wake)
   * - T4
     - The README and this table still described the circuit before F1
       (the limit at twice the load current, two inverters in the shifter,
       LSO low in power-down, a top level of wires only).
     - low
     - The README tables come from a fresh CI run, and R1 and R4 carry the
       new LSO level and limit.
     - README, R1 and R4 above

Review of the sequencer and the model
-------------------------------------

The wake-up sequencer, its testbenches and its flow, and the Verilog-A model
with its fit and eye measurement, were reviewed by a reviewer who had no part
in them. The reviewer worked reset and request sequences at random phases and
with the clock stopped, WAKE_CYCLES from 1 to 64, moved fit targets, and
copies of the model and the RTL with one slip each, and ran the project's own
benches on every copy. The sequencer RTL held in every case. The faults below
are in what checks the two parts, except S3 and M2. While the sequencer was
built, one fault of the plan came to light as well (P1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plan's WAKE_CYCLES of 44 gives 110 ns at 400 MHz, past the 100 ns
       wake-up that the specification guarantees.
     - high
     - WAKE_CYCLES is 32 (80 ns at 400 MHz). It must lie between twice the
       worst wake-up on transistors (12.7 ns) and 100 ns.
     - the elaboration bound of S3, row logic_bench
   * - S1
     - A reset that waits for a clock edge passed both RTL benches. With the
       asynchronous clear taken out of the reset synchroniser, the logic bench
       gave 0 failures and the reset test 0 unknown outputs, because both
       sampled just after clock edges and the clock ran through every reset.
     - medium
     - The reset test asserts rst_n 20 times more from operation at random
       phases, with the clock stopped for every other one, and checks PD high
       and RDY low 1 ps after each of the 22 falls of rst_n. A wrong level
       counts into logic.failures. The same copy now gives 21 failures.
     - rows logic_bench and logic_reset (bench logic)
   * - S2
     - A missing request synchroniser passed the logic bench and the flow
       (0 failures in 180 bits), because the bench accepted either level of
       PD for 3 cycles after a request edge.
     - medium
     - At each request edge that moves PD, the bench checks that PD keeps its
       level at the first clock edge and has changed by the third. The copy
       without the synchroniser now gives 4 failures. The flow's own check of
       the path from wake_req was not added.
     - row logic_bench
   * - S3
     - WAKE_CYCLES was not bounded. With 8, Icarus built a sequencer whose RDY
       rose 20 ns after PD fell.
     - low
     - A CLOCK_PERIOD_PS parameter (2500, the SDC's clk_period) and an
       elaboration error when WAKE_CYCLES times the period lies outside 25.4
       to 100 ns. Icarus and Yosys both stop on it.
     - tests/test_logic.py
   * - M1
     - The comparison at 100 mV sat almost on the line that the fit draws
       through 50 and 200 mV. Fit targets moved by 30 % still gave a model
       within 0.8 % of that line at 100 mV, and a model without its
       tail-current limit met every model row.
     - medium
     - The model bench also times 300 and 500 mV on the transistors and the
       model, both edges, in one stepped deck. A project row holds the
       error at 300 mV to 15 %, and the 500 mV error is printed.
     - row model_tpd_300 (bench model)
   * - M2
     - At 500 mV the model's rising delay is 20.4 % short of the transistors
       at slow (0.961 against 1.207 ns) and 15.5 % short at tt, because the
       transistors' rising delay grows again above 200 mV.
     - low
     - Not mended. The datasheet and the model's notes give 50 to 300 mV
       as the model's range.
     - figure model.tpd_500_error_pct, printed and not gated
   * - M3
     - The model's offset was printed but held by no row. A model with the
       sign of input_offset swapped met every row.
     - low
     - The model's offset is measured by the same DC sweeps on the model,
       and a row holds the difference to 0.5 mV. The swapped sign now fails
       it at tt (1.0 mV) and fast. At slow the offset is -0.1 mV, too small
       for that slip to show.
     - row model_offset
   * - M4
     - The model's gm figures were computed in Python from the fitted
       parameters, so a slip in the model's gm line would not show.
     - low
     - gm is read on the model from PRE for a DC step of IN about its trip,
       and a row holds the difference to 2 % at each VDDIO. A model that
       reads VDD in its gm line fails it (2.67 % at tt).
     - row model_gm
   * - M5
     - The logic bench runs the model with the tt defaults typed into
       model/sawrx.va, and nothing compared them with the fit.
     - low
     - At tt the model bench compares its fit with the defaults in
       model/sawrx.va, and a row holds the largest difference to 2 %.
     - row model_defaults (tt)

Review of the finished receiver
-------------------------------

The signed-off receiver was driven as a user of a GTL or SSTL bus would drive
it, with large swings, short power-down pulses and an I/O supply that is off,
and its layout, model, logic and datasheet were read against the drawn cells.
Every case below was shown by a run or a measurement on the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At slow, -40 C, VDDIO 3.0 V, a 1010 pattern at 400 Mb/s from 0.65 to
       1.85 V about VREF 1.25 V gave 9.6 % UI of DCD (schematic core), and
       PRBS-7 at ±500 mV gave 0.150 UI of DJ (extracted core). After a long
       low the pair's common node must slew up on the tail current before
       the VREF side conducts.
     - high
     - A 100 fF cap_cmim from IN into the tail node lifts the common node
       through the cascodes on a rising edge, and the high PRE clamp is
       32 um wide with a 160 um replica. The level shifter's reference and
       the gain stage's load leg were sized up, because they set most of
       the DCD spread under mismatch at 600 mV. At ±600 mV the worst DCD is
       4.92 % UI (fast, 105 C, VREF 0.8 V) and the worst delay 0.946 ns, and
       the DJ at ±500 mV is at most 0.050 UI. With 20 mismatch samples at
       slow the 600 mV DCD reaches 7.10 % UI, mean plus three sigma
       8.98 % UI (doc/swing.rst, doc/mismatch.rst).
     - project rows swing_dcd, swing_tpd and swing_dj (benches swing and
       eye500), ``make mismatch``
   * - G2
     - A PD pulse of 7 to 13 ns at fast, 105 C, with IN low, put a
       full-swing pulse on OUT about 11 ns after PD fell. The start-up's
       sense node was still high, so the kick stayed disarmed, and CSO,
       released with no current flowing, sagged below the shifter's trip.
     - high
     - PDH grounds the sense node in every power-down, so the start-up is
       armed however short the pulse. CSO is held high after PD falls until
       the load leg carries current. The glitch at fast, 105 C fell from
       102 % to 0.11 % of VDD, and the wake-up after a 7 ns pulse from 29.5
       to 5.5 ns.
     - project rows pulse_wake, pulse_first_edge and pulse_glitch (bench
       pdpulse, 2 to 20 ns, IN low and high), at -40 and 105 C at every
       corner
   * - G3
     - With VDD up and VDDIO at 0, nothing drove the shifter's node X, and
       OUT sat at VDD (1.32 V at fast, 105 C).
     - high
     - An inverter of VDDIO on VDD, of hv devices because their gates see
       VDDIO, holds X low and lifts the load gate to VDD while VDDIO is
       absent. OUT reads 0.011 mV with VDDIO at 0. The VDD current of the
       review (15 to 21 uA at tt) was not reproduced: the old circuit drew
       at most 0.05 uA in the ioabsent bench, with X at VDD.
     - project rows vddio_absent_out and vddio_absent_current (bench
       ioabsent, VDDIO held at 0 and ramped up and down, PD and IN both ways)
   * - G4
     - The model was fitted at one temperature, VREF 1.0 V and the tt tail
       current, and ran 19.3 % fast at ±600 mV and 0.13 UI short of the
       transistors' DJ at ±500 mV.
     - high
     - The fit is made at VREF 0.8 V, where the tpd and dcd rows bind, with
       each corner's own tail current. The model's pair is two square-law
       devices on a common node with a fitted coupling from IN, which carries
       the rising delay at large swings. The offset is read on a 2 uV grid.
       The model rows run at -40 and 105 C at every corner.
     - project rows model_tpd_600 and model_dj_500, and model_tpd_300,
       model_offset and model_gm at -40 and 105 C (bench model)
   * - G5
     - wake, first_edge and wake_glitch never ran at slow and 105 C, where
       the wake-up is 13.82 ns against the datasheet's 12.68 ns.
     - medium
     - The locked rows now run at -40 and 105 C at every corner. The
       sequencer's lower bound is twice the new worst wake-up.
     - locked rows, ``tests/test_logic.py``
   * - G6
     - The eye was a scatter of samples on a bit-locked grid, of the model
       only, and its height read one phase of a rail-to-rail OUT, so it
       passed at 0.150 UI of DJ.
     - medium
     - The height is the lowest one less the highest zero anywhere within
       0.4 UI of the eye's centre. On a synthetic PRBS with 0.3 UI of DJ it
       reads 0 with no wrong bit. The datasheet draws the eye as traces
       folded from the waveforms, transistors beside the model, at 200 and
       500 mV.
     - rows eye_height and model_eye_height, ``tests/test_eye.py``
   * - G7
     - layout/rules.py passed a 0.5 um Metal2 line 0.22 um from a 0.2 um
       neighbour over 1.8 um when the neighbour had a 5 nm jog, and took a
       bare P+ island as a substrate tie.
     - medium
     - Each neighbour is judged as one shape through its jogs, and only P+
       with a contact counts as a tie.
     - known-answer tests in ``tests/test_rules.py``
   * - G8
     - The pair's substrate ring had no port, so signoff tied it to ground
       through a resistor, and extraction left out the n-well junction
       capacitance on the pair's common source.
     - medium
     - The pair has a port SUB on the ring's Metal1, tied to VSS in the
       preamp. A kit ddnwpsub diode of the drawn well's area and perimeter
       (463.4 um2, 88.4 um) sits on the common node in the preamp, so every
       bench carries it. At slow, 105 C, VREF 0.8 V it moved tpd from 1.234
       to 1.261 ns and the slow corner's worst DCD from 2.0 to 4.4 % UI,
       before the large-swing change. The bias has a port src2 on MP2's
       source, and a ddnwpsub of its three wells (209.1 um2, 104.6 um) sits
       on it in the top netlist and the bias benches. The wake-up at slow,
       105 C stayed at 13.83 ns.
     - LVS of sawrx_pair and sawrx_bias, ``tests/test_wells.py``, rows tpd,
       dcd, wake and startup
   * - G9
     - The bias core's routes came from a small allocator, and MP1 and MP2
       have different surroundings.
     - medium
     - Not mended. The bias core is redrawn with the whole macro.
     - open item in ``signoff/pending``
   * - G10
     - The datasheet gave the flow rows the tt corner and no area for the
       sequencer or the macro.
     - low
     - The flow rows name the slow and fast Liberty corners, the flow
       prints the sequencer's cell and die area, and the undrawn blocks'
       area is estimated from their schematics and labelled so.
     - ``tests/test_datasheet.py``, ``tests/test_flow.py``

Review of the large-swing change
--------------------------------

The tail-node kick and the wider clamp were checked against the
specification, and with the cases a GTL, GTL+ or SSTL user meets, in a review
kept apart from the design work. The runs used the extracted pair and bias on the commit
before the shifter and gain-stage sizing, unless the fix names a later run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - An input edge 27.7 ns after PD fell, the sequencer's lower bound at
       the time, was delayed by 1.550 ns at slow, -40 C, VREF 1.0 V after a
       long power-down. At wake-up the balance node lifts high_gate through
       the 160 um replica, and the 2.5 uA sink needs about 70 ns to pull it
       back, so PRE sits high.
     - high
     - A capacitor on high_gate fixed the edge but put a pulse on OUT at
       wake-up at slow, 105 C (doc/notes.rst). The sequencer's lower bound
       is now twice the worst wake-up, 46.5 ns, and the pdpulse bench times
       the first edge at 40 ns after every fall of PD.
     - project row pulse_first_edge, ``tests/test_logic.py``
   * - L2
     - The model missed model_tpd_600 (18.0 % at fast) and model_dj_500
       (0.0224 UI at fast, 105 C), because its rising delay grew with the
       swing while the transistors' now falls.
     - high
     - The model's tail node and cascode carry the kick, and the fit takes
       the delays at a large overdrive (model/README.md).
     - project rows model_tpd_600 and model_dj_500 at every corner, -40 and
       105 C
   * - L3
     - The model bench stopped at slow, 105 C, because its gm deck swept a
       single point: both ends were printed to six digits and the span
       rounded to just under one step.
     - high
     - The sweep ends half a step past its second point.
     - ``tests/test_model.py``, bench model at slow
   * - L4
     - At ±900 mV the DCD read 6.04 % UI at slow, -40 C, VREF 1.25 V,
       against the 5 % of the ±600 mV row (45.2 % before the change).
     - medium
     - Not mended. The rows hold the swing to ±600 mV, and the datasheet
       gives the ±900 mV figure, 6.38 % UI on the final circuit in a
       scratch copy of the swing deck. It lies within the specification's
       10 % UI.
     - datasheet, large swings
   * - L5
     - At ff with the cap corner wcs, 105 C, VREF 0.8 V, ±600 mV the DCD
       read 6.20 % UI, against 5.20 % at the fast corner then.
     - medium
     - Not mended. The swing bench is not in ``make crossings``.
     - open
   * - L6
     - At fast, VREF 1.25 V, ±900 mV the VREF kick read 6.32 mV at the pin
       and 9.17 mV at the gate (5.42 and 7.77 mV before the change), against
       the 5 mV of the ±200 mV rows.
     - medium
     - Not mended. The rows run at the specification's ±200 mV.
     - rows vref_kick and vref_kick_gate at ±200 mV
   * - L7
     - IN toggling by ±600 mV during power-down kicks the tail node above
       VDDIO (3.71 V at tt), and the power-down current rose to 0.341 uA
       (0.002 uA before), within the specification's 1 uA.
     - low
     - Not mended.
     - row pd_current with IN static
   * - L8
     - The kick reaches the bias lines: BP moves 30.7 mV and BN 24.5 mV at
       ±600 mV (3.4 and 7.0 mV before). The edges moved by at most 29 ps
       over lone-bit patterns.
     - low
     - Not mended.
     - rows swing_dcd and swing_dj
   * - L9
     - IN's capacitance rose from 58 to 135 fF at the receiver pin and from
       300 to 365 fF with the pad (tt).
     - low
     - The datasheet's pin table gives it.
     - datasheet
   * - L10
     - The swing notes said the well junction was left out, and their
       figures came from a 60 fF stand-in.
     - low
     - doc/swing.rst and doc/notes.rst were rewritten from runs with the
       kit diode.
     - doc/swing.rst

Review of the modes
-------------------

The plan of the hysteresis and the differential input (doc/modes.rst) was
reviewed before the circuits were committed, in a review kept apart from the
design work. The reviewer ran scratch copies of the tpd and offset decks on
the extracted pair and bias, with a resistor and capacitor standing in for
the VREF switch and behavioural currents standing in for the small pairs.
D4 to D6 were worked by hand. The fixes were then made in the circuit and
checked with the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The small pairs' standing current (about 26 uA into PRE and into the
       mirror diode for code 11) moved the trip by -10.7 mV at tt with no
       hysteresis current at all, so code 11 tripped at +16.7 and -38.3 mV
       and its delay reached 1.796 ns at slow, 105 C, VREF 0.8 V.
     - high
     - One side of each small pair feeds the mirror diode and the other
       side is taken off it by an NMOS mirror of its own, so only the
       difference reaches the load and nothing new sits on PRE. The centre
       of every code now lies within 0.7 mV of code 00's.
     - project rows hys_width and hys_tpd (benches hys and hystpd)
   * - D2
     - Code 11 leaves only 70 mV past the trip for a ±100 mV input, and the
       delay with a purely differential 60 mV width was 1.456 ns at slow,
       105 C, VREF 0.8 V.
     - high
     - The row stays at ±100 mV about VREF, as the mode is specified. The
       feedback is taken from OUT through one minimum inverter, so OUT
       carries about 0.4 fF more, and the small pairs' drains are on the
       low-impedance mirror node. hys_tpd reads 1.429 ns there in the
       clean-clone CI run of 97e7cae (extracted core).
     - project row hys_tpd
   * - D3
     - A 300 ohm VREF switch let the gate kick by 13.0 mV on a rising edge,
       and the vrefkick bench read VREF_HOLD, which hid it.
     - medium
     - The VREF switch is 80 um NMOS and 80 um PMOS, and vrefkick reads the
       pair's gate behind the switch. The gate kick for a ±200 mV edge is
       4.19 mV at fast, VREF 1.25 V in the CI run of 97e7cae (3.24 mV before, at
       VREF_HOLD).
     - row vref_kick_gate, now on the gate
   * - D4
     - The plan's new drains put about 3 fF more on PRE, past the wiring
       budget of the drawn macro, and the mirror node had no budget.
     - medium
     - No new device sits on PRE. The small pairs' drains and the NMOS take
       device load the mirror node. tpd reads 1.287 ns at slow, 105 C,
       VREF 0.8 V in the CI run of 97e7cae against 1.276 ns before, of
       which about 6 ps is the VREF switch and 3 ps the mirror node (scratch
       copies of the tpd deck).
     - row tpd; the budget of the drawn macro is set again when the macro
       is drawn
   * - D5
     - In power-down and without VDDIO, each small pair's source node and
       its tail node sat between off devices.
     - medium
     - An NMOS on each pair's common node grounds it through the
       degeneration while its code bit is low, which includes power-down,
       and each tail node is pulled to VDDIO on PDHB.
     - row pd_no_float, project row pd_current_modes
   * - D6
     - The mode circuits add about 100 devices to every top-level deck,
       about 16 CPU-minutes more in CI, which then passes 30 minutes.
     - low
     - The new decks are short, and the run times of the final CI run are
       in the bench table.
     - CI run time
