Receiver results and notes
==========================

The README gives the key figures. This page keeps the rest: the layout of the drawn cells, the model and the sequencer, the delay by stage, the margins found outside CI, the reference's stability and the testbenches with their run times. Each figure names the run that made it.

Layout
------

``layout/draw.py CELL OUT.gds`` draws one cell with klayout.db and the kit's PCells (``make layout`` writes both under ``build/layout/``). ``layout/common.py`` holds the few primitives both cells use, and ``layout/pair.py`` and ``layout/bias.py`` place and wire each cell from explicit coordinates, with no router. No GDS is committed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Matching
   * - sawrx_pair
     - 768 um2
     - 62 fF
     - two rows of one 10-finger PCell each (dummy A B dummy, dummy B A dummy), gates on mirrored Metal2 tracks, one n-well on S with two ntap strips, a ptap ring labelled SUB on Metal1
   * - sawrx_bias
     - 5195 um2
     - 282 fF
     - MP2 and MP1 interleaved B2 A1 B4 A1 B2 from the pair's finger, each in its own n-well on its source, the NMOS mirror ABBA, R as two series strips and xr3 as four, each with a dummy strip at both ends


Areas are signoff's bounding boxes and wiring is the extracted capacitance (``signoff run`` of each cell's configuration in the CI run of ee88110, 2026-12-26). The figures for single nets that follow come from extracted netlists of 2026-12-25 and were not read again from this run. The extracted pair puts 23.2 fF on each drain and 51.0 fF on S, and the drains differ by less than 1 aF. The extracted bias puts 28 fF on BP, 16 fF on BPC, 17 fF on BN and 14 fF on BNC. The whole receiver's BP carries 255 fF and BN 176 fF at tt with the extracted bias and the other blocks as schematics (read from an AC source forced on each line at its operating voltage), against a budget of 0.3 pF each.

The kit's extraction leaves out n-well junctions, so the preamp adds the pair's well to its common node as the kit's n-well to substrate diode of the isolation box (``ddnwpsub``, 463.4 um2 and 88.4 um of perimeter), for lack of a plain n-well diode in the kit. It gives about 80 fF at 0 V and 46 to 49 fF over the common node's 1.7 to 2.2 V at tt, beside the 51 fF of wiring on S. In the same way the top netlist loads MP2's source (the bias port src2) with the junction of MP2's three wells (209.1 um2, 104.6 um). Each n-well of the bias carries its net's name on NWell.text, and ``tests/test_wells.py`` checks both diodes against the drawn wells.

The extracted bias runs 1.5 % below its schematic (39.4 against 40.0 uA at tt), because the two strips of R add two heads of about 17.5 ohm each. Each drawn cell has its own configuration of kind analog (``signoff/sawrx_pair.toml``, ``signoff/sawrx_bias.toml``) with DRC, LVS, capacitance-only extraction and its locked row on that block alone. ``layout/rules.py`` measures LU.b and the wide-metal spacings of SG13G2 Layout Rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on both cells, and ``make check`` runs it. Only P+ with a contact on it counts as a substrate tie, and a neighbour of a wide line is judged whole, so a jog in its edge does not split the parallel run. On this commit the worst N+ to substrate tie distance is 12.5 um (bias, at most 20 um).

 

.. image:: img/sawrx_pair.png
.. image:: img/sawrx_bias.png

The pictures are written by ``make picture`` (layout/picture.py).

Model and sequencer
-------------------

``model/sawrx.va`` models the receiver in continuous time, with no events, and OpenVAF compiles it (``make model``, into ``build/model/sawrx.osdi``). A tanh transconductor limited at the tail current charges PRE inside its clamp window, a second limited stage with its own pole follows, and an output stage drives OUT between VSS and VDD. The preamp's gm follows VDDIO by a fitted slope, an input offset moves the trip, and a bias state rises with a first-order time constant once PD falls. While PD is high the model holds OUT at VSS. The mode pins are read as logic levels gated by PD, as the circuit's level-ups pass them. The pair's second input follows VREF, or INB through a fixed 170 ps lag while DIFF is high, and a hysteresis code moves IN's trip by half its width, with the sign of the output state. ``model/README.md`` gives the equations and the parameters.

