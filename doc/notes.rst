Design notes
============

Each failure met while designing the receiver, with its cause and fix. The
figures come from schematic simulations of the block named, at the corner
named.

Bias and power-down level-up
----------------------------

- The first start-up stuck at zero current. The kill device on BN collapsed
  the stack node as soon as injection lifted BN to 0.55 V, while BNC stayed at
  0.58 V and BPC near VDDIO, so both cascodes were off and a tail copy read
  13 nA. The start-up is now released only once current reaches the PMOS side:
  a quarter-unit PMOS on BP works against an always-on leak, and their common
  node (sense) opens the stack and grounds the kick node. A second injector
  raises BNC, so the NMOS cascodes conduct while the core starts.
- The kick peaked at only 18 uA, because the current that charged the kick
  node was also the standing current of the stack. A series PMOS driven by
  sense now opens the stack once the core runs, so the stack could be made
  strong (0.33, 0.49 and 0.63 mA peak at slow, tt and fast).
- On a 1 ms VDDIO ramp at slow the start-up stuck again. With a BN-gated NMOS
  as the sense load, the sense node had no pull-down at zero current and
  leaked up to 1.7 V, which turned the kill device on. The sense load is now
  an always-on leak of three long NMOS (3.5 uA), and the 1 ms ramp starts at
  every corner.
- The PMOS cascode left saturation at fast, 105 C (-0.08 V) with a BPC diode
  of w=4u l=2u. At l=0.5u it tracks MP1 over temperature, and over 27
  process, temperature and VDDIO points MP1 keeps 0.10 to 0.17 V above its
  saturation voltage.
- A narrow BNC diode drifted with temperature and left the NMOS mirror with
  poor margins. BNC now comes from a cascode replica at the unit's current
  density over a long rppd, whose drop scales as 1/(mu R) as the overdrives
  do.
- A weak pull on the wrong latch node of the level-up drew 5 uA in operation
  and could not restore power-down if VDD dropped after operation. The
  always-on pull is on latchb, and both outputs are taken from latchb.
- ngspice stopped with 'timestep too small' when VDDIO stepped at t = 0
  under uic, and on a 1 ms ramp with a 1 us maximum step. The benches ramp
  VDDIO and bound the step by the ramp.
- The operating point of the loop-gain bench did not converge directly and
  fell back to a transient. Node sets on BP, BPC, BN and BNC alone fix it.
- The kick bench stopped with 'timestep too small' exactly at its last time
  point (110 ns, tt, schematic) when the step was left unbounded. A maximum
  step of 0.2 ns lets it finish.

Preamplifier and gain stage
---------------------------

- The first operating point failed and fell back to a transient one. The
  first sink of the PRE clamp was biased from BN, which is not a port of the
  preamp, so its gate floated. The clamp sinks now come from the balance
  diode inside the preamp.
- Clamp gates fed with 0.5 uA followed PRE through their gate capacitance,
  and PRE still swung 0.6 V. The clamp gates now come from replicas five
  times larger at 2.5 uA, hung on a quiet balance node (a scaled mirror diode
  with a MIM capacitor), and the PMOS wells sit on that node.
- The uncascoded BN leg of the gain-stage load gave 59 uA instead of 40 uA
  with its drain at 2.3 V. The leg is a half unit, and the load ratio is 6:1.
- A series switch at the top of the CSO clamp stack added about 30 fF to
  CSO. The switch sits at the foot of the stack.
- Returning the clamp stack through the current-limit device raised the clamp
  to 2.06 V, cost 80 ps and did not stop the CSO dip at wake-up. It was
  reverted.
- A narrow balance diode (w=1.25u) sat 20 to 40 mV below the mirror node. It
  is w=2.5u l=2.4u.
- A mirror load of w=6u l=1u sat too high, and gm fell 5.1 % at VREF 0.8 V at
  fast, 105 C, which missed input_range. The load is w=10u l=1.2u.
- An input pair of 16 fingers a side, sized for an effective overdrive of
  0.12 V at slow and cold, gave 0.87 ns from the input pin to CSO against
  0.71 ns for 8 fingers, because the input capacitance behind the pad's
  secondary-protection resistor and the drain capacitance on PRE both double.
  The pair has 8 fingers a side, an effective overdrive of 0.17 V at slow
  and cold, and the tail keeps 0.10 V of saturation margin at slow, -40 C,
  VDDIO 3.0 V, VREF 1.25 V with IN high.

Level shifter and output buffer
-------------------------------

- A pull-down limiter under the shifter's input device (an hv NMOS from the
  reference) rose to about 0.45 V as a follower and had to discharge with the
  shifter's output node, which gave a 320 ps fall. It was dropped, and rise
  and fall are balanced by the ratio of the first inverter.
- A drain-side lv limiter or cascode biased from a narrow lv diode came out at
  about half its intended ratio (the narrow diode has another threshold), its
  bias was kicked by 90 mV, and the low level stuck at 0.26 to 0.39 V. It was
  dropped.
- A minimum-size first inverter (0.15/0.3 um) added about 6 fF of Miller
  capacitance and drove the second inverter weakly, about 100 ps for the pair.
  The inverters are 0.72/0.68 um and 1/2 um.
- The load bias G was kicked by the output node, and the rising delay was
  221 ps. A 55 fF MIM capacitor to VDD holds G, at the cost of 11 to 14 ns of
  settling at wake-up.
- A follower-switched load meant to cut the static current could not pull
  its switch gate below 0.38 V, and the rising delay reached 244 ps. It was
  dropped.
- The node between the two PMOS of the output NOR floated in power-down. An
  lv NMOS on PD pulls it to VSS.

Receiver
--------

- BN carried 0.37 pF at tt against a budget of 0.3 pF, most of it the gate of
  the gain stage's current limit (80 um). The limit now has its own diode,
  fed by a copy of the load diode's current, so its gate is off BN and its
  current follows the load current. BN fell to 0.21 pF and BP to 0.29 pF
  (line capacitance read from an AC source forced on the line at its
  operating voltage, schematic, tt). The worst delay moved from 1.470 to
  1.466 ns, and the 800 Mb/s distortion at tt rose from 1.7 to 2.5 % of a
  unit interval, because the limit's own gate now takes the driver's kick.
- The kit's pad cells tie their resistor bodies and clamp wells to sub!,
  which ngspice treats as a local node of each cell. The operating point
  failed with a singular matrix until the benches declared sub! global and
  tied it to ground.
- Once the extracted pair and bias replaced their schematics, the operating
  point of the func, power, dcd800 and vrefkick benches failed at tt, and
  ngspice's transient fallback stopped with 'timestep too small' on a diode of
  the input pad (first CI run of the drawn core). gmin at 1e-11 instead of
  1e-12 lets dynamic gmin stepping complete, so every bench now starts from a
  true operating point rather than the fallback. The extra conductance adds
  at most about 33 pA a junction at 3.3 V, which only raises the power-down
  current read.
