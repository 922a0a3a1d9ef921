Mismatch
========

The offset row of the limits file holds the input-referred offset of the
receiver at DC, 2.76 mV of sigma over 50 samples at tt. With +/-100 mV of
overdrive the same mismatch also shifts the delay of each edge, because the
CS stage trips away from the centre of the PRE window and PRE travels
further on one edge than on the other. We run the delay and the duty-cycle
distortion with mismatch at the slow corner, where the delay is largest.

Method
------

``make mismatch`` runs ``sweeps/mismatch.toml``, whose only corner is the
slow corner of the limits file (ss, wcs passives, VDD 1.08 V, VDDIO 3.0 V).
The tpd and dcd benches run at VREF 0.8 V, the worse reference for the
delay, at -40 and 105 C, with 20 samples at each point from the kit's
mismatch models and signoff's fixed seeds (samples 1 to 20). Each figure has
two rows with the specification's limit. The first must hold for every
sample, and the second holds the mean plus three sigma to the same limit.
The run takes about 11 minutes on two cores.

Results
-------

The first run was ``make mismatch`` on 2026-12-25, on the schematic of the
receiver with its first VREF filter (10 kohm, 4.8 pF), before the pair and
the bias were drawn (``signoff sim sweeps/mismatch.toml tpd dcd -j 2``).
Every figure of this table is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Without mismatch
     - Mean
     - Sigma
     - Worst sample
     - Mean + 3 sigma
     - Limit
   * - tpd, worse edge
     - -40 C
     - 1.086 ns
     - 1.103 ns
     - 58 ps
     - 1.201 ns (sample 13)
     - 1.277 ns
     - 1.5 ns
   * - tpd, worse edge
     - 105 C
     - 1.201 ns
     - 1.222 ns
     - 47 ps
     - 1.295 ns (sample 16)
     - 1.362 ns
     - 1.5 ns
   * - DCD at 400 Mb/s
     - -40 C
     - 0.13 % UI
     - 2.33 % UI
     - 2.14 % UI
     - 8.36 % UI (sample 9)
     - 8.76 % UI
     - 10 % UI
   * - DCD at 400 Mb/s
     - 105 C
     - 1.14 % UI
     - 2.25 % UI
     - 1.69 % UI
     - 6.66 % UI (sample 9)
     - 7.32 % UI
     - 10 % UI

The figures without mismatch come from ``signoff sim signoff/sawrx.toml tpd
dcd`` on the same day. Every sample meets both limits.

The rising input edge spreads most. Its delay has a sigma of 92 ps at -40 C
and 79 ps at 105 C, against 52 and 40 ps for the falling edge. The DCD is an
absolute value, so its sigma and the mean plus three sigma describe a folded
distribution and are only a guide. Taken as such, they leave about 1.2 % of
a unit interval (30 ps) of the DCD limit, which the extracted layout will
use up in part.

With the extracted core
-----------------------

The run was repeated once the drawn pair and bias had their layout keys and
the VREF filter had its final values (0.5 kohm, 9.6 pF). It was
``make mismatch`` on 2026-12-25 on three cores, and every bench simulated
the extracted sawrx_pair and sawrx_bias with the other blocks as schematics.
Every sample meets both limits. The samples are new draws, because the
device list changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Mean
     - Sigma
     - Worst sample
     - Mean + 3 sigma
     - Limit
   * - tpd, worse edge
     - -40 C
     - 1.127 ns
     - 50 ps
     - 1.241 ns (sample 11)
     - 1.276 ns
     - 1.5 ns
   * - tpd, worse edge
     - 105 C
     - 1.249 ns
     - 39 ps
     - 1.334 ns (sample 11)
     - 1.366 ns
     - 1.5 ns
   * - DCD at 400 Mb/s
     - -40 C
     - 2.27 % UI
     - 1.78 % UI
     - 6.63 % UI (sample 2)
     - 7.62 % UI
     - 10 % UI
   * - DCD at 400 Mb/s
     - 105 C
     - 2.05 % UI
     - 1.63 % UI
     - 6.11 % UI (sample 2)
     - 6.93 % UI
     - 10 % UI

With the swing compensation
---------------------------

