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

The table below is the spec table of `signoff run signoff/tansy_mixer.toml` on the tree of commit
34944a5, which ended SIGNOFF OPEN. Every figure is from the schematic with estimated wire loads,
because the core is not drawn yet, and the noise figures are estimates from .noise. The rows of the
model and the trim search have no bench yet and stand in signoff/pending.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Conversion gain, hi, tt alone (function_tt) | at least 10 dB | 11.28 dB | tt | | met |
| Conversion gain, hi, every corner (gain_hi) | at least 10 dB | 10.37 dB | fast_hot | 10.37 to 11.99 | met |
| Conversion gain, lo, every corner (gain_lo) | at least 10 dB | 13.77 dB | fast_hot | 13.77 to 16.65 | met |
| Supply power, hi, tt (power_hi) | at most 1.5 mW | 0.857 mW | tt | | met |
| Supply power, lo, tt (power_lo) | at most 1.0 mW | 0.609 mW | tt | | met |
| DSB NF at 1 MHz, hi (nf_1m), estimate | at most 16 dB | 15.30 dB | fast_hot | 13.51 to 15.30 | met |
| DSB NF at 10 kHz, hi (nf_10k, stretch), estimate | at most 25 dB | 24.81 dB | tt | 24.55 to 24.81 | met |
| LO start-up (lo_startup) | at most 1000 ns | 147 ns | slow_cold | 93 to 147 | met |
| Squarer loop phase margin (lo_stability) | at least 60 deg | 91.5 deg | slow_cold | 91.5 to 94.0 | met |
| IIP3, IIP2 after trim, model agreement | | | | | open, model not built |

Other recorded runs, all on the circuits of commit 34944a5 and written to runs/ by the make targets:

| Run | Result |
|---|---|
| `make corners RANGE=lo` | 20 mismatch samples at tt: gain 15.15 to 15.55 dB, power 0.54 to 0.68 mW |
| `make corners RANGE=hi` | 20 mismatch samples at tt: gain 11.10 to 11.47 dB, power 0.78 to 0.93 mW, least Vds of M1 and M2 0.088 to 0.289 V |
| `make crossings` | ss at 85 C and 1.62 V with res high: 10.20 dB hi, 12.26 dB lo. ff at 85 C and 1.62 V: 10.26 dB hi, 13.63 dB lo. LO at 0.2 and 0.5 V peak at slow_cold and fast_hot: gain within 0.05 dB of nominal. Loop margin at least 93 deg and start-up at most 149 ns at the hot, low-supply crossings |
| `make variants` | IREF 500 ns late: settled 98 to 157 ns after it. LO 500 ns late: 25 to 46 ns. LO absent: gates rest at VDD at every corner, 0.46 mW at tt lo |
| `make lowave` | pair A 0.63 ps per code at tt (0.42 at slow_cold, 1.49 at fast_hot), pair B 0.060 ps per code at tt, both monotonic. LO rise 8.2% and fall 4.5% of the period at tt, pairs crossing at 0.42 of VDD (0.71 at slow_cold) |
| `make noise` | DSB NF at 1 MHz 14.55 dB at tt, 13.51 dB at slow_cold, 15.30 dB at fast_hot |

