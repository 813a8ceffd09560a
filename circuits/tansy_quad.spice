.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS

* SWITCH PAIR A
* Small on purpose. The on switch must hold D1 and D2 low enough to stay
* saturated under the 0.7 V to 0.82 V load drop, and a wider switch would sit
* in triode at lo, hot and 1.62 V, where commutation of the RF current fails.
XMAP IFP LOAP D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN IFN LOAN D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH PAIR B
XMBP IFN LOBP D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN IFP LOBN D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tansy_quad