``make mismatch`` now also runs the swing bench, a 1010 pattern at 400 Mb/s
from VREF - 600 mV to VREF + 600 mV, at VREF 1.25 V, where its distortion
is largest at the slow corner. It is held to the specification's DCD limit
in the same two rows. The run of 2026-12-25 (two cores, about 20 minutes)
used the preamplifier with the swing compensation and a 60 fF capacitor
from the common node to VSS in place of the pair's n-well junction, which
the extracted netlist leaves out. The committed netlist does not carry that
capacitor, so a new ``make mismatch`` on this commit gives other figures.
Every bench simulated the extracted sawrx_pair and sawrx_bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Mean
     - Sigma
     - Worst sample
     - Mean + 3 sigma
     - Limit
   * - tpd, worse edge
     - -40 C
     - 1.194 ns
     - 47 ps
     - 1.281 ns (sample 16)
     - 1.335 ns
     - 1.5 ns
   * - tpd, worse edge
     - 105 C
     - 1.317 ns
     - 49 ps
     - 1.411 ns (sample 11)
     - 1.464 ns
     - 1.5 ns
   * - DCD at 400 Mb/s, 200 mV
     - -40 C
     - 3.53 % UI
     - 1.86 % UI
     - 7.51 % UI (sample 9)
     - 9.11 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 200 mV
     - 105 C
     - 2.44 % UI
     - 1.47 % UI
     - 5.66 % UI (sample 9)
     - 6.86 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 600 mV
     - -40 C
     - 3.81 % UI
     - 2.77 % UI
     - 9.00 % UI (sample 20)
     - 12.11 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 600 mV
     - 105 C
     - 3.06 % UI
     - 1.95 % UI
     - 7.18 % UI (sample 20)
     - 8.92 % UI
     - 10 % UI

signoff prints the mean plus three sigma only at the worse temperature of
each row, and the other figures were computed from the run's values.csv.
Every sample meets the limit, but the mean plus three sigma of the 600 mV
DCD at -40 C misses it (row swing_dcd_3sigma), so ``make mismatch`` ends
with an error. It is a listed miss. The 200 mV DCD keeps 0.9 % UI to
its limit and the delay 36 ps.

The rising edge spreads most, with a sigma of 74 ps at 600 mV and -40 C
against 29 ps for the falling edge, and 80 to 88 ps at 100 mV. For
comparison we ran the previous preamplifier with the same 60 fF (20 samples,
outside the project): its 600 mV DCD ran from 22.4 to 44.1 % UI with a
rising-edge sigma of 150 ps at -40 C, and its delay reached 1.376 ns at
105 C (mean plus three sigma 1.411 ns, rising-edge sigma 62 ps). The
compensation halves the spread at 600 mV but widens it at 100 mV. The
devices behind the spread at 600 mV are named below (With the well junction).


Where the spread comes from
---------------------------

We took the worst delay sample (105 C, sample 16, 1.295 ns rising and
1.195 ns falling) and switched off the mismatch of one group of devices at a
time with the kit's mm_ok parameter, which keeps every other device's draw.
These runs used copies of that sample's deck outside the configuration, and
``make mismatch`` does not repeat them.

.. list-table::
   :header-rows: 1

   * - Group without mismatch
     - Rising (ns)
     - Falling (ns)
   * - none (the sample as drawn)
     - 1.295
     - 1.195
   * - input pair
     - 1.237
     - 1.180
   * - gain stage
     - 1.252
     - 1.216
   * - level shifter and buffer
     - 1.261
     - 1.203
   * - PRE clamps and balance reference
     - 1.264
     - 1.155
   * - mirror load
     - 1.310
     - 1.206

No single group dominates. The pair, the gain stage, the shifter and the
clamps each move the rising edge by 30 to 60 ps. The smallest devices on the
path are the candidates for the next step: the shifter's load diode
(0.3/0.13 um), the clamp sink (0.5/2 um) and the gain stage's load diode and
leg (4/0.5 and 5/0.5 um).

With the well junction
----------------------

The preamplifier now carries the pair's n-well junction (a ddnwpsub diode of
the well's area and perimeter) in place of the 60 fF. With it, the 600 mV
DCD at -40 C reached 8.89 % UI in its worst sample and 11.39 % UI at the
mean plus three sigma, so swing_dcd_3sigma missed (mismatch sweep of the
swing bench, two temperatures, 20 samples, extracted pair and bias).

