* BIAS
* The tail block sinks IBLO, so the pin node itself is the pull-up bias line PB.
.subckt tansy_lodrv_bias IBLO NB NS NP VDD VSS
XMREF IBLO IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high density keeps the final starve devices small
XMPN NB IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ final pull-down reference
XMPS NS IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 uA
XMNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ squarer NMOS reference
XMPD NP IBLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 uA
XMND NP NP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver NMOS reference

* decoupling
* Every LO edge kicks PB and NB through the starve devices, and without the
* MIMs there one pair's code moves the other pair's duty. Without the MIM on
* NS the chain oscillated near 125 MHz with no LO.
XCPB IBLO VDD sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1 pF
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1 pF
XCNP NP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNS NS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
.ends

* GATE LEVEL
* The finals pull up to VGH, held an offset below VDD. There is no loop: a PMOS feed gives more than
* the finals draw, and a PMOS clamp that copies the replica diode MPO takes the rest. At 1.62 V the
* replica branch runs out of headroom across RKNEE and the offset collapses, so VGH stays within a
* few tens of mV of VDD, where M1 and M2 have no headroom to spare.
.subckt tansy_lodrv_level VGH PBH NS VDD VSS loff=120 wknee=10

* bias
* The sinks keep the 4 um finger of XMNS, because the narrow-width shift of a 1 um sink cost 30%.
XMPL PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion keeps the feed's Vdsat near 0.1 V
XMSL PL NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA
XCPL PL VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ to VSS, so that the feed starts fully on; to VDD it held PL high for 700 ns

* replica of the clamp, an offset below VDD
XROFF VDD DO VSS sky130_fd_pr__res_high_po w=0.35 l={loff} $ the offset
XMPO GO GO DO DO sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN GO GO GX VSS sky130_fd_pr__nfet_01v8 w={wknee} l=0.15 nf=1 ad={wknee*0.29} as={wknee*0.29} pd={2*(wknee+0.29)} ps={2*(wknee+0.29)} $ the supply knee
XMSO GX NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.3 uA
XCGO GO VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* rail
XMFEED VGH PL VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=40 ad=34.8 as=35.67 pd=251.6 ps=257.9 $ 110 uA at tt, 80 uA at slow_cold
XMCL VSS GO VGH VGH sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XCGH1 VGH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, for the finals' edge charge
XCGH2 VGH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGH3 VGH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGH4 VGH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* finals' starve reference on the rail
XMPBH PBH PBH VGH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMREF, 10 uA
XMSB PBH NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMNS
XCPBH PBH VGH sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1 pF
.ends

* SQUARER
* A self-biased push-pull stage. The NMOS gate takes the LO through its own MIM
* and rests on NS through 20 kohm, so the stage idles at 50 uA and slews hard
* both ways. With the sink held at a constant current, the falling edge was
* slew-limited and the sinks' mismatch gave 11 to 13 ps of duty error. Vtn + |Vtp|
* exceeds VDD at slow_cold, so the stage is never a plain inverter. FB is brought
* out so that the loop testbench can break the bias loop.
.subckt tansy_lodrv_squarer LO IN FB OUT NS VDD VSS
XC1 IN LO sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, the dominant pole of the bias loop
XC2 GN LO sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.1 pF, five times the NMOS gate
XR2 GN NS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ area for matching
XMS OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 50 uA
XR1 OUT FB VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, keeps R1 C1 near 100 ns for start-up
.ends

* PRE-DRIVER
* Push-pull like the squarer, with its NMOS gate coupled from the input and
* resting on NP. The PMOS is half the squarer's and carries 25 uA at the
* squarer's bias against a 50 uA sink, so with no LO the output rests low
* and the gates high. Its trip point follows the squarer's bias over process.
.subckt tansy_lodrv_predrv IN OUT NP VDD VSS
XC1 GN IN sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF
XR1 GN NP VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
.ends

