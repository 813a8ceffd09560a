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

The notes from here on come from the matched driver of commit ae00e80. Its bias lines, squarers and
pre-drivers are the ones in circuits/ today. Its finals, with unit-finger starve mirrors, were replaced
by the finals of the first cut (last notes of this section).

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
- **Headroom at slow_cold from a mid-rail crossing.** With the starve-limited finals the edges take 21%
  (rise) and 28% (fall) of the period at slow_cold, and the two gates of a pair crossed at 0.51 of VDD.
  Through the crossing neither switch could carry its half of the tail with D1 at 0.35 V (Vth near
  0.7 V at ss and -40 C), so the tail pulled D1 down and M1 kept 16 mV of Vds (conv, slow_cold hi,
  extracted core). Raising the pull-up to pull-down ratio to 2.5 and 3 gave 0.036 and 0.046 V, a
  pre-driver sink 1.5 to 3 times stronger gave 0.028 to 0.091 V for up to 0.15 mW more, and twice the
  starve current gave 0.070 V but cut pair A's step to 0.24 ps a code (scratch conv runs). A weak
  pre-driver PMOS (W 9.24 um, L 0.87 um, the area of the former W 16 um, L 0.5 um) trips lower on the
  squarer's edge, so each gate stays high for about 0.65 of the period and a pair crosses at 0.8 to
  0.86 of VDD. That gives 0.164 V at slow_cold hi, 1.6 dB more gain there and 0.03 mW less power (conv,
  extracted core). It was not kept, because the start-up bench then settles in 1052 ns at slow_cold
  against the 1000 ns limit (445 ns at tt, 399 ns at fast_hot). The four gates' duty sits about 1.1%
  below its final value from 0.7 to 1.2 us and creeps up with a time constant near 0.4 us, and neither
  the squarer's feedback resistor (30 and 20 kohm), its coupling MIM (1.5 pF) nor smaller MIMs on the
  bias lines (0.5 pF) moved it by more than 5 ns (scratch start-up runs at slow_cold). With 1 pF in
  place of the bench's 10 pF RF coupling capacitors it settles in 495 ns, so the creep is VB settling
  behind those capacitors, to which a gate held high for 0.65 of the period is more sensitive. The
  headroom at slow_cold stays open (signoff/pending).
- **Duty-error sigma grows at a high crossing.** With the crossing at 0.75 of VDD at tt, pair A's
  duty-error sigma rose from 2.06 ps to 2.79 ps on the same 17 seeds, whether the crossing was raised by
  the weak pre-driver PMOS or by a strong sink (scratch samples of the lodrv bench), and over 40
  samples on the extracted core the weak PMOS gives 3.07 ps (pair A) and 2.53 ps (pair B). The
  differential slew at the crossing falls from 11.9 mV/ps to 5.7 mV/ps, because the rising gate is near
  the top of its ramp while the falling gate has only begun to fall. Headroom and matching pull the
  crossing level in opposite directions in this driver, so a final that keeps its slew at a high
  crossing is needed for both.
- **Starve-limited finals too slow for headroom and noise.** The finals with unit-finger starve
  mirrors left M1 and M2 at 0.015 V of Vds at slow_cold hi, so the noise bench found no valid T/2
  state there, and their fall of 28% of the period at fast_hot put the LO edge fraction at 0.36,
  outside the range of the noise estimate's equations (signoff run of commit ae00e80). Three further
  attempts on those finals were made as candidate runs, which are the project's own benches run by
  ``signoff sim`` on a copy of the project that differs only in circuits/tansy_lodrv.spice, on the
  extracted core:

  1. Twice the current a starve finger (one-finger PB reference). The edges took 14% (rise) and 16%
     (fall) of the period at tt and the pairs crossed at 0.50 of VDD at every code. Pair A moved
     1.8 ps a code and the duty-error sigma was 1.46 ps (A) and 1.30 ps (B) over 16 samples, but M1
     kept only 0.028 V at slow_cold hi.
  2. Starve fingers 1.5 and 2.5 times wider. The edges came down to 10-12% and 7-8% and the headroom
     rose to 0.069 V and 0.133 V, but pair A's step fell to 0.58 and 0.22 ps a code, and at 2.5 times
     pair A's code moved pair B by 0.47 ps, as much as pair A itself. A starve PMOS at 10 uA a finger
     and L 1 um has a Vdsat near 0.45 V, so it leaves saturation before the crossing. Its drain node,
     held at VDD while the switch is off, also dumps its charge into the gate at the start of each
     edge. The legs then act only on the last tenth of the edge.
  3. Each final's pull-down in series with an NMOS gated by the other gate of its pair, so that a
     gate falls only once its partner has risen. The pairs crossed at 0.72 to 0.84 of VDD and M1 kept
     0.15 to 0.18 V at slow_cold hi, but the duty-error sigma was 4.2 to 5.6 ps over 16 samples for
     every gating size, pull-down strength and squarer or pre-driver size tried. At a crossing that
     high each crossing instant follows the falling gate alone, whose start follows the partner's
     rise, so the delays of the two chains appear in the duty in whole. At a mid-rail crossing each
     crossing takes half from each chain, and a common delay cancels. The overlap also raised nf_1m
     to 17.2 to 17.5 dB at slow_cold and fast_hot and the power at lo to 1.003 mW at tt.