The model bench (``model``, a command bench in ``signoff/sawrx.toml``) simulates the transistors at its own corner in the same run. It fits the model to the delay of each edge at 50 and 500 mV overdrive, the gm at VDDIO 3.0, 3.3 and 3.6 V, the offset, the wake-up time and the hysteresis width of code 10. It then compares model and transistors at 100, 300 and 600 mV, which are never fitted, on the DJ of 127 bits of PRBS-7 at 500 mV about VREF, on the widths of codes 01 and 11 and on the differential delay at ±50 mV a leg, and measures the model's own gm and offset. Last, it runs 1016 bits of PRBS-7 at 400 Mb/s on the fitted model and reads the DJ and the eye. The eye bench runs 127 bits of the same PRBS on the transistors at tt, so the two eyes can be compared. Both read the eye height as the lowest one less the highest zero anywhere within 0.4 UI of the eye's centre, so an edge that wanders into the middle 0.8 UI closes the eye before a bit is wrong. The fit is made at VREF 0.8 V with each corner's own tail current. The model's pair has a common node fed through its own tail node and cascode, which the drawn 100 fF kick from IN lifts on a rising edge, so the model carries the delay out to 600 mV of overdrive (row model_tpd_600) and the DJ of a PRBS at 500 mV about VREF (row model_dj_500). Each model row runs at its corner's own temperature, and a row with the suffix _hot or _cold adds the other end of -40 to 105 C, so no model run is made twice.

``rtl/sawrx_wake.sv`` holds PD high in reset, and the reset takes effect without a clock. A request (``wake_req``, synchronised in two stages) drops PD, and RDY rises WAKE_CYCLES clock periods later, 32 by default (80 ns at 400 MHz). That lies between twice the worst wake-up on transistors and the 100 ns of the specification, and elaboration stops on a count outside that window. RDY falls on the clock edge at which PD rises. Mode requests (``diff_req`` and ``hys_req``, synchronised as ``wake_req`` is) are applied only through a power-down: a change drops RDY and raises PD on one edge, the outputs DIFF and HYS change while PD stays high, and PD falls one edge later. A change of both code bits is held one extra cycle, so no third code passes on the pins. Reset holds the mode outputs at 00 and single-ended. The logic bench runs the RTL in Icarus through ngspice's d_cosim, driving the Verilog-A receiver while a PRBS drives IN, and counts wrong bits after RDY, an RDY before OUT is settled, a wrong request latency, a PD low during reset, a mode pin that moves while PD is low and a hysteresis that the model does not show after a code change. An Icarus reset test counts X and Z on the outputs after reset. ``flow/run.sh`` takes the sequencer through the kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5 % derate, and the flow bench times the routed design at each corner.

Delay by stage
--------------

Times from the pad crossing VREF at slow, 105 C, VREF 0.8 V, ±100 mV, on the schematic. PRE is timed at its balance level, CSO at the shifter's static trip (0.98 V), X (the shifter's input node), LSO and OUT at VDD/2. The runs were copies of the tpd deck with stage probes, made on 2026-12-25 before and after the changes below, and the after rows were taken with the first VREF filter (10 kohm, 4.8 pF), which the final one replaced for the reasons in the next paragraph.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Edge
     - PRE
     - CSO
     - X
     - LSO
     - OUT
   * - before
     - rising
     - 0.606
     - 1.053
     - 1.200
     - 1.358
     - 1.466
   * - before
     - falling
     - 0.645
     - 1.055
     - 1.150
     - 1.334
     - 1.439
   * - after
     - rising
     - 0.518
     - 0.876
     - 1.026
     - 1.139
     - 1.201
   * - after
     - falling
     - 0.531
     - 0.914
     - 1.010
     - 1.122
     - 1.184


