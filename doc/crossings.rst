Crossings
=========

The three corners of the limits file put process, supply and temperature
together: slow is ss at -40 C with both supplies low, fast is ff at 105 C
with both supplies high. The specification's ranges also allow the
crossings between them, and we run each block's shortest bench once at those
crossings, outside CI, with the specification's limits unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - sawrx_bias
     - startup, loopgain
     - startup, startup_off, loop_gain
   * - sawrx_preamp
     - gm
     - gm_supply, input_range
   * - signal path
     - tpd
     - tpd
   * - sawrx_pdlvl and wake-up
     - wake
     - wake, first_edge, wake_glitch
   * - power-down
     - pdcurrent
     - pd_current, pd_out_low, pd_no_float

The configuration is ``sweeps/crossings.toml``, and ``make crossings`` runs it
on two cores in about 7 minutes. Its corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives and HBT
     - Temperature
     - VDD
     - VDDIO
   * - cold_io30_core108
     - ss
     - wcs
     - -40 C
     - 1.08 V
     - 3.0 V
   * - cold_io36_core108
     - ss
     - wcs
     - -40 C
     - 1.08 V
     - 3.6 V
   * - cold_io30_core132
     - ss
     - wcs
     - -40 C
     - 1.32 V
     - 3.0 V
   * - cold_io36_core132
     - ss
     - wcs
     - -40 C
     - 1.32 V
     - 3.6 V
   * - hot_io30_core108
     - ff
     - bcs
     - 105 C
     - 1.08 V
     - 3.0 V
   * - ss_rcfast_cold, ss_rcfast_hot
     - ss
     - bcs
     - -40 C, 105 C
     - 1.08 V
     - 3.0 V
   * - ff_rcslow_cold, ff_rcslow_hot
     - ff
     - wcs
     - -40 C, 105 C
     - 1.32 V
     - 3.6 V

The rppd resistor sets the reference current, so the passive crossings move
every overdrive. The tpd row runs at VREF 0.8 and 1.25 V at each corner. The
gm bench sweeps VDDIO from 3.0 to 3.6 V itself, and the loop-gain bench uses
VDD only in the level-up, so these two give equal figures at the four slow
and cold corners.

Results
-------

The first run was ``make crossings`` on 2026-12-25, on the schematic of the
receiver with its first VREF filter (10 kohm, 4.8 pF), before the pair and
the bias were drawn (``signoff sim sweeps/crossings.toml startup loopgain gm
tpd wake pdcurrent -j 2``). Every figure of this table is from the
schematic.
Every row was met at every crossing, and no block needed a repair.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Least
   * - loop_gain
     - at most 0.9
     - 0.611
     - ss_rcfast_hot
     - 0.594
   * - startup
     - at least 1 uA
     - 28.6 uA
     - ff_rcslow_cold, 10 ns ramp
     -
   * - startup_off
     - at most 1 %
     - 4.6e-7 %
     - ff_rcslow_hot, 10 ns ramp
     - 1.5e-8 %
   * - gm_supply
     - at most 5 %
     - 1.20 %
     - ff_rcslow_cold
     - 0.34 %
   * - input_range
     - at most 5 %
     - 2.44 %
     - ss_rcfast_hot
     - 0.75 %
   * - tpd
     - at most 1.5 ns
     - 1.086 ns
     - cold_io30_core108, VREF 0.8 V
     - 0.931 ns
   * - wake
     - at most 100 ns
     - 12.1 ns
     - ss_rcfast_hot
     - 5.1 ns
   * - first_edge
     - at most 1.5 ns
     - 1.059 ns
     - cold_io30_core108
     - 0.926 ns
   * - wake_glitch
     - at most 10 % of VDD
     - 0.013 %
     - ss_rcfast_hot
     - 0.006 %
   * - pd_current
     - at most 1 uA
     - 0.054 uA
     - ff_rcslow_hot
     - 5.7e-6 uA
   * - pd_out_low
     - at most 50 mV
     - 1.6e-4 mV
     - ff_rcslow_hot
     - 1.1e-6 mV
   * - pd_no_float
     - at most 50 mV
     - 4.6e-8 mV
     - ss_rcfast_hot
     - 1.3e-8 mV

The same target was run again with the final circuit, once the drawn pair
and bias had their layout keys and the VREF filter its final values
(0.5 kohm, 9.6 pF): ``make crossings`` on 2026-12-25, about 4.5 minutes on
four cores. Every bench simulated the extracted sawrx_pair and sawrx_bias
with the other blocks as schematics. Every row was met again. The wake bench
also times a rising first edge there, at most 1.088 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, extracted core
     - Where
   * - loop_gain
     - 0.611
     - ss_rcfast_hot
   * - startup
     - 28.2 uA
     - ff_rcslow_cold, 10 ns ramp
   * - startup_off
     - 4.5e-6 %
     - ff_rcslow_hot, 10 ns ramp
   * - gm_supply
     - 1.20 %
     - ff_rcslow_cold
   * - input_range
     - 2.35 %
     - ss_rcfast_hot
   * - tpd
     - 1.121 ns
     - cold_io30_core108, VREF 0.8 V
   * - wake
     - 12.7 ns
     - cold_io30_core108
   * - first_edge
     - 1.117 ns
     - cold_io30_core108
   * - wake_glitch
     - 0.013 %
     - ss_rcfast_hot
   * - pd_current
     - 0.053 uA
     - ff_rcslow_hot
   * - pd_out_low
     - 1.6e-4 mV
     - ff_rcslow_hot
   * - pd_no_float
     - 2.9e-6 mV
     - ff_rcslow_hot

Notes on the figures:

- The input range is widest at ss with fast passives and 105 C (2.44 %
  against 2.02 % at the fast corner). The low rppd raises the reference
  current, and the hot ss devices need the largest overdrive for it.
- The largest delay of the crossings, 1.086 ns, is the slow corner itself at
  -40 C. The slow corner at 105 C (1.201 ns, ``signoff sim
  signoff/sawrx.toml tpd`` on the same day) stays the worst case of the tpd
  row, and no crossing comes near it.
- The reference current is lowest with ff devices and slow passives at
  -40 C (28.6 uA), which is still 29 times the startup row's limit.