- **Matched chain with the first-cut finals.** The finals of the first cut (large short-channel
  pull-up starve device, pull-down starve and legs on NB) on the matched squarers and pre-drivers
  gave fast edges and a duty-error sigma of 0.95 ps and 1.48 ps over 16 samples, but the pairs
  crossed at 0.27 of VDD (pair A) at tt and M1 kept 0.10 V at slow_cold hi, because the push-pull
  pre-driver drove the pull-down harder than the small pull-up switch (W 4 um) followed. The pull-up
  switch was made W 8 um, which crosses at 0.46 (A) and 0.55 (B) of VDD at tt. Over the whole bench set
  (candidate run) that driver gave a duty-error sigma of 1.49 ps (A) and 1.79 ps (B) over 40 samples,
  least Vds of M1 and M2 of 0.186 V at slow_cold hi at every code, full edges (10-90% divided by
  0.8) of 4.3% (rise) and 6.6% (fall) of the period at tt, nf_1m of 14.31 dB at worst, start-up in
  473 ns and 0.874 mW at lo. A pull-up switch of W 6 um gave the same sigma and 0.157 V; it is the
  shipped size (next item).
- **Gain at the hot, low-supply ff crossing.** At ff with res high, 85 C and 1.62 V the fast finals
  made the pairs cross at about 0.7 of VDD, both switches overlapped, and the lo-range gain was
  10.35 dB against 10.84 dB with the first-cut driver on the same layout (``make crossings`` on the
  W 8 um pull-up switch). The pull-up switch is now W 6 um, which lowers the crossing: 10.45 dB there
  in lo and 10.88 dB in hi (``make crossings``, runs/crossings.txt), with the least Vds of M1 and M2 at
  0.154 V at slow_cold hi (the signoff headroom rows).
- **Trim step of the fast finals.** With edges this fast the starve legs act on little of each edge,
  so pair A moves 0.1 to 0.2 ps a code at tt (lowave bench), against the 3.5 sigma of the duty error
  that its range should cover, and pair B's steps are under 0.01 ps at tt. Tripling the legs (24 and
  3 fingers a unit) made pair A's range smaller, not larger (-1.3 to +0.3 ps). Legs that add or remove
  switch width in parallel with the main switches, instead of starve current, gave pair A 1.5 ps a
  code, but pair B's code then moved pair A by 3.4 ps through the code-dependent gate load on the
  shared pre-driver, and long enable devices that fixed that turned pair B's legs into charge
  reservoirs worth 7.5 ps a code. The lo power of that version was 1.000 mW at tt against the 1 mW
  limit. The trim step stays open in signoff/pending (trim_weights).
- **LOAN short of a full swing at code -4.** At code -4 of pair A the LOAN final keeps only its main
  pull-down device, a 3.2/0.15 um NMOS on NB. In 3 of 40 samples at tt LOAN stopped at 0.182 V, 0.193 V
  and 0.54 V, so the lodrv bench refused them and ``make trim-reach`` stopped without a record. Its node
  VD never came back below 0.17 V in the worst sample, so that sample's draw left the 0.48 um2 device
  too weak to finish the fall in half a period. The main pull-down of every final is now at L 0.5 um
  like the legs, sized for the same current at tt (5.6 um for pair A, 70 uA; 18.6 um for pair B,
  265 uA; DC check of the mirror at tt). A 5.4/0.5 um main took the three samples to ground (scratch
  copies of their runs, W 8 um pull-up switch), and with the shipped sizes all 40 samples swing at
  codes -4, 0 and +3 (``make trim-reach``), where the crossing level of pair B at code 0 spreads
  over 0.27 to 0.60 of VDD instead of 0.41 to 0.80.