- With a 2 ps print step ngspice also limits its internal step to 2 ps. A
  10 ps step gave the same delay within 1 ps and ran 3.4 times faster.

Input pair layout
-----------------

- The first drawing of sawrx_pair failed the kit's DRC with four M1.b errors
  (space or notch under 0.18 um), one at each corner of the substrate ring
  (signoff run of signoff/sawrx_pair.toml, drc only). Each side of the ring is
  its own ptap1, and the PCell's Metal1 stops short of the piece's ends, so
  the corners were left as notches. The ring now carries a continuous Metal1
  band over the four pieces, and DRC gives zero errors.
- Our own wide-metal check found no pair at all on the first drawing, although
  the Metal2 column stripes (0.40 um wide) stand 0.48 um apart over 10 um. The
  separation check ran shielded, and each wide line shielded itself through
  its own copy in the full metal layer. With shielding off it reports 0.48 um
  on Metal2 (M2.e, at least 0.24 um), and the known-answer tests of every rule
  pass.
- LVS matched at the first try, with the substrate ring unlabelled. signoff
  gives the extracted substrate node (untied_substrate) a 1 mOhm path to
  ground in the simulated netlist, so the ring needs no VSS port and the
  schematic keeps its five ports.

- The substrate ring had no port, so the simulated netlists tied its node to
  ground through signoff's own path and assumed a tie the layout did not
  show. The ring now carries the label SUB on its Metal1 band, sawrx_pair has
  SUB as its sixth port, and the preamp ties it to VSS. DRC, LVS and the
  fault pass, the wiring stays 62 fF, and gm_supply reads 0.974 % (signoff
  run of signoff/sawrx_pair.toml). The delay is unchanged (tpd at slow,
  105 C, VREF 0.8 V, 1.2337 ns before and after).
- The kit's extraction leaves out n-well junctions, because Magic's tech file
  has no values for the n-well yet, so the common node of the pair carried
  only its 51 fF of wiring. The kit has no plain n-well diode either. The
  preamp now adds the pair's well (17.1 by 27.1 um, 463.4 um2 and 88.4 um)
  as the isolation box's n-well to substrate diode (ddnwpsub), which gives
  80 fF at 0 V and 46 to 49 fF from 1.7 to 2.2 V at tt (standalone AC run of
  the diode). At slow, 105 C, VREF 0.8 V tpd rose from 1.234 to 1.261 ns,
  all of it on the rising edge (1.2337 to 1.2608 ns, fall 1.2280 to
  1.2313 ns). At slow the DCD rose from 1.43 to 2.01 % UI to 3.45 to
  4.37 % UI over the four conditions of the row, the worst now at -40 C,
  VREF 0.8 V, while at fast, where the rise was the faster edge, it fell
  from 1.54 to 2.08 % UI to 0.21 to 0.91 % UI (signoff sim, extracted pair
  and bias). The rising output waits
  on the common node slewing up, as in the large-swing case of the review,
  and that node now carries about twice the capacitance. The model follows
  the slower edge: at slow its DJ on the long PRBS rose from 0.0163 to
  0.0474 UI and its 300 mV error from 6.93 to 9.30 % (model bench).
- Our rule script judged each edge piece of a wide line's neighbour alone, as
  the kit's deck does, so a 0.2 um Metal2 line with a 5 nm jog halfway along
  1.8 um, 0.22 um from a 0.5 um line, passed M2.e because neither piece was
  longer than 1 um. Each neighbour is now judged whole, and the faces of the
  wide line that it sees are joined before the run is taken. Both drawn
  cells read as before.
- The script also counted any P+ outside an n-well as a substrate tie, even
  a bare island with no contact. Only P+ with a contact on it counts now.

Bias layout
-----------

- The first drawing of sawrx_bias failed the kit's DRC with 13 pSD.b errors
  (pSD space under 0.31 um) between neighbouring PMOS in one well, placed
  0.6 um apart, because each PCell's pSD reaches 0.18 um past its active
  (signoff run of signoff/sawrx_bias.toml, drc only). The devices are now
  0.7 um apart.
- The same run found two M1.d errors (Metal1 area under 0.09 um2) on the
  leak devices, whose 0.3 um fingers leave a contact stripe of 0.16 by 0.3 um
  and a via pad of exactly 0.09 um2. Every stripe now gets a pad of 0.32 by
  0.32 um, also where it only joins two fingers. Spines and tracks that carry
  a single via were lengthened for M4.d and M3.d (0.144 um2).
- The first routing ran every track across the block to a column of spines
  beyond the widest row, at 0.3 um spacing. It gave 548 fF of wiring in all,
  82 fF on BP and 81 fF on BN (signoff extract, capacitance only), against
  the 10 fF and 8 fF wire loads of the schematic. Each spine now runs over the
  rows at the median of its stubs, the four bias lines keep a free track on
  each side, the power-down switches of BP and BN sit beside the cascodes,
  and the mirror rows are flipped so that the cascode drains of both sides
  meet in one channel. The wiring fell to 276 fF, with 28 fF on BP, 17 fF on
  BN, 16 fF on BPC and 14 fF on BNC.
- Of the 28 fF on BP, 16 fF belong to the rows themselves (an extraction of
  the rows alone), mostly the gates of the ten 10 um fingers of MP1 and MP2
  to their wells and sources, about 1 fF a finger. The routing adds about
  12 fF, so BP cannot get much lower in this floorplan.
- The receiver's line capacitance at tt, read from an AC source forced on each
  line at its operating voltage with the other blocks as schematics, fell
  from 278 to 255 fF on BP and from 210 to 176 fF on BN when the extracted
  bias replaced its schematic. The extracted devices carry pre_layout=0, so
  they drop the models' own estimate of layout parasitics, and that estimate
  is larger than what Magic finds.
- The extracted bias runs 1.5 % below the schematic (39.42 against 40.03 uA
  at tt, 29.55 against 30.00 uA at slow, 55.03 against 55.89 uA at fast,
  startup bench). R is drawn as two series strips of 14.25 um, and each strip
  adds two heads of 17.5 ohm to the 3.7 kohm body. The schematic with R
  written as the same two strips gives 39.44 uA at tt, so the heads account
  for all of it.

Short power-down and absent VDDIO
---------------------------------

- A PD pulse of 7 to 20 ns at fast, 105 C put a full pulse on OUT of the
  receiver with IN low (102 % of VDD), and the receiver with IN high took up
  to 29.5 ns to wake (pdpulse bench, extracted core, circuit before the
  change). PDH stops the core at once, but the start-up's sense node was
  discharged only by its 3.5 uA leak and was still high when PD fell. The
  kick stayed disarmed until the leak brought sense down, and meanwhile CSO,
  released with no current in the gain stage, sagged through the clamp stack
  below the shifter's trip. Pulses of 2 and 4 ns were clean because the core
  never stopped.
