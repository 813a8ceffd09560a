* BIAS
* The tail block sinks IBLO, so the pin node itself is the PMOS bias line.
.subckt tansy_lodrv_bias IBLO NB NS VDD VSS
XMREF IBLO IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high density keeps the final starve devices small
XMPN NB IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ final pull-down reference
XMPS NS IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squarer and pre-driver sink reference
.ends

* SQUARER
* A PMOS stage on a constant sink, self-biased by the feedback resistor. The
* NMOS switch of a plain inverter was dropped because Vtn + |Vtp| exceeds VDD
* at slow_cold, where it left the stage near 1 uA in weak inversion. FB is
* brought out so that the loop testbench can break the bias loop.
.subckt tansy_lodrv_squarer LO IN FB OUT NS VDD VSS
.param wp=2 lp=0.25 ws=4 lr=100
XC1 IN LO sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMS OUT NS VSS VSS sky130_fd_pr__nfet_01v8 w={ws} l=0.5 nf=1 ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)} $ 20 uA
XR1 OUT FB VSS sky130_fd_pr__res_high_po w=0.35 l={lr} $ 100 kohm
.ends

* PRE-DRIVER
* A scaled copy of the squarer, so its trip point tracks the squarer bias over
* process. The PMOS is twice the squarer's and the sink 2.75 times, so with no
* LO the PMOS carries 40 uA into a 55 uA sink and the output rests low. Must be
* biased from NS, the squarer's own sink line, to keep that ratio.
.subckt tansy_lodrv_predrv IN OUT NB VDD VSS
.param wp=4 lp=0.25 ws=11
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMS OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w={ws} l=0.5 nf=1 ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)} $ 55 uA
.ends

* TRIM COMPLEMENT
.subckt tansy_lodrv_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* FINAL WITH TRIM LEGS
* Ux are active-low enables of the pull-up legs and Dx active-high enables of
* the pull-down legs. Leg 0 is a unit leg used to build the base of Iu - 4d or
* Id - 3d without a second device size. The trim step d is set by wlu, llu,
* wld and lld. Each enable switch scales with its leg, because one shared
* size drops more voltage in leg 4 and breaks the binary weights.
.subckt tansy_lodrv_final IN OUT PB NB U4 U2 U1 U0 D4 D2 D1 D0 VDD VSS wu=36 wd=9 wlu=0.42 llu=0.5 wld=0.42 lld=0.5

* main stack
XMPS VU PB VDD VDD sky130_fd_pr__pfet_01v8 w={wu} l=0.15 nf=4 ad={2*wu/4*0.29} as={3*wu/4*0.29} pd={4*(wu/4+0.29)} ps={6*(wu/4+0.29)} $ pull-up about 1.5x the pull-down
XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad={2*0.29} as={2*2*0.29} pd={2*(2+0.29)} ps={4*(2+0.29)} $ small, loads the class-A pre-driver
XMNW OUT IN VD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad={1*0.29} as={2*1*0.29} pd={2*(1+0.29)} ps={4*(1+0.29)}
XMNS VD NB VSS VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=4 ad={2*wd/4*0.29} as={3*wd/4*0.29} pd={4*(wd/4+0.29)} ps={6*(wd/4+0.29)} $ pull-down starve

* pull-up legs
XMU4 U4S PB VDD VDD sky130_fd_pr__pfet_01v8 w={4*wlu} l={llu} nf=4 ad={2*wlu*0.29} as={3*wlu*0.29} pd={4*(wlu+0.29)} ps={6*(wlu+0.29)}
XEU4 VU U4 U4S VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad={2*0.84*0.29} as={3*0.84*0.29} pd={4*(0.84+0.29)} ps={6*(0.84+0.29)}
XMU2 U2S PB VDD VDD sky130_fd_pr__pfet_01v8 w={2*wlu} l={llu} nf=2 ad={wlu*0.29} as={2*wlu*0.29} pd={2*(wlu+0.29)} ps={4*(wlu+0.29)}
XEU2 VU U2 U2S VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad={0.84*0.29} as={2*0.84*0.29} pd={2*(0.84+0.29)} ps={4*(0.84+0.29)}
XMU1 U1S PB VDD VDD sky130_fd_pr__pfet_01v8 w={wlu} l={llu} nf=1 ad={wlu*0.29} as={wlu*0.29} pd={2*(wlu+0.29)} ps={2*(wlu+0.29)}
XEU1 VU U1 U1S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XMU0 U0S PB VDD VDD sky130_fd_pr__pfet_01v8 w={wlu} l={llu} nf=1 ad={wlu*0.29} as={wlu*0.29} pd={2*(wlu+0.29)} ps={2*(wlu+0.29)}
XEU0 VU U0 U0S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* pull-down legs
XMD4 D4S NB VSS VSS sky130_fd_pr__nfet_01v8 w={4*wld} l={lld} nf=4 ad={2*wld*0.29} as={3*wld*0.29} pd={4*(wld+0.29)} ps={6*(wld+0.29)}
XED4 VD D4 D4S VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad={2*0.42*0.29} as={3*0.42*0.29} pd={4*(0.42+0.29)} ps={6*(0.42+0.29)}
XMD2 D2S NB VSS VSS sky130_fd_pr__nfet_01v8 w={2*wld} l={lld} nf=2 ad={wld*0.29} as={2*wld*0.29} pd={2*(wld+0.29)} ps={4*(wld+0.29)}
XED2 VD D2 D2S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad={0.42*0.29} as={2*0.42*0.29} pd={2*(0.42+0.29)} ps={4*(0.42+0.29)}
XMD1 D1S NB VSS VSS sky130_fd_pr__nfet_01v8 w={wld} l={lld} nf=1 ad={wld*0.29} as={wld*0.29} pd={2*(wld+0.29)} ps={2*(wld+0.29)}
XED1 VD D1 D1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 D0S NB VSS VSS sky130_fd_pr__nfet_01v8 w={wld} l={lld} nf=1 ad={wld*0.29} as={wld*0.29} pd={2*(wld+0.29)} ps={2*(wld+0.29)}
XED0 VD D0 D0S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* LO DRIVER
.subckt tansy_lodrv LOP LON IBLO TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 LOAP LOAN LOBP LOBN VDD VSS
XBIAS IBLO NB NS VDD VSS tansy_lodrv_bias

* squarers and pre-drivers
XSQP LOP INP INP SQP NS VDD VSS tansy_lodrv_squarer
XSQN LON INN INN SQN NS VDD VSS tansy_lodrv_squarer
XPDP SQP PDP NS VDD VSS tansy_lodrv_predrv
XPDN SQN PDN NS VDD VSS tansy_lodrv_predrv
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
* side. LOAP and LOBN take the skew +c, LOAN and LOBP the skew -c.
XFAP PDN LOAP IBLO NB TRIMA2 A1N A0N VDD TRIMA2 A1N A0N VDD VDD VSS tansy_lodrv_final
XFAN PDP LOAN IBLO NB A2N TRIMA1 TRIMA0 VSS A2N TRIMA1 TRIMA0 VSS VDD VSS tansy_lodrv_final
XFBN PDP LOBN IBLO NB TRIMB2 B1N B0N VDD TRIMB2 B1N B0N VDD VDD VSS tansy_lodrv_final llu=4 lld=4
XFBP PDN LOBP IBLO NB B2N TRIMB1 TRIMB0 VSS B2N TRIMB1 TRIMB0 VSS VDD VSS tansy_lodrv_final llu=4 lld=4
.ends
