tansy-mixer LO driver duty error at code 0

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1 code_a=0 code_b=0
.param flo=431.92e6 vlo=0.3

.include ../circuits/tansy_mixer.spice

* SUPPLY AND STATIC PINS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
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

* RF PINS AC-GROUNDED THROUGH THE SOURCE
Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
Vlop lop_src 0 sin(0 {vlo} {flo} 0 0 0)
Vlon lon_src 0 sin(0 {vlo} {flo} 0 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50

xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p

* The operating point starts the chain at its bias, and 150 ns settles it well within 0.1 ps.
.save v(vdd) v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn)
.tran 10p 250n 100n 10p

.control
set num_threads=1
run
let vsupply = v(vdd)
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
write lodrv_duty.raw time vsupply loap loan lobp lobn
.endc
.end
