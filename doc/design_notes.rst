Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures name the bench and
corner that gave them. A "block bench" is a scratch testbench of one block from the design phase,
which is not kept in the project. A "scratch run" is a copy of one of the project's benches with one
change, run by hand and not kept. The other benches are the project's own.

Load
----

- **Lo-range IF pole under 6 MHz at the hot, low-supply crossing.** With RL of 23.0 kohm at lo, the pole
  was 5.83 MHz at ss, res high, 85 C and 1.62 V, because res_high_po reads about 17% high there. The
  extra lo-range segment was shortened from l = 69.6 um to 65.2 um, which gives 22.0 kohm at tt and a
  pole of 6.11 MHz at that crossing. This costs about 0.4 dB of lo gain against the plan's 23 kohm and
  gives 34 mV more IF headroom at lo (block run of tansy_load with ideal sinks).
- **Leakage of the RANGE inverter.** At L = 0.15 um the inverter drew 52 nA at fast_hot through its off
  PMOS. Both devices were lengthened to L = 0.5 um, which brings it to 4 pA.
- **Bypass switch resistance.** A 20 um PMOS bypass gave 165 ohm and RL of 6.87 kohm at hi. Widening it
  to 30 um gives 97 ohm at tt and keeps RL within 2% of its resistor value at every corner.

Core
----

- **Switches in triode.** The first quad used W 36 um and then W 16 um switches at L 0.15 um to meet
  the plan's Vgs budget at slow_cold. With the LO swinging rail to rail, the on switch's Vds is its
  Vgs less the load drop of 0.7 to 0.82 V, so a low-Vgs switch sits in triode and stops commutating.
  Gain at lo fell to 11.4 dB at tt with W 36 um and to 5.4 dB with W 16 um at ss, 85 C, 1.62 V with
  res high (block bench with an ideal trapezoid LO). The switches are now W 4 um, L 0.25 um, which gives
  15.5 dB at tt lo and 11.0 dB at that crossing in the same bench. The plan's budget of Vgs at Id/2 of
  0.65 V or less cannot hold together with its 0.7 V load drop, so headroom is judged by the least Vds
  of M1 and M2 over the LO period instead. Each gate is now about 5 fF, well under the 40 fF budget.
- **PMOS mirror starved.** The replica feed mirror at W 4 um, L 2 um needed about 1.4 V of Vsg, and its
  gate sat at 0.15 V at slow_cold. It was widened to W 16 um, L 1 um.
- **Tail current 6% low.** The reference diode sat at 0.67 V while TAIL sits near 0.21 V, and the
  legs' output conductance took 6% of the current. The diode now closes through 37 kohm of res_high_po,
  which holds its drain near the level of TAIL.
- **TAIL at 0.30 V at lo with a fixed replica current.** The replica's current is now steered. 3 uA
  always flows into VB, and 7 uA goes to VB at hi and to the tail-level resistor at lo, so TAIL stays
  near 0.21 V in both ranges.
- **Replica on a resistor.** A replica fed by a current source and standing on a saturated tail unit
  leaves the node between them undefined. The replica stands on a 20 kohm res_high_po instead, which sets
  TAIL about 0.21 V.

- **Gain margin thin with Rs at 500 ohm.** gm Rs near 1.05 held IIP3 near -0.7 dBm, far past the
  -14 dBm limit, and left 10.37 dB at fast_hot hi and 10.20 dB at ss, res high, 85 C, 1.62 V. Rs is now
  360 ohm (l 1.9 um at w 2.85 um) and the replica's ten copies follow it, so VB still tracks the pair.
  Gain at fast_hot hi rose to 11.62 dB on the schematic with wire estimates and 11.59 dB on the
  extracted core (conv), and IIP3 stays between -2.3 and -5.1 dBm at tt, slow_cold, fast_hot and the
  hot res-high crossing (runs/twotone.txt).
- **Frozen T/2 state starved.** The first noise bench froze all four gates at 0.6 of VDD. The D1 and D2
  levels that the circuit really has at the crossing instants need 0.86 to 0.91 of VDD on frozen gates,
  because D1 and D2 do not follow the crossing quasi-statically (at tt D1 falls from 0.76 V to 0.61 V
  at the crossing instant and reaches 0.53 V about 100 ps later). The bench now finds that level from
  its own settled transient and fails when the quad cannot carry the tail there.