- An hv NMOS on PDH now grounds sense in every power-down, so the start-up is
  armed however short the pulse. It is drawn in the bias cell, which passes
  DRC, LVS and its startup row (5195 um2). With this change alone the same
  run gives 0.11 % of VDD and 5.52 ns.
- The CSO power-down switch now takes its gate from a hold node instead of
  PDHB. PDH sets the hold, and a copy of the gain stage's load diode releases
  it once the load leg carries current, so CSO stays high after PD falls
  until the bias runs. With the hold alone, on the old bias, the pulse falls
  to 0.12 % of VDD and the wake-up stays at 29.5 ns, so each change covers
  the fault on its own.
- With VDD up and VDDIO at 0 nothing drove the shifter's node X. It floated
  up and OUT sat at VDD (1.32 V at fast, 105 C and 1.2 V at tt, ioabsent
  bench with the old shifter). An inverter of VDDIO on VDD now flags the
  state and holds X low through an lv NMOS, and an hv PMOS gated by VDDIO
  lifts G to VDD so the load is off. Both inverter devices are hv because
  their gates see VDDIO. OUT now reads at most 0.011 mV and the VDD current
  at most 0.058 uA, both at fast, 105 C.
- The ioabsent bench did not reproduce the 15 to 21 uA of VDD current that
  the review saw at tt. On the old shifter it read 0.001 uA at tt and
  0.051 uA at fast, 105 C, because X floated all the way to VDD, where the
  inverter behind it draws nothing. Its OUT figure catches the fault.

Delay margin
------------

Every figure below is from the schematic at slow, 105 C, VREF 0.8 V, rising
input edge unless named otherwise. The experiments ran on copies of the tpd
deck that signoff wrote, with stage probes added, and each is named in
brackets. They are working runs and are not kept in the project. The starting point
already had the VREF filter, at 1.370 ns (base).

- The pair kicked VREF by 43 mV for a +/-100 mV edge and by 88 to 94 mV for a
  +/-200 mV edge at every corner (before_kick), through the gate charge of the
  VREF side of the pair behind 500 ohm and the pad's resistor. The top level
  now holds VREF on 4.8 pF of MIM capacitance behind a 10 kohm rppd. The gate
  moves by about 4 mV for a +/-100 mV edge, the pin by 0.7 mV for a
  +/-200 mV edge at tt (a1_kick) and by at most 1.0 mV over the three
  corners, and the delay fell from 1.466 to 1.370 ns (a1_stages).
- Narrowing the PRE window by raising the clamp replica currents four times
  (rest 0.21 V from balance instead of 0.26 V) brought PRE to its balance
  level 57 ps earlier but CSO to the trip 9 ps later, 1.389 ns (clamp4). The
  CS driver needs PRE well past balance, and the stronger clamps stopped PRE
  sooner. Reverted.
- A shifter with twice the load current and twice the input device gave
  1.393 ns (shift2). The larger input gate loaded CSO more than the faster X
  node gained. Reverted.
- A CS stage at 1.5 times the load current, with driver, limit and clamp
  scaled, gave 1.405 ns (load9). The wider driver added gate and Miller
  capacitance on PRE, and PRE crossed its balance level 44 ps later.
  Reverted.
- Wider clamp diodes for a lower CSO high level gave 1.379 ns rising and
  1.395 ns falling (clamplow), since their gates load CSO. Reverted.
- A five-unit tail with the mirror load widened to keep its density gave
  1.267 ns on both edges (t5l125p), but it puts 0.03 pF more gate on BP,
  which is at 0.29 pF of its 0.3 pF budget. Not taken.
- A larger balance capacitor (25 by 25 um) left the delay unchanged within
  10 ps (balcap). Not taken, because it would slow the balance node at
  wake-up.
- The limit device at twice its width (160 um, about 3.5 I_L) gave 1.224 ns
  rising but 1.394 ns falling (lim2). The driver's source sat lower, so at
  the balanced PRE level it carried more than I_L and the CS trip moved below
  the balance level. With the driver narrowed from 11.5 to 9.5 um the edges
  came to 1.280 and 1.289 ns (lim2d95). Kept.
- The shifter's second inverter and the buffer's first inverter only restored
  the polarity. LSO now carries the inverted data straight into the NOR, with
  a first inverter of 1/1 um, and the delay came to 1.201 ns rising and
  1.184 ns falling (short2b, then a2_tpd through signoff).

- The first VREF filter (10 kohm rppd, 4.8 pF) held the pin, but the pair's
  gate behind it still moved by 7.2 mV for a +/-200 mV edge at fast, 105 C,
  VREF 0.8 V, against 5 mV. With the pad's protection resistor and the
  500 ohm source in series its time constant was 69 ns at slow, -40 C, so a
  VREF that came up as PD fell left OUT wrong until 165 ns after PD fell.
  With 2 kohm and 9.6 pF the gate moved by 3.6 mV and the pin by 1.3 mV,
  but the same case settled only 114 ns after PD fell, because the pad's
  resistor charges the larger capacitor too. The filter is 0.5 kohm and
  9.6 pF: 3.5 mV at the gate, 2.4 mV at the pin, a correct OUT 74 ns after
  PD falls in that case, and 1.234 ns of delay at slow, 105 C with the
  extracted core (vrefkick and tpd at fast and slow, working runs of that
  case at slow, -40 C).
- A bench of that case (VREF ramping from 0 V as PD falls, two receivers
  and three pads) stalled in ngspice at tt and fast, with 'timestep too
  small' on the LOGIC supply's branch about 2 ns into the ramp, and crawled
  for more than 15 minutes at slow. A 25 ns ramp, a later PD edge and a
  20 ps maximum step did not help, and a looser abstol only crawled. It is
  not in the project, and the case is covered by the README's requirement
  that VREF is at its level before PD falls.

Large input swings
------------------

The runs of this section used the extracted pair and bias, at the corner
named, with a 60 fF capacitor on the common node standing in for the pair's
n-well junction, which the kit's extraction leaves out (swing bench, 1010
pattern at 400 Mb/s, unless another bench is named).

- The first swing deck printed its delays with ``.meas ... param`` lines and
  also wrote the waveform from a control block. ngspice ran the transient
  twice, once for the netlist and once for the block's ``run``, and the
  param lines failed on the second pass ('insertnumber fails'). The deck now
  runs the transient once from the control block and measures there.
- At +/-600 mV the DCD reached 18.6 % UI at slow, -40 C, VREF 1.25 V without
  the well capacitor (rise 1.268 ns, fall 0.803 ns) and 32.7 % UI with it
  (rise 1.600 ns, fall 0.783 ns). The common node follows IN down to about
  1.58 V, and on a rising edge it waits for the tail current to lift it by
  about 0.45 V before the VREF side conducts, while the falling edge gets
  faster with the larger overdrive.
