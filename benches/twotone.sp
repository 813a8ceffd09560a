tansy-mixer two-tone intermodulation

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1 code_a=0 code_b=0
.param flo=431.92e6 frf1=433.92e6 frf2=434.32e6 rsource=200 vlo=0.3 prf=-30
.param vrf={sqrt(8*rsource*1e-3*10**(prf/10))}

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

* TWO RF TONES, EACH AT PRF AVAILABLE FROM 200 OHM DIFFERENTIAL
Vrfp1 rfp_src rfp_mid sin(0 {vrf/2} {frf1} 0 0 0)
Vrfp2 rfp_mid 0 sin(0 {vrf/2} {frf2} 0 0 0)
Vrfn1 rfn_src rfn_mid sin(0 {vrf/2} {frf1} 0 0 180)
Vrfn2 rfn_mid 0 sin(0 {vrf/2} {frf2} 0 0 180)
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

* The IF tones at 2.0 and 2.4 MHz repeat every 2.5 us, and the measurement takes two such
* periods after 0.3 us of settling.
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 20p 5.35u 0 20p

.control
set num_threads=1
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
write twotone.raw time vif vrf
.endc
.end