Gate level
----------

- **Switch Vdsat read from a sourced save list.** ngspice 45 runs a ``save`` of device vectors from a
  sourced ``*ng_script`` file, lists it in ``status`` and then writes nothing for it. The script of
  measure/switch_margin.py now sets a variable, ``switch_vectors``, and the conv deck saves and
  writes ``$switch_vectors`` itself. The post fails on any missing vector.
- **Switches already saturated by the model's Vdsat.** With the gates at VDD the least Vds - Vdsat of
  the on switches over the flat part of their on half was 0.123 V (hi) and 0.101 V (lo) at tt,
  0.089 and 0.067 V at slow_cold and 0.167 and 0.150 V at fast_hot (conv on the circuits of commit
  d95cc94, extracted core). BSIM4's Vdsat includes velocity saturation (0.18 to 0.19 V at 100 uA
  at tt), and its Vth at D1's body bias is 0.84 V at tt, so Vgs - Vth is 0.23 V against a Vds of
  0.37 V. The hand estimate of a triode switch took Vth near 0.6 V. The lower gate level is kept for
  the IM2 lever measured on transistors, and conv prints Vds - (Vgs - Vth) beside the switch margin.
- **A level that copies the IF and adds a switch threshold fails the hot crossings.** VDD - VH is then
  the IF drop plus the offset less the threshold, which is largest at ff with res high, 85 C and
  1.62 V (about 0.45 V below VDD by hand), exactly where M1 keeps 0.181 V at VDD. In a scratch run of
  the first replica (IF copy, NMOS threshold, PMOS clamp) VGH fell to 1.23 V at slow_cold, because the
  stack of the IF drop, the offset and a PMOS Vsg of 1.1 V does not fit in 1.62 V. The rail is now an
  offset below VDD whose replica runs out of headroom at low supply (next items).
- **Rail latched low at slow_cold.** PBH is a diode on VGH. With a feed of 55 uA at slow_cold the
  finals drew more than the feed, VGH sagged, PBH fell to 0.05 V and the finals' starve current rose,
  so VGH settled at 1.23 V (scratch conv run). The sinks of the level block now keep the 4 um finger
  of XMNS (a 1 um sink gave 30% less than its ratio), and the feed gives 80 uA at slow_cold and about
  110 uA at tt (DC study of the level block with a current load).
- **Offset held at 1.62 V.** A fixed offset of 0.13 V took M1 to 0.107 V at slow_cold hi and 0.136 V
  at ff with res high, 85 C and 1.62 V (scratch conv runs), where the switches are in triode and D1
  follows the IF. An NMOS diode (MKN) in the replica branch starves the branch when VDD is low
  against Vsg + Vgs, so the offset shrinks at slow_cold, where the feed then sets VGH about 35 mV
  below VDD. A level made of a resistor drop and a PMOS threshold could not be low at tt and high at
  ff, 85 C and 1.62 V at once, because both thresholds fall by about 0.2 V between the two. At the
  four crossings the rail now sits 62 to 82 mV below VDD, M1 keeps 0.138 V at worst (ff, res high,
  85 C, 1.62 V, hi) and the gain rises there, to 13.60 dB in lo against 10.45 dB at VDD, while the
  switch margin is -0.047 V at worst, printed and not gated (``signoff sim benches/crossings.toml conv``
  at the four crossings, code 0).
- **Feed current against power.** The feed must exceed the finals' draw at slow_cold (57 uA there, 64
  uA at tt and 78 uA at fast_hot with the gates at VDD, scratch runs), so the clamp burns about
  45 uA at tt, and power_lo rose from 0.856 to 0.956 mW (conv, tt, lo). A smaller feed made VGH
  follow the load, and so the code. The squarers now idle at 50 uA (W 20 um) and the pre-drivers at
  50 uA (W 10 um), which gives 0.847 mW (conv, tt, lo) and a duty-error sigma of 1.82 ps (A) and
  1.73 ps (B) over 40 samples at tt against 1.48 and 1.62 ps before (``signoff sim
  signoff/tansy_mixer.toml lodrv --corner tt --samples 40``).

