* BIAS
* The tail block sinks IBLO, so the pin node itself is the pull-up bias line PB.
* Every starve device of the finals is a finger of 0.84 um (PMOS) or 0.42 um
* (NMOS) at L 1 um, and the diodes use the same fingers, so each mirror ratio
* is a finger count. Pair B's legs hang on lines of their own (PBB, NBB) whose
* finger current is wb times that of PB and NB, so wb alone sets pair B's
* weight against pair A.
.subckt tansy_lodrv_bias IBLO NB NS NP PBB NBB VDD VSS wb=0.125
XMREF IBLO IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ 5 uA a finger
XMPN NB IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=3 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ 3.3 uA a finger, pull-down 1/1.5 of the pull-up
XMPS NS IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ squarer sink reference
XMPD NP IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMND NP NP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver sink reference
XMNPB PBB NP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
XMPBB PBB PBB VDD VDD sky130_fd_pr__pfet_01v8 w={1/wb*0.84} l=1 nf={1/wb} ad={1/wb*0.2436} as={1/wb*0.2436} pd={1/wb*2.26} ps={1/wb*2.26}
XMPNB NBB IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 5 uA
XMNBB NBB NBB VSS VSS sky130_fd_pr__nfet_01v8 w={1.5/wb*0.42} l=1 nf={1.5/wb} ad={1.5/wb*0.1218} as={1.5/wb*0.1218} pd={1.5/wb*1.42} ps={1.5/wb*1.42}

* decoupling
* Every LO edge kicks the bias lines through the starve devices. Without the
* MIM on PB and NB, pair A's code moved pair B's duty by a fifth of its own step.
* Larger ones slow the start-up.
XCPB IBLO VDD sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1 pF
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCPBB PBB VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNBB NBB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNP NP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Without the MIM on NS the chain oscillated near 125 MHz with no LO.
XCNS NS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends

* SQUARER
* A self-biased push-pull stage. The NMOS gate takes the LO through its own MIM
* and rests on NS through 20 kohm, so the stage idles at 60 uA and slews hard
* both ways. With the sink held at a constant current, the falling edge was
* slew-limited and the sinks' mismatch gave 11 to 13 ps of duty error. Vtn + |Vtp|
* exceeds VDD at slow_cold, so the stage is never a plain inverter. FB is brought
* out so that the loop testbench can break the bias loop.
.subckt tansy_lodrv_squarer LO IN FB OUT NS VDD VSS
XC1 IN LO sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, the dominant pole of the bias loop
XC2 GN LO sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.1 pF, five times the NMOS gate
XR2 GN NS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ area for matching
XMS OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 60 uA
XR1 OUT FB VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, keeps R1 C1 near 100 ns for start-up
.ends

* PRE-DRIVER
* Push-pull like the squarer, with its NMOS gate coupled from the input and
* resting on NP. The PMOS is two thirds of the squarer's and carries 40 uA at
* the squarer's bias against an 80 uA sink, so with no LO the output rests low
* and the gates at VDD. Its trip point follows the squarer's bias over process.
.subckt tansy_lodrv_predrv IN OUT NB VDD VSS
XC1 GN IN sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF
XR1 GN NB VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA
.ends

* TRIM COMPLEMENT
.subckt tansy_lodrv_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* FINAL WITH TRIM LEGS
* Ux are active-low enables of the pull-up legs and Dx active-high enables of
* the pull-down legs. Leg 0 is a unit leg that builds the base of Iu - 4d or
* Id - 3d. At code 0 each side has 14 starve fingers on, nm in the main device
* and 4 in the legs, so a unit leg is 1/14 of its own side's current and a code
* moves both edges of a gate by the same share. The legs of pair A hang on PB
* and NB, those of pair B on PBB and NBB. Each enable switch sits between the
* rail and its leg and scales with the leg, so the leg drains stay on VU or VD
* whatever the code. Both edges are starve-limited, and the 1.5 ratio gives a
* 10-90% rise of 17% and a fall of 25% of the LO period at tt.
.subckt tansy_lodrv_final IN OUT PB NB PL NL U4 U2 U1 U0 D4 D2 D1 D0 VDD VSS nm=10

