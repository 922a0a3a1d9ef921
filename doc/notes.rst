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
- With a 2 ps print step ngspice also limits its internal step to 2 ps. A
  10 ps step gave the same delay within 1 ps and ran 3.4 times faster.
