.subckt tansy_load IFP IFN RANGE VDD VSS

* RANGE INVERTER
XMIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage in pA
XMIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOAD RESISTORS
* The lo-range segment is placed at the VDD end so that its PMOS bypass has its source on VDD
* and a full-supply Vgs at hi.
XRXP VDD XP VSS sky130_fd_pr__res_high_po w=1.41 l=65.2 $ 15.3 kohm, RL near 22 kohm at lo
XRBP XP IFP VSS sky130_fd_pr__res_high_po w=1.41 l=27.9 $ 6.7 kohm, RL near 6.8 kohm at hi
XRXN VDD XN VSS sky130_fd_pr__res_high_po w=1.41 l=65.2
XRBN XN IFN VSS sky130_fd_pr__res_high_po w=1.41 l=27.9

* HI-RANGE BYPASS
XMBP XP RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 80 to 130 ohm on
XMBN XN RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* IF POLE CAPACITORS
* At lo the bottom plates float on the off switches and follow the IF swing, dipping about 0.17 V
* below VSS. The drain junctions stay well short of conduction there.
XCP IFP CP sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, hi pole near 8.6 MHz with 1 pF outside
XCN IFN CN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XMCP CP RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ under 200 ohm on, pole moves 1%
XMCN CN RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends
