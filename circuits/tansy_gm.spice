* The sources are ports so that S1 and S2 keep their names in the extracted core,
* where the testbenches read the Vds of M1 and M2.
.subckt tansy_gm RFP RFN D1 D2 S1 S2 TAIL VSS

* INPUT PAIR
* W 80 um at L 0.25 um puts gm/Id near 21 at 100 uA and 23 at 30 uA
XM1 D1 RFP S1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 D2 RFN S2 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DEGENERATION
* 360 ohm puts gm Rs near 0.75 at hi. The 500 ohm of the first cut held IIP3 near
* -0.7 dBm, far past need, and cost about 1 dB of gain at the hot corners.
* Each Rs is two bars of 720 ohm in parallel, so that Rs1 and Rs2 can be drawn
* interleaved. Series segments would each add a head of about 115 ohm.
XRS1A S1 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=5.06 $ 720 ohm
XRS1B S1 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=5.06
XRS2A S2 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=5.06 $ 720 ohm
XRS2B S2 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=5.06

.ends tansy_gm
