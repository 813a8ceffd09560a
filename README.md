# tansy-mixer

tansy-mixer is a 433.92 MHz double-balanced active (Gilbert) downconversion mixer on SKY130 for the
low-IF receiver of a duty-cycled telemetry radio that runs from a coin cell. A degenerated NMOS pair
turns the RF voltage into current, an NMOS quad commutates it at the LO rate, and res_high_po loads
with a switched MIM capacitor turn it back into the IF voltage. The LO comes in as a sine and is
squared into trapezoids by current-starved inverters.

IIP2 is trimmed by LO-slope tuning. Each switch pair has a signed 3-bit code that skews the rise of
its LO against the fall, which moves the pair's commutation instant either way and cancels the
quad's offset without touching the signal path. The RANGE pin selects 60 uA or 200 uA of tail current
and switches the load to match. Only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 are used, and
every current is mirrored from IREF.

```
                 VDD
                  |
           +------+------+
           |  tansy_load |  RL 6.8 k (hi) / 22 k (lo), MIM pole at hi
           +--+-------+--+
          IFP |       | IFN
           +--+-------+--+
LOAP ------+             |
LOAN ------+ tansy_quad  |          +--------------+
LOBP ------+             |<---------| tansy_lodrv  |<--- LOP, LON
LOBN ------+--+-------+--+  gates   |  squarers,   |<--- TRIMA2..0, TRIMB2..0
           D1 |       | D2          |  slope-trim  |
           +--+-------+--+          |  finals      |
RFP -------+  tansy_gm   |          +------+-------+
RFN -------+  M1, M2, Rs |                 | IBLO (10 uA)
           +------+------+                 |
                  | TAIL                   |
           +------+------+                 |
IREF ------+ tansy_tail  +-----------------+
RANGE -----+ 60/200 uA   |
           +-------------+
      tansy_core = gm + quad + tail (+ RF bias to VB)
```

## Results

The table below is from `signoff run` of signoff/tansy_mixer.toml in `.ci/run` on a clean clone of
commit d373b3d, with an empty HOME. signoff/tansy_core.toml ended SIGNOFF PASS there. In
tansy_mixer every row outside signoff/pending was met, the trim rows missed, and the two corner trim
rows stopped at fast_hot sample 2 (signoff/pending). tansy_core is simulated from its extracted layout
(Magic, capacitance only) in every row, and tansy_load and tansy_lodrv from their schematics with
estimated wire loads, which is why signoff labels the whole-IP rows "met on the schematic". The noise
figures are estimates from .noise. The model's figures come from tables and gate waveforms that the
model and trim benches extract at their own corner and sample from the same netlists.

| Row | Limit | Worst | Where | Range over corners | From | Status |
|---|---|---|---|---|---|---|
| Conversion gain, hi, tt alone (function_tt) | at least 10 dB | 12.76 dB | tt | | extracted core | met |
| Conversion gain, hi, every corner (gain_hi) | at least 10 dB | 11.66 dB | fast_hot | 11.66 to 13.62 | extracted core | met |
| Conversion gain, lo, every corner (gain_lo) | at least 10 dB | 14.33 dB | fast_hot | 14.33 to 17.51 | extracted core | met |
| Supply power, hi, tt (power_hi) | at most 1.5 mW | 1.106 mW | tt | | extracted core | met |
| Supply power, lo, tt (power_lo) | at most 1.0 mW | 0.861 mW | tt | | extracted core | met |
| DSB NF at 1 MHz, hi (nf_1m), estimate | at most 16 dB | 14.64 dB | fast_hot | 12.16 to 14.64 | extracted core | met |
| DSB NF at 10 kHz, hi (nf_10k, stretch), estimate | at most 25 dB | 23.73 dB | fast_hot | 21.03 to 23.73 | extracted core | met |
| IIP3, hi (iip3_hi) | at least -14 dBm | -4.63 dBm | slow_cold | -4.63 to -2.03 | model | met |
| Model against transistors, gain, hi (model_gain_hi) | at most 1 dB | 0.095 dB | slow_cold | 0.086 to 0.095 | model, extracted core | met |
| Model against transistors, gain, lo (model_gain_lo) | at most 1 dB | 0.304 dB | slow_cold | 0.214 to 0.304 | model, extracted core | met |
| IIP2 after trim, hi, 20 samples at tt (iip2_trim_hi) | at least 50 dBm | 37.53 dBm | tt sample 11 | 37.53 to 89.33 | model | open |
| IIP2 after trim, lo, 20 samples at tt (iip2_trim_lo) | at least 50 dBm | 22.13 dBm | tt sample 11 | 22.13 to 58.36 | model | open |
| Same, hi, 20 samples at slow_cold and fast_hot (iip2_trim_corners_hi) | at least 50 dBm | not measured | fast_hot sample 2 stopped | | model | open |
| Same, lo, 20 samples at slow_cold and fast_hot (iip2_trim_corners_lo) | at least 50 dBm | not measured | fast_hot sample 2 stopped | | model | open |
| LO start-up (lo_startup) | at most 1000 ns | 586 ns | slow_cold | 297 to 586 | extracted core | met |
| Squarer loop phase margin (lo_stability) | at least 60 deg | 69.6 deg | fast_hot | 69.6 to 71.8 | schematic (LO driver) | met |
| Least Vds of M1, M2, both ranges (headroom) | at least 0.1 V | 0.241 V | slow_cold hi | 0.241 to 0.738 | extracted core | met |
| Same, both pairs at code -4 (headroom_codes_low) | at least 0.1 V | 0.241 V | slow_cold hi | 0.241 to 0.737 | extracted core | met |
| Same, both pairs at code +3 (headroom_codes_high) | at least 0.1 V | 0.241 V | slow_cold hi | 0.241 to 0.737 | extracted core | met |
| Switch Vds less Vdsat, both ranges (switch_margin) | at least 0.05 V | 0.087 V | slow_cold lo | 0.087 to 0.310 | extracted core | met |
| Duty-error sigma of pair A, 40 samples at tt (lo_duty_a) | at most 2 ps | 1.87 ps | tt | | extracted core | met |
| Duty-error sigma of pair B, 40 samples at tt (lo_duty_b) | at most 2 ps | 1.76 ps | tt | | extracted core | met |

