.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS

* SWITCH PAIR A
* Small on purpose. The on switch must hold D1 and D2 low enough to stay
* saturated under the 0.7 V to 0.82 V load drop, and a wider switch would sit
* in triode at lo, hot and 1.62 V, where commutation of the RF current fails.
* Two fingers of 2 um, as drawn. The kit's model is binned by finger width.
XMAP IFP LOAP D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMAN IFN LOAN D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* SWITCH PAIR B
XMBP IFN LOBP D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMBN IFP LOBN D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends tansy_quad