- **Start-up of 1012 ns at slow_cold.** The feed's bias line PL was decoupled to VDD, so it rose with
  the supply ramp and then fell at the 4 uA of its sink through about 2 pF, which held the feed off and
  VGH near 0 V for 900 ns (startup bench, slow_cold, with VGH saved in a scratch copy). With the MIM
  to VSS the feed starts fully on, and lo_startup is 585 ns at slow_cold, 414 ns at tt and 291 ns at
  fast_hot (``signoff sim signoff/tansy_mixer.toml startup --corner slow_cold,tt,fast_hot``).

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
- **Rs as series segments.** In the kit's model each series segment of res_high_po adds a head of about
  115 ohm at w 2.85 um, so two series halves of Rs would simulate about 497 ohm instead of 354 ohm on
  the extracted netlist while LVS, which sums the lengths, still passed. Rs1 and Rs2 are now each two
  bars of twice Rs (w 2.85 um, l 5.06 um) in parallel, interleaved a1 b1 b2 a2, and the replica's ten
  copies of Rs are five of the same bars in series. Two bars in parallel come within 0.04% of the old
  bar at tt (scratch deck against the kit's model), and the conv gain at tt hi moved by -0.02 dB.
- **Even-order leak from the LO risers.** The quad's two inner LO risers (LOAN and LOBP, opposite phases)
  faced each other 2.4 um apart on metal 4 with 0.336 fF between them, against 0.014 fF for their mirror
  image (LOAP to LOBN), while the outer risers faced the IF risers. The Miller load made LOAN rise 2.1 ps
  slower than LOAP at slow_cold, which broke the P/N symmetry of each pair, and a transistor two-tone
  with no mismatch gave IIP2 of 37 dBm at slow_cold and 38 dBm at ss, res high, 85 C, 1.62 V on the
  extracted core (twotone bench, against 82 to 94 dBm on the schematic). Balancing that one coupling
  in a copy of the extracted netlist took the IM2 at slow_cold from -76 to -116 dBV.
- **One shield between the inner LO risers was not enough.** It left LOAN and LOBP with 0.48 fF more to
  VSS than LOAP and LOBN, and gave 61.8 dBm at slow_cold and 62.7 dBm at tt. Every LO riser now has a
  grounded metal 4 riser 1.2 um away on one side, and the IF risers moved out by another 1.2 um, so each
  LO line has the same neighbours.
- **RF gate tracks reached the LO lines unequally.** With every LO riser shielded alike, RFN still coupled
  0.107 fF to LOAN against 0.004 fF to LOAP, because the RFN track ran under only part of pair A's lowest
  LO tracks, and IIP2 was 64.3 dBm at slow_cold. A grounded metal 3 track between the RF and LO tracks
  gives 72.6 dBm at slow_cold, 95.2 dBm at tt and 75.1 dBm at fast_hot with no mismatch (twotone
  bench, extracted core, with the LO driver of the first matched cut). The 20 dB left at slow_cold
  against the schematic comes from the remaining P/N differences of the quad's wiring (LO to VSS
  0.056 fF in pair A and 0.104 fF in pair B, D to LO 0.035 fF), which a quad drawn as a true P/N mirror
  would remove.
- **Opposite LO phases coupled past the shields.** In the first mirrored quad, LOAN and LOBP faced each
  other 3.6 um apart with two grounded metal 4 risers between them and still shared 52 aF, about half
  of it through the metal 3 LO tracks, which the metal 4 shields do not screen. A 6.2 um gap between
  the two shields on the core's axis, repeated outside each pair, puts the facing risers 8 um apart,
  beyond Magic's coupling halo, and the coupling is now zero (scratch extractions).
- **Generator contacts alternate.** The kit's nfet generator puts alternate gate contacts top and bottom
  on a multi-finger device, so a two-finger switch pair cannot be drawn as a mirror directly. The N
  switch is the P switch placed flipped about the pair's axis.