- A capacitor from IN to the common node fixed the cold case but not the hot
  one. At 105 fF the DCD at +/-600 mV ranged from 0.2 to 6.4 % UI over the
  twelve corners and conditions, the worst at fast, 105 C, VREF 0.8 V
  (rise 0.599 ns, fall 0.760 ns). At 80 fF slow, -40 C, VREF 1.25 V read
  10.8 % UI, and at 125 fF fast, 105 C, VREF 0.8 V read 7.4 % UI (80 and
  125 fF as cparasitic stand-ins, 105 fF as cap_cmim). The hot
  corners carry more tail current, and at VREF 0.8 V the input device sits
  in triode with IN at 0.2 V, so the common node falls less there and the
  same kick overshoots. It was replaced.
- A 3 kohm resistor in series with a 110 fF kick brought fast, 105 C, VREF
  0.8 V to 3.5 % UI but slow, -40 C, VREF 1.25 V to 10.4 % UI, where the
  rising edge lost 80 ps. It was dropped.
- The kick now goes into the tail node, and the cascodes pass it to the
  common node. At 105 fF this gave 2.0 % UI at slow, -40 C, VREF 1.25 V
  against 5.0 % UI for the same kick on the common node, and after a
  falling edge the tail current is held back only until
  the tail node recovers (about 1 ns at slow, -40 C). At 80 fF the worst
  cases were 5.5 % UI at slow, -40 C, VREF 1.25 V and 5.5 % UI at fast,
  105 C, VREF 0.8 V. About 40 ps of the hot case came from the gain stage
  and the shifter, which favour the rising edge at fast, 105 C (stage
  probes, CSO to X).
- The high PRE clamp and its replica at 32 and 160 um instead of 12 and
  60 um, with a 100 fF kick, gave at most 4.96 % UI at +/-600 mV (fast,
  105 C, VREF 0.8 V) and 3.8 % UI at +/-200 mV over the twelve corners and
  conditions. At 24 and 120 um the hot case read 5.35 % UI. The margin at
  fast, 105 C, VREF 0.8 V is small, and that case moves with the well's
  real capacitance. Without the 60 fF the same circuit misses swing_dcd at
  VREF 0.8 V, 105 C (6.30, 7.38 and 7.50 % UI at slow, typical and fast),
  so the rows must be judged again once the well junction is in the
  netlist.
- With 20 mismatch samples at slow, VREF 1.25 V (make mismatch, with the
  60 fF), every sample of the 600 mV DCD stays within 10 % UI, the worst
  9.00 % UI at -40 C, but the mean plus three sigma reaches 12.11 % UI and
  misses the row swing_dcd_3sigma. The rising edge spreads with a sigma of
  74 ps against 29 ps for the falling one. The previous preamplifier gave
  22.4 to 44.1 % UI in the same run. The devices behind the spread were
  not examined, and the row stays as a listed miss.

The items below carry the pair's n-well junction itself (ddnwpsub,
463 um2) in place of the 60 fF. Their runs are in the swing bench's run
folders and in working copies of their decks with stage probes, on the
extracted pair and bias.

- With the well junction and the 100 fF kick, swing_dcd missed at fast,
  105 C, VREF 0.8 V (5.20 % UI, rise 0.602 ns, fall 0.732 ns), and the
  same case was the worst at slow (3.07 % UI) and typical (4.61 % UI).
  The falling edge is the slow one. At VREF 0.8 V, IN falls to 0.2 V and
  the input device goes into triode with its drain on the mirror diode, so
  the common node stops at about 1.10 V, only 50 to 90 mV above the mirror,
  some 300 ps after the input crossing. From then on the common node no
  longer discharges into the mirror diode, the mirror peaks at 1.08 V
  against 1.18 V at VREF 1.25 V, PRE falls through its balance level at
  1.2 V/ns against 1.5 V/ns, and the CS stage needs PRE about 0.19 V below
  balance before CSO reaches the shifter's trip (stage probes: PRE 270 ps,
  CSO 582 ps from the pad crossing at VREF 0.8 V, 252 and 522 ps at
  1.25 V). Because of the same floor the common node needs only 0.46 V of
  lift on a rising edge against 0.59 V at VREF 1.25 V, so the fixed kick
  overshoots and the rise is 55 ps faster than at 1.25 V. Returning the
  kick capacitor to VDDIO moved the falling edge there by only 8 ps (0.721
  against 0.729 ns), so the kick's pause of the tail current is not the
  cause. The case is still the worst one, at
  4.92 % UI after the changes below.
- With 20 mismatch samples at slow, VREF 1.25 V the worst 600 mV sample
  reached 8.89 % UI and the mean plus three sigma 11.39 % UI, missing
  swing_dcd_3sigma (mismatch sweep, swing bench, 100 fF kick). The rising
  edge is the spread one (sigma 76 ps against 43 ps), and its mean is
  52 ps later than without mismatch. To find the devices we shifted the
  threshold of one device at a time by plus and minus two sigma of the
  kit's mismatch model, through a source in series with its gate, in
  copies of the deck at slow, -40 C, VREF 1.25 V (117 devices, every
  device of the signal path and the bias except the power-down switches).
  The shifter's reference (xnref and xnmir, 0.5/0.5 um, and the lv load
  diode xpdio, 0.3/0.13 um) gave 40 ps of sigma in the difference of the
  two delays, the bias core 33 ps (most of it the halves of its NMOS
  mirror), the gain stage 28 ps (most of it the load leg xleg,
  5/0.5 um), the preamplifier 7 ps and the pair 1.4 ps, 60 ps in all. The bias core acts through the
  currents of every block. On the rising edge CSO reaches the shifter's
  trip only once PRE is within 40 mV of its clamped high level (1.330
  against 1.369 V), so the rise grows steeply when the PRE window moves
  down against the CS trip. Two sigma on one half of the bias core's
  NMOS mirror moved the balance node down by 23 mV and the rise up by
  55 ps, with the fall within 10 ps.
- The shifter's reference diode is now 2/2 um, its mirror eight such
  fingers and its load diode four of the load's own 0.6 um fingers, so
  the load still carries ten times the reference current by width, for
  40 uA more from VDD. The gain stage's leg is one whole bias unit (60 uA)
  and its load diode twice as wide, so I_L stays six times the old leg's
  current by width. The worst 600 mV sample fell to 7.10 % UI and the
  mean plus three sigma to 8.98 % UI (same sweep), and the nominal worst
  case to 4.92, 3.99 and 2.39 % UI at fast, typical and slow. The bias
  core's share is left, because the core is drawn.
