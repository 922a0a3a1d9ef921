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
1.2 V domain and a NOR with PD follow. Two modes can be set while the receiver
is powered down: a differential mode, in which IN is compared against a second
input INB, and a hysteresis of 20, 40 or 60 mV.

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
- With HYS1 and HYS0, OUT rises when IN passes VREF + H/2 and falls when it
  passes VREF - H/2, with H nominally 0, 20, 40 or 60 mV.
- With DIFF high, IN is compared against INB and VREF plays no part.
- The mode pins take effect as PD falls, so a mode is changed through a
  power-down.
- The wake-up sequencer ``sawrx_wake`` drives PD and the mode pins from the
  core clock and raises RDY once OUT can be trusted.

Pins
----

The receiver is the subcircuit ``sawrx IN INB VREF PD DIFF HYS1 HYS0 OUT
VDDIO VDD VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - IN
     - input
     - VDDIO, analog
     - data from the pad, behind the pad cell's secondary protection
   * - INB
     - input
     - VDDIO, analog
     - second input from its own pad, compared with IN while DIFF is high
   * - VREF
     - input
     - VDDIO, analog
     - reference, filtered inside the macro, unused while DIFF is high
   * - PD
     - input
     - VDD logic
     - power-down, active high
   * - DIFF
     - input
     - VDD logic
     - high selects the differential mode, read only while PD is low
   * - HYS1, HYS0
     - input
     - VDD logic
     - hysteresis code, read only while PD is low
   * - OUT
     - output
     - VDD logic
     - data, high when IN is above VREF (or INB), low whenever PD is high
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
   * - Common mode of IN and INB, DIFF high
     - 0.8 to 1.25 V
   * - Temperature
     - -40 to 105 C
   * - IN, INB
     - each from a 50 ohm source with 100 ps edges, through its own
       sg13g2_IOPadAnalog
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
   * - diff_req
     - input
     - asynchronous request, high asks for the differential mode
   * - hys_req[1:0]
     - input
     - asynchronous request, the hysteresis code
   * - pd
     - output
     - to the PD pin of sawrx, high in reset and while wake_req is low
   * - rdy
     - output
     - OUT is valid, registered on clk
   * - diff
     - output
     - to the DIFF pin of sawrx, changed only while pd is high
   * - hys[1:0]
     - output
     - to HYS1 and HYS0 of sawrx, changed only while pd is high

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
   * - diff_req or hys_req changes while the receiver is on
     - once the request has held for one cycle after its synchroniser, PD
       rises and RDY falls together, diff and hys change on the next edge
       and PD falls on the edge after that
   * - diff_req or hys_req changes while wake_req is low
     - diff and hys follow once the request has held for one cycle after its
       synchroniser, and PD stays high
   * - rst_n falls
     - PD rises and RDY falls at once, without a clock, and diff and hys
       return to 0

WAKE_CYCLES and CLOCK_PERIOD_PS (2500 by default) are parameters of the
module. Elaboration stops with an error when their product lies outside
46.5 to 100 ns, that is twice the worst wake-up on transistors (23.23 ns) at
the low end and the specification's wake-up time at the high end. The pdpulse
bench times the first input edge 40 ns after PD falls, earlier than RDY can
rise. A clock
other than 400 MHz needs both set.

Modes
-----

Three pins set the mode. With all three low the receiver is the single-ended
one that the rest of this datasheet describes, and every mode rests there while
PD is high.

.. list-table::
   :header-rows: 1

   * - DIFF
     - HYS1, HYS0
     - Comparison
     - Hysteresis width
   * - 0
     - 00
     - IN against VREF
     - none (the default, also held in power-down)
   * - 0
     - 01, 10, 11
     - IN against VREF
     - 20, 40 and 60 mV
   * - 1
     - 00
     - IN against INB, VREF unused
     - none
   * - 1
     - 01, 10, 11
     - IN against INB, VREF unused
     - 20, 40 and 60 mV on IN - INB, not measured in this mode

Hysteresis
~~~~~~~~~~

OUT rises when IN passes VREF + H/2 and falls when it passes VREF - H/2. Two
small PMOS pairs beside the input pair steer a current difference into the
preamp's mirror, with its sign set by OUT through one small inverter. Their
current comes from the bias core and their degeneration is rppd, so the width
follows the input pair's gm over the corners. Code 00 opens both tails, and the
small pairs then carry no current.

Over the corners, -40 and 105 C and VREF 0.8 and 1.25 V, the widths of codes
01, 10 and 11 are within |hys_width_worst| of 20, 40 and 60 mV
(|hys_width_where|), and code 00 is at most |hys_off_worst| wide
(|hys_off_where|). Mismatch spreads the width of code 10 by |hys_sigma_worst|
(|hys_sigma_where|). With code 11 the delay at 100 mV about VREF is at most
|hys_tpd_worst| (|hys_tpd_where|), and a 10 ns input edge carrying 15 mV of
noise gives |hys_noise_worst| extra OUT edges.

The transfer curves below come from one DC sweep of IN at each corner of the
table above, each at its own temperature, up and down for every code in turn
in steps of 0.25 mV, so each trip is read to within 0.25 mV (``make modes``).
The table gives each code's width and, in parentheses, its rising and falling
trip about VREF.

.. include:: datasheet_modes.rst
   :start-after: .. hysteresis begins
   :end-before: .. hysteresis ends

Differential input
~~~~~~~~~~~~~~~~~~

With DIFF high, a transmission gate connects the pair's second gate to INB in
place of the filtered VREF, and OUT is high when IN is above INB. IN has no
switch. The common node hardly moves in this mode, so IN's kick capacitor
is switched off the tail node and held at VDDIO, and neither edge is favoured
at large differential swings (1.4 % UI of DCD at ±500 mV a leg about 1.25 V,
slow, -40 C, in a scratch copy of the DCD deck). VREF stays on its filter, and
the differential benches hold it at 0 V to show that it plays no part.

With IN and INB 50 mV either side of a common mode of 0.8 or 1.25 V, the delay
from their crossing at the pads is at most |diff_tpd_worst| (|diff_tpd_where|).
At 100 mV a leg the duty-cycle distortion is at most |diff_dcd_worst|
(|diff_dcd_where|), and one pass of PRBS-5 gives |diff_function_worst| wrong
bits at the flip-flop.

In the single-ended mode INB sees only the open switch. With INB toggling 200 mV either side of
VREF at 400 Mb/s, OUT shows |inb_quiet_edges_worst| extra edges, and the edges
of a 100 mV IN pattern move by at most |inb_quiet_shift_worst|
(|inb_quiet_shift_where|).

The plot below steps IN - INB through 20, 50, 100, 200 and 400 mV in one
transient at each corner and its own temperature, one 30 ns period per step,
each leg moving by half of it about 0.8 V (``make modes``). Each step starts
from the rest level of the step before.

.. include:: datasheet_modes.rst
   :start-after: .. differential begins
   :end-before: .. differential ends

Changing the mode
~~~~~~~~~~~~~~~~~

The mode pins are read only while PD is low. Each pin has its own level-up,
set from the pin and not PD, so while PD is high every mode rests in the
default (single-ended, code 00) whatever the pins do, and the receiver takes
the pins as PD falls. A pin that changes while PD is low takes effect at once,
with no wake-up behind it, so the mode pins must be held while PD is low and a
mode is changed through a power-down. ``sawrx_wake`` does this:

1. A new request on diff_req or hys_req is synchronised and taken once it has
   held for one clock cycle.
2. RDY falls and PD rises on the same clock edge.
3. DIFF, HYS1 and HYS0 change on the next edge, while PD is high.
4. PD falls on the edge after that, and the receiver wakes in the new mode.
5. RDY rises |wake_cycles| clock periods after PD falls, as after any
   power-down.

In the differential mode with code 11, OUT is settled and correct at most
|wake_modes_worst| after PD falls (|wake_modes_where|). With DIFF, HYS1 and
HYS0 high in power-down the receiver draws at most |pd_current_modes_worst|
(|pd_current_modes_where|), the same as with the pins low, because the mode
latches rest in their default.

The modes are defined without either supply:

- Without VDD, a weak always-on pull from VDDIO holds every mode latch in the
  default, and PD's level-up rests in power-down.
- Without VDDIO, every hv node of the mode circuits is at VSS. Both selector
  gates and the hysteresis divider's foot switch are open, and the small pairs
  carry no current. OUT is held low as described under I/O supply off.

Input capacitance
~~~~~~~~~~~~~~~~~

The capacitance bench reads each pin's capacitance at 1 MHz from an AC source
on that pin alone, at the macro's pins without the pad cells. The receiver is
awake with code 00, VREF and INB at 1.0 V and IN 100 mV above them, so OUT is
high in both modes. VREF carries the 9.6 pF filter in both modes. INB sees
the open selector switch in the single-ended mode and the pair's gate through
it in the differential mode. IN carries its 110 fF kick capacitor in both
modes, to the tail node or to VDDIO. The DC current into VREF is leakage only,
at most |vref_leakage_worst| (|vref_leakage_where|).

.. include:: datasheet_rows.rst
   :start-after: .. capacitance begins
   :end-before: .. capacitance ends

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
subcircuit, in the order ``in inb vref pd diff hys1 hys0 out vddio vdd vss``,
and its defaults are the fit at tt. The model bench refits it at every
corner from the transistors, fitting each edge's delay at 50 and 500 mV and
the hysteresis width of code 10, and judges it against them on delay at 100,
300 and 600 mV, on the DJ of a PRBS at 500 mV about VREF, on gm over VDDIO, on
offset, on the widths of every code and on the differential delay (rows
model_tpd, model_tpd_300, model_tpd_600, model_dj_500, model_gm,
model_offset, model_hys_width and model_diff_tpd above), at -40 and 105 C.
The model carries the tail-node kick through its own tail node and cascode,
so its rising delay falls with the swing as the transistors' does. In the
differential mode the model keeps IN's kick, which the circuit switches off,
so it is judged there at ±50 mV a leg, where the kick moves little. Like the
circuit, it takes the mode pins as PD falls. It draws no supply current and
has no noise.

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
   * - sawrx_pdlvl, the rest of sawrx_preamp (with the selector switches and
       the small pairs), sawrx_gain, sawrx_lshift, sawrx_outbuf, the three
       sawrx_modelvl, sawrx_hysref, the filter's resistor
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
