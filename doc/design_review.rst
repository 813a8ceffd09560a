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
   * - R3-1
     - Gain margin thin before layout: 10.37 dB at fast_hot hi and 10.20 dB at ss, res high, 85 C, 1.62 V,
       while IIP3 at tt hi is near -0.7 dBm.
     - serious
     - Rs from 500 to 360 ohm with the replica's copies. At least 10.8 dB at the locked corners on the
       extracted core and 10.4 dB at every crossing, IIP3 at -8 dBm or more.
     - rows gain_hi and gain_lo on the extracted core; ``make crossings`` (runs/crossings.txt); ``make
       twotone`` at tt, slow_cold, fast_hot and the hot res-high crossing (runs/twotone.txt)
     - yes
   * - R3-2
     - Pairs cross low, 0.42 of VDD at tt, and D1, D2 dip by 0.25 V at every crossing.
     - serious
     - Headroom is judged by the least Vds of M1 and M2 and not by a share of VDD, at every corner and at
       the extreme codes. The matched chain with fast finals and a W 6 um pull-up switch holds 0.154 V
       at slow_cold hi at every code. The starve-limited finals of commit ae00e80 held 0.015 V.
     - rows headroom, headroom_codes_low and headroom_codes_high
     - yes
   * - R3-3
     - The noise estimate took a fixed edge share and crossing level, and grouped noise by schematic
       instance names, which the extraction does not keep.
     - serious
     - Edge shares and the T/2 state from the bench's own transient, grouping by the nets each device
       touches.
     - row nf_1m on the extracted core; tests of the grouping on a schematic and a flat extracted netlist
       (tests/measure/test_noise.py)
     - yes
   * - R3-4
     - Nothing measured how far a pair's crossing scatters over mismatch: 11 to 13 ps of duty-error sigma
       against pair A's span of -5 to +3 ps.
     - serious
     - The lodrv bench prints each pair's duty error at code 0 from the crossing phases. Push-pull
       squarers and pre-drivers, and main pull-downs of the finals at L 0.5 um, give 1.48 ps (pair A)
       and 1.62 ps (pair B) over 40 samples on the extracted core.
     - rows lo_duty_a and lo_duty_b (40 samples); ``make lodrv-duty``
     - yes
   * - R3-5
     - ss with res low and ff with res high were never run.
     - minor
     - benches/crossings.toml with four crossing corners of its own.
     - ``make crossings`` (runs/crossings.txt)
     - yes
   * - R3-6
     - The frozen T/2 state sat where the quad cannot carry the tail, so switch noise read low.
     - serious
     - T/2 frozen at the gate level that reproduces D1 and D2 at the crossing instants; the bench fails
       when the quad carries under 90% of the tail or M1 has under 0.1 V.
     - row nf_1m; the noise bench prints the state it used (runs/noise.txt)
     - yes
   * - R3-7
     - A crossing window in shares of VDD came from a dropped switch size, and the least Vds spread from
       0.088 to 0.289 V over 20 samples at tt hi.
     - serious
     - No window in shares of VDD. The least Vds gates every corner, both ranges, and 20 samples at tt
       and at slow_cold hi.
     - row headroom at every corner; ``make corners`` for the 20 samples at tt and at slow_cold hi, kept out
       of CI for its time
     - yes
   * - R3-8
     - A range sized from the worst of one draw misses a fresh draw's worst about one time in three, and
       the extracted core draws other samples.
     - serious
     - Pair A's range sized from sigma over 40 samples (3.5 sigma), recorded on the extracted core.
       The driver is matched and every sample swings at codes -4, 0 and +3, but its fast edges leave
       pair A a median reach of -1.22 and +0.72 ps on the extracted core, 0.14 of 3.5 sigma (1.51 ps
       with the switch threshold), and a worst offset-to-range ratio of 6.1 (0.10 and 12.7 on the
       schematic core).
     - ``make trim-reach``
     - yes, unmet
   * - R3-9
     - Each pair covering its own offset gives a lattice too coarse to reach +50 dBm from +35 dBm.
     - serious
     - Pair B's weight set from measured IM2: a transistor two-tone on three samples at code 0 and one
       step of each pair gives each pair's IM2 change per code as a phasor.
     - ``make im2`` (runs/im2_trim.txt); the iip2_trim rows in the third stage
     - yes
   * - R3-10
     - The trim code moved the crossing level too, and the pull-up was six times the pull-down.
     - serious
     - Unit starve fingers, each leg 1/14 of its own side's current, made the trim a mode in the driver
       of commit ae00e80, whose slow edges broke headroom. The finals kept are fast, the code leaves the
       crossing level in place (lowave bench), and the step is small. By a DC check of the mirrors at tt
       a pull-down unit of pair A is a sixth of its side's 240 uA and a pull-up unit 1% of its side's
       820 uA, so the code acts through the fall and the trim is not yet a mode; the device comments say
       so. Headroom is judged at codes -4 and +3 of both pairs.
     - rows headroom_codes_low and headroom_codes_high; ``make lowave``
     - partly
   * - R3-11
     - lowave's duty was a count of samples on an uneven time grid and had the wrong sign at code -4.
     - minor
     - Duty and offsets from the crossing phases.
     - tests/measure/test_lowave.py and tests/measure/test_lodrv.py on waveforms with uneven steps
     - yes
   * - R3-12
     - nf_1m cannot see the D1, D2 loss at 434 MHz, because .noise runs at the IF.
     - minor
     - Stated by the noise bench beside its figure, and in the README.
     - noise bench output (runs/noise.txt)
     - yes
   * - R3-13
     - Without the layout key a run simulates the core with neither estimates nor extraction.
     - minor
     - Layout key in signoff/tansy_mixer.toml and benches/crossings.toml. A run with ``--schematic`` names
       tansy_core among the schematic cells on its last line.
     - ``make crossings``
     - yes
   * - R3-14
     - The squarer part of the offset scales with 1/(LO amplitude), and the code is set at 0.3 V.
     - minor
     - IIP2 after trim recorded at 0.2 and 0.5 V peak.
     - third stage, with the model
     - no (model)
   * - R3-15
     - The CI budget had no line for DRC, LVS, extraction, the layout fault and the extracted runs.
     - minor
     - CI time recorded again in the README.
     - .ci/run time
     - yes