- That reference put 36 um2 of gate on VR, which the 5.7 uA of xpref
  charges at wake-up, and the wake row rose from 13.81 to 23.23 ns at
  slow, 105 C, VDDIO 3.0 V (pulse_wake 23.24 ns), past the 13.84 ns whose
  double sets the sequencer's lowest wake count. With a 1/1 um diode and
  eight such fingers (9 um2 on VR) the same case read 12.41 ns, but the
  600 mV mean plus three sigma rose to 9.99 % UI (worst sample 7.26 % UI)
  and tpd_3sigma read 1.479 ns (mismatch sweep). With four times the
  reference current (xpref 2/8 um), a 2/2 um diode and a mirror of two
  such fingers (12 um2 on VR) the wake deck read 11.04 ns at slow, 105 C
  and 11.30 ns at slow, -40 C, VDDIO 3.0 V, but swing_dcd_3sigma missed
  at 10.46 % UI (worst sample 8.63 % UI) and tpd_3sigma read 1.496 ns.
  Why the larger reference current spreads the delay more was not
  examined. The 2/2 um reference with eight fingers is kept, and the
  longer wake-up stays open. The wake rows hold (100 ns), and twice
  23.23 ns is 46.5 ns, which the default wake count of 80 ns covers, but
  the sequencer's check of 27.7 ns no longer matches twice the worst
  wake-up.
- A 90 fF kick (7.6 by 7.6 um) with the bias changes gave 4.57 % UI at
  fast and 3.55 % UI at typical, but the 600 mV mean plus three sigma rose
  to 11.24 % UI (worst sample 8.94 % UI) and missed swing_dcd_3sigma. The
  kick stays at 100 fF.
- A 10 fF cap_cmim from IN to PRE brought fast, 105 C, VREF 0.8 V to
  0.605 and 0.718 ns, but it sped the falling edge more than the rising
  one at each of the three conditions run, and slow, -40 C, VREF 1.25 V went from 0.887 and 0.833
  to 0.868 and 0.784 ns (3.4 % UI). Dropped.
- The balance node ripples by 51 mV at slow, -40 C and 92 mV at fast,
  105 C with the data. Holding it on a 100 pF stand-in moved no edge by
  more than 7 ps, so it is not the cause and was left as it is.
- The kick through a series hv PMOS held on (gate at VSS), meant to
  weaken it where the mobility is low, gave 2.8 % UI at fast, 105 C, VREF
  0.8 V with a 5/0.5 um device, but slow, -40 C, VREF 1.25 V went to
  0.980 and 0.824 ns (6.2 % UI), and 10.2 % UI with 2/0.5 um. The cold
  rising edge needs the kick within the input edge. Dropped.
- The PRE window moves the balance of the two edges at every corner
  alike. The high clamp's sink at 0.5/4 um (half the current, so a higher
  clamp level) slowed the falling edge by 35 to 40 ps (fast, 105 C, VREF
  0.8 V at 6.73 % UI). At twice the current (1/2 um) with a 110 fF kick the
  600 mV rows came to at most 3.09, 1.96 and 3.56 % UI at fast, typical
  and slow, and the 600 mV mismatch to 6.68 % UI worst and 8.36 % UI at
  three sigma, but tpd at slow, 105 C, VREF 0.8 V rose from 1.276 to
  1.341 ns on its rising edge, past the 1.30 ns that the delay margin
  keeps. At 0.7/2 um with a 105 fF kick tpd read 1.302 ns and the hot
  600 mV case 4.15 % UI. The sink stays at 0.5/2 um and the kick at
  100 fF, so the hot case keeps 4.92 % UI. A low clamp source at 2.5/2 um
  (a lower low clamp) gave 3.67 % UI in the hot case and 3.30 % UI at
  slow, -40 C, VREF 1.25 V, with the rising edge the slower one there. It
  was not carried further.

Mismatch
--------

- With mismatch at slow the rising edge spreads by 79 to 92 ps of sigma, and
  the worst of 20 samples reached 1.295 ns at 105 C and 8.36 % UI of DCD at
  -40 C (make mismatch). Both limits hold, but the mean plus three sigma
  of the DCD leaves only 1.2 % UI to its limit. Switching off the mismatch of one
  group at a time in the worst sample showed the pair, the gain stage, the
  shifter and the PRE clamps each moving the rising edge by 30 to 60 ps, so
  no single device explains it. Two quick
  resizings of that sample did not help: the shifter's load and its diode at
  twice the length and width gave 1.387 ns rising (s16_shiftl, the longer
  load adds capacitance on X), and the clamp sink at 1/4 um instead of
  0.5/2 um gave 1.291 ns (s16_sink). Neither is in the circuit.

Verilog-A model and its fit
---------------------------

- The first long model PRBS (1016 bits of PRBS-7, 2.54 us, pads kept, step
  limit 10 ps) took about 7 minutes at tt (model bench, first tt run), most of
  it in the two pad cells. A 200 ns piece of the same deck with a 20 ps
  step and a 100 ps step limit ran in 7.3 s against 34 s, and its DJ read
  0.0385 UI against 0.0373 UI. The long PRBS and the transistor eye deck now
  both use that step limit, and the whole model bench takes about 3.8
  minutes at tt.
- With one PRE capacitance for both edges the model missed the falling
  delay at 100 mV by 5.8 % at tt (rise 3.2 %), because the transistors' fall
  delay grows faster towards 50 mV (26.1 ps V in 1/overdrive against 18.8 ps V
  for the rise). The model now takes its PRE capacitance from the direction of
  the preamp's drive, and each edge is fitted on its own. The next tt run
  read 0.29 % on the rise and 2.52 % on the fall.
- The first gain stage was a plain pole towards its tanh target. Its memory
  of earlier bits gave the model 0.0325 UI of DJ on 1016 bits at tt, against
  0.0111 UI on 127 bits of transistors at tt (eye bench), and 0.072 UI at
  slow. A slew-limited stage (rate tanh((target - x)/k)/T) left the
  operating point singular at the gain node, because Newton ran away where
  the rate saturates (the node read 1e11 in a bare operating point). An
  algebraic limit with a 2 % linear share converged alone, but behind the
  pads the transient operating point then failed with 'timestep too small'.
  The stage is now a pole towards three times its clamp level with a
  softplus clamp, as PRE has, so every edge starts from the clamp. Its DJ
  reads 0.0063 UI at tt and 0.0163 UI at slow, and tpd_error_pct 2.64 % and
  1.91 %.
- Above 200 mV the transistors' rising delay grows again, to 0.942 ns at
  500 mV at tt and 1.207 ns at slow (agreement run, extracted core), while
  the model's keeps falling. At 500 mV the model's rise is short by 15.5 %
  at tt, 20.4 % at slow and 6.6 % at fast. Below 200 mV both edges agree
  within 3.3 %. Not mended: the model is fitted and judged up to 200 mV, and
  the cause (probably the pair's common source slewing up on the tail
  current) was not checked.
- The first run of the stepped delay deck stopped with "Cannot compute
  substitute" at the test fixture's VREF source, because the fixture reads
  the parameter vref and the new deck did not define it. The deck now sets
  vref as the single-overdrive deck does (model bench, tt, working run).
- The stepped deck times 100, 300 and 500 mV in one 90 ns run. On
  transistors it matches the single-overdrive decks of the agreement run
  within 0.1 % (rise at tt: 0.8448 against 0.8454 ns at 300 mV, 0.9411
  against 0.9418 ns at 500 mV), and the 100 mV delays are unchanged
  (0.9372 and 1.0049 ns). It adds about 20 s to the bench at tt, which now
  takes 4.0 min on one thread.
