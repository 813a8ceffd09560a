.subckt tansy_tail IREF RANGE TAIL VB IBLO VDD VSS

* REFERENCE
* One unit is W 8 um, L 1 um at 10 uA, Vdsat near 0.1 V
* The diode closes through 42 kohm so that its drain sits near TAIL and the
* mirror ratio holds without cascodes.
XRDROP IREF DREF VSS sky130_fd_pr__res_high_po w=0.69 l=87.8
XMREF DREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* TAIL LEGS
XMLO TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 60 uA, always on
XMHI TAIL GATEHI VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=1 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ 140 uA more at hi

* RANGE SWITCHING
XMPASS IREF RANGE GATEHI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF GATEHI RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LO DRIVER SINK
XMBLO IBLO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* REPLICA FEED
XMPSNK PGATE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPDIO PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=10 ad=2.32 as=2.784 pd=18.9 ps=22.68
XMPREP VB PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=1 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56 $ 3 uA
XMPSTR STEER PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=1 nf=7 ad=1.856 as=1.856 pd=15.12 ps=15.12 $ 7 uA

* REPLICA CURRENT STEERING
* The replica runs at the pair's current density in both ranges (10 uA at hi,
* 3 uA at lo). At lo the other 7 uA bypasses it into TREP, so TAIL stays put.
XMSTVB VB RANGEB STEER VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTTR TREP RANGEB STEER VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA
* A tenth of M1 with ten copies of Rs, so VB follows the pair's Vgs
XMREP VB VB RS0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRREP1 RS0 RS1 VSS sky130_fd_pr__res_high_po w=2.85 l=5.06 $ two copies of Rs each
XRREP2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=2.85 l=5.06
XRREP3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=2.85 l=5.06
XRREP4 RS3 RS4 VSS sky130_fd_pr__res_high_po w=2.85 l=5.06
XRREP5 RS4 TREP VSS sky130_fd_pr__res_high_po w=2.85 l=5.06

* TAIL LEVEL
* The replica stands on a resistor, not on a tail unit, because a saturated unit
* under a fed replica leaves its drain undefined. 10 uA in 15 kohm sets TAIL near
* 0.16 V, which leaves the legs 40 mV over Vdsat at fast_hot and gives M1 and M2
* 50 mV of the headroom that a switch gate level below VDD takes.
XRTAIL TREP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31

.ends tansy_tail
