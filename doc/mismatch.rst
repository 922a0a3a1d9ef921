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
compensation halves the spread at 600 mV but widens it at 100 mV. Which
devices set the spread of the rising edge at 600 mV was not examined.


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