The model bench at each corner and range, in the sign-off run of commit f426e35 before the rail (model
against its own transistor run of the conv deck, extracted core):

| Corner, range | Model gain | Transistor gain | Model IIP3 | Model IIP2, no mismatch | LO states with no quasi-static solution |
|---|---|---|---|---|---|
| tt, hi | 12.57 dB | 12.62 dB | -2.93 dBm | 92.8 dBm | 4 of 256 |
| slow_cold, hi | 13.39 dB | 13.43 dB | -4.65 dBm | 69.9 dBm | 12 |
| fast_hot, hi | 11.52 dB | 11.58 dB | -2.34 dBm | 80.6 dBm | 0 |
| tt, lo | 15.55 dB | 15.82 dB | -9.72 dBm | 56.0 dBm | 2 |
| slow_cold, lo | 17.13 dB | 17.30 dB | -11.87 dBm | 54.5 dBm | 8 |
| fast_hot, lo | 13.93 dB | 14.22 dB | -7.96 dBm | 74.0 dBm | 0 |

A model bench run took 34 to 41 s of extraction and 1.4 to 2.0 s for the model two-tone, against 92 to
102 s for its transistor run of the 1.3 us conv deck, eight runs sharing the 8 cores. A whole trim run
(extraction, five model two-tones and the confirmation at the joint code) took 64 to 95 s at tt, 60 to
87 s at slow_cold and 63 to 103 s at fast_hot, against the plan's 90 s a sample.

The drawn core alone (signoff/tansy_core.toml, the same clean-clone run): zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, and the tail current within 2.99% to 3.98% of
200 uA (hi) and 60 uA (lo) at every corner against the 10% limit (2.03% to 2.53% before TAIL moved to
0.16 V). The planted layout fault is caught by LVS.

### Recorded runs

`make twotone`, `make crossings`, `make corners RANGE=hi`, `make lowave` and `make model-im2` were run
again on the circuits of commit f374820, with the gate-level rail, the W 8 um quad and TAIL near 0.16 V.
The other transistor records were made on the circuits of commit 5e043f3, before those changes, and
the other model records (make model, iip2-trim, model-im2-codes and im2-groups) with the model and
extraction of commit a9cbc6c. `make gate-level` ran on the nominal circuit of commit dc4cab2, before
the rail, and `make headroom` on the driver of commit 23c13f9. tansy_core is extracted unless a row
says otherwise.

