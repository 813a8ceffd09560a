tansy-mixer conversion gain and supply power

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1 code_a=0 code_b=0
.param flo=431.92e6 frf=433.92e6 rsource=200 vlo=0.3
.param vrf={sqrt(8*rsource*1e-3*10**(-40/10))}

.include ../circuits/tansy_mixer.spice

* SUPPLY AND STATIC PINS
Vdd vdd 0 {vdd}
Vrange range_src 0 {range*vdd}
Rrange range_src range 1k
Vta2 ta2_src 0 {vdd*(code_a<0)}
Vta1 ta1_src 0 {vdd*(floor((code_a+8*(code_a<0))/2)-2*floor((code_a+8*(code_a<0))/4))}
Vta0 ta0_src 0 {vdd*((code_a+8*(code_a<0))-2*floor((code_a+8*(code_a<0))/2))}
Vtb2 tb2_src 0 {vdd*(code_b<0)}
Vtb1 tb1_src 0 {vdd*(floor((code_b+8*(code_b<0))/2)-2*floor((code_b+8*(code_b<0))/4))}
Vtb0 tb0_src 0 {vdd*((code_b+8*(code_b<0))-2*floor((code_b+8*(code_b<0))/2))}
Rta2 ta2_src ta2 1k
Rta1 ta1_src ta1 1k
Rta0 ta0_src ta0 1k
Rtb2 tb2_src tb2 1k
Rtb1 tb1_src tb1 1k
Rtb0 tb0_src tb0 1k
Iref vdd iref 10u

* RF, -40 DBM AVAILABLE FROM 200 OHM DIFFERENTIAL
Vrfp rfp_src 0 sin(0 {vrf/2} {frf} 0 0 0)
Vrfn rfn_src 0 sin(0 {vrf/2} {frf} 0 0 180)
Rrfp rfp_src rfp_c {rsource/2}
Rrfn rfn_src rfn_c {rsource/2}
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
Vlop lop_src 0 sin(0 {vlo} {flo} 0 0 0)
Vlon lon_src 0 sin(0 {vlo} {flo} 0 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50

* DEVICE UNDER TEST AND IF LOAD
xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd) v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.s1) v(xdut.xcore.s2)
.save v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn)
.tran 20p 1.3u 0 20p

.control
* switch Vds and Vdsat, found in the netlist that this run simulates
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m measure.switch_margin cells.spice switches.ngs
source switches.ngs
save $switch_vectors
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let isupply = -i(vdd)
let vsupply = v(vdd)
let vds_m1 = v(xdut.xcore.d1) - v(xdut.xcore.s1)
let vds_m2 = v(xdut.xcore.d2) - v(xdut.xcore.s2)
let d1 = v(xdut.xcore.d1)
let d2 = v(xdut.xcore.d2)
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
write conv.raw time vif vrf isupply vsupply vds_m1 vds_m2 d1 d2 loap loan lobp lobn $switch_vectors
.endc
.end