- **RF gate contacts under one half of pair A.** With the pairs mirrored, LOAN had 8 aF to each RF net
  against none for LOAP, because its tracks lay over the transconductor's RF contact stubs. A metal 3
  shield changed nothing and a grounded metal 4 plate added 0.34 fF to every LO line. The quad now sits
  3 um higher, which leaves 3 aF or less.
- **IIP2 of the mirrored quad.** Drawn as a true P/N mirror, the quad's LO nets differ by 5 aF at most
  against any net, and with no mismatch and the first-cut LO driver IIP2 rose from 72.6 to 84.5 dBm at
  slow_cold (91.8 dBm on the schematic; twotone bench). An extracted core with every coupling capacitor
  averaged with its mirror image gives the same IM2 (scratch run), so what is left is not a P/N
  asymmetry of the wiring. One 4 um finger per switch instead of two 2 um fingers lowered IIP2 to 83.1
  dBm, because the kit's model is binned by finger width. The schematic now gives each switch and tail
  unit the finger count it is drawn with.

Model and trim search
---------------------

- **DC sweeps fell back to gmin stepping at every point.** A sweep of the extracted core with D1, D2, the
  gates and the IF nodes held took about 150 Newton iterations a point (60 ms), and the first operating
  point converged to two solutions 0.7% apart depending on the method. The cause is the tail's RANGE
  pass-gate node GATEHI, which carries no DC current. The table decks now hold it at its operating point,
  which leaves 15 iterations a point (2.2 ms) and one solution.
- **Operating point with all of the tail in IFP.** The first table deck turned on AP and BN, which both
  reach IFP, so IFP sat at 0.47 V and IFN at VDD, and the IF grids were centred on those levels. AP and BP
  are now the ones on, so each IF node carries half of the tail as it does on average.
- **Gates past the ends of the gate grid.** The gates overshoot the rails by 25 mV on the normal driver and
  by 0.1 V where an edge is slow, and the model clamped them. The gate grid runs 0.2 V past each rail.
- **IF nodes past their grid.** With IF grids of +-0.15 V the two-tone's IF swing of +-0.17 V per node was
  clamped in 8% of the evaluations and the nominal IIP2 read 69.5 dBm. The IF grids are +-0.24 V about each
  node's own level.
- **Intermodulation made by the interpolation.** With no mismatch, perfectly symmetric tables and gates,
  the model still gave 11 uV at 400 kHz (IIP2 near 60 dBm), although its output is exactly odd in the RF
  voltage. The IF swing crosses the grid lines of the switch tables' IF dimension every IF cycle, and the
  cubic through the raw points changes its curvature there. Holding the switch currents independent of the
  IF level removed it, while smoothing the gm or the D1 dimension did not. Each switch column is now a
  fifth-order polynomial in the IF level (0.2 to 0.7 uA from the simulated points), resampled on a grid of
  12 points, and the same tables give 0.33 uV with gain and IIP3 unchanged. A quadratic fit removed it too
  but moved IIP3 by 1.3 dB.
- **Gain compared at two drive levels.** The model's two-tone gain at -30 dBm per tone was compared with
  conv's gain at -40 dBm, and the 0.2 dB of compression between them showed up as model error. The model
  bench now runs the model under conv's drive for the comparison and prints the two-tone gain beside it.
- **Drain grids too narrow for a slow edge.** With a final's pull-up a tenth of its width (a scratch run),
  D2 dipped below the gm table's 0.2 V end and the model stopped, as it must on a clamped input. The
  drain grids now run from 0.05 V (gm) and 0 V (switches) to 1.25 V and VDD - 0.3 V.
- **Model outputs of 9 MB each.** A 64-pair search wrote 0.6 GB a sample. The trim bench deletes each
  output once its IM2 is read.
- **Code 0 read from an unsettled LO chain.** With the first capture at 100 ns after the operating
  point, code 0 stood 6 to 9 uV off the line through the other codes of both pairs (sample 1 at tt hi:
  79.7 uV at code 0 against 83.7 to 93.1 uV at the others), so every pair looked non-linear in its code.
  Captures of code 0 every 80 ns on the same sample gave 80.0, 85.6, 86.2, 86.3 and 86.5 uV, and the
  model's IF offset moved with them. The first capture is now taken at 250 ns. A maximum step of 40 ps in
  place of 20 ps moved the IM2 by 2 uV, so the step stays at 20 ps.