- **Transconductor sources not reachable on the extracted core.** conv read the Vds of M1 and M2 from
  ``xdut.xcore.xgm.s1``, which the extraction names ``xgm_s1``, so every conv run on the drawn core
  stopped with "vector xdut.xcore.xgm.s1 is not available". S1 and S2 are now ports of tansy_gm, so they
  are nets of tansy_core under the same name in both netlists.
- **Runs with neither wire estimates nor extraction.** Between the removal of the core's wire
  estimates and the layout key in the configuration, runs simulated a bare core. Such runs are not
  quoted anywhere. The layout key is in signoff/tansy_mixer.toml and benches/crossings.toml, and a
  ``--schematic`` run now lacks the core's wiring and says "Schematic of tansy_core" on its last line.

LO driver
---------

- **Duty of 60 to 80% with the pre-driver trip below the squarer bias.** With the LO running, the mean
  of the squarer's clipped output rises 0.1 to 0.28 V above its resting bias, away from a trip point
  placed below it. The trip point now lies above the bias, so the pre-driver rests low with no LO and
  the gates rest at VDD.
- **Phase margin of 53.9 degrees at fast_hot.** The first pre-driver's trip point did not track the
  squarer's bias, so at fast_hot it sat at mid-rail with no LO (734 uA drawn, gates at 1.3 to 1.4 V)
  and loaded the squarer with a Miller capacitance that put a second pole near 60 MHz. The pre-driver
  is now a scaled copy of the squarer (PMOS twice as wide on a sink 2.75 times as strong), so its trip
  point follows the squarer's bias over process and it rests at a rail. The margin is now above 90
  degrees at every corner (loop bench).
- **Squarer near 1 uA at slow_cold.** Vtn + |Vtp| exceeds 1.62 V at slow_cold, so the first squarer, an
  inverter starved at its NMOS, ran in weak inversion and barely swung. It is now a PMOS gain stage on
  a constant 20 uA sink, which also made a 0.2 V LO switch the chain at slow_cold.
- **Flat trim step between codes -1 and 0.** One enable-switch size for every leg dropped more voltage
  in leg 4 and broke the binary weights. Each enable switch now scales with its leg.
- **Pair B's trim step as large as pair A's.** Each trim leg had its enable switch between the leg and
  the starve node, so an enabled leg hung its drain and channel charge on that node, and the charge
  dumped into the output at each edge set most of the step. With the legs' current turned off and the
  switches still toggled, 40% of the step remained (0.24 ps of 0.62 ps at tt, block deck), and pair B's
  longer legs carried more charge than pair A's. The enable switches now sit between the rail and the
  leg, so every leg drain stays on the starve node whatever the code and the step follows the leg
  current. Pair A's unit is eight fingers of 0.42 um at L 0.5 um and pair B's one finger at L 0.75 um,
  which gave a step ratio of 0.107 at tt in the lowave bench before the sink line was decoupled. After
  that fix the recorded ``make lowave`` run gives 0.095 at tt, 0.079 at slow_cold and 0.093 at fast_hot
  (runs/lowave.txt), short of one eighth, so the weights stay open.
- **Device of zero width.** A subcircuit parameter named sd collided with the kit's instance parameter
  sd and gave a device of zero width. The parameters are now wsu and wsd.
- **Oscillation near 125 MHz with the LO absent.** The whole-IP idle bench showed the four gates
  swinging from rail to rail with the LO sources silent, though the driver alone with an ideal IBLO
  rested at a rail. The finals' edges kicked the shared bias lines, and the ripple on NS moved the
  squarer's sink current enough to flip the pre-driver, whose trip point lies only a little above the
  squarer's bias. A 0.5 pF MIM from NS to VSS in the bias block stops it. The gates now rest at VDD at
  tt, slow_cold and fast_hot, and the idle power at lo is 0.46 mW at tt against 0.60 mW running.
- **Duty error of 11 to 13 ps from slew-limited edges.** The first squarer and pre-driver each sat on a
  constant-current sink, so every falling edge was a ramp of the sink current into the next stage,
  several hundred ps long, and a sink's mismatch scaled that delay. In scratch runs of the lodrv bench
  at tt, 5 mV on the LOP squarer's sink moved pair A's duty by 23 ps and 5 mV on its pre-driver's sink
  by 14 ps. Both stages are now push-pull, with the NMOS gate coupled from the input through a MIM and
  biased from a sink line through a resistor, and larger (squarer W 24 um, pre-driver W 16 um, L 0.5 to
  1 um). The same 5 mV now gives 0.8 to 2.1 ps, and the sigma over 40 samples at tt is 1.78 ps for pair
  A and 1.95 ps for pair B (lodrv bench, ``make lodrv-duty``).