- At 500 mV the model's rising delay is short by 15.4 % at tt, 20.4 % at
  slow and 7.9 % at fast (tpd_500_error_pct). No row holds it. At 300 mV the
  worse edge is off by 3.8 %, 6.9 % and 3.5 %, held by model_tpd_300.
- The model's gm read from PRE for a DC step of IN about its trip is 0.07 %
  below the fitted line at every corner, because the PRE clamp draws a small
  share of the preamp current. A copy of the model that reads VDD in place of
  VDDIO in its gm line gives 685.3 uS at every VDDIO at tt, 2.67 % from the
  transistors' 704.1 uS at 3.6 V, so model_gm fails on it. A copy with the
  sign of input_offset swapped reads +0.5 mV against -0.5 mV, so
  model_offset fails on it at tt (standalone decks, working runs).
- In the model bench at tt on patched copies of the tree (candidate patches
  kept outside the project), the VDD slip gives gm_difference_pct 2.67 %
  and the swapped offset sign offset_difference_mv 1.0 mV, so model_gm and
  model_offset fail, and model_defaults fails on both (2.30 % and 2.86 %).
  The level-shifter fault still fails model_eye_dj (0.302 UI) and also
  model_defaults (120 %, the offset moving from -0.5 to +0.1 mV)
  (runs fault_model_gm_supply, fault_model_offset_sign and fault_tt).

- With the pair written as two square-law devices on a common node of
  fixed capacitance (100 fF, the extracted pair and its well), the model's
  rise at 400 mV was already slower than the transistors' at slow, 105 C
  (1.124 against 1.077 ns), so a fit of that capacitance had nowhere to go,
  and the 600 mV error was 12.9 % with a DJ difference of 0.035 UI on the
  500 mV PRBS. The input edge also reaches the common node through the IN
  side's gate capacitance, which lifts the node before the tail current
  does. A fitted coupling from IN to the common node (27 fF there) brought
  the 600 mV error to 7.9 % and the DJ difference to 0.015 UI (model bench,
  slow, 105 C, working runs on the circuit before the large-swing change).
- With the pair's well junction in the preamp, model_defaults missed at tt
  (14.1 % against at most 2 %, model bench in ``make sim`` on a fresh clone),
  because the tt fit moved. The fit now gives a rise capacitance of
  94.25 fF (default 109.74 fF), a rise time constant of 2.738 ns (default
  2.477 ns), a fall capacitance of 147.99 fF, a fall time constant of
  2.321 ns and a wake time constant of 4.636 ns, with gm, its slope and the
  offset unchanged. Not mended on this branch: the model's defaults must
  take this fit. Every other model row held at tt, slow and fast.
- The eye height was read at one phase, the eye's centre, of a rail-to-rail
  OUT, so it read 100 % even at 0.150 UI of DJ and could only fail once a bit
  was wrong. It is now the lowest one less the highest zero anywhere within
  0.4 UI of the centre, which lies midway between the latest crossing and
  the earliest next one. On a synthetic PRBS with 0.3 UI of DJ it reads 0 V
  with no wrong bit, while the old figure still read the full swing. Read
  again from the waveforms of signoff sim runs, the transistor eye at tt
  gives 99.87 % (eye bench before the well diode), and the model eye at slow
  97.79 % before the well diode and 94.94 % after it, where the centre alone
  gave 100 % in both. The model eye at fast gives 99.45 % after it. A
  window of 0.45 UI either side, the whole width that the DJ bound leaves,
  read 77.8 % on the model at slow before the well diode, whose DJ was
  0.016 UI, so the window leaves 0.1 UI for the edges. With 60 ps edges the
  height falls below 80 % at about 0.19 UI of DJ (synthetic PRBS).
- With the tail kick in the preamp, the coupling from IN to the common node
  fitted to 64.8 fF on the 400 mV rise, and the model's rise grew again above
  300 mV (0.815 against 0.705 ns at 600 mV) while its fall was 9 % long there,
  so tpd_600_error_pct read 15.5 % (model bench, tt, 25 C, extracted pair and
  bias, a working run). A plain capacitor lifts the node on both edges, but
  the drawn kick reaches the node only through the tail node and the
  cascode, which pass a rising kick and cut off on a falling one. The refit
  at 50 and 200 mV after the coupling fit also left the 400 mV rise 6.2 %
  off. The model now has a tail node kicked from IN and a square-law
  cascode into the common node in place of the coupling.
- With that tail node (200 fF, cascode overdrive 0.2 V) and the kick fitted
  on the 400 mV rise, the 600 mV rise was still 15.0 % long, and a fit that
  took turns between the kick and the delays at 50 and 200 mV did not
  close. Once the node is lifted the 400 mV rise hardly moves with the
  kick (0.762 ns at 253 fF, 0.748 ns at 840 fF), each refit undid the kick's
  step, and the fall fit swung until the 400 mV fall read 0.455 ns. The kick
  is now the drawn 100 fF and is not fitted. A cascode overdrive of 0.1 V,
  as the cascodes run near weak inversion, passes the kick on within about
  0.1 ns and brought the 600 mV rise from 8.2 % to 2.8 % long (model runs on
  the transistor figures of that run, tt, 25 C).
- Fitted at 50 and 200 mV, the model then held every delay within 8.2 %,
  but dj_500_difference_ui read 0.0215 UI (model 0.0026 against 0.0240 UI).
  The transistors' fall is about 45 ps longer than their rise at 500 mV,
  and that difference is most of their large-swing DJ, while the model's
  two edges were within 7 ps of each other there. A fit at 50 and 400 mV
  gave 0.0063 UI and every delay within 3.5 % (same runs).
- Fitted at 50 and 400 mV, the model's rise at 600 mV was 6.9 % long at tt,
  105 C and 7.9 % at fast, 105 C, because the transistors' rise falls by
  70 ps from 400 to 600 mV there and the model's by 20 ps.
  dj_500_difference_ui read 0.0223 UI at tt, 105 C and 0.0192 UI at fast,
  105 C (model bench, a working run). A cascode overdrive of 0.05 V, with or
  without a 100 fF tail node, left the 600 mV rise 7.4 and 7.0 % long and
  the DJ difference at 0.025 and 0.024 UI (model runs on the transistor
  figures of that run, tt, 105 C), so the kick's speed is not what limits
  the model there. The fit now takes 50 and 500 mV, which gave 0.0114 UI
  and the 600 mV rise 4.1 % long in the same runs.
- The model bench stopped at slow, 105 C with no figure, because the model's
  gm deck swept a single point. Its two points were a step apart about the
  trip, with both ends printed to six digits, and the printed span came out
  just under one step. The sweep now ends half a step past its second
  point, and a test checks that two points remain over a fine grid of trips.

Wake-up sequencer and flow
--------------------------