- **Table extraction time.** One DC sweep for each switch took 24 s of the 30 s extraction. Pair B's
  gates and D2 now follow pair A's through controlled sources in a deck of their own, so one sweep gives
  AP with BP and another AN with BN, and the tables take 19 s at tt with the nominal figures unchanged.
- **Model time step.** On sample 1 at tt hi the untrimmed IM2 read 86.4 uV at 256 steps a period, 83.7 uV
  at 384 and 83.8 uV at 512, while the differences between codes kept their pattern. The model stays at
  256 steps, so its IM2 carries about 3% (0.3 dB) of discretisation.
- **One code step resolved by neither side.** ``make model-im2`` puts the untrimmed IM2 of model and
  transistors within 0.02 to 3.1 dB and 2 deg, but the ratio of the untrimmed IM2 to one code's change
  in none of 24 cases within 1.2 dB and 8 deg. At hi one step moves the IM2 by about 1 uV, and the
  transistor change moved by 0.25 uV between time steps of 20 and 10 ps. On the model code 0 lies off the
  line through the other codes, and a scratch capture after 1.2 us in place of 250 ns left the +1 and -1
  steps still unequal. Not fixed: the check needs a larger step per code (the sized trim) or finer time
  steps on both sides, and it stays open in signoff/pending.
- **Model IF offset read over part of an IF period.** With no mismatch the model gave an IF offset of
  -1.32 mV at tt hi where the transistors give 0.001 mV, and it stayed there with both pairs' gates made
  exactly symmetric, with symmetric switch tables and with equal D1 and D2 capacitances. The offset was
  the plain mean of the IF from 0.3 us to the end of the run at 5.35 us, which holds a twentieth of an IF
  period more than the 5 us of whole periods, and the 2 MHz tones biased it. The same mean made the
  IF offsets of make iip2-trim 1.2 to 2.9 mV off the transistors' in every sample of the old
  model-im2 record (runs/model_im2_codes.txt). The model bench and the trim bench now take the IF levels
  over the whole periods of the IF beat, which gives -0.001 mV on the same run.

Gate level study
----------------

- **PWL gate sources ran nine times longer.** The first decks of ``make gate-level`` drove the four gates
  from periodic PWL sources of the captured 256 points a period. ngspice puts a breakpoint on every PWL
  point, about every 9 ps, and cut its step to about 2 ps after each one, so 0.1 us took 36 s and 48,542
  time points at tt hi. The gates are now behavioural sources that read the same points as a function of
  the LO phase (``pwl`` of ``time*flo - floor(time*flo)``), which set no breakpoints. The same 0.1 us took
  4 s in 5,008 points at the 20 ps step of benches/twotone.sp, and the source matched the gate file within
  0.5 uV at every time point.
- **Headroom and switch margin read under the two-tone swing.** The first reading took the least Vds
  of M1 and M2 and the switch margin from the two-tone runs themselves. Two tones of -30 dBm swing M1
  much further than conv's single tone of -40 dBm, so at slow_cold hi M1 read 0.081 V with the gates at
  VDD against the headroom row's 0.154 V, and every window of levels failed the 0.1 V floor. The same
  swing took the switches' least Vds under their Vdsat at the upper levels. The study now runs the base
  gates of every level again under conv's drive (1.3 us) and reads the headroom floor and the switch
  margins there, and it prints the two-tone margin beside them.
- **Model outside its switch tables at slow_cold lo.** From 50 mV below VDD down, every model run at
  slow_cold lo left the switch tables and stopped. A scratch model run at 75 mV below put IFP between
  0.670 and 1.160 V against the tables' IF grid of 0.672 to 1.152 V (the operating point +-0.24 V of
  model/extract.py), because the gain rises as the level falls and the -30 dBm two-tone swing grows with
  it. Not fixed here: the model's lo-range figures at slow_cold stop at 25 mV below VDD, and a wider IF
  span of the extraction would be needed to follow the transistors there.
- **IF grid of the switch tables widened.** The gate-level study put the slow_cold lo IF swing past the
  switch tables' IF grid (+-0.24 V). The grid now spans +-0.32 V in 11 points, fitted with a
  seventh-order polynomial and resampled on 16 points. A fifth order over the wider span left 1.4 to
  2.3 uA of fit residual (model bench at tt and slow_cold, compare=0), the seventh 0.3 to 0.6 uA, close
  to the 0.35 uA of the old grid. The nominal model figures at tt hi moved by 0.002 dB of gain, 0.02 dB
  of IIP3 and from 92.8 to 88.2 dBm of IIP2. The extraction takes about 10 s longer.