Third-stage plan
----------------

The third-stage plan was read once more against the circuits and the recorded runs of the second
stage. The model and the trim search of this stage are the instruments for these findings. The trim
itself is sized in the next stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 24 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R4-1
     - The trim's reach falls short of 3.5 sigma of a 60 uV untrimmed IM2, and a skew large enough to reach
       it lowers a crossing as far as headroom allows.
     - serious
     - The untrimmed IM2 is reduced first and the reach sized from the reduced sigma, at the short side
       (codes +3, +3). A trim that never lowers a crossing below code 0's is preferred. Headroom held at
       the extreme codes.
     - rows headroom_codes_low and headroom_codes_high; ``make im2-groups`` (runs/im2_groups.txt) weighs
       the levers; rows iip2_trim_hi and iip2_trim_lo
     - partly: the levers are weighed, the trim is not sized yet
   * - R4-2
     - A DC state frozen at the crossing's gate levels forces the tail through two nearly off switches and
       puts M1 under 0.1 V, a state the circuit never visits, and it counts in full in the IM2.
     - serious
     - D1 and D2 are states of the model, integrated on their capacitance from AC solves between DC tables
       of small blocks with the drain nodes free. The quasi-static reading of the same tables is printed
       beside the model with the number of LO states that have no DC solution inside the tables.
     - model bench (model_gain_hi, model_gain_lo, qs_ figures); runs/model_im2_codes.txt
     - yes
   * - R4-3
     - A 3 dB band on the model's IM2 and on its change per code lets their ratio lie between 0.5 and 2, so
       the chosen code can leave a sample at +37 to +43 dBm on transistors while the model prints +53 dBm.
     - serious
     - The model is accepted on that ratio within 1.2 dB and 8 degrees, on the three samples of largest
       untrimmed IM2 in each range at tt and slow_cold. A trim row counts as met only where a transistor
       two-tone at the chosen codes also reaches +50 dBm.
     - ``make model-im2-codes`` (runs/model_im2_codes.txt, on the circuit of commit d95cc94)
     - yes, unmet in 24 of 24 ratios
   * - R4-4
     - The pairs share the starve lines, so one pair's code moves the other's edges, and a model built from
       each pair alone misses the joint code.
     - serious
     - The trim bench confirms the chosen code pair with a driver transient at that joint code and a model
       run on its gates, and searches again when the confirmed IIP2 falls more than 3 dB short. The
       decoupling of the starve lines and lowave's cross-shift figure are part of sizing the trim.
     - trim bench (searches, iip2_predicted_dbm beside iip2_trimmed_dbm)
     - yes for the confirmation, no for the cross-shift figure
   * - R4-5
     - 120 trim runs of a settled 16-code capture would take CI to 56 to 74 minutes.
     - serious
     - The trim bench captures only codes -4, 0 and +3 of each pair and the chosen joint code, from small-
       block tables. ``make iip2-trim`` records how linear each pair's IM2 is over all eight codes. One
       trim run and the clean-clone CI are timed.
     - .ci/run time in the README; runs/iip2_trim.txt
     - yes