- The plan's WAKE_CYCLES of 44 gives 110 ns at 400 MHz, past the 100 ns
  wake-up that the specification guarantees, so RDY would come after the
  time that a user may rely on. The count must lie between 25.4 ns (twice the
  12.7 ns worst wake-up on transistors, slow, VDDIO 3.0 V, extracted core)
  and 100 ns. The default is 32 cycles (80 ns), which holds both bounds for
  clocks from 320 MHz to 1.26 GHz.
- The first flow run stopped in synthesis because the flow looks for Yosys
  and OpenROAD beside its own folder, which a copy in a run folder does not
  have. The script now passes YOSYS_EXE, OPENROAD_EXE and OPENSTA_EXE from
  PATH and stops if one is missing.
- Synthesis then missed platforms/common/lcu_kogge_stone.v, because the copy
  held only the Makefile, scripts and util. The copy now links the platforms
  folder (570 MB, read only) instead of copying it.
- ABC got a clock period of 0 ps, because the platform reads the period from
  a line "set clk_period" or a "-period NUMBER" in the SDC, and ours used a
  variable of another name. The SDC now sets clk_period.
- OpenSTA's worst_slack_cmd returns seconds (9.88e-10 for 0.988 ns), which
  the first bench printed as ns. The STA script formats slack in the
  library's time unit (ns) with format_time.
- The Icarus reset test counted every sample as unknown, with PD at 1 and RDY
  at 0. Icarus 13.0 returns 1 for $isunknown on a concatenation of two known
  variables ({1'b1, 1'b0}), though not on either alone. The test checks the
  reduction XOR of the outputs against 'x instead, and a copy of the RTL
  whose RDY is not reset shows 20 unknown samples.
- ngspice writes its "Reference value" progress lines without a line break,
  so the first line that vvp printed through d_cosim was glued to one of
  them. The testbench writes its figures to a file of its own
  (logic_bench.txt in the run folder).
- A power-down while waking, a request during reset and a reset from
  operation all pass on the first run. Four RTL slips were planted in
  working copies of the RTL, and each is caught. RDY one cycle early
  gives 3 failures (the wake count, once per wake-up), RDY not cleared at
  power-down 51 and PD reset to 0 gives 32 in the logic bench, and RDY not
  reset gives 20 unknown samples in the reset test.
- A core drawn as 100 um square came out 99.8 um by 94.5 um, because the
  floorplan snaps its corners inward to the sites and rows (IFP-0028). The
  core is now drawn from 20 to 126 um and comes out 105.6 um by 102.1 um,
  which the power ring needs. Setup slack moved from 0.988 to 1.014 ns
  (two working flow runs).
- The clean run of the fault check (a working run of the logic bench
  at 17:05) counted 83 failures: 80 wrong bits, all OUT high where 0 was
  sent, and RDY early at all 3 wake-ups because OUT never matched 8 bits in
  a row. That run compiled model/sawrx.va between two edits of its fit. With
  the model as it stood at 17:06 the bench passes again (0 failures in a
  working run), and the sequencer was not changed. The bench
  therefore also flags a receiver model that misses its data.
- A reset that waits for a clock edge passed both RTL benches. With the
  asynchronous clear taken out of ``reset_sync``, the logic bench gave 0
  failures and the reset test 0 unknown outputs (review run
  syncrelease), because both sampled only just after clock edges
  and the clock ran through every reset. The reset test now also asserts
  rst_n 20 times from operation at a random phase, with the clock stopped for
  every other one, and checks PD high and RDY low 1 ps after each of the 22
  falls of rst_n. A wrong known level counts into logic.failures and an
  unknown one into logic.unknown_outputs. The same copy now gives
  failures = 21 and unknown_outputs = 1 (the power-up reset, with PD still
  unknown 1 ps after rst_n falls), and misses logic_bench and logic_reset
  (a working run, RTL and the receiver model at tt).
- A missing request synchroniser passed the logic bench, with 0 failures in
  180 bits (review run mutants/nosync), because the bench accepted either
  level of PD for 3 cycles after a request edge. The bench now checks at
  each of the 4 request edges that move PD that PD has kept its level at the
  first clock edge after it and has changed by the third, and fails if it
  checked any other number of edges. With ``request = wake_req`` it gives
  failures = 4 (all 4 at the first clock edge) and misses logic_bench (a
  working run).
- WAKE_CYCLES was not bounded at elaboration. With 8, Icarus built a
  sequencer whose RDY rose 20 ns after PD fell (review run props). The RTL
  now has a CLOCK_PERIOD_PS parameter (2500, the SDC's clk_period) and stops
  elaboration with an error when WAKE_CYCLES times CLOCK_PERIOD_PS lies
  outside 25.4 to 100 ns. Icarus refuses 8, 10 and 41 cycles and a 5000 ps
  period with 32 cycles, and takes 11, 40 and 20 cycles at 5000 ps (pytest
  in tests/test_logic.py). Yosys stops on 8 as well (a working run). With 0,
  Icarus prints the bound's error and then still aborts on its own cast
  assertion.
- The logic bench's test of RDY rising before OUT settles used WAKE_CYCLES
  = 3, which the bound now refuses. Its RTL slip now compares the count
  with 2 instead, so RDY still rises 3 cycles after PD falls, and the test
  still sees early_rdy at every wake-up.
- After the new bound, the planted fault_logic patch applied with an offset
  of 5 lines. Its hunk header now matches, ``patch -p1 --dry-run`` applies it
  cleanly in a copy, and the logic bench still gives failures = 3 and
  wake_ns = 77.5 on it (a working run).
- The routed sequencer is unchanged by the bound (43 cells after synthesis,
  as in a working run). Setup slack is 1.014 ns, hold slack 0.0733 ns, with
  0 routing violations and 0 gate-level unknown outputs, and the gate-level
  reset test gives reset_failures = 0 in 22 resets (run flow, routed
  netlist).

- With the wake-up rows at -40 and 105 C, the worst wake-up is 13.84 ns at
  slow, 105 C, VDDIO 3.0 V (pdpulse and wake benches, extracted core), above
  the 12.7 ns from which the sequencer's lower bound of 25.4 ns was taken.
  The bound became 27.7 ns.
- An input edge 27.7 ns after PD fell, at that bound, was delayed by
  1.550 ns at slow, -40 C, VREF 1.0 V after a long power-down (scratch
  deck, extracted core, before the gain stage's mismatch change), and by
  1.438 ns at 35 ns. At wake-up the balance node lifts high_gate through the
  gate of the 160 um clamp replica to about 1.09 V, and the 2.5 uA sink
  needs some 70 ns to bring it back to 0.37 V, so the high clamp holds PRE
  high and the falling edge is late. A 300 fF cap_cmim from high_gate to VSS
  kept the lift below the settled level and gave 1.13 ns at 27.7 ns, but
  the replica then charged it from the balance node, which lagged, and with
  the balance source doubled to 20 uA the receiver with IN low put a full
  pulse on OUT at wake-up at slow, 105 C (pdpulse with the edges at 27.7 ns,
  104 % of VDD), while -40 C was clean. The circuit was left as it was, and
  the sequencer's lower bound was raised to 40 ns, where the pdpulse bench
  times the first edge (1.37 ns at slow, -40 C).
- The larger reference of the level shifter, sized for mismatch, made the
  worst wake-up 23.23 ns at slow, 105 C, VDDIO 3.0 V (wake bench, extracted
  core), because its 36 um2 of gate on VR charges slowly at wake-up. The
  sequencer's lower bound is twice that, 46.5 ns, so Icarus refuses 18
  cycles at 2500 ps and accepts 19. The pdpulse bench still times the first
  edge at 40 ns, earlier than RDY can rise.

Hysteresis and differential input
---------------------------------

The runs of this section used the extracted pair and bias with the other
blocks as schematics, in scratch copies of the offset, tpd and pdcurrent decks
(``signoff sim`` on 2026-12-26). They are working runs and are not kept.

- The first small pairs fed PRE from one side and the mirror diode from the
  other. Their standing current raised the mirror diode's level against the
  gain stage's fixed trip, so every code moved the centre of the loop (code
  10 at tt tripped at -3.5 and -37.3 mV, centre -20.4 mV). One side now feeds
  the mirror diode and the other is taken off it by an NMOS mirror of its
  own, so only the difference reaches the load. The centres then sit within
  0.7 mV of code 00's.
- A first feedback drove both tap inverters from OUT, about 3 fF, and the
  code 00 delay at slow, 105 C, VREF 0.8 V rose from 1.276 to 1.299 ns.
  OUT now drives one minimum inverter, and the delay read 1.285 ns, of which
  about 6 ps is the VREF switch and 3 ps the small pairs' drains on the
  mirror node.
- pd_no_float read 423 mV at fast, -40 C: with the divider's foot open both
  taps rest at VDD, and HB lay between two off devices. After HB was held
  to VDD, the take diode of the small pairs, which carries no current in
  power-down, read 16.5 mV between histories. Both are now held, and the row
  reads 2.4e-6 mV again.
- With a 300 ohm VREF switch the pair's gate kicked by 13 mV (review finding
  D3). The switch is 80 um a device, and the gate reads 4.45 mV at fast,
  VREF 1.25 V for a ±200 mV edge.