Gate level below VDD and headroom
---------------------------------

These notes come from the headroom study (``make headroom``, studies/headroom.py), in which the
finals' pull-up stacks run from an ideal rail below VDD.

- **M1 under 0.1 V once the gates stop short of VDD.** With W 4 um switches and TAIL near 0.21 V, D1 fell
  about 0.85 mV for each mV of gate level on its flat part, and its dip at the crossings followed. M1 kept
  0.1 V only up to 67 mV below VDD at slow_cold hi (0.075 V at 100 mV below) and 123 mV below at ff, res
  high, 85 C, 1.62 V (extracted core of commit d95cc94), while the level is meant to sit 10 to 100 mV
  below VDD at slow_cold. Two levers fix it. TAIL moved from about 0.21 V to 0.16 V (RTAIL 20 to
  15 kohm), which adds 50 mV to every Vds of M1 and M2 and leaves the legs 40 mV or more over Vdsat.
  Switches of W 8 um in place of 4 um hold D1 about 65 mV higher on its flat part at the same gate
  level, but only 37 to 51 mV higher at the dip, so the dip below the flat part gets deeper by 15 to
  30 mV. On the schematic at slow_cold hi, 100 mV below VDD, W 8 um alone gave M1 0.100 V against
  0.067 V for W 4 um. On the extracted core of the new circuit M1 keeps 0.1 V up to 170 mV below VDD at
  slow_cold hi (0.164 V at 100 mV below) and 232 mV below at that crossing.
- **Tail accuracy with a lower TAIL.** With the legs' drains 50 mV lower and the reference's drain left
  near 0.30 V, the tail ran 4.6% (tt) and 5.9% (fast_hot) low in a scratch operating point of the
  schematic core with one switch of each pair on. RDROP moved from 37 to 42 kohm, so that the
  reference's drain follows TAIL down, which gives 3.3% and 4.9% there. The core bench on the drawn core
  now gives 2.99% to 3.98%, against 2.03% to 2.53% before (``make core``).
- **Gain at the hot ff crossing with the gates at VDD.** W 8 um switches sit deeper in triode when their
  gates reach VDD. At ff, res high, 85 C, 1.62 V the gain on the extracted core is 9.78 dB (hi) and
  7.37 dB (lo) with the gates at VDD, against 10.88 and 10.45 dB for W 4 um, and 10.52 and 9.13 dB once
  the level is 50 mV below VDD. Not fixed in the quad: the wider switches need the gate level at least
  about 80 mV below VDD at that crossing, and the quad must not ship without the rail.
- **LO tracks over a shared tap row.** The wider switches moved the quad's tap rows under the LO tracks on
  metal 3. One tap row across both pairs ran further past the inner tracks than past the outer ones, and
  the P and N lines of a pair differed by 10.8 aF (pair A) and 15.4 aF (pair B) to VSS. Each pair now has
  tap rows of its own, symmetric about its axis, and the worst mirrored difference is 5.5 aF again.
- **Untrimmed IM2 at tt lo off the transistors by 2 to 4.7 dB.** On the circuit with the gate-level rail
  ``make model-im2`` puts 10 of the 12 largest samples within 1.2 dB and 8 deg, but tt lo samples 11
  and 8 read 2.05 and 4.73 dB low on the model (1158 against 1466 uV and 549 against 946 uV), with the
  IF offsets within 0.4 mV and the phases within 1.5 deg. Sample 8 rerun by hand with finer switch
  tables gave 457 uV with the gate grid at 0.05 V in place of 0.1 V, and 690 uV with the source grid
  at 0.047 V in place of 0.094 V as well. In lo the IM2 is about 40 to 100 uV per mV of equivalent
  offset, so the cubic read of a current that depends on the difference of gate and source, on a grid
  of gate and source, does not resolve a sample's switch offsets. Not fixed yet: the next step is
  switch tables on a gate-source axis, which turns the steep diagonal into one axis, before the grids
  are refined further, because finer grids alone multiply the 120 trim runs of CI.