* main stack
XMPS VU PB VDD VDD sky130_fd_pr__pfet_01v8 w={nm*0.84} l=1 nf={nm} ad={floor((nm+1)/2)*0.2436} as={(floor(nm/2)+1)*0.2436} pd={floor((nm+1)/2)*2.26} ps={(floor(nm/2)+1)*2.26} $ pull-up 70 uA, 1.5 times the pull-down
XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ L 0.25 for matching of the trip point
XMNW OUT IN VD VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMNS VD NB VSS VSS sky130_fd_pr__nfet_01v8 w={nm*0.42} l=1 nf={nm} ad={floor((nm+1)/2)*0.1218} as={(floor(nm/2)+1)*0.1218} pd={floor((nm+1)/2)*1.42} ps={(floor(nm/2)+1)*1.42} $ pull-down 47 uA

* pull-up legs
XUL4 VU PL U4S VDD sky130_fd_pr__pfet_01v8 w=3.36 l=1 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78
XUE4 U4S U4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XUL2 VU PL U2S VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XUE2 U2S U2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XUL1 VU PL U1S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUE1 U1S U1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUL0 VU PL U0S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUE0 U0S U0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-down legs
XDL4 VD NL D4S VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XDE4 D4S D4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XDL2 VD NL D2S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XDE2 D2S D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDL1 VD NL D1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDE1 D1S D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL0 VD NL D0S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDE0 D0S D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* LO DRIVER
* wb is pair B's trim weight against pair A.
.subckt tansy_lodrv LOP LON IBLO TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 LOAP LOAN LOBP LOBN VDD VSS wb=0.125
XBIAS IBLO NB NS NP PBB NBB VDD VSS tansy_lodrv_bias wb={wb}

* squarers and pre-drivers
XSQP LOP INP INP SQP NS VDD VSS tansy_lodrv_squarer
XSQN LON INN INN SQN NS VDD VSS tansy_lodrv_squarer
XPDP SQP PDP NP VDD VSS tansy_lodrv_predrv
XPDN SQN PDN NP VDD VSS tansy_lodrv_predrv
Cwpdp PDP VSS 5f $ wire estimate
Cwpdn PDN VSS 5f $ wire estimate

* trim complements
XIA2 TRIMA2 A2N VDD VSS tansy_lodrv_inv
XIA1 TRIMA1 A1N VDD VSS tansy_lodrv_inv
XIA0 TRIMA0 A0N VDD VSS tansy_lodrv_inv
XIB2 TRIMB2 B2N VDD VSS tansy_lodrv_inv
XIB1 TRIMB1 B1N VDD VSS tansy_lodrv_inv
XIB0 TRIMB0 B0N VDD VSS tansy_lodrv_inv

* finals
* The chain inverts three times, so the gates in LOP phase hang on the LON
* side. LOAP and LOBN take the skew +c, LOAN and LOBP the skew -c. Pair B's
* legs add half a finger of PB current, so its main device keeps 13 fingers.
XFAP PDN LOAP IBLO NB IBLO NB TRIMA2 A1N A0N VDD TRIMA2 A1N A0N VDD VDD VSS tansy_lodrv_final
XFAN PDP LOAN IBLO NB IBLO NB A2N TRIMA1 TRIMA0 VSS A2N TRIMA1 TRIMA0 VSS VDD VSS tansy_lodrv_final
XFBN PDP LOBN IBLO NB PBB NBB TRIMB2 B1N B0N VDD TRIMB2 B1N B0N VDD VDD VSS tansy_lodrv_final nm=13
XFBP PDN LOBP IBLO NB PBB NBB B2N TRIMB1 TRIMB0 VSS B2N TRIMB1 TRIMB0 VSS VDD VSS tansy_lodrv_final nm=13
.ends