- In the differential mode at ±500 mV a leg about 1.25 V, the DCD read
  12.3 % UI at slow, -40 C. The IN edge kicks the tail node and INB's does
  not, so one edge was favoured. Without the kick it read 0.7 %, and with an
  INB switch four times wider 9.4 %. A matching 100 fF kick from INB,
  closed in the differential mode only, brought it to 4.2 % but added 43 to
  104 ps to the differential delay at tt (INB then carried 100 fF more), and
  the delay at ±50 mV a leg read 1.457 ns at slow, 105 C. The IN kick now
  has a switch that opens in the differential mode, and the capacitor grew
  from 100 to 110 fF for the switch's junction. The differential delay reads
  1.410 ns there and the DCD at ±500 mV a leg 1.36 % at slow, -40 C. The
  single-ended swing_dcd moved from 2.39 / 3.99 / 4.92 % UI (slow, typical,
  fast, worst of each) to 4.58 / 2.31 / 3.78 %.
- The CI run of 97e7cae read gm_supply 2.54 % at fast, 105 C, against 1.20 %
  before the modes. The gm bench tied the preamp's HA and HB to 0 V, and the
  small pairs' mirror-side devices then conducted from the mirror node, whose
  gate-drive they see from their drain. In the receiver those gates sit at
  the taps (0.47 and 0.80 V at fast, 105 C), where the same devices carry
  12 pA. The gm decks now tie HA and HB to VDD, and gm_supply reads 1.20 %
  at fast again (the gm bench at fast alone, after that run).
- In the CI run of 97e7cae the planted fault fault_circuit_model (the
  shifter's load drawn 1.3 um long) was not judged caught: at slow its model
  bench stopped, because the offset deck's DC sweep of the faulty receiver
  stopped with "timestep too small" at 0.27 mV, at the bias well diode, and
  that run gave no value. At tt and fast the fault raised model_eye_dj to
  0.353 and 0.288 UI against the bound of 0.1. Three attempts on the
  faulty receiver's offset deck at slow, each a copy of the deck that run
  wrote, stopped at the same point: the DC iteration limit at 1000, a
  1e12 ohm shunt on every node, and 100 gmin and source steps. The item
  stands in signoff/pending. The same deck runs at every corner on the
  receiver without the fault.
- DC sweeps of a code with hysteresis stopped with "timestep too small" at
  one sweep point, where the trip jumps. Raising the DC iteration limit let
  every sweep finish: 500 in the width runs, 1000 in the transfer curves of
  ``make modes``, where 500 still stopped at slow, -40 C on code 10. The hys
  bench reads the widths from slow transient ramps instead.

Datasheet
---------

- signoff writes "schematic" in the netlist column of values.csv, and "met on
  the schematic" in table.md, for every row of ``signoff/sawrx.toml``,
  although its benches simulate the extracted sawrx_pair and sawrx_bias. It
  does so whenever any block of a bench has no layout (clean-clone CI run of
  commit 4d32388). The generator reads the run's ``netlists/`` folder, where
  an extracted cell is ``CELL.spice`` and a schematic one
  ``CELL.schematic.spice``, and gives these rows the source "extracted core".
- The first delay plot (7 by 3 inches at 100 dpi) came to 63 kB against about
  60 kB, from made-up agreement tables. At 6.4 by 2.8 inches with the PNG
  optimised it is 53 kB.
- The agreement writer folds the eye and sorts its points by position, so
  the rows of eye.csv are no longer in time order and a line plot zig-zags
  across the eye. The eye is drawn as points.

Project commands
----------------

- ``make sim`` on a fresh clone finished in 8 seconds, measured nothing and
  exited 0. Its benches need the drawn cells, but the targets depended on the
  stimulus and the model only, and each failure was turned into a line of
  text. The targets now draw the cells first, take the bench list from
  ``signoff/sawrx.toml``, keep each bench's exit status, and fail once every
  bench has been printed.
- The first ``make -j 2 sim`` on a fresh clone with an empty HOME ran every
  bench, and only the flow bench failed: the flow's own make joined the outer
  make's jobs through MAKEFLAGS and stopped with no rule for its floorplan
  constraints. The same bench passed under a plain ``make sim-flow``, and
  failed again from a two-job make with nothing else changed. The sim
  targets now clear MAKEFLAGS for signoff.
- Under ``make check PYTHON=build/venv/bin/python``, as CI calls it, 27
  tests of the Makefile failed, while pytest alone passed them. The outer
  make passed its relative PYTHON through MAKEFLAGS to the make that each
  test starts in a copy of the project, where that path does not exist. The
  tests now start their make without the outer make's variables.