Fourth-stage plan
-----------------

The fourth-stage plan was reviewed against the third stage's circuits and records. Its findings are
kept here with the runs that cover them on the circuit with the gate-level rail, the W 8 um quad and
TAIL near 0.16 V. Rows whose cover is the trim of the next stage say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 24 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R5-1
     - At the hot 1.62 V crossings with res high a switch margin of 50 mV puts D1's flat level so low
       that M1 keeps under 0.1 V.
     - serious
     - The rail's offset collapses at low supply, so VGH stays about 40 mV below VDD at slow_cold and 70 to 90 mV below at
       the hot 1.62 V crossings, and
       the quad and tail were resized for headroom. The switch margin is gated at tt, slow_cold and
       fast_hot and printed at the crossings, where the headroom wins.
     - ``make crossings`` (runs/crossings.txt): least Vds of M1, gain and switch margin at the four
       crossings, both ranges, codes -4, 0 and +3; ``make twotone`` for IIP3 at the hot res-high crossing
     - yes
   * - R5-2
     - The trim's authority was thought to pass through zero between VDD and 150 mV below it.
     - serious
     - The authority of a fourfold slowed fall was measured against the gate level before the level
       was chosen. On the nominal circuit it keeps its sign from VDD to 300 mV below at tt (both ranges)
       and slow_cold lo, and changes sign at slow_cold hi only below 150 mV, past M1's headroom floor.
     - ``make gate-level`` (runs/gate_level.txt), transistors at 50 mV steps beside the model at 25 mV
       steps; the largest sample and fast_hot are not run
     - partly
   * - R5-3
     - A band on each run's IM2 does not bound the residual that the trim leaves.
     - serious
     - The model is accepted on the untrimmed IM2 first (this stage) and on code differences in the
       next stage.
     - ``make model-im2`` (runs/model_im2.txt) for the untrimmed IM2; the differences are the next
       stage's
     - partly
   * - R5-4
     - The shape study would run on a circuit that the next step replaces.
     - serious
     - The gate level, switch size and tail level are settled and the core drawn again in this stage.
     - ``make core`` (SIGNOFF PASS on the redrawn core); the shape study is the next stage's
     - partly
   * - R5-5
     - An NMOS follower cannot reach the level, a loop runs in dropout at slow_cold, and AC-coupled
       gates keep their mean.
     - serious
     - The finals pull up to a rail fed by a PMOS above the finals' draw and held by a PMOS clamp that
       copies a replica diode an offset below VDD. It has no loop, and the gates stay DC-coupled. The
       offset is an IR drop of res_high_po fed from IREF, so it tracks the load's drop, but it does not
       add the switch threshold: a level that copies the IF and adds a threshold sits about 0.45 V below
       VDD at ff, res high, 85 C and 1.62 V, where M1 has the least headroom, and lo_startup asks every
       gate to swing 90% of VDD.
     - conv prints the gate high levels and the switch margin (row switch_margin); lowave prints each
       gate's levels and both crossing levels at codes -4, 0 and +3 and the rail; lo_startup
     - yes
   * - R5-6
     - A trim law slowing a fall fourfold is not linear in the code.
     - minor
     - The next stage's trim bench captures the codes it needs.
     - next stage
     - no
   * - R5-7
     - At -30 dBm per tone the IF swing exceeds the switch margin.
     - minor
     - The transistor runs at the chosen codes repeat at -40 dBm.
     - next stage (runs/trim_transistor.txt); runs/gate_level.txt prints the margin under both drives
     - partly
   * - R5-8
     - The 0.75 mW power aim needs 59 uA saved.
     - minor
     - The squarers and pre-drivers idle at 50 uA in place of 60 and 80 uA, which pays for the
       rail's feed. The wider quad costs about 14 uW more, so power_lo is 0.861 mW at tt, over the
       0.856 mW it had and short of the aim (signoff/pending, power_lo_aim).
     - power_lo
     - yes, aim unmet
