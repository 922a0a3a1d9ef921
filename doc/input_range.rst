Input range
===========

The input pair of ``sawrx_preamp`` is a PMOS pair with its n-well on the
common source, fed by a cascoded tail of four bias units. The pair has no
body effect, so its source sits one VSG above the lower gate. The tail unit
and its cascode keep their wells on VDDIO, and the cascode sees the drop
across the unit as source-to-bulk voltage.

Two ends bind:

- the top end, VREF 1.25 V with IN high (VREF + 200 mV), where the VREF side
  carries most of the tail current and lifts the common node towards the
  tail;
- the bottom end, VREF 0.8 V with IN low (VREF - 200 mV), where the IN side
  carries the current and its drain, the mirror diode, must stay below its
  gate plus one threshold.

Both are taken at slow (ss, wcs passives), -40 C, VDDIO 3.0 V and VDD 1.08 V.

Method
------

``sweeps/headroom.sp`` builds the level-up, the bias core and the preamp as
the gm bench does, and runs four operating points: each end with IN at VREF,
then with IN stepped by 200 mV. It prints the PSP operating-point values of
one finger group of each stacked device. PSP reports magnitudes, and gives
the threshold at zero bias (vto), the threshold at the device's own
source-to-bulk voltage (vts), the overdrive (vgt) and the saturation voltage
(vdss). The body effect of a device is vts - vto.

The deck is a bench of ``sweeps/mismatch.toml``, whose slow corner it
shares. The figures below come from::

    signoff sim sweeps/mismatch.toml headroom --schematic --out RUN

run on 2026-12-25 on the schematics of the bias core and preamp of this
commit.

Top end
-------

The tail carries 129.7 uA at this corner, and the VREF side takes 88 % of it
with IN 200 mV above VREF.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Device
     - vto (V)
     - body effect (V)
     - vgt (V)
     - vdss (V)
     - VSD or VSG (V)
   * - tail unit (xtop1), VSD
     - 0.746
     - 0.000
     - 0.189
     - 0.169
     - 0.272
   * - tail cascode (xcas1), VSD, VSB 0.272 V
     - 0.752
     - 0.107
     - 0.190
     - 0.171
     - 0.554
   * - VREF side of the pair (xb1), VSG
     - 0.746
     - 0.000
     - 0.180
     -
     - 0.924

The stack adds up to the supply: 1.250 V of VREF, 0.924 V of VSG, 0.554 V
across the cascode and 0.272 V across the unit make 3.000 V. The least that
it needs is VREF plus the VSG plus both saturation voltages, 1.250 + 0.924 +
0.171 + 0.169 = 2.514 V, which leaves 0.486 V of the 3.0 V supply.

The unit's VSD is set by BPC and the cascode's VSG, not by the input, so it
keeps its 0.103 V over vdss whatever VREF does. The cascode takes up every
move of the common node, and its margin of 0.383 V is how far VREF and IN
could still rise before the tail current starts to fall. Note that the
cascode's threshold rises by 0.107 V through its body effect, which the
narrow BPC diode of the bias core leaves room for.

Bottom end
----------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Device
     - vto (V)
     - body effect (V)
     - vgt (V)
     - vdss (V)
     - VDS or VGS (V)
   * - IN side of the pair (xa1), VSD
     - 0.746
     - 0.000
     - 0.181
     - 0.165
     - 0.474
   * - mirror diode (xload1), VGS
     - 0.695
     - 0.000
     - 0.361
     -
     - 1.052

With IN at 0.6 V the common node sits at 1.526 V and the mirror diode at
1.052 V, so the IN side has 0.474 V across it against 0.165 V of vdss. IN
could fall by another 0.309 V, to about 0.29 V, before the IN side leaves
saturation. The mirror diode's source is on VSS, so it has no body effect.

Comparison with the gm bench
----------------------------

The gm bench ran on 2026-12-25 on the same schematic, at the three corners of
the limits file and at -40 and 105 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - headroom left at the top end (cascode margin)
     - 0.383 V
     - headroom deck
   * - headroom left at the bottom end (IN side margin)
     - 0.309 V
     - headroom deck
   * - tail current change, top end, IN at VREF to IN high
     - -0.009 %
     - headroom deck
   * - tail current change, bottom end, IN at VREF to IN low
     - +0.013 %
     - headroom deck
   * - gm bench range_pct, slow, -40 C
     - 0.87 %
     - gm bench, ``signoff sim signoff/sawrx.toml gm``

The gm bench reads the largest change of tail current and gm over VDDIO 3.0
to 3.6 V, VREF 0.8 to 1.25 V and IN at VREF and VREF +/- 200 mV. At this
corner it reports 0.87 %, while the two end points alone move the tail by
less than 0.02 %. Both ends keep at least 0.3 V of saturation margin, so the
range figure here comes from the small supply and common-mode dependence of
the tail and of gm, and not from a device leaving saturation.

The first estimate of the range assumed abs(Vtp) of 0.95 V at slow and
cold. The kit gives 0.746 V with the well on the source, so the top end is
looser than that estimate by about 0.2 V. The hot end of each corner moves every overdrive up as
1/(mu R), and the gm bench covers it with its row at 105 C (1.21 % at slow,
2.02 % at fast, same run).