Three changes brought the 0.27 ns:

- VREF is held inside the macro. A first filter of 10 kohm and 4.8 pF took the kick on the VREF pin from +43/-40 mV to 0.36 mV for a ±100 mV edge, and the delay from 1.466 to 1.370 ns. It still let the pair's gate move by 7.2 mV for a ±200 mV edge, and with the pad's protection resistor in series it settled with a time constant of 69 ns. The final filter is 0.5 kohm and 9.6 pF: the gate moves by at most 3.5 mV and the pin by 2.4 mV, and the time constant is about 30 ns at slow, -40 C.
- The CS stage's current limit is about 3.5 times the load current instead of 2, with the driver narrowed from 11.5 to 9.5 um so that it still carries the load current at the balanced PRE level. The delay fell to 1.289 ns.
- The shifter's second inverter and the buffer's first inverter only restored the polarity and are gone. LSO is the inverted data and is high in power-down, and the NOR takes it directly.

The attempts that did not help are in ``doc/notes.rst``. At VREF 1.25 V the stages are 10 to 20 ps faster on both edges.

Margins outside CI
------------------

- ``make crossings`` runs the shortest bench of each block at the crossings of the specification's ranges (slow and cold at both supply ends, fast and hot at low supply, and ss or ff devices with the opposite passives). Every row holds with the extracted core, the worst delay being 1.121 ns, and ``doc/crossings.rst`` has the figures.
- ``make mismatch`` runs tpd and dcd with 20 mismatch samples at the slow corner, at VREF 0.8 V and at -40 and 105 C, and the ±600 mV swing at VREF 1.25 V. With the extracted core the worst sample reaches 1.418 ns, 4.36 % UI at ±200 mV and 7.10 % UI at ±600 mV (mean plus three sigma 1.461 ns, 6.54 % and 8.98 % UI), and ``doc/mismatch.rst`` has the statistics and the devices behind the spread.
- ``doc/swing.rst`` gives the delay by stage at ±200 and ±600 mV before and after the tail-node kick, and the large-swing rows at each corner.
- ``doc/input_range.rst`` derives the input range term by term at slow, -40 C, VDDIO 3.0 V from the operating point.

Stability of the reference
--------------------------

The loopgain bench reads the positive-feedback return ratio at DC (0.601 to 0.603 at every corner and at -40 and 105 C). The kick bench shows the dynamics: a 1 ns, 20 uA pulse into BN and then out of BP moves the reference current by 52 to 92 %, and 20 ns later it is back within 0.007 % at every corner and at -40 and 105 C (CI run of ee88110, extracted core). The only swing past the resting current is one undershoot of at most 6.6 % of the peak deviation. On the schematic at slow, 105 C the next swing is under 0.1 %, so the loop is well damped.

Sign-off
--------

``signoff/sawrx.toml`` holds the receiver's rows, of kind models, with the locked limits of the specification included. The drawn cells have their own configurations of kind analog, ``signoff/sawrx_pair.toml`` and ``signoff/sawrx_bias.toml``. ``signoff/sawrx_macro.limits.toml`` is the locked limit of the whole drawn macro, which has no configuration yet. ``signoff/pending`` holds two items of the project's own, the redraw of the bias core and the whole macro, which no check of signoff reads.

Five faults are planted, each a patch that signoff applies to a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - pdlvl_pulldown_gate
     - the level-up's second pull-down takes PD in place of its inverse
     - row startup
   * - open_gate_stub
     - one gate bar of the drawn pair is left unconnected
     - LVS of sawrx_pair
   * - fault_circuit_model
     - the level shifter's current-source load is drawn 1.3 um long in place of 0.13 um
     - row model_eye_dj, the fitted model's DJ on the PRBS
   * - fault_logic
     - the sequencer raises RDY one clock period early
     - row logic_bench
   * - hys_code_swap
     - HYS1 and HYS0 are swapped where the top level feeds the mode level-ups
     - row hys_width

