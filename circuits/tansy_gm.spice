.subckt tansy_gm RFP RFN D1 D2 TAIL VSS

* INPUT PAIR
* W 80 um at L 0.25 um puts gm/Id near 21 at 100 uA and 23 at 30 uA
XM1 D1 RFP S1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 D2 RFN S2 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DEGENERATION
XRS1 S1 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm
XRS2 S2 TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm

.ends tansy_gm
