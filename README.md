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

RESULTS_TABLE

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

DESIGN_SECTION
