tansy-mixer start-up of the LO chain from a supply ramp

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1
.param flo=431.92e6 ramp=100n
.param lo_start=0 iref_start=0
.param tstop={3.2u+max(lo_start, iref_start)}

.include ../circuits/tansy_mixer.spice

* SUPPLY RAMP, REFERENCE CURRENT RAMPED WITH IT OR LATER
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iref vdd iref pwl(0 0 {iref_start+1n} 0 {iref_start+ramp} 10u)
Vrange range_src 0 pwl(0 0 {ramp} {range*vdd})
Rrange range_src range 1k
Rta2 ta2 0 1k
Rta1 ta1 0 1k
Rta0 ta0 0 1k
Rtb2 tb2 0 1k
Rtb1 tb1 0 1k
Rtb0 tb0 0 1k

* RF PINS AC-GROUNDED THROUGH THE SOURCE
Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* LO FROM THE START OR LATER
Vlop lop_src 0 sin(0 0.3 {flo} {lo_start} 0 0)
Vlon lon_src 0 sin(0 0.3 {flo} {lo_start} 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50

xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p

.save v(vdd) v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn)
.tran 25p {tstop} 0 25p uic

.control
run
let vsupply = v(vdd)
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
write startup.raw time vsupply loap loan lobp lobn
.endc
.end
