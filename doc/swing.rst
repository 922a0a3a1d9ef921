Large input swings
==================

GTL, GTL+ and SSTL buses swing about 400, 500 and 600 mV or more either side
of VREF, while the specification's rows drive 100 and 200 mV. With IN far
below VREF the input device works as a source follower on the tail current,
and the common node sits at IN plus one VSG, about 0.45 V below its balanced
level at -600 mV. On the next rising edge the VREF side conducts only once
the tail current has lifted the common node back, so the rising delay grows
with the swing, while the falling edge gets faster with the larger
overdrive. The n-well of the pair sits on the common node and adds 40 to
74 fF there, which the kit's extraction leaves out, so the preamplifier
carries it as a ddnwpsub junction of the well's area and perimeter
(xpair_well, 463 um2 and 88 um). It makes the rising edge slower still.

The design
----------

Two changes in sawrx_preamp make the delay flat with swing, and two changes
to the currents of the gain stage and the level shifter keep the duty cycle
within its limit under mismatch:

- A 100 fF cap_cmim (xkick) couples IN into the tail node. A rising input
  edge lifts the tail node, and the cascodes pass the charge on to the common
  node within the input edge. On a falling edge the tail node is pulled
  down, and the tail current pauses until the tail devices have recharged
  it, in about 1 ns at slow, -40 C.
- The high PRE clamp and its replica are 32 and 160 um wide instead of 12 and
  60 um. Their ratio stays 1 to 5, so the clamp's current at balance is
  unchanged. With the kick in place and 60 fF standing in for the well,
  the worst DCD at 600 mV (fast, 105 C, VREF 0.8 V) read 5.35 % UI at 24
  and 120 um and 4.96 % UI at 32 and 160 um.
- The level shifter's reference diode is 2/2 um and its mirror eight such
  fingers, and the shifter's lv load diode is four of the load's own
  0.6 um fingers. By width the load still carries ten times the reference
  current, and the reference takes 40 uA more from VDD.
- The gain stage's load leg is one whole bias unit (60 uA) and its load
  diode twice as wide, so I_L stays at six times the old leg current.

The last two changes matter only under mismatch. At 600 mV the spread of
the duty cycle came mostly from the small devices that set the shifter's
and the gain stage's currents, and from the bias core, whose mismatch moves
every current of the receiver (Mismatch, below).

The same capacitor on the common node itself corrects the cold corners as
well, but overshoots at 105 C, where the tail current is larger, and at VREF
0.8 V, where IN reaches 0.2 V and the input device goes into triode, so the
common node falls less. At 105 fF, the kick into the tail node gave 2.0 %
UI at slow, -40 C, VREF 1.25 V against 5.0 % UI into the common node, and
the same 6.4 % UI at fast, 105 C, VREF 0.8 V. The attempts and their figures
are in the design notes (Large input swings).

A clamp that keeps the common node near its balanced level was not used. The
input device follows IN down, so holding its source up raises its VSG, and
the clamp current it then carries grows with the square of that rise. By the
square law that is several hundred uA at 600 mV, and it flows into the
mirror diode and drives PRE below its window.

Delay by stage
--------------

Times in ps from the pad crossing VREF at 600 mV either side of VREF, on a
400 Mb/s 1010 pattern after settling, with the well junction in the
netlist. PRE is timed at the balance node's level, CSO at 0.98 V, and X,
LSO and OUT at VDD/2. The runs were copies of the swing bench's decks with
stage probes, on the extracted pair and bias. "Before" is the receiver of
the previous commit, "after" the one of this commit, and "no kick" is the
circuit of this commit with the kick capacitor returned to VDDIO, so that
the tail node carries the same load.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - VREF
     - Edge
     - PRE
     - CSO
     - X
     - LSO
     - OUT
   * - before
     - slow, -40 C
     - 1.25 V
     - rising
     - 362
     - 615
     - 716
     - 822
     - 882
   * - before
     - slow, -40 C
     - 1.25 V
     - falling
     - 253
     - 602
     - 673
     - 772
     - 838
   * - after
     - slow, -40 C
     - 1.25 V
     - rising
     - 362
     - 615
     - 721
     - 828
     - 887
   * - after
     - slow, -40 C
     - 1.25 V
     - falling
     - 253
     - 600
     - 670
     - 768
     - 833
   * - before
     - fast, 105 C
     - 0.8 V
     - rising
     - 269
     - 429
     - 530
     - 575
     - 602
   * - before
     - fast, 105 C
     - 0.8 V
     - falling
     - 270
     - 582
     - 653
     - 708
     - 732
   * - after
     - fast, 105 C
     - 0.8 V
     - rising
     - 269
     - 429
     - 534
     - 579
     - 606
   * - after
     - fast, 105 C
     - 0.8 V
     - falling
     - 270
     - 579
     - 650
     - 704
     - 729
   * - no kick
     - fast, 105 C
     - 0.8 V
     - rising
     - 419
     - 634
     - 743
     - 789
     - 815
   * - no kick
     - fast, 105 C
     - 0.8 V
     - falling
     - 266
     - 574
     - 643
     - 697
     - 721
   * - before
     - fast, 105 C
     - 1.25 V
     - rising
     - 317
     - 484
     - 586
     - 631
     - 657
   * - before
     - fast, 105 C
     - 1.25 V
     - falling
     - 252
     - 522
     - 590
     - 643
     - 667
   * - after
     - fast, 105 C
     - 1.25 V
     - rising
     - 317
     - 484
     - 588
     - 634
     - 660
   * - after
     - fast, 105 C
     - 1.25 V
     - falling
     - 252
     - 521
     - 588
     - 641
     - 665
   * - no kick
     - fast, 105 C
     - 1.25 V
     - rising
     - 552
     - 771
     - 880
     - 926
     - 952
   * - no kick
     - fast, 105 C
     - 1.25 V
     - falling
     - 234
     - 501
     - 568
     - 620
     - 644