| Run | Result |
|---|---|
| `make twotone` (runs/twotone.txt) | hi, -30 dBm available per tone: IIP3 -2.26 dBm at tt, -5.00 dBm at slow_cold, -1.82 dBm at fast_hot and -6.05 dBm at ss with res high, 85 C and 1.62 V, against -8 dBm. With no mismatch the IM2 gives IIP2 of 89.2, 80.1, 85.7 and 70.8 dBm there |
| `make im2` (runs/im2_trim.txt) | three samples at tt hi, each at code 0 and one step of each pair: untrimmed IIP2 of 42.9, 41.0 and 57.8 dBm. The two pairs' steps lie within 30 deg of each other in samples 1 and 3 and 132 deg apart in sample 2, where pair A's step is only 0.18 uV. Pair B's step is 0.45 to 3.5 times pair A's, not the intended eighth. The best code pairs are (-4, -4), (-4, +3) and (-4, -4), all at the edge of the code range, with a linear prediction of 43.4, 41.2 and 67.9 dBm |
| `make crossings` (runs/crossings.txt) | at the four crossings, both ranges, codes 0, -4 and +3: gain 10.79 dB at worst (lo, ff with res high, 85 C, 1.62 V) against 10.4 dB, least Vds of M1 and M2 0.215 V, switch margin -0.079 V (ff, res high) to 0.217 V, printed and not gated there; start-up 327 to 474 ns, phase margin 70.5 to 71.8 deg. LO at 0.2 and 0.5 V peak at slow_cold and fast_hot: gain 11.66 dB at worst, least Vds 0.248 V, switch margin 0.084 V |
| `make noise` (runs/noise.txt) | nf_1m 12.07 to 14.25 dB, nf_10k 20.58 to 21.46 dB, full edges 4.5 to 5.0% (rise) and 5.0 to 6.8% (fall) of the period, T/2 frozen with the quad carrying over 99.9% of the tail and M1 at 0.228 V or more |
| `make corners RANGE=hi` (runs/corners_hi.txt, runs/mismatch_hi.txt, runs/mismatch_cold_hi.txt) | hi, every corner: least Vds of M1 and M2 0.241 V (slow_cold), switch margin 0.099 V (slow_cold). 20 samples at tt: least Vds 0.375 to 0.422 V, switch margin 0.123 to 0.212 V, gate high level 1.685 to 1.724 V (sigma 8.8 mV). 20 samples at slow_cold hi: least Vds 0.203 to 0.261 V (0.113 to 0.189 V before the rail), switch margin 0.041 to 0.132 V, so one sample falls under the 0.05 V that the row holds at the nominal sample. runs/corners_lo.txt and runs/mismatch_lo.txt are from commit 5e043f3. The power_lo lines printed in the hi files judge the hi run, because `--at range=1` overrides the row's own range |
| `make lowave` (runs/lowave*, doc/lowave_tt.png) | edges of 5.5% (rise) and 5.3% (fall) of the period (10-90%) at tt, 5.8 and 4.9% at slow_cold, 8.7 and 6.7% at fast_hot; pairs crossing at 0.39 and 0.40 of VDD at tt, 0.43 and 0.42 at slow_cold and 0.61 at fast_hot. The gates' high level follows the rail (1.708 V at tt, 1.578 V at slow_cold, 1.796 V at fast_hot) and moves by 1.6 mV at most between codes -4, 0 and +3; the rail holds 1.706 V at least and 1.710 V on average over a period at tt. Pair A spans -0.80 to +0.48 ps at tt, -1.17 to +0.80 ps at slow_cold and -0.52 to +0.18 ps at fast_hot, pair B under 0.13 ps over its whole range and not monotonic at fast_hot |
| `make lodrv-duty` (runs/lodrv_duty.txt) | duty-error sigma 1.48 ps (A) and 1.62 ps (B) over 40 samples at tt, crossing level 0.26 to 0.57 (A) and 0.27 to 0.60 (B) of VDD over the samples |
| `make variants` (runs/variants.txt) | IREF 500 ns late: settled 225 to 472 ns after it; LO 500 ns late: 17 to 49 ns; LO absent: the four gates rest at VDD, idle power 0.65 mW (lo) and 0.90 mW (hi) at tt |
| `make trim-reach` (runs/trim_reach.txt) | 40 samples at tt, codes -4, 0 and +3 of pair A. Extracted core: duty-error sigma 1.48 ps (A) and 1.62 ps (B), switch threshold 0.29 ps, total 1.51 ps; median reach -1.22 ps and +0.72 ps (least 0.67 and 0.40 ps), 0.14 of the 3.5 sigma asked, worst offset-to-range ratio 6.1. Schematic core: sigma 1.60 ps (A) and 1.49 ps (B), reach -0.89 and +0.55 ps, 0.10 of 3.5 sigma, worst ratio 12.7. Not met (trim_weights in signoff/pending) |
| `make model CORNER=ss RANGE=hi` (runs/model_ss_hi.txt) | model, 20 samples at slow_cold hi: gain 13.28 to 13.43 dB, IIP3 -5.34 to -3.51 dBm, untrimmed IIP2 24.2 to 73.7 dBm. The quasi-static reading of the same tables gives 13.68 to 13.89 dB, -1.31 to +0.13 dBm and 43.2 to 65.5 dBm, with no DC state inside the tables in 5 to 16 of the 256 LO states. Extraction took 124 to 201 s and a model two-tone 4.3 to 8.9 s a sample, against 692 s for one transistor two-tone on one core in the same run, all with eight samples and other runs sharing the 8 cores |
| `make iip2-trim` (runs/iip2_trim.txt) | model, all 64 code pairs of 20 samples. Worst IIP2 before and after the best code pair: 34.92 and 35.13 dBm (tt hi), 20.89 and 21.05 dBm (tt lo), 24.21 and 24.44 dBm (slow_cold hi), 15.92 and 16.10 dBm (slow_cold lo). Pair A's IM2 per code is a median 0.90, 3.52, 2.74 and 11.2 uV, and the code furthest from the pair's straight line lies 0.17 to 12.4 steps off it, depending on the sample; pair B's step is a median 0.22 to 2.0 uV and lies within the scatter of the codes. So the IM2 per code is not linear within half a step, and the trim bench's chord from -4 to +3 is a coarse guide that its joint-code confirmation checks |
| `make model-im2-codes` (runs/model_im2_codes.txt) | transistor two-tones (extracted core) at codes (0, 0), (1, 0) and (0, 1) on the three samples of largest untrimmed model IM2 in each range at tt and slow_cold, against the model. The untrimmed IM2 agrees within 0.02 to 3.1 dB and 2 deg (for example 187.1 uV on transistors against 187.5 uV on the model at tt hi, 1360 against 1242 uV at tt lo). The ratio of the untrimmed IM2 to the IM2 per code agrees within 1.2 dB and 8 deg in 0 of 24 cases, because one code step (about 1 uV at hi) is resolved neither by the transistor runs nor by the model's capture (signoff/pending, model_im2_ratio) |
| `make model-im2` (runs/model_im2.txt) | the model's untrimmed IM2 over 20 samples: 52.9 uV rms at tt hi, 399.6 uV at tt lo, 308.5 uV at slow_cold hi and 2146.3 uV at slow_cold lo. On the three largest samples of each, transistor two-tones at code 0 agree with the model within 1.2 dB and 8 deg in 10 of 12 (for example 141.1 against 147.8 uV at tt hi and 699.1 against 734.4 uV at slow_cold hi). tt lo samples 11 and 8 read 2.05 and 4.73 dB low on the model (signoff/pending, model_im2_untrimmed). 80 model runs and 12 transistor runs took 32 minutes on 8 cores |
| `make im2-groups` (runs/im2_groups.txt) | model, tt in both ranges and slow_cold hi. Untrimmed IM2 sigma 83.5 uV (tt hi), 748.5 uV (tt lo) and 269.9 uV (slow_cold hi), of which switch pair A 55.5, pair B 62.1, the load pair 47.9, the LO chain 14.8 and M1 with M2 0.44 uV at tt hi. A switch threshold offset gives 8.6 to 8.8 uV of IM2 per mV at tt hi and a 1% load mismatch 75.7 uV. The trim reaches 0.046 of the untrimmed sigma at tt hi (codes +3, +3). Of the three levers a gate high level 250 mV lower does best (0.086 at tt hi, 0.164 at tt lo, 0.069 at slow_cold hi) but costs up to 203 mV of D1. Four times the load area and 0.1 V more drain level for M1 barely move the ratio. tt lo sample 6 left the tables in its group runs and has no attribution |
| `make gate-level` (runs/gate_level.txt) | a study with controlled sources at the quad's gates, nominal extracted core. A fourfold slowed LOAP fall moves the IM2 by 457 to 478 uV at tt hi from VDD to 200 mV below it (347 uV at 300 mV), by 90 uV at VDD rising to 294 uV at tt lo, and by 94 to 341 uV at slow_cold lo, always near 177 deg. At slow_cold hi it falls from 623 uV at VDD to 135 uV at 150 mV below and changes sign between 150 and 200 mV, below the 77 mV at which M1 and M2 reach 0.1 V under conv's drive. By BSIM4 Vdsat under conv's drive the on switches are already 71 to 128 mV out of triode at VDD in all four cases, and under the -30 dBm two-tone swing they reach 50 mV at 61 (tt hi), 149 (tt lo), 112 (slow_cold hi) and 226 mV (slow_cold lo) below VDD. Levels chosen for the largest authority over +-30 mV within the headroom: 120 mV (tt hi), 270 mV (tt lo, the lowest level run), 30 mV (slow_cold hi, set by M1) and 255 mV (slow_cold lo) below VDD. The model leaves its switch tables' IF grid at slow_cold lo from 50 mV below VDD. 10251 s of transistor runs, about 64 min of wall time over two commands on 3 cores with other work on the machine, about 22 min on 8 |
| `make headroom` (runs/headroom.txt) | study, finals on an ideal rail, extracted core of this circuit (W 8 um switches, TAIL near 0.16 V). M1 and M2 keep 0.1 V in hi down to 170 mV below VDD at slow_cold, 232 mV at ff with res high, 85 C, 1.62 V and 251 mV at ss with res high, and 300 mV or more at the other corners and in lo; the codes -4 and +3 move this by under 1 mV. 20 samples at slow_cold hi, 100 mV below VDD: 0.131 to 0.205 V. IIP3 -3.35 dBm (slow_cold) and -5.25 dBm (ss res high hot). Gain at ff res high hot with the gates at VDD 9.78 dB (hi) and 7.37 dB (lo) |
`.ci/run` took 3093 s (52 min) on 8 cores of an otherwise idle machine, on a clean clone of commit
ed912a0 (the circuits of d373b3d) with an empty HOME, tests and both sign-off runs included. It exited 0,
with tansy_core SIGNOFF PASS and tansy_mixer SIGNOFF OPEN. The 248 tests took 80 s, and the spec check
and fault check of tansy_mixer 2689 s and 246 s. Commit f426e35, before the rail and the wider
switch-table grid, took 1874 s on an idle machine. The run is over the 45 minutes asked of this stage
and the 30-minute aim (signoff/pending, ci_time).

