* Small mixer core and load in the project's block split

.subckt tansy_gm RFP RFN D1 D2 TAIL VSS
XM1 D1 RFP S1 VSS nfet_test w=40 l=0.5
XM2 D2 RFN S2 VSS nfet_test w=40 l=0.5
XRS1 S1 TAIL VSS res_test r=400
XRS2 S2 TAIL VSS res_test r=400
.ends tansy_gm

.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS
XMAP IFP LOAP D1 VSS nfet_test w=8 l=0.5
XMAN IFN LOAN D1 VSS nfet_test w=8 l=0.5
XMBP IFN LOBP D2 VSS nfet_test w=8 l=0.5
XMBN IFP LOBN D2 VSS nfet_test w=8 l=0.5
.ends tansy_quad

.subckt tansy_tail IREF RANGE TAIL VB IBLO VDD VSS
XRTAIL TAIL VSS VSS res_test r=1k
XRTOP VDD VB VSS res_test r=8k
XRBOT VB VSS VSS res_test r=10k
XRREF IREF VSS VSS res_test r=20k
XRBLO IBLO VSS VSS res_test r=90k
.ends tansy_tail

.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS
XGM RFP RFN D1 D2 TAIL VSS tansy_gm
XQUAD D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS tansy_quad
XTAIL IREF RANGE TAIL VB IBLO VDD VSS tansy_tail
XRBP RFP VB VSS res_test r=24k
XRBN RFN VB VSS res_test r=24k
.ends tansy_core

.subckt tansy_load IFP IFN RANGE VDD VSS
XRLP VDD IFP VSS res_test r=5k
XRLN VDD IFN VSS res_test r=5k
.ends tansy_load
