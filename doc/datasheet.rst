sawrx datasheet
===============

.. include:: datasheet_rows.rst
   :start-after: .. substitutions begins
   :end-before: .. substitutions ends

sawrx is a receiver macro for terminated low-swing buses of the GTL, GTL+
and SSTL kind, placed in the I/O ring of an IHP SG13G2 chip. It compares the
single-ended input IN against the reference VREF at 400 Mb/s and drives one
sg13g2 flip-flop input with 1.2 V logic. A PMOS preamplifier biased by a
constant-gm reference sets the gain, so the input pair's gm follows an rppd
resistor rather than VDDIO. A common-source stage, a level shifter to the
1.2 V domain and a NOR with PD follow.

Functions
---------

- OUT is high when IN is above VREF and low when it is below, at 400 Mb/s.
- VREF is filtered inside the macro by an rppd resistor of about 0.5 kohm and
  |mim_capacitance| of cap_cmim, so the input pair's gate charge does not
  kick a reference bus shared with other receivers.
- PD high removes every current of the receiver, holds OUT low and leaves no
  node floating.
- After PD falls, OUT is settled and correct within the wake-up time, and the
  first data edge after it meets the delay limit, however short the
  power-down was.
- Delay and duty cycle hold from 100 to 600 mV of swing about VREF, so GTL,
  GTL+ and SSTL-2 levels are received alike.
- With VDDIO off and VDD up, OUT is held low and the receiver draws almost no
  VDD current.
- The wake-up sequencer ``sawrx_wake`` drives PD from the core clock and
  raises RDY once OUT can be trusted.

A differential-input mode and programmable hysteresis are later work and are
not in this version.

Pins
----