![Shift of each pair's crossing against its code at tt](doc/lowave_tt.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF to the transconductor gates, biased on chip to VB through 24 kohm each. AC-couple the source. After power-up VB charges the coupling capacitors through these resistors, fed by the replica's 10 uA at hi and 3 uA at lo, so the gain comes up only once they have charged. That takes longer with larger capacitors and about three times longer at lo, and lo_startup does not include it. With 10 pF a side, the core bench (benches/core.sp) in its first form read the tail 2 us after power-up and found 1 nA at lo (doc/design_notes.rst). |
| LOP, LON | input | LO, differential sine at 431.92 MHz, 0.3 V peak per side nominal, from 50 ohm. AC-coupled on chip. |
| IFP, IFN | output | IF, the load nodes. Specified with 1 pF on each. |
| IREF | input | 10 uA reference current into the pin. Without it the IP draws only leakage. |
| RANGE | input | 1 selects hi (200 uA tail), 0 selects lo (60 uA). Static CMOS level. |
| TRIMA2..0, TRIMB2..0 | input | Slope-trim codes of switch pairs A and B, two's complement, bit 2 is the sign (-4 to +3). Static CMOS level. |

## Use

```
make typ RANGE=hi     # conversion gain and supply power at the typical corner
make check            # tests, the core's layout, signoff run on every configuration, the pending list
```

Other targets, each of which writes its record into runs/:

| Target | What it runs |
|---|---|
| `make core` | the layout of tansy_core from layout/tansy_core.tcl, then `signoff run signoff/tansy_core.toml` (DRC, LVS, extraction, tail current) |
| `make corners RANGE=hi` | conv at every corner, 20 mismatch samples at tt, and in hi 20 samples at slow_cold |
| `make noise` | the frozen-LO noise estimate at every corner |
| `make lowave` | the LO driver through all eight codes of each pair, with a plot |
| `make trim-reach` | each pair's duty error over 40 samples at tt and pair A's reach at codes -4 and +3, on the schematic core and again on the extracted core |
| `make twotone` | transistor two-tone in hi at tt, slow_cold, fast_hot and ss with res high at 85 C and 1.62 V |
| `make im2` | transistor two-tone on three samples at code 0 and one step of each pair, IM2 as phasors |
| `make crossings` | conv, startup and loop at the four crossings of benches/crossings.toml, and the LO at 0.2 and 0.5 V peak |
| `make variants` | late IREF, late LO and LO absent |
| `make layout-picture` | doc/tansy_core_layout.png from the built GDS |
| `make model CORNER=ss RANGE=hi` | the model's gain, IIP3 and untrimmed IIP2 with their quasi-static reading for 20 samples (tt, ss for slow_cold or ff for fast_hot), and the time of extraction, of one model two-tone and of one transistor two-tone |
| `make iip2-trim` | all 64 code pairs of 20 samples on the model at tt and slow_cold in both ranges, IIP2 before and after, and how linear each pair's IM2 is over its codes |
| `make model-im2` | the model's untrimmed IM2 over 20 samples at tt and slow_cold in both ranges, and transistor two-tones at code 0 on the three samples of largest untrimmed IM2 of each, against the model |
| `make model-im2-codes` | the same three samples of each make iip2-trim record on transistors at codes (0, 0), (1, 0) and (0, 1), the IM2 per code against the model |
| `make im2-groups` | each sample's untrimmed IM2 split by offset group on the model, each group's sensitivity and sigma, and three levers weighed |
| `make gate-level` | controlled sources at the quad's gates (a study, not a circuit of the IP): the driver's gates at code 0 moved to lower high levels, with and without a slowed LOAP fall, on transistors and on the model at tt and slow_cold in both ranges; the untrimmed IM2, the trim's authority, the switch margins and the chosen level |
| `make headroom` | the study of the gate level: the finals on an ideal rail stepped from VDD down to 300 mV below it at every corner and crossing, 20 samples at slow_cold hi, two-tones, and a wider pull-up switch in the finals |

## Tools

- ngspice 45 and the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Magic (the kit's device generators), netgen and KLayout, which signoff calls for DRC, LVS and
  extraction. The layout picture needs a Python with the klayout module (`$PYTHON_EXE`).
- `signoff`, the project's sign-off tool. It runs the benches at every corner and judges each figure
  against the locked limits in signoff/tansy_mixer.limits.toml. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- Verilator (the model's build, `make model-bin`) and Icarus Verilog, which runs the same model more
  slowly and is checked against it by the tests.
- Python 3 with numpy, scipy, matplotlib and pytest, installed by `make` into build/venv from
  requirements.txt.
- GNU make and bash. `.ci/run` installs what is missing and runs `make check`.

## Design

The IP follows the plan's block split. Each block is one hand-written subcircuit in circuits/.
tansy_core is drawn, so it carries no wire estimates, and every run of signoff/tansy_mixer.toml and
benches/crossings.toml simulates it from its extraction. tansy_mixer.spice holds the top level with
the estimated wire loads of the nets outside the core (LO gate lines, IF nets, IBLO).

| Block | File | Main devices |
|---|---|---|
| Transconductor | tansy_gm.spice | M1, M2 W 80 um, L 0.25 um (gm/Id 21 at hi, 23 at lo), Rs 360 ohm of res_high_po (gm Rs near 0.75 at hi) |
| Switching quad | tansy_quad.spice | four switches W 8 um (two fingers of 4 um), L 0.25 um, about 9 fF of gate each (4.5 fF at W 4 um) |
| Tail and bias | tansy_tail.spice | 10 uA units of W 8 um (two fingers of 4 um), L 1 um, 6 always on and 14 switched by RANGE, replica of one half (five bars of twice Rs) for VB on 15 kohm that sets TAIL near 0.16 V, IBLO sink |
| Core | tansy_core.spice | gm, quad and tail, the two 24 kohm RF bias resistors to VB |
| Load | tansy_load.spice | res_high_po of 6.8 kohm at hi and 22 kohm at lo per side, PMOS bypass of the lo segment, 1.7 pF MIM per side switched in at hi |
| LO driver | tansy_lodrv.spice | per side a 2 pF MIM, a push-pull squarer and pre-driver (50 uA each), and two starved finals with the trim legs that pull up to the rail VGH; the rail's feed, replica clamp and 7.2 pF of MIM; all biased from IBLO |

### LO driver

Each side has a 2 pF coupling MIM and a push-pull squarer whose NMOS gate takes the LO through a MIM
of its own and rests on a bias line through 20 kohm, so the stage idles near 50 uA and slews hard both
ways. A 50 kohm feedback resistor self-biases it at its trip point, because at slow_cold Vtn + |Vtp|
exceeds the 1.62 V supply and a plain inverter would barely conduct. The pre-driver is push-pull in the
same way, with its PMOS half the squarer's against a 50 uA sink, so with no LO it rests low
and the four gates rest high, at the finals' rail VGH (Gate level and headroom). Each final has a large short-channel pull-up starve device, a pull-up
switch of W 6 um and a pull-down starved from NB through a main device at L 0.5 um and legs at L 0.5 um
(pair A) or 0.75 um (pair B), and its trim legs have their enable switches between the rail and the leg.

The first cut sat every squarer and pre-driver edge on a constant-current sink, and the sinks'
mismatch gave a duty-error sigma of 22.4 ps over 40 samples. With push-pull stages the sigma is 1.48 ps
(pair A) and 1.62 ps (pair B) over 40 samples at tt on the extracted core (`make lodrv-duty`). The full
edges take 4.5% (rise) and 5.4% (fall) of the period at tt (`make noise`), and the pairs cross at 0.36
(A) and 0.38 (B) of VDD at tt (`make lowave`). Edges this fast hold M1 and M2 at 0.154 V of Vds at
slow_cold hi at every code (signoff headroom rows), but the starve legs then act on
little of each edge, so the trim step is small (see Open items). The finals of the matched driver of
commit ae00e80, with unit-finger starve mirrors, gave a clean trim but edges of 17% to 28% of the
period, which left M1 at 15 mV at slow_cold hi. The attempts in between are in doc/design_notes.rst.

### Where the design departs from the plan

- **Switch size.** The plan asks for a switch Vgs at Id/2 of 0.65 V or less. With the LO swinging rail
  to rail and 0.7 V dropped on the load, the on switch's Vds is about its Vgs less 0.7 V, so a
  low-Vgs switch sits in triode and stops commutating. Headroom is judged by the least Vds of M1 and
  M2 over the run. The switches were first kept small (W 4 um, L 0.25 um) for this reason. With the
  gates' high level below VDD they stay out of triode at any width, so they are now W 8 um, which holds
  D1 and D2 higher under the lower gate level (see Gate level and headroom).
- **Rs of 360 ohm** instead of 500 ohm. gm Rs near 1 bought linearity that the specification does not
  need, and left 10.37 dB of gain at fast_hot hi before layout.
- **RL at lo.** RL is 22 kohm rather than 23 kohm, so that the lo IF pole stays above 6 MHz at ss with
  res high, 85 C and 1.62 V. It costs about 0.4 dB of lo gain.
- **Replica.** The replica of one transconductor half stands on a res_high_po resistor rather than on a
  tail unit, because a current-fed replica on a saturated current source has no defined node between
  them. The replica's 10 uA is steered so that TAIL sits near 0.16 V in both ranges, 40 mV or more
  above the legs' Vdsat at every corner.
- **RF bias resistors** sit in tansy_core, next to the pair and the replica that sets VB.
- **S1 and S2 are ports of tansy_gm,** so that they keep their names in the extracted core, where the
  conv bench reads the Vds of M1 and M2.
- **Edges and crossing.** The edges are faster than the plan's 5-6% and 8-10% of the period, and the
  push-pull pre-driver rather than the finals' starve currents sets them. The least Vds of M1 and M2
  holds at every corner, but the slope trim is weak.
- **Rs as parallel bars.** Rs1 and Rs2 are each two bars of twice Rs in parallel, and the replica's
  ten copies of Rs are five of the same bars in series, because a series split would add the kit's
  head resistance of about 115 ohm a segment.
- **Squarer and pre-driver push-pull** instead of starved on one side, for matching (see LO driver).

### Gate level and headroom

The four finals pull up to a rail VGH below VDD instead of to VDD, so the switch gates' high level sits
an offset below the supply (tansy_lodrv_level in circuits/tansy_lodrv.spice). A PMOS feed of W 240 um
gives the rail more than the finals draw (about 110 uA at tt and 80 uA at slow_cold), and a PMOS clamp
that copies a replica diode takes the rest. The replica diode stands an offset below VDD, set by one
res_high_po resistor (XROFF) carrying a current mirrored from IREF, so the offset tracks the IR drop of
the load over process and temperature. An NMOS diode in the replica branch starves it when the supply is
low, so at 1.62 V the offset collapses and VGH stays within a few tens of mV of VDD, where M1 and M2
have the least headroom. The circuit has no loop, the gates stay DC-coupled, and 7.2 pF of MIM on VGH
carries the finals' edge charge. The finals' starve reference (PBH) is a diode on VGH, as XMREF was on
VDD. The squarers and pre-drivers idle at 50 uA each (60 and 80 uA before), which pays for the feed.

The level does not add the switch threshold to a copy of the IF level, which the plan asked for. Such a
level sits about 0.45 V below VDD at ff, res high, 85 C and 1.62 V, the crossing where M1 has the least
headroom, and lo_startup asks every gate to swing at least 90% of VDD. The headroom wins there, as the
plan allows (doc/design_notes.rst, Gate level).

With the rail, the quad's switches are W 8 um instead of 4 um, which holds D1 and D2 higher for the same
gate level, and TAIL sits near 0.16 V instead of 0.21 V. The conv runs at code 0 on the extracted core
(`signoff sim signoff/tansy_mixer.toml conv --corner tt,slow_cold,fast_hot`, and the crossings with
benches/crossings.toml, on this commit's circuits) give:

| Corner | VGH hi, lo | Switch margin hi, lo | Least Vds of M1, M2 hi, lo | D1 flat, dip hi | Gain hi, lo |
|---|---|---|---|---|---|
| tt | 1.708, 1.709 V | 0.178, 0.166 V | 0.402, 0.595 V | 0.743, 0.598 V | 12.76, 16.02 dB |
| slow_cold | 1.578, 1.579 V | 0.099, 0.087 V | 0.241, 0.434 V | 0.594, 0.441 V | 13.62, 17.51 dB |
| fast_hot | 1.796, 1.797 V | 0.310, 0.300 V | 0.578, 0.738 V | 0.857, 0.765 V | 11.66, 14.33 dB |
| ss, res low, 85 C, 1.62 V | 1.549, 1.550 V | 0.217, 0.211 V | 0.349, 0.510 V | | 11.32, 13.79 dB |
| ff, res high, 85 C, 1.62 V | 1.530, 1.531 V | -0.078, -0.075 V | 0.215, 0.409 V | | 11.17, 10.80 dB |
| ss, res high, 85 C, 1.62 V | 1.548, 1.549 V | -0.019, -0.021 V | 0.261, 0.439 V | | 11.90, 13.82 dB |
| ff, res low, 85 C, 1.62 V | 1.533, 1.534 V | 0.190, 0.181 V | 0.336, 0.509 V | | 11.54, 14.16 dB |

The switch margin is the least Vds less the transistor's own (BSIM4) Vdsat over the flat part of each
on switch's on half, the gate within 5% of its swing from its high level (measure/switch_margin.py). It
is gated at 0.05 V at the three corners of the lock (row switch_margin) and printed at the crossings,
where the headroom wins. By this measure the switches were already 67 mV or more out of triode with
their gates at VDD (the hand estimate of a triode switch took a threshold near 0.6 V, where the model
gives 0.84 V at D1's body bias), so the lower level serves the IM2 lever measured by `make gate-level`
rather than the margin itself.

Two studies set the level and the sizes. Both drive the circuit through ideal sources and are not
benches of the IP.

- `make gate-level` (studies/gate_level.py, runs/gate_level.txt) moves the driver's own gates at code 0
  to lower high levels through controlled sources at the quad's gates, on the nominal extracted core
  of commit dc4cab2, and runs each level with and without a fourfold slowed LOAP fall on transistors and
  on the model. The slowed fall moves the IM2 by 350 to 480 uV at tt hi, 90 to 294 uV at tt lo and 94 to
  341 uV at slow_cold lo from VDD to 300 mV below, always near 177 deg. At slow_cold hi it falls from
  623 uV at VDD and changes sign between 150 and 200 mV below VDD, past the 77 mV at which M1 reaches
  0.1 V there on that quad. The authority does not pass through zero inside the window that the
  headroom leaves.
- `make headroom` (studies/headroom.py, runs/headroom.txt, made on the driver of commit 23c13f9 before
  the rail, whose finals it put on an ideal rail; the study now takes today's level block out instead)
  steps an ideal VGH from VDD down to 300 mV below at every corner and crossing. With the W 8 um quad and
  TAIL near 0.16 V, M1 and M2 keep 0.1 V down to 170 mV below VDD at slow_cold hi, 232 and 251 mV at the
  two hot res-high crossings and 300 mV or more elsewhere. With the gates at VDD the W 8 um switches
  leave the ff, res high, 85 C, 1.62 V crossing at 9.78 dB (hi) and 7.37 dB (lo), so the wider quad
  needs the lower level.

### Noise estimate

The noise bench first runs a settled transient of the whole IP with its real LO driver at its corner
and takes the full rise and fall times of the four gates (10-90% divided by 0.8) and the D1 and D2
levels at the crossing instants. It then runs .noise of tansy_core and tansy_load at two frozen
states, t1 (one switch of each pair on) and T/2, with the 200 ohm source straight across RFP and RFN.
T/2 is frozen at the common gate level that reproduces D1 and D2 at the crossings, and the bench fails
when no level does, when the quad carries under 90% of the tail there or when M1 has under 0.1 V.
Noise sources are grouped by the nets each device touches (switches by their gates on the LO nets, the
load by its instance, M1 and M2 by their gates on RFP and RFN), so the grouping holds on the flat
extracted core. The groups are combined by equations 11 to 13 of Noise and Nonlinearity Modeling of
Active Mixers for Fast and Accurate Estimation (Section III), and the reference is the source at 290 K
converted from the signal and image sidebands of the first LO harmonic. The figure is an estimate from
.noise, because ngspice has no periodic noise analysis, and .noise runs at the IF, so it cannot see
the loss of D1 and D2 at 434 MHz, which the design review puts at 0.1 to 0.2 dB at hi.

### Real-number model

The model in model/ is real-number SystemVerilog, one module a file, run by Verilator (the build in
build/model) or by Icarus Verilog, which gives the same node voltages about 300 times slower. It reads
only its tables. D1, D2, IFP and IFN are its states:

    c_d1  dv_d1/dt  = iAP(LOAP, v_d1, v_ifp) + iAN(LOAN, v_d1, v_ifn) - i1(vrf, v_d1, v_d2)
    c_d2  dv_d2/dt  = iBP(LOBP, v_d2, v_ifn) + iBN(LOBN, v_d2, v_ifp) - i2(vrf, v_d1, v_d2)
    c_ifp dv_ifp/dt = iLP(v_ifp) - iAP - iBN
    c_ifn dv_ifn/dt = iLN(v_ifn) - iAN - iBP

integrated by Heun's method at 256 steps per LO period. i1 and i2 are polynomials of seventh order in
the differential RF voltage at the pins, whose coefficients (the gm, gm2 and gm3 of equations 24 and 28
of Noise and Nonlinearity Modeling of Active Mixers for Fast and Accurate Estimation, Section IV) are
tabulated against the two drain levels. The switch and load currents are tables too. Every table is
read through Catmull-Rom cubics and clamped at its ends, and a run that leaves a table stops the bench.

model/extract.py makes the tables at the bench's own corner and mismatch sample, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST:

- The core and the load are instantiated alone, in tansy_mixer's order, so the kit draws the same
  mismatch for them as in a whole-IP run (checked to nine digits on a sample). D1, D2, the four gates
  and the IF nodes are held by sources and the tail's pass-gate node by its operating point.
- DC sweeps give the transconductor's drain currents against the RF voltage and both drain levels (all
  switches off), each switch's current against its gate, its drain node and its IF node, and each
  load's current. The IF dimension of a switch table spans +-0.32 V about the IF level in 11 points and
  is fitted with a seventh-order polynomial and resampled on 16, because the IF swing crosses its grid
  lines and a cubic through the raw points made intermodulation of its own (doc/design_notes.rst).
- AC solves give the capacitance of D1 and D2 at 433.92 MHz and of IFP and IFN at 2 MHz, with the
  bench's 1 pF and tansy_mixer's own IF wire estimates.
- A transient of the whole IP, with the trim pins stepped through the codes asked for, gives one LO
  period of the four gates for each code, averaged over seven periods after each step has settled.

The model's two-tone (433.92 and 434.32 MHz, -30 dBm available per tone) is read by
measure/conversion.py, the script that reads transistor runs. model/quasistatic.py reads the same
tables the classic way, with D1 and D2 solved at DC in each frozen LO state and the coefficients
weighted over the period by equations 19 to 21 and 26 to 27. It prints qs_ figures beside the model's,
and the number of LO states in which no DC state exists inside the tables, which is where the crossing
forces the quasi-static reading off the circuit.

The trim bench (model/trim.py) extracts the gates at codes -4, 0 and +3 of each pair, takes each
pair's IM2 per code from the chord between -4 and +3, picks the code pair whose linear prediction leaves
the least IM2, and confirms it with a driver transient at that joint code and a model run on its gates,
searching again when the confirmed IIP2 falls more than 3 dB short of the prediction.

### Layout

layout/tansy_core.tcl draws the core in Magic from the kit's device generators, with plain placement
and explicit wires, into build/layout. `make core` builds it and signs it off.

![tansy_core, drawn by layout/tansy_core.tcl](doc/tansy_core_layout.png)

- M1 and M2 are ten two-finger units of W 10 um in the order D A B B A A B B A D, common centroid, with
  shorted dummies at the ends.
- Each switch is two fingers of 4 um, and the N switch of each pair is the P switch placed as its
  mirror image about the pair's axis, with a dummy finger at each end of the pair. The four LO lines
  are drawn alike. Every LO riser has a grounded metal 4 riser 1.2 um outside it and a second one a
  6.2 um gap further out, and a grounded metal 3 track separates the RF gate tracks from the LO tracks.
  Each pair has its own substrate tap rows, symmetric about its axis, under its LO tracks. In the
  extraction the P and N lines of each pair differ by 5.5 aF at most against any net, taken mirrored
  (IFP for IFN).
- The tail legs, the reference diode and the LO-driver sink are one diffusion of 25 two-finger units
  with the reference in the middle.
- One row of eleven identical res_high_po bars (W 2.85 um, L 5.06 um): a dummy, two replica bars, Rs1a,
  Rs2a, Rs2b, Rs1b, three replica bars and a dummy, so Rs1 and Rs2 are interleaved in common centroid.
- The core is 82.95 um by 54.28 um (4502 um2).

### Verification

The sources are kept in four places. circuits/ holds the subcircuits and benches/ the ngspice decks.
measure/ holds what the benches' post scripts and commands read: raw files, spectra, conversion, IM2
phasors, noise, LO waveforms, loop and start-up. model/ holds the real-number model, both its
SystemVerilog and its Python (table extraction, model runs and their output files, the quasi-static
reading, the trim search and its record). studies/ holds the design studies that no sign-off row reads,
each with its make target in studies/studies.mk and its record under runs/. The tests under tests/
follow the same split.

Every bench is a plain ngspice deck or a short command under benches/, measure/ and model/. signoff runs them
at the three corners of the lock: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and
fast_hot (ff, 1.98 V, 85 C, res and cap low). benches/crossings.toml holds four more corners, all at
85 C and 1.62 V: ss with res low, ff with res high, ss with res high and ff with res low.

| Bench | What it does | Figures |
|---|---|---|
| conv | whole IP with its real LO driver, RF at LO + 2 MHz and -40 dBm from 200 ohm, 1 pF per IF pin, 1.3 us; the switches' Vds and BSIM4 Vdsat and Vth saved from the devices that measure/switch_margin.py finds in the run's netlist | gain_db, power_mw, min_vds_gm_v, switch_margin_v, switch_overdrive_margin_v, gate and drain levels |
| twotone | conv with two tones at 433.92 and 434.32 MHz, -30 dBm available each, 5.35 us | gain_db, iip3_dbm, iip2_dbm |
| noise | settled LO transient, then .noise of core and load at two frozen LO states | nf_dsb_1m_db, nf_dsb_10k_db, edge shares, T/2 state |
| lodrv | whole IP for 250 ns, duty error of each pair from its crossing phases | duty_err_a_ps, duty_err_b_ps, crossing level, slew |
| startup | supply ramp of 100 ns with LO and IREF present, 3.2 us | settle_ns |
| loop | return ratio of the squarer's bias loop by double injection | phase_margin_deg |
| lowave | whole IP, LO chain settled, then both pairs stepped through all eight codes in one run | edges, crossing level, shift per code |
| idle | whole IP with the LO sources silent | idle_power_mw, resting gate voltages |
| core | drawn core alone, one switch of each pair on, tansy_load on IFP and IFN, 10 uA into IREF | tail_error_pct |
| model | command: tables and gates of its corner, a model two-tone, the model under conv's drive, the quasi-static reading, and its own transistor run of the conv deck | gain_db, iip3_dbm, gain_error_db, qs_ figures, times |
| trim | command: tables, gates at codes -4, 0 and +3 of each pair, the code search on the model and its confirmation at the joint code | iip2_untrimmed_dbm, iip2_trimmed_dbm, code_a, code_b, if_offset_mv |

The project's own rows in signoff/tansy_mixer.toml hold the least Vds of M1 and M2 at 0.1 V or more
at every corner and both ranges, at code 0 and with both pairs at -4 and at +3, the switch margin
(Vds less Vdsat of the on switches over the flat part of their on half) at 0.05 V or more at every
corner and both ranges, and each pair's duty-error sigma over 40 samples at 2 ps or less. The 20 mismatch samples
of the least Vds are kept out of CI for their time and recorded by `make corners`.

The measurement scripts are tested on synthetic waveforms with known answers (two-tones through a known
polynomial, trapezoids on uneven time grids, a flat netlist for the noise grouping, IM2 phasors on a
known lattice), and on truncated or garbled raw files, swapped tones or edges and factors of 2, which
must fail. The model is tested on tables of a known polynomial, where its gain, IIP3 and IIP2 through
measure/conversion.py lie within 0.1 dB of the closed form, and truncated or garbled tables, a swapped
tone order and a factor of 2 in one tone must each fail. The quasi-static reading is tested the same way.

Three faults are planted by signoff in a copy of the project. tests/faults/squarer_feedback_open.patch
leaves the LOP squarer's feedback resistor on a net of its own, so the start-up row must fail.
tests/faults/core_range_tied_low.patch ties the core's RANGE port to VSS at the top level, so the tail
runs at 60 uA under a hi-range load. The model builds the core's tables at the RANGE pin's level, so
model_gain_hi must fail (scratch runs at the three corners: 5.4 to 7.0 dB between model and
transistors). tests/faults/tail_riser_via_missing.patch leaves out the via stack that lands the TAIL
riser on the Rs strap, so LVS of the drawn core must fail.

### Open items

Everything that is not met or not built yet stands in signoff/pending with its reason. In short:

- IIP2 after trim. The slope trim is not sized yet (trim_weights, lo_edge_shape). The gate-level rail
  cut the model's untrimmed IM2 over 20 samples to 52.9 uV rms at tt hi and 399.6 uV at tt lo, 1.6 and
  1.9 times less than before rather than the fourfold aim, because the rail sits only 92 mV below VDD at
  tt and 42 mV below at slow_cold (im2_groups_rail). A fourfold slowed fall moves the IM2 by 350 to
  620 uV (`make gate-level`), several times the largest samples at hi, which the trim of the next stage
  is to be built on.
- The model's untrimmed IM2 at tt lo (model_im2_untrimmed) and its IM2 per code (model_im2_ratio).
- power_lo at 0.861 mW, over the 0.856 mW it had and short of the 0.75 mW aim (power_lo_aim).
- The datasheet.

Design failures met on the way are kept in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.