To find the devices behind the spread we shifted the threshold of one
device at a time by plus and minus two sigma of the kit's mismatch model,
through a source in series with its gate, in copies of the swing deck at
slow, -40 C, VREF 1.25 V. The 117 devices are every device of the signal
path and of the bias, each drawn half of a bias device on its own, less the
power-down switches of the schematic blocks. The table gives the change
of each delay for one sigma, for the devices with the largest effect on the
difference of the two delays. Without mismatch the rising delay was
0.882 ns and the falling one 0.838 ns.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Threshold sigma
     - Rising (ps)
     - Falling (ps)
     - Difference (ps)
   * - gain stage's load leg xleg
     - 5/0.5
     - 4.4 mV
     - -4.4
     - 20.6
     - -24.9
   * - shifter's reference mirror xnmir
     - 0.5/0.5
     - 14 mV
     - 19.0
     - -4.6
     - 23.6
   * - shifter's reference diode xnref
     - 0.5/0.5
     - 14 mV
     - -18.4
     - 4.4
     - -22.8
   * - shifter's load diode xpdio (lv)
     - 0.3/0.13
     - 11 mV
     - -17.9
     - 4.1
     - -22.0
   * - bias core's xmn1, each of two halves
     - 5/0.5
     - 4.4 mV
     - 25.6
     - 5.5
     - 20.1
   * - bias core's xmn2, each of two halves
     - 5/0.5
     - 4.4 mV
     - -26.4
     - -16.5
     - -9.9
   * - gain stage's load diode xloaddio
     - 4/0.5
     - 3.2 mV
     - 1.4
     - -6.7
     - 8.2
   * - shifter's load xpload (lv)
     - 3/0.13
     - 3.5 mV
     - 6.2
     - -1.4
     - 7.6
   * - gain stage's driver xdriver
     - 9.5/0.5
     - 3.2 mV
     - 2.7
     - -4.1
     - 6.7
   * - bias core's MP1, each of two halves
     - 10/0.5
     - 2.0 mV
     - -8.1
     - -1.8
     - -6.4

Summed as independent draws, the shifter gives 40 ps of sigma in the
difference, the bias core 33 ps, the gain stage 28 ps, the preamplifier
7 ps and the input pair 1.4 ps, 60 ps in all. The pair hardly matters at
600 mV. The shifter's and the gain stage's shares come from the small
devices that set their currents. The bias core's mismatch moves every
current of the receiver. The PRE window then moves against the CS trip, and
at slow, -40 C the rising edge trips the CS stage only once PRE is within
40 mV of its clamped high level, so the rising delay follows any such move
steeply. Two sigma on one half of xmn1 moved the balance node down by 23 mV
and the rising delay up by 55 ps.

The shifter's reference diode is now 2/2 um (3.5 mV), its mirror eight such
fingers (1.2 mV) and its load diode four of the load's 0.6 um fingers
(3.9 mV), so that by width the load still carries ten times the reference
current. The
gain stage's leg is one whole bias unit (3.1 mV) and its load diode twice as
wide (2.2 mV), with the same ratio for I_L.
The bias core is drawn and was left as it is. The run after the change
(``signoff sim sweeps/mismatch.toml tpd dcd swing`` on 2026-12-26, five
cores, extracted pair and bias, the other blocks schematics) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Mean
     - Sigma
     - Worst sample
     - Mean + 3 sigma
     - Limit
   * - tpd, worse edge
     - -40 C
     - 1.184 ns
     - 51 ps
     - 1.309 ns (sample 18)
     - 1.335 ns
     - 1.5 ns
   * - tpd, worse edge
     - 105 C
     - 1.312 ns
     - 50 ps
     - 1.418 ns (sample 18)
     - 1.461 ns
     - 1.5 ns
   * - DCD at 400 Mb/s, 200 mV
     - -40 C
     - 2.44 % UI
     - 1.37 % UI
     - 4.36 % UI (sample 9)
     - 6.54 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 200 mV
     - 105 C
     - 1.27 % UI
     - 0.99 % UI
     - 3.60 % UI (sample 7)
     - 4.24 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 600 mV
     - -40 C
     - 2.92 % UI
     - 2.02 % UI
     - 7.10 % UI (sample 6)
     - 8.98 % UI
     - 10 % UI
   * - DCD at 400 Mb/s, 600 mV
     - 105 C
     - 2.78 % UI
     - 1.16 % UI
     - 4.99 % UI (sample 7)
     - 6.25 % UI
     - 10 % UI

Every row holds. The 600 mV rising edge still spreads most, with a sigma of
65 ps at -40 C against 31 ps for the falling edge, and its mean lies 27 ps
above the 0.887 ns without mismatch. The bias core's share of the spread is
what is left, and a larger core would need the drawn bias redrawn. The same
sample 18 is the slowest on the rising edge in the tpd and swing benches. The 200 mV
rows and the delay keep their margins: the delay's mean plus three sigma
was 1.464 ns in the run with the 60 fF and is 1.461 ns here.
