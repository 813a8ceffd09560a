tansy-mixer drawn core, tail current with one switch of each pair on

* DEFAULTS FOR A RUN BY HAND
.param vdd=1.8 range=1
.param itarget={range*200e-6 + (1-range)*60e-6}

.include ../circuits/tansy_core.spice
.include ../circuits/tansy_load.spice

* SUPPLY RAMP AND STATIC PINS
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrange range_src 0 pwl(0 0 100n {range*vdd})
Rrange range_src range 1k
Iref vdd iref 10u
Vtarget target 0 {itarget}

* LO DRIVER STAND-IN
* Its PMOS reference diode sits on IBLO, as in tansy_lodrv.
XMBREF iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ONE SWITCH OF EACH PAIR ON, FROM 1 KOHM
Rloap vdd loap 1k
Rloan loan 0 1k
Rlobp vdd lobp 1k
Rlobn lobn 0 1k

* RF INPUTS AC-GROUNDED THROUGH THE 100 OHM SOURCE HALVES
Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* DEVICE UNDER TEST
* The ammeters between the load and the core read the current that the quad takes from IFP and IFN.
xdut rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core
xload load_ifp load_ifn range vdd 0 tansy_load
Vmp load_ifp ifp 0
Vmn load_ifn ifn 0
Cifp ifp 0 1p
Cifn ifn 0 1p

* VB charges the 10 pF input capacitors through the 24 kohm bias resistors from 3 uA at lo,
* which takes about 8 us, so the current is read after 18 us.
.save i(vmp) i(vmn) v(target) v(ifp) v(ifn)
.tran 10n 20u 0 50n

.control
set num_threads=1
run
let iquad = i(vmp) + i(vmn)
meas tran itail avg iquad from=18u to=20u
meas tran itgt avg v(target) from=18u to=20u
* Nothing is printed when the window was not simulated.
if itgt > 0
  let tail_error = 100 * abs(itail - itgt) / itgt
  let tail_ua = 1e6 * itail
  echo "tail_ua = $&tail_ua"
  echo "tail_error_pct = $&tail_error"
end
.endc
.end