The receiver is the subcircuit ``sawrx IN VREF PD OUT VDDIO VDD VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - IN
     - input
     - VDDIO, analog
     - data from the pad, behind the pad cell's secondary protection,
       about 135 fF at the pin and 365 fF with the pad cell (tt, a scratch
       AC run of the design review's large-swing round, extracted core)
   * - VREF
     - input
     - VDDIO, analog
     - reference, filtered inside the macro
   * - PD
     - input
     - VDD logic
     - power-down, active high
   * - OUT
     - output
     - VDD logic
     - data, high when IN is above VREF, low whenever PD is high
   * - VDDIO
     - supply
     -
     - 3.3 V domain
   * - VDD
     - supply
     -
     - 1.2 V domain
   * - VSS
     - ground
     -
     - common to both domains and the substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDIO
     - 3.0 to 3.6 V
   * - VDD
     - 1.08 to 1.32 V
   * - VREF
     - 0.8 to 1.25 V
   * - Temperature
     - -40 to 105 C
   * - IN
     - from a 50 ohm source with 100 ps edges, through sg13g2_IOPadAnalog
   * - VREF source
     - 500 ohm in the testbenches, through sg13g2_IOPadAnalog, settled before
       PD falls
   * - OUT load
     - the D input of one sg13g2_dfrbpq_1
   * - Data rate
     - 400 Mb/s

VREF must be at its level before PD falls. The internal filter sits behind
the pad's protection resistor and the VREF source, and every wake-up figure
below was measured with VREF already settled.

The rows are signed off at the corners below, and each row adds its own
conditions (temperature, VREF, VDDIO or the supply ramp), which the Where
column of the row table gives for the worst value.

.. include:: datasheet_rows.rst
   :start-after: .. corners begins
   :end-before: .. corners ends

Power-down and wake-up
----------------------

While PD is high, OUT is held low by the output NOR, and PRE, CSO and LSO sit
at the levels that mean OUT low, so a wake-up with IN low never shows a high
OUT. The receiver then draws at most |pd_current_worst| from VDDIO and VDD
together (|pd_current_where|), where the specification allows
|pd_current_limit|.

The sequence is:

1. VREF settles at its level.
2. PD falls. The bias core starts from zero current and the signal path
   settles.
3. OUT is settled and correct after at most |wake_worst| (|wake_where|). The
   specification guarantees 100 ns.
4. The first input edge after the wake-up time is delayed by at most
   |first_edge_worst| (|first_edge_where|), and a rising first edge by at most
   |first_edge_rise_worst| (|first_edge_rise_where|).

With IN low, OUT rises to at most |wake_glitch_worst| of VDD during the
wake-up (|wake_glitch_where|).

A power-down pulse of any length is safe. Every power-down discharges the
start-up's sense node and holds CSO high until the gain stage's load carries
current, so the start-up is armed again however short the pulse. The pdpulse
bench runs PD pulses of 2 to 20 ns with IN low and with IN high:

- OUT is settled and correct at most |pulse_wake_worst| after PD falls
  (|pulse_wake_where|).
- The first input edge 40 ns after PD falls is delayed by at most
  |pulse_first_edge_worst| (|pulse_first_edge_where|).
- With IN low, OUT rises to at most |pulse_glitch_worst| of VDD
  (|pulse_glitch_where|).

I/O supply off
~~~~~~~~~~~~~~

An I/O bank may be powered off while the core runs. With VDDIO at 0 and VDD
up, an inverter of VDDIO on the VDD side holds the level shifter's input low,
so OUT stays low whatever PD and IN do. The ioabsent bench holds VDDIO at 0,
ramps it up and down again and reads OUT and the VDD current at 0 V: OUT is at
most |vddio_absent_out_worst| (|vddio_absent_out_where|) and the VDD current
at most |vddio_absent_current_worst| (|vddio_absent_current_where|).

.. include:: datasheet_agreement.rst
   :start-after: .. wake begins
   :end-before: .. wake ends

Wake-up sequencer
~~~~~~~~~~~~~~~~~

``sawrx_wake`` is a small digital block in the VDD domain, synthesised
from ``rtl/sawrx_wake.sv`` and placed beside the receiver. It runs on the
core clock of |clock_frequency|, drives PD and raises RDY |wake_cycles| clock
periods (|wake_time|) after PD falls.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - core clock
   * - rst_n
     - input
     - reset, active low, asserted at once and released on the second clock
       edge
   * - wake_req
     - input
     - asynchronous request, high asks for the receiver on
   * - pd
     - output
     - to the PD pin of sawrx, high in reset and while wake_req is low
   * - rdy
     - output
     - OUT is valid, registered on clk

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - wake_req rises
     - PD falls on the third rising clock edge, after two synchroniser
       stages
   * - PD falling to RDY rising
     - |wake_cycles| clock periods, |wake_time|
   * - wake_req falls
     - PD rises and RDY falls together on the third rising clock edge
   * - rst_n falls
     - PD rises and RDY falls at once, without a clock

WAKE_CYCLES and CLOCK_PERIOD_PS (2500 by default) are parameters of the
module. Elaboration stops with an error when their product lies outside
46.5 to 100 ns, that is twice the worst wake-up on transistors (23.23 ns) at
the low end and the specification's wake-up time at the high end. The pdpulse
bench times the first input edge 40 ns after PD falls, earlier than RDY can
rise. A clock
other than 400 MHz needs both set.

Specification rows
------------------

Every row of the specification is signed off by ``signoff run`` on three
configurations. ``signoff/sawrx.toml`` holds the whole receiver and the rows
of the specification and of the project. ``signoff/sawrx_pair.toml`` and
``signoff/sawrx_bias.toml`` hold the drawn input pair and bias core, each
with DRC, LVS, extraction and its own row.

.. include:: datasheet_rows.rst
   :start-after: .. runs begins
   :end-before: .. runs ends

The source column reads "extracted core" for the benches of the whole
receiver, which simulate the extracted sawrx_pair and sawrx_bias with the
other blocks as schematics and the kit's wire loads. signoff prints these
rows as met "on the schematic", because not every block of the bench is
drawn. The drawn blocks' own rows read "extracted". Rows of the model read
"model", those of the sequencer's bench "RTL" and those of the flow "routed
netlist". Where gives the corner and the conditions of the worst value, and
every figure comes from the run named in the table above (|run|).

.. include:: datasheet_rows.rst
   :start-after: .. rows begins
   :end-before: .. rows ends

.. include:: datasheet_rows.rst
   :start-after: .. pending begins
   :end-before: .. pending ends

Delay and duty cycle
~~~~~~~~~~~~~~~~~~~~

The delay at 100 mV of overdrive is at most |tpd_worst| (|tpd_where|),
where the specification allows |tpd_limit|.

.. include:: datasheet_agreement.rst
   :start-after: .. overdrive begins
   :end-before: .. overdrive ends

The duty-cycle distortion of a 1010 pattern swinging 200 mV about VREF is at
most |dcd_worst| (|dcd_where|) at 400 Mb/s and |dcd_800_worst| at 800 Mb/s
(|dcd_800_where|, a stretch row).

.. include:: datasheet_rows.rst
   :start-after: .. dcd begins
   :end-before: .. dcd ends

Real buses swing further than the specification's rows: GTL about 400 mV
either side of VREF 0.8 V, GTL+ about 500 mV about 1.0 V and SSTL-2 600 mV and
more about 1.25 V. After a long low the pair's common node sits far below its
balanced level, and a 100 fF capacitor from IN into the tail node lifts it on
the next rising edge, so the delay does not grow with the swing. At 600 mV
either side of VREF the duty-cycle distortion of the 1010 pattern is at most
|swing_dcd_worst| (|swing_dcd_where|) and the delay of either edge at most
|swing_tpd_worst| (|swing_tpd_where|). On 127 bits of PRBS-7 at 500 mV either
side of VREF the transistors' DJ is at most |swing_dj_worst|
(|swing_dj_where|). The rows stop at 600 mV. At 900 mV about VREF 1.25 V the
DCD read 6.38 % UI at slow, -40 C (a scratch copy of the swing deck on the
circuit of ee88110, extracted pair, bias drawn before its src2 port), within
the specification's limit but above the 5 % of the 600 mV row.

.. include:: datasheet_agreement.rst
   :start-after: .. eye begins
   :end-before: .. eye ends

Gain and input range
~~~~~~~~~~~~~~~~~~~~

The input pair's n-well is tied to its common source, and the bias core holds
its gm to an rppd resistor. Over VDDIO 3.0 to 3.6 V gm moves by at most
|gm_supply_worst| (|gm_supply_where|).

.. include:: datasheet_agreement.rst
   :start-after: .. gm begins
   :end-before: .. gm ends

The input range is derived in the note "Input range" term by term from the
operating point of the schematic at slow, -40 C, VDDIO 3.0 V and VDD 1.08 V.
Two ends bind:

- VREF 1.25 V with IN 200 mV above it, where the VREF side of the pair
  carries most of the tail current and lifts the common node towards the
  tail. The tail cascode takes up the move and must stay saturated.
- VREF 0.8 V with IN 200 mV below it, where the IN side's drain sits at the
  mirror diode and the IN side must stay saturated.

The pair has no body effect, because its well sits on its source, while the
tail cascode's threshold rises with its source-to-bulk voltage. The note
finds every device of the stack saturated at both ends. The input_range row
checks the same on transistors at every corner and at -40 and 105 C: tail
current and gm move by at most |input_range_worst| (|input_range_where|)
over the whole range of VREF, IN and VDDIO.

Behavioural model
-----------------

``model/sawrx.va`` is a continuous-time Verilog-A model of the receiver for
system simulation, compiled by OpenVAF. Its ports are those of the
subcircuit, in the order ``in vref pd out vddio vdd vss``, and its defaults
are the fit at tt. The model bench refits it at every corner from the
transistors, fitting each edge's delay at 50 and 500 mV, and judges it
against them on delay at 100, 300 and 600 mV, on the DJ of a PRBS at 500 mV
about VREF, on gm over VDDIO and on offset (rows model_tpd, model_tpd_300,
model_tpd_600, model_dj_500, model_gm and model_offset above), at -40 and
105 C. The model carries the tail-node kick through its own tail node and
cascode, so its rising delay falls with the swing as the transistors' does.
It draws no supply current and has no noise.

Area
----

The input pair and the bias core are drawn. Their areas are signoff's
bounding boxes from the runs of their own configurations, and the wiring is
the extracted capacitance. The other blocks are not drawn yet, so their area
is an estimate from the schematics: the sum of W x L of their transistors and
rppd resistors, scaled by the drawn cells' ratio of cell area to that sum
(|area_ratio|). The VREF filter's MIM capacitors are counted at their plate
area.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring
     - State
   * - sawrx_pair
     - |pair_area|
     - |pair_wiring|
     - drawn, |pair_drc|, |pair_lvs|
   * - sawrx_bias
     - |bias_area|
     - |bias_wiring|
     - drawn, |bias_drc|, |bias_lvs|
   * - VREF filter
     - |mim_area| of MIM
     -
     - not drawn, |mim_count| cap_cmim of |mim_capacitance| in all
   * - sawrx_pdlvl, the rest of sawrx_preamp, sawrx_gain, sawrx_lshift,
       sawrx_outbuf, the filter's resistor
     - |rest_area|
     -
     - not drawn, estimated from the schematics
   * - whole receiver
     - |macro_area|
     -
     - drawn cells, estimates and MIM plates, without wiring between blocks
   * - sawrx_wake (sequencer)
     - |sequencer_area| of cells
     -
     - routed by the flow, in a die of |sequencer_die| that the kit's power
       ring sets

The MIM area is the sum of the cap_cmim sizes in the top-level schematic,
and its capacitance is the typical one of the kit's model.

.. figure:: img/sawrx_pair.png
   :alt: sawrx_pair layout

   sawrx_pair, a common-centroid hv PMOS pair of 8 fingers a side with end
   dummies (``make picture``).

.. figure:: img/sawrx_bias.png
   :alt: sawrx_bias layout

   sawrx_bias, the constant-gm core with MP1 and MP2 interleaved, the NMOS
   mirror in common centroid and R in strips with dummies (``make picture``).