- **Trim legs with no effect.** Starve devices of 64 fingers at L 0.5 um put about 50 fF of channel
  charge on VU and VD. That charge, not the starve current, set each edge, so pair A moved only 0.005
  to 0.03 ps a code (scratch lodrv runs at codes -4, 0 and +3). Moving the starve device next to the
  output only moved the charge onto the output and slowed the edges. Each side now has 14 unit fingers
  at L 1 um, so a unit leg is 1/14 of its own side's current, and pair A moves about 2.9 ps of duty a
  code at tt.
- **Crossing level set by the pre-driver's sink ratio.** With the push-pull pre-driver the crossing
  moved from 0.03 to 0.84 of VDD as the sink width went from 5.8 um to 22 um (scratch lodrv runs). The
  crossing is now set mainly by the finals' pull-up to pull-down ratio of 1.5, with the pre-driver's
  sink at twice its PMOS current.
- **Pair A's code moved pair B.** Every edge kicks PB and NB through the starve devices by an amount that
  depends on pair A's legs, so pair B's duty moved by a fifth of pair A's step (scratch lodrv runs).
  1 pF of MIM on PB and NB, the most that start-up allows, leaves 0.4 ps a code against pair A's 2.9 ps.
- **Systematic offset of pair A.** One enable-switch size for every leg gave pair A -1.1 ps at code 0
  at tt, because the legs that are on at code 0 differ between the two finals of a pair. Each enable
  switch now scales with its leg, which gives 0.05 ps (scratch lodrv run).
- **Phase margin of 44 degrees.** The larger squarer moved the output pole of its bias loop down (loop
  bench, 43.5 to 49.0 degrees). C1 went from 0.5 pF to 2 pF so that the input node is dominant, which
  gives 65.3 to 68.9 degrees.
- **Start-up of 1062 ns at slow_cold.** A 300 kohm feedback resistor on 2 pF, 200 kohm bias resistors on
  the coupled NMOS gates and 2 pF on PB and NB held the chain off until 0.8 us, and the duty then crept
  for several hundred ns (startup bench). The feedback resistor is now 50 kohm, the NMOS bias resistors
  20 kohm (squarer) and 50 kohm (pre-driver), and the PB and NB MIMs 1 pF, which gives 388 to 438 ns.

Drawn core
----------

- **Generators draw at the origin.** The kit's sky130::*_draw procedures reset the box to (0, 0) before
  drawing, so a device cannot be placed by moving the box. Each device is drawn in a cell of its own
  and placed with ``getcell``.
- **Top cell named by its path.** ``save build/layout/tansy_core`` gave the GDS structure that path as its
  name, and the subcells could not be found again. The script now changes into the output folder,
  writes the GDS and saves each cell by name.
- **Metal 1 minimum area on unused gate contacts.** MREP's bottom gate contact alone was 0.067 um2
  against 0.083 um2 (m1.6 in KLayout, met1.6 in Magic). Unused contacts of the small devices are now
  widened outward.
- **N diffusion too far from a p-tap.** MREP lay more than 15 um from any p-tap (Magic LU.2). A p-tap
  column beside it fixes it.
- **Wire estimates refused by LVS.** The schematic's Cwd1, Cwd2, Cwtail and Cwvb are ideal elements that
  cannot be drawn, and LVS refused them. They left circuits/tansy_core.spice with the layout.
- **Core bench read before VB settled.** The first core bench read 150 uA at hi and 1 nA at lo after 2 us.
  VB charges the two 10 pF input capacitors through the 24 kohm bias resistors from the replica's
  10 uA (3 uA at lo), so at lo the pair was still off. The bench now reads the current from 18 to 20 us.
  The product has the same start-up time behind AC coupling of that size.
- **Rs kept as whole bars.** In the kit's model each series segment of res_high_po adds a head of about
  115 ohm at w 2.85 um, so two series halves of Rs would simulate about 497 ohm instead of 354 ohm on the
  extracted netlist while LVS, which sums the lengths, still passed. A parallel split needs two kit
  widths that add up to 2.85 um within 1%, and two 1.41 um bars are 1.05% short. Rs1 and Rs2 are
  therefore whole bars side by side in the middle of the row, with five replica bars of the same size on
  each side as identical neighbours.