![Crossing shift per trim code at tt](doc/lowave_tt.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF to the transconductor gates, biased on chip to VB through 24 kohm each. AC-couple the source. |
| LOP, LON | input | LO, differential sine at 431.92 MHz, 0.3 V peak per side nominal, from 50 ohm. AC-coupled on chip. |
| IFP, IFN | output | IF, the load nodes. Specified with 1 pF on each. |
| IREF | input | 10 uA reference current into the pin. Without it the IP draws only leakage. |
| RANGE | input | 1 selects hi (200 uA tail), 0 selects lo (60 uA). Static CMOS level. |
| TRIMA2..0, TRIMB2..0 | input | Slope-trim codes of switch pairs A and B, two's complement, bit 2 is the sign (-4 to +3). Static CMOS level. |

## Use

```
make typ RANGE=hi     # conversion gain and supply power at the typical corner
make check            # tests, then signoff run on every configuration, then the pending list
```

Other targets: `make corners RANGE=lo` (the conv bench at every corner, then 20 fixed-seed mismatch
samples at tt), `make noise` (the frozen-LO noise estimate at every corner), and `make lowave` (the LO
driver through all eight codes of each pair, written to runs/ with a plot).

## Tools

- ngspice 45 and the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- `signoff`, the project's sign-off tool. It runs the benches at every corner and judges each figure
  against the locked limits in signoff/tansy_mixer.limits.toml. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- Python 3 with numpy, scipy, matplotlib and pytest, installed by `make` into build/venv from
  requirements.txt.
- GNU make and bash. `.ci/run` installs what is missing and runs `make check`.

## Design

The IP follows the plan's block split. Each block is one hand-written subcircuit in circuits/, and
tansy_mixer.spice holds only the top level with the estimated wire loads of the LO gate lines, the IF
nets and the IBLO line.

| Block | File | Main devices |
|---|---|---|
| Transconductor | tansy_gm.spice | M1, M2 W 80 um, L 0.25 um (gm/Id 21 at hi, 23 at lo), Rs 500 ohm of res_high_po |
| Switching quad | tansy_quad.spice | four switches W 4 um, L 0.25 um, about 5 fF of gate each |
| Tail and bias | tansy_tail.spice | 10 uA units of W 8 um, L 1 um, 6 always on and 14 switched by RANGE, replica of one half for VB, IBLO sink |
| Core | tansy_core.spice | gm, quad and tail, the two 24 kohm RF bias resistors to VB, wire estimates on D1, D2, TAIL and VB |
| Load | tansy_load.spice | res_high_po of 6.8 kohm at hi and 22 kohm at lo per side, PMOS bypass of the lo segment, 1.7 pF MIM per side switched in at hi |
| LO driver | tansy_lodrv.spice | per side a 0.5 pF MIM, a squarer, a pre-driver and two starved finals with the trim legs |

Operating point at tt, from the core's block testbenches with an ideal trapezoid LO and a stand-in load (scratch decks of the design phase, not kept in the project):

| Range | Tail | VB | TAIL | IF common mode |
|---|---|---|---|---|
| hi | 196 uA | 0.98 V | 0.21 V | 1.11 V |
| lo | 59 uA | 0.89 V | 0.21 V | 1.12 V |

### Where the design departs from the plan

- **Switch size.** The plan asks for a switch Vgs at Id/2 of 0.65 V or less. With the LO swinging rail
  to rail and 0.7 V dropped on the load, the on switch's Vds is about its Vgs less 0.7 V, so a
  low-Vgs switch sits in triode and stops commutating (gain at lo fell to 5.4 dB at ss, 85 C, 1.62 V
  with W 16 um). The switches are therefore small (W 4 um, L 0.25 um), and headroom is judged by the
  least Vds of M1 and M2 over the run, which the conv bench prints. Each gate is 5 fF, not 40 fF, and
  the LO driver is sized for that.
- **RL at lo.** RL is 22 kohm rather than 23 kohm, so that the lo IF pole stays above 6 MHz at ss with
  res high, 85 C and 1.62 V. It costs about 0.4 dB of lo gain.
- **Replica.** The replica of one transconductor half stands on a res_high_po resistor rather than on a
  tail unit, because a current-fed replica on a saturated current source has no defined node between
  them. The replica's 10 uA is steered so that TAIL sits near 0.21 V in both ranges.
- **RF bias resistors** sit in tansy_core, next to the pair and the replica that sets VB. The ports are
  those of the plan.
- **LO chain.** The squarer is a PMOS gain stage on a 20 uA NMOS sink, because at slow_cold
  Vtn + |Vtp| exceeds the 1.62 V supply and a plain inverter would barely conduct. The pre-driver is a
  scaled copy of the squarer with a stronger sink, so its trip point tracks the squarer's bias over
  process and lies above it. With no LO the pre-driver rests low and the four gates rest at VDD, so the
  finals draw no crowbar current. The squarer's sink line carries a 0.5 pF MIM, because without it the
  finals' edges kicked that line and the chain oscillated with the LO absent. The edges come out with
  the rise slower than the fall (8.2% and 4.5% of the period at tt), the reverse of the plan's 5-6% and
  8-10%, because the pre-driver's slope rather than the finals' starve currents sets them, and the
  pairs cross at 0.42 of VDD at tt. The least Vds of M1 and M2 still holds at 0.185 V at slow_cold, but
  one mismatch sample at tt reaches 0.088 V, so the edge shape stays an open item.
- **Trim legs.** Each leg's enable switch sits between the rail and the leg, so the leg's drain stays on
  the final's starve node whatever the code and the step follows the leg current. With the switch on
  the node side, the switched charge set most of the step and pair B could not be made finer than pair
  A. Pair A's unit is eight fingers of 0.42 um at L 0.5 um, pair B's one finger at L 0.75 um.

### Noise estimate

The noise bench runs .noise of tansy_core and tansy_load at two frozen LO states, t1 (one switch of
each pair on) and T/2 (all four gates at 0.6 of VDD), with the 200 ohm source straight across RFP and
RFN. Contributions are grouped into the source, the RF side (pair, Rs, tail, bias resistors, thermal
noise only), the switches (thermal and flicker) and the load, and combined by equations 11 to 13 of
Noise and Nonlinearity Modeling of Active Mixers for Fast and Accurate Estimation (Section III) with a
transfer that is linear between states. The LO edge is taken as 7.5% of the period, the plan's
nominal value, not a measured one. The reference is the source at 290 K converted from the signal and
image sidebands of the first LO harmonic. The figure is an estimate from .noise, because ngspice has no
periodic noise analysis.

### Verification

Every bench is a plain ngspice deck or a short command under benches/ and measure/, run through
signoff at the three corners of the lock: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap
high) and fast_hot (ff, 1.98 V, 85 C, res and cap low).

