Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures name the bench and
corner that gave them.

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
