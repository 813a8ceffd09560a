.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS

* SWITCH PAIR A
* Sized for a gate high level below VDD, where the switches stay out of triode
* at any width. W 8 um holds D1 and D2 about 65 mV higher than W 4 um on the
* flat part and 40 to 50 mV at the crossing dip, for about 4.4 fF more gate on
* each LO line. With the gates at VDD they sit in triode at ff, 85 C, 1.62 V
* with res high, and the hi gain there falls to 9.8 dB.
* Two fingers of 4 um, as drawn. The kit's model is binned by finger width.
XMAP IFP LOAP D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMAN IFN LOAN D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* SWITCH PAIR B
XMBP IFN LOBP D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBN IFP LOBN D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tansy_quad
