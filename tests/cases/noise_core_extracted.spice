* The same core as one flat subcircuit, as an extraction writes it: inner nets of the blocks renamed,
* devices renumbered and reordered, drain and source of some devices swapped, wiring capacitance added

.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS
X0 D2 LOBN IFP VSS nfet_test w=8 l=0.5
X1 xgm_S1 TAIL VSS res_test r=400
X2 VB VSS VSS res_test r=10k
X3 D1 RFP xgm_S1 VSS nfet_test w=40 l=0.5
X4 IFN LOAN D1 VSS nfet_test w=8 l=0.5
X5 RFN VB VSS res_test r=24k
X6 TAIL VSS VSS res_test r=1k
X7 xgm_S2 RFN D2 VSS nfet_test w=40 l=0.5
X8 IFP LOAP D1 VSS nfet_test w=8 l=0.5
X9 VDD VB VSS res_test r=8k
X10 IREF VSS VSS res_test r=20k
X11 xgm_S2 TAIL VSS res_test r=400
X12 IFN LOBP D2 VSS nfet_test w=8 l=0.5
X13 RFP VB VSS res_test
+ r=24k
X14 IBLO VSS VSS res_test r=90k
C0 D1 VSS 1.2f
C1 D2 VSS 1.3f
C2 xgm_S1 VSS 0.4f
.ends tansy_core

.subckt tansy_load IFP IFN RANGE VDD VSS
XRLP VDD IFP VSS res_test r=5k
XRLN VDD IFN VSS res_test r=5k
.ends tansy_load
