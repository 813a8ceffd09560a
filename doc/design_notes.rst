Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures name the bench and
corner that gave them. A "block bench" is a scratch testbench of one block from the design phase,
which is not kept in the project. The other benches are the project's own.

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
