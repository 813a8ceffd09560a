.include tansy_gm.spice
.include tansy_quad.spice
.include tansy_tail.spice

.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS

XGM RFP RFN D1 D2 S1 S2 TAIL VSS tansy_gm
XQUAD D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS tansy_quad
XTAIL IREF RANGE TAIL VB IBLO VDD VSS tansy_tail

* RF BIAS
XRBP RFP VB VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 24 kohm
XRBN RFN VB VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 24 kohm

.ends tansy_core