At the three conditions probed, the changes to the gain stage and the
shifter move no stage by more than 6 ps without mismatch. The kick
takes 209 ps off the rising edge at VREF 0.8 V and 292 ps at 1.25 V, and
costs the falling edge 8 and 21 ps.

The worst case is fast, 105 C, VREF 0.8 V, and its falling edge is the slow
one, from PRE to CSO. IN falls to 0.2 V there, and the input device goes
into triode with its drain on the mirror diode. The common node stops
about 50 to 90 mV above the mirror, some 300 ps after the input crossing,
and no longer discharges into the mirror diode. The mirror then peaks at
1.08 V against 1.18 V at VREF 1.25 V, PRE falls through its balance level
at 1.2 V/ns against 1.5 V/ns, and the CS stage needs PRE about 0.19 V below
balance before CSO reaches the shifter's trip. The same floor leaves the
common node only 0.46 V to climb on a rising edge against 0.59 V at
VREF 1.25 V, so the fixed kick overshoots and the rising edge is 55 ps
faster than at 1.25 V. The case does not come from the kick, as the "no
kick" rows show. A smaller kick would bring it back, but it slows the cold
rising edge, which the mismatch rows bind (design notes, Large input
swings).

Rows
----

The project's rows run the swing and eye500 benches at every corner, at
VREF 0.8 and 1.25 V and at -40 and 105 C, with 100 ps edges through the pad
cell. The swing deck runs 40 ns of the 1010 pattern, and the DCD script
(sawrx_meas.dcd) judges the cycles after 24 ns, where the deck also
measures the delay of each edge. The eye500 deck runs the 127 bits of
PRBS-7 of the 200 mV eye at 500 mV, and sawrx_meas.eye reads its DJ.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Slow
     - Typical
     - Fast
   * - swing_dcd
     - at most 5 % UI
     - 2.39 (105 C, 1.25 V)
     - 3.99 (105 C, 0.8 V)
     - 4.92 (105 C, 0.8 V)
   * - swing_tpd
     - at most 1.5 ns
     - 0.946 (105 C, 1.25 V)
     - 0.824 (105 C, 0.8 V)
     - 0.729 (105 C, 0.8 V)
   * - swing_dj
     - at most 0.1 UI
     - 0.026 (105 C, 0.8 V)
     - 0.043 (105 C, 0.8 V)
     - 0.050 (105 C, 0.8 V)

These are the worst of the four conditions at each corner, from one run of
``signoff sim signoff/sawrx.toml tpd dcd dcd800 offset gm power vrefkick
func loopgain kick wake pdpulse swing eye500`` on 2026-12-26, on the
extracted pair and bias with the other blocks as schematics. The swing_dcd
margin is smallest at fast, 105 C, VREF 0.8 V (rise 0.606 ns, fall
0.729 ns), for the reason given above.

The same run holds every other row of the receiver. tpd reads 1.276 ns at
slow, 105 C, VREF 0.8 V, the 200 mV DCD at most 4.12 % UI (fast, -40 C,
VREF 1.25 V), the 800 Mb/s DCD 4.93 % UI, the offset sigma 2.56 mV over
50 samples at tt, gm_supply 1.20 % and input_range 1.95 %, the VREF kick
2.26 mV at the pin and 3.24 mV at the gate, and the power 1.93 mW at tt.
The function rows see no wrong bit. The wake-up reads at most 23.23 ns
(slow, 105 C, VDDIO 3.0 V), up from 13.81 ns, because the shifter's larger
reference diode and mirror put more gate on VR (design notes, Large input
swings).

Mismatch
--------

The mismatch sweep runs the swing bench at slow, VREF 1.25 V, -40 and
105 C, with 20 samples (rows swing_dcd_samples and swing_dcd_3sigma, each
at most 10 % UI). The rising edge spreads most, because CSO reaches the
shifter's trip only once PRE is within about 40 mV of its clamped high level
at slow, -40 C. Any shift of the PRE window down against the CS trip then
delays the rising edge steeply, and the mean of the rising delay under
mismatch lies 27 ps above its value without mismatch. The devices behind the
spread and the figures of the last run are in the mismatch notes (Mismatch,
With the well junction). In that run (20 samples, slow, VREF
1.25 V) the worst sample reads 7.10 % UI and the mean plus three sigma
8.98 % UI, both at -40 C, against 8.89 and 11.39 % UI with the previous
gain stage and shifter.
