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
74 fF there on silicon, which the kit's extraction leaves out, and this makes
the rising edge slower still.

The design
----------

Two changes in sawrx_preamp make the delay flat with swing:

- A 100 fF cap_cmim (xkick) couples IN into the tail node. A rising input
  edge lifts the tail node, and the cascodes pass the charge on to the common
  node within the input edge. On a falling edge the tail node is pulled
  down, and the tail current pauses until the tail devices have recharged
  it, in about 1 ns at slow, -40 C.
- The high PRE clamp and its replica are 32 and 160 um wide instead of 12 and
  60 um. Their ratio stays 1 to 5, so the clamp's current at balance is
  unchanged. With the kick in place, the worst DCD at 600 mV (fast, 105 C,
  VREF 0.8 V) read 5.35 % UI at 24 and 120 um and 4.96 % UI at 32 and
  160 um.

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

Times in ps from the pad crossing VREF, at slow, -40 C, VDDIO 3.0 V, on a
400 Mb/s 1010 pattern after settling. PRE is timed at its balance level, CSO
at 0.98 V, and X, LSO and OUT at VDD/2. The runs were copies of the swing
deck with stage probes, on the extracted pair and bias, outside the
project. "Before" is the preamplifier of the previous commit, "after" the
one of this commit, and "+ well" adds 60 fF from the common node to VSS in
place of the n-well junction.

.. list-table::
   :header-rows: 1

   * - Circuit
     - VREF
     - Swing
     - Edge
     - PRE
     - CSO
     - X
     - LSO
     - OUT
   * - before
     - 1.25 V
     - +/-200 mV
     - rising
     - 397
     - 735
     - 832
     - 940
     - 1000
   * - before
     - 1.25 V
     - +/-200 mV
     - falling
     - 397
     - 725
     - 797
     - 897
     - 963
   * - before
     - 1.25 V
     - +/-600 mV
     - rising
     - 661
     - 1002
     - 1100
     - 1208
     - 1268
   * - before
     - 1.25 V
     - +/-600 mV
     - falling
     - 270
     - 570
     - 640
     - 738
     - 803
   * - before
     - 0.8 V
     - +/-200 mV
     - rising
     - 400
     - 740
     - 837
     - 945
     - 1005
   * - before
     - 0.8 V
     - +/-200 mV
     - falling
     - 402
     - 732
     - 804
     - 904
     - 969
   * - before
     - 0.8 V
     - +/-600 mV
     - rising
     - 632
     - 972
     - 1071
     - 1179
     - 1239
   * - before
     - 0.8 V
     - +/-600 mV
     - falling
     - 287
     - 607
     - 678
     - 777
     - 842
   * - after + well
     - 1.25 V
     - +/-200 mV
     - rising
     - 379
     - 701
     - 799
     - 906
     - 966
   * - after + well
     - 1.25 V
     - +/-200 mV
     - falling
     - 443
     - 774
     - 848
     - 949
     - 1015
   * - after + well
     - 1.25 V
     - +/-600 mV
     - rising
     - 404
     - 677
     - 776
     - 882
     - 942
   * - after + well
     - 1.25 V
     - +/-600 mV
     - falling
     - 303
     - 600
     - 671
     - 769
     - 835
   * - after + well
     - 0.8 V
     - +/-200 mV
     - rising
     - 380
     - 705
     - 802
     - 910
     - 970
   * - after + well
     - 0.8 V
     - +/-200 mV
     - falling
     - 448
     - 779
     - 853
     - 955
     - 1020
   * - after + well
     - 0.8 V
     - +/-600 mV
     - rising
     - 389
     - 658
     - 757
     - 863
     - 922
   * - after + well
     - 0.8 V
     - +/-600 mV
     - falling
     - 308
     - 613
     - 684
     - 783
     - 848
   * - after
     - 1.25 V
     - +/-200 mV
     - rising
     - 319
     - 627
     - 725
     - 832
     - 892
   * - after
     - 1.25 V
     - +/-200 mV
     - falling
     - 433
     - 772
     - 847
     - 949
     - 1015
   * - after
     - 1.25 V
     - +/-600 mV
     - rising
     - 273
     - 500
     - 599
     - 704
     - 763
   * - after
     - 1.25 V
     - +/-600 mV
     - falling
     - 297
     - 608
     - 680
     - 780
     - 845
   * - after
     - 0.8 V
     - +/-200 mV
     - rising
     - 320
     - 631
     - 728
     - 835
     - 895
   * - after
     - 0.8 V
     - +/-200 mV
     - falling
     - 437
     - 777
     - 852
     - 955
     - 1021
   * - after
     - 0.8 V
     - +/-600 mV
     - rising
     - 266
     - 491
     - 590
     - 694
     - 754
   * - after
     - 0.8 V
     - +/-600 mV
     - falling
     - 299
     - 617
     - 690
     - 790
     - 855

Before the change the extra rising delay at 600 mV is all in the
preamplifier (PRE at 661 against 270 ps at VREF 1.25 V). With the 60 fF of
the well the same circuit gave 1.600 ns rising and 0.783 ns falling there
(32.7 % UI). After the change, with the well, the two edges of PRE differ
by at most about 100 ps at either swing, and the gain stage and the shifter
add 530 to 590 ps on either edge. Without the well the kick overshoots, and
the rising edge of PRE leads the falling one by 24 to 117 ps.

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
     - 4.30 (-40 C, 1.25 V)
     - 3.99 (105 C, 0.8 V)
     - 4.96 (105 C, 0.8 V)
   * - swing_tpd
     - at most 1.5 ns
     - 0.968 (105 C, 1.25 V)
     - 0.826 (105 C, 0.8 V)
     - 0.731 (105 C, 0.8 V)
   * - eye500_dj
     - at most 0.1 UI
     - 0.028 (-40 C, 1.25 V)
     - 0.038 (105 C, 0.8 V)
     - 0.048 (105 C, 0.8 V)

These are the worst of the four conditions at each corner, from runs on
2026-12-25 with the extracted pair and bias and the 60 fF standing in for the
well. Without it, as in this commit's netlists, the kick overshoots at
VREF 0.8 V and 105 C, and swing_dcd reads 6.30, 7.38 and 7.50 % UI there at
slow, typical and fast (all other conditions at most 4.80 % UI), while
swing_tpd stays at most 0.957 ns. The margin at fast, 105 C, VREF 0.8 V is
small with the well too, so the rows must be run again once the well
junction is part of the netlist.

The change costs little on the specification's rows. With the 60 fF in
place, tpd reads 1.276 ns at slow, 105 C, VREF 0.8 V on the extracted core
against 1.272 ns before the change, and 1.244 ns on the schematic. The
200 mV DCD is at most 3.84 % UI, gm_supply 1.20 %, input_range 1.95 %, the
VREF kick 2.26 mV at the pin and 3.24 mV at the gate, the power 1.79 mW at
tt, and the offset sigma 2.35 mV over 10 samples at tt, and the function
rows see no wrong bit.