Testbenches
-----------

The decks are in ``bench/``. IN reaches the receiver from a 50 ohm source with 100 ps edges and VREF from 500 ohm, both through the kit's sg13g2_IOPadAnalog cell. PD and the flip-flop clock come through sg13g2_buf_1 cells, and OUT drives an sg13g2_dfrbpq_1. Pads, buffers and the flip-flop have their own supplies, so the supply currents read are the receiver's own. Python scripts in ``sawrx_meas/`` measure what a deck can't (the worst DCD cycle, the captured PRBS bits and the power-down state across histories), and ``tests/`` holds their tests and those of the rule script. ``bench/prbs5.sp`` is generated by ``python3 -m sawrx_meas.prbs --pwl bench/prbs5.sp``. The model bench writes its own decks from the templates in ``bench/model/`` into its run folder, and ``bench/model/prbs7.sp`` is generated by ``python3 -m sawrx_meas.eye --pwl bench/model/prbs7.sp``. The logic bench's deck and SystemVerilog testbenches are in ``bench/logic/``.

The run times come from the clean-clone ``.ci/run`` of commit 97e7cae on 8 cores, read from the time stamps of each run's files, so a run's seconds include its share of the waiting for a core. That run kept all 8 cores busy for most of its spec check, so the seconds are about twice those of a run alone. The device counts of the earlier table were not made again for this run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds per run
     - Seconds in all
   * - capacitance
     - 3
     - 18.4
     - 55
   * - dcd
     - 12
     - 71.9
     - 863
   * - dcd800
     - 1
     - 44.7
     - 45
   * - diffdcd
     - 12
     - 93.6
     - 1123
   * - difffunc
     - 12
     - 148.2
     - 1778
   * - difftpd
     - 12
     - 42.9
     - 515
   * - eye
     - 1
     - 89.5
     - 89
   * - eye500
     - 12
     - 105.9
     - 1271
   * - flow
     - 1
     - 103.5
     - 103
   * - func
     - 7
     - 245.3
     - 1717
   * - gm
     - 6
     - 28.8
     - 173
   * - hys
     - 12
     - 69.8
     - 838
   * - hysmismatch
     - 20
     - 17.0
     - 340
   * - hysnoise
     - 3
     - 117.8
     - 353
   * - hystpd
     - 12
     - 35.4
     - 424
   * - inbquiet
     - 12
     - 114.7
     - 1376
   * - ioabsent
     - 6
     - 63.1
     - 378
   * - kick
     - 6
     - 2.0
     - 12
   * - logic
     - 1
     - 5.4
     - 5
   * - loopgain
     - 6
     - 0.5
     - 3
   * - model
     - 7
     - 881.6
     - 6172
   * - offset
     - 50
     - 10.7
     - 535
   * - pdcurrent
     - 12
     - 92.4
     - 1109
   * - pdmode
     - 1
     - 81.2
     - 81
   * - pdpulse
     - 6
     - 327.0
     - 1962
   * - power
     - 1
     - 76.9
     - 77
   * - startup
     - 12
     - 6.3
     - 76
   * - swing
     - 12
     - 64.1
     - 769
   * - tpd
     - 12
     - 35.0
     - 420
   * - vrefkick
     - 6
     - 40.3
     - 242
   * - wake
     - 18
     - 150.2
     - 2704
   * - wakemode
     - 6
     - 161.2
     - 967

The spec check of ``signoff run signoff/sawrx.toml`` took 3364 s (56 minutes) in that run. Its runs add up to 443 CPU-minutes, of which the model bench is 103 (seven runs of about 15 minutes, one for each corner and temperature), the mode benches 131 and the rest 209. The mode circuits add about 100 devices to every deck of the whole receiver, and the single-ended dcd deck ran 38 s alone before them and 56 s after (tt, one run beside another). From that run on, the model bench and the mode benches are listed first in the configuration, so their long runs start before the short ones.