* TRIM COMPLEMENT
.subckt tansy_lodrv_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* FINAL WITH TRIM LEGS
* Ux are active-low enables of the pull-up legs and Dx active-high enables of
* the pull-down legs. Leg 0 is a unit leg that builds the base of Iu - 4d or
* Id - 3d. A unit leg is nu (pull-up) or nd (pull-down) fingers of 0.42 um.
* In pair A (nu = nd = 8, L 0.5; DC, 0.9 V drain) a pull-down unit sinks 43 uA, a
* sixth of that side's 240 uA at code 0 at tt, while a pull-up unit sources 8 uA, 1%
* of the 820 uA pull-up: the code acts through the fall, not as a mode of both.
* The enable switch sits between the rail and the leg, so every leg drain stays
* on VU or VD whatever the code. A switch on the starve-node side would hang
* the leg's drain and channel charge on VU or VD with the code, and that charge,
* not the leg current, would set most of the step.
.subckt tansy_lodrv_final IN OUT PB NB U4 U2 U1 U0 D4 D2 D1 D0 VGH VDD VSS wu=36 wd=9 nu=1 nd=1 llu=0.5 lld=0.5 wsu=0.42 wsd=0.42

* main stack
XMPS VU PB VGH VDD sky130_fd_pr__pfet_01v8 w={wu} l=0.15 nf=4 ad={2*wu/4*0.29} as={3*wu/4*0.29} pd={4*(wu/4+0.29)} ps={6*(wu/4+0.29)} $ 790 uA at tt; with its legs 3.4 times pair A's pull-down at code 0
XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad={3*0.29} as={2*3*0.29} pd={2*(3+0.29)} ps={4*(3+0.29)} $ W 6: pairs cross at 0.36 of VDD at tt; W 8 crossed high at ff, 85 C, 1.62 V (10.35 dB in lo), W 4 at 0.27 of VDD
XMNW OUT IN VD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad={1*0.29} as={2*1*0.29} pd={2*(1+0.29)} ps={4*(1+0.29)}
XMNS VD NB VSS VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.5 nf=4 ad={2*wd/4*0.29} as={3*wd/4*0.29} pd={4*(wd/4+0.29)} ps={6*(wd/4+0.29)} $ pull-down starve, L 0.5 for matching; at L 0.15 code -4 left LOAN at 0.18-0.54 V in 3 of 40 samples

* pull-up legs
XMU4 VU PB U4S VDD sky130_fd_pr__pfet_01v8 w={4*nu*0.42} l={llu} nf={4*nu} ad={floor((4*nu+1)/2)*0.1218} as={(floor(4*nu/2)+1)*0.1218} pd={floor((4*nu+1)/2)*1.42} ps={(floor(4*nu/2)+1)*1.42}
XEU4 U4S U4 VGH VDD sky130_fd_pr__pfet_01v8 w={4*wsu} l=0.15 nf=1 ad={4*wsu*0.29} as={4*wsu*0.29} pd={2*(4*wsu+0.29)} ps={2*(4*wsu+0.29)}
XMU2 VU PB U2S VDD sky130_fd_pr__pfet_01v8 w={2*nu*0.42} l={llu} nf={2*nu} ad={floor((2*nu+1)/2)*0.1218} as={(floor(2*nu/2)+1)*0.1218} pd={floor((2*nu+1)/2)*1.42} ps={(floor(2*nu/2)+1)*1.42}
XEU2 U2S U2 VGH VDD sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 nf=1 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)}
XMU1 VU PB U1S VDD sky130_fd_pr__pfet_01v8 w={nu*0.42} l={llu} nf={nu} ad={floor((nu+1)/2)*0.1218} as={(floor(nu/2)+1)*0.1218} pd={floor((nu+1)/2)*1.42} ps={(floor(nu/2)+1)*1.42}
XEU1 U1S U1 VGH VDD sky130_fd_pr__pfet_01v8 w={wsu} l=0.15 nf=1 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)}
XMU0 VU PB U0S VDD sky130_fd_pr__pfet_01v8 w={nu*0.42} l={llu} nf={nu} ad={floor((nu+1)/2)*0.1218} as={(floor(nu/2)+1)*0.1218} pd={floor((nu+1)/2)*1.42} ps={(floor(nu/2)+1)*1.42}
XEU0 U0S U0 VGH VDD sky130_fd_pr__pfet_01v8 w={wsu} l=0.15 nf=1 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)}

