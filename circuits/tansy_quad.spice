.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS

* SWITCH PAIR A
* With the gates' high level below VDD the switches stay out of triode at any
* width, so the width sets D1 and D2: W 8 um holds them about 50 mV higher than
* W 4 um at slow_cold and makes the crossing dip shallower, for about 5 fF more
* gate on each LO line. Two fingers of 4 um, as drawn. The kit's model is
* binned by finger width.
XMAP IFP LOAP D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMAN IFN LOAN D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* SWITCH PAIR B
XMBP IFN LOBP D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBN IFP LOBN D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tansy_quad
