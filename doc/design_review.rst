Design review
=============

The plan was reviewed before any design work, by reading and arithmetic only. Each finding below is
kept with the failing case that showed it, the fix that went into the plan, and the test or run that
covers it now. A second reading of the plan added the cases R2-1 to R2-4. "Exists" says whether the
covering test or run is in the project today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 24 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - At slow_cold with equal edges the two LOs of a pair cross at 0.81 V, too low to keep M1 and M2
       saturated through the crossing.
     - serious
     - Finals pull up about 1.5 times harder than they pull down, so a pair crosses at 0.55 to 0.65 of VDD.
       Headroom is judged by the least Vds of M1 and M2 over the run.
     - conv prints min_vds_gm_v at every corner
     - yes
   * - 2
     - Trim bits driving legs of 4, 2 and 1 directly give a skew that is not monotonic, with code 0 at full
       negative skew.
     - serious
     - Pull-up legs on for (not b2, b1, b0), pull-down legs for (b2, not b1, not b0), on bases Iu - 4d and
       Id - 3d, so the skew is 2cd.
     - ``make lowave`` records the crossing shift of every code of both pairs
     - yes
   * - 3
     - Two equal 3-bit codes give only 15 distinct levels, too coarse to reach +50 dBm from +35 dBm.
     - serious
     - Pair B legs at one eighth of pair A's weight, 64 levels.
     - trim bench and rows iip2_trim_hi, iip2_trim_lo
     - no (model)
   * - 4
     - ss with res high at 85 C and 1.62 V gives an IF common mode of 0.80 V, under the 0.85 V budget, at no
       corner of the lock.
     - serious
     - Budget of 0.78 V there, RL near 6.8 kohm at hi, case on the crossing list.
     - ``make crossings``: conv at slow_cold moved to 85 C gives 10.20 dB at hi and min_vds_gm_v of 0.16 V
       (runs/crossings.txt); the load alone gives an IF common mode of 0.825 V there
     - yes
   * - 5
     - The power budget used 170 uA for 0.35 pF switched at 1.8 V and 431.92 MHz (it is 272 uA) and left out
       crowbar current.
     - serious
     - 0.30 pF switched, switch gates of 40 fF or less, starved pre-drivers, crowbar term.
     - rows power_hi and power_lo
     - yes
   * - 6
     - With the LO absent the self-biased squarer rests at its trip point and the finals conduct their
       starve current, about 2 mA.
     - serious
     - Pre-driver trip point about 0.1 V from the squarer's bias point, so the chain rests at a rail.
     - ``make variants``: the idle bench rests the four gates at VDD at every corner, 0.46 mW against
       0.61 mW running at tt lo (runs/variants.txt)
     - yes
   * - 7
     - A squarer starved on both sides has a dead band about 0.6 V wide at fast_hot, so a 0.2 V LO does not
       switch it.
     - serious
     - Squarer starved on one side only, gain of 10 or more at its bias point.
     - row lo_stability at every corner; ``make crossings`` runs conv with the LO at 0.2 and 0.5 V peak at
       slow_cold and fast_hot, all switching (runs/crossings.txt)
     - yes
   * - 8
     - A noise bench with coupling capacitors sees the 20 kohm bias resistors and the flicker noise of the
       RF side at the IF, about 19 dB.
     - serious
     - The 200 ohm source sits straight across RFP and RFN and only the thermal noise of the RF side is
       taken.
     - row nf_1m; the noise script is tested on a matched attenuator
     - yes
   * - 9
     - DC sweeps miss the pole of about 0.17 pF at D1 and D2 against 1/gm of a switch, 1.2 to 1.6 dB at lo.
     - serious
     - An AC solve at 433.92 MHz at each frozen state scales a1 and a3. IM2 is checked against a transistor
       two-tone.
     - row model_gain_lo
     - no (model)
   * - 10
     - Start-up and loop figures could pass on a stale measure or on a run still drifting, and late IREF or
       LO was never run.
     - serious
     - Post scripts print no figure when the condition is never met. The steady duty comes from the last
       20% of a run of at least three times the limit.
     - rows lo_startup and lo_stability, the tests of their scripts, and ``make variants`` with IREF or the
       LO arriving 500 ns late (runs/variants.txt)
     - yes
   * - 11
     - CI margin was thin, 89 to 114 core-minutes against about 100.
     - minor
     - Budget of 110 core-minutes, faults aimed at short benches.
     - CI time recorded in the README
     - yes
   * - 12
     - Load noise was stated as 20% of the source noise, where it is about twice.
     - minor
     - Text corrected, estimate unchanged.
     - row nf_1m
     - yes
   * - 13
     - fast_hot was said to be the worst gain corner because of resistance, which rises hot.
     - minor
     - Reason corrected to the fall of gm/Id.
     - row gain_hi
     - yes
   * - R2-1
     - A model that reads 4 dB low passes a row that bounds only the signed gain difference by 1 dB.
     - serious
     - gain_error_db is the absolute value of model gain minus transistor gain. Its script is to be tested with
       errors of +2 dB and -2 dB, which must both give 2.
     - model bench and its tests
     - no (model)
   * - R2-2
     - The tail holds i1 + i2 nearly constant at the beat, so the two halves carry unequal IM2 currents and
       pair B at one eighth of pair A's weight cannot null its own offset.
     - serious
     - Each pair gets a range that covers its own offset, with both weights set from each half's simulated
       IM2 current over the mismatch samples before the driver is closed.
     - trim bench over the mismatch samples
     - no (trim)
   * - R2-3
     - The transistor two-tone that checks the model's IM2 draws other mismatch than the model's decks, and
       only records its result.
     - serious
     - One whole-IP netlist with the same instance order and seed for extraction and check, the model's code
       applied, and the trim rows kept pending until the transistors also reach +50 dBm.
     - model and trim benches
     - no (model)
   * - R2-4
     - Waveforms taken a few LO periods after start come from a squarer bias that is still moving, so the
       model nulls a transient duty error.
     - serious
     - Settle the driver first, then step all eight codes in one settled run.
     - ``make lowave`` settles 1.2 us and then steps the codes in one run; the model must capture the same way
     - partly