| Bench | What it does | Figures |
|---|---|---|
| conv | whole IP with its real LO driver, RF at LO + 2 MHz and -40 dBm from 200 ohm, 1 pF per IF pin, 1.3 us | gain_db, power_mw, min_vds_gm_v |
| noise | .noise of tansy_core and tansy_load at two frozen LO states, combined by the time-varying model | nf_dsb_1m_db, nf_dsb_10k_db |
| startup | supply ramp of 100 ns with LO and IREF present, 3.2 us | settle_ns |
| loop | return ratio of the squarer's bias loop by double injection, with its real bias and load | phase_margin_deg |
| lowave | whole IP, LO chain settled for 1.2 us, then both pairs stepped through all eight codes in one run | LO edges, crossing level, shift per code |
| idle | whole IP with the LO sources silent | idle_power_mw, resting gate voltages |

The measurement scripts are tested on synthetic waveforms with known answers (a two-tone through a
known polynomial, written by tests/cases/make_twotone.py and by ngspice in the test), on a matched
attenuator for the noise script, and on truncated or garbled raw files, swapped tones and tones off
by a factor of 2, which must fail.

One circuit fault is planted by signoff in a copy of the project (tests/faults/squarer_feedback_open.patch).
It leaves the LOP squarer's feedback resistor on a net of its own, so the chain never switches and
the start-up row must fail.

`.ci/run` took 5 min 47 s on 8 cores (18.7 CPU-minutes), tests included, on the tree of commit 1518a58.

### Open items

Everything that is not met or not built yet stands in signoff/pending with its reason: the model and
the trim search with their rows (IIP3, IIP2 after trim, model agreement), the drawn core and its
configuration, the layout and model faults, the make targets core, model, iip2-trim and datasheet,
the trim weights, two crossings that need corners of their own, and the shape of the LO edges.
Design failures met on the way are kept in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.