* pull-down legs
XMD4 VD NB D4S VSS sky130_fd_pr__nfet_01v8 w={4*nd*0.42} l={lld} nf={4*nd} ad={floor((4*nd+1)/2)*0.1218} as={(floor(4*nd/2)+1)*0.1218} pd={floor((4*nd+1)/2)*1.42} ps={(floor(4*nd/2)+1)*1.42}
XED4 D4S D4 VSS VSS sky130_fd_pr__nfet_01v8 w={4*wsd} l=0.15 nf=1 ad={4*wsd*0.29} as={4*wsd*0.29} pd={2*(4*wsd+0.29)} ps={2*(4*wsd+0.29)}
XMD2 VD NB D2S VSS sky130_fd_pr__nfet_01v8 w={2*nd*0.42} l={lld} nf={2*nd} ad={floor((2*nd+1)/2)*0.1218} as={(floor(2*nd/2)+1)*0.1218} pd={floor((2*nd+1)/2)*1.42} ps={(floor(2*nd/2)+1)*1.42}
XED2 D2S D2 VSS VSS sky130_fd_pr__nfet_01v8 w={2*wsd} l=0.15 nf=1 ad={2*wsd*0.29} as={2*wsd*0.29} pd={2*(2*wsd+0.29)} ps={2*(2*wsd+0.29)}
XMD1 VD NB D1S VSS sky130_fd_pr__nfet_01v8 w={nd*0.42} l={lld} nf={nd} ad={floor((nd+1)/2)*0.1218} as={(floor(nd/2)+1)*0.1218} pd={floor((nd+1)/2)*1.42} ps={(floor(nd/2)+1)*1.42}
XED1 D1S D1 VSS VSS sky130_fd_pr__nfet_01v8 w={wsd} l=0.15 nf=1 ad={wsd*0.29} as={wsd*0.29} pd={2*(wsd+0.29)} ps={2*(wsd+0.29)}
XMD0 VD NB D0S VSS sky130_fd_pr__nfet_01v8 w={nd*0.42} l={lld} nf={nd} ad={floor((nd+1)/2)*0.1218} as={(floor(nd/2)+1)*0.1218} pd={floor((nd+1)/2)*1.42} ps={(floor(nd/2)+1)*1.42}
XED0 D0S D0 VSS VSS sky130_fd_pr__nfet_01v8 w={wsd} l=0.15 nf=1 ad={wsd*0.29} as={wsd*0.29} pd={2*(wsd+0.29)} ps={2*(wsd+0.29)}
.ends

* LO DRIVER
.subckt tansy_lodrv LOP LON IBLO TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 LOAP LOAN LOBP LOBN VDD VSS
XBIAS IBLO NB NS NP VDD VSS tansy_lodrv_bias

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

* gate level
XLEVEL VGH PBH NS VDD VSS tansy_lodrv_level

* finals
* The chain inverts three times, so the gates in LOP phase hang on the LON
* side. LOAP and LOBN take the skew +c, LOAN and LOBP the skew -c.
XFAP PDN LOAP PBH NB TRIMA2 A1N A0N VDD TRIMA2 A1N A0N VDD VGH VDD VSS tansy_lodrv_final nu=8 nd=8 wsu=0.84 wsd=1.68 wu=34.6 wd=5.6 $ mains narrowed by the leg current at code 0; wd 5.6/0.5 sinks 70 uA at tt
XFAN PDP LOAN PBH NB A2N TRIMA1 TRIMA0 VSS A2N TRIMA1 TRIMA0 VSS VGH VDD VSS tansy_lodrv_final nu=8 nd=8 wsu=0.84 wsd=1.68 wu=34.6 wd=5.6
XFBN PDP LOBN PBH NB TRIMB2 B1N B0N VDD TRIMB2 B1N B0N VDD VGH VDD VSS tansy_lodrv_final llu=0.75 lld=0.75 wd=18.6 $ legs' length sets the fine step; wd 18.6/0.5 sinks 265 uA at tt
XFBP PDN LOBP PBH NB B2N TRIMB1 TRIMB0 VSS B2N TRIMB1 TRIMB0 VSS VGH VDD VSS tansy_lodrv_final llu=0.75 lld=0.75 wd=18.6
.ends
