tansy-mixer supply current with the LO absent

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1

.include ../circuits/tansy_mixer.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range_src 0 {range*vdd}
Rrange range_src range 1k
Rta2 ta2 0 1k
Rta1 ta1 0 1k
Rta0 ta0 0 1k
Rtb2 tb2 0 1k
Rtb1 tb1 0 1k
Rtb0 tb0 0 1k
Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* LO SOURCES PRESENT BUT SILENT
Rlop lop 0 50
Rlon lon 0 50

xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p

* A transient, not an operating point, because a failed operating point silently becomes a transient one.
.save i(vdd) v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn)
.tran 1n 1.5u 0 1n
.meas tran idle_power_mw avg par('-i(vdd)*vdd*1e3') from=1u to=1.5u
.meas tran idle_loap_v avg v(xdut.loap) from=1u to=1.5u
.meas tran idle_loan_v avg v(xdut.loan) from=1u to=1.5u
.meas tran idle_lobp_v avg v(xdut.lobp) from=1u to=1.5u
.meas tran idle_lobn_v avg v(xdut.lobn) from=1u to=1.5u
.end
