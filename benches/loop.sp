tansy_lodrv squarer bias loop gain
.param vdd=1.8
.include ../circuits/tansy_lodrv.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBLO iblo 0 10u
XBIAS iblo nb ns np vdd 0 tansy_lodrv_bias

* SQUARER WITH THE LOOP BROKEN AT FB/IN
* LO source off, so the MIM returns to ground through its 50 ohm.
RLO lo 0 50
XSQ lo in fb out ns vdd 0 tansy_lodrv_squarer
VINJ in fb dc 0 ac 1
IINJ 0 in dc 0 ac 0

* PRODUCT LOAD ON OUT
* The pre-driver with its two finals at code 0 and gate plus wire loads.
XPD out pd np vdd 0 tansy_lodrv_predrv
Cwpd pd 0 5f
XFP pd gp iblo nb 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 tansy_lodrv_final
XFN pd gn iblo nb vdd 0 0 0 vdd 0 0 0 vdd vdd 0 tansy_lodrv_final
CGP gp 0 50f
CGN gn 0 50f

.control
set filetype=binary
ac dec 20 1k 10G
let tv = -v(fb) / v(in)
set vplot = $curplot
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 20 1k 10G
let tv = {$vplot}.tv
let ti = i(VINJ) / (1 - i(VINJ))
let tloop = (tv * ti - 1) / (tv + ti + 2)
write loop.raw frequency tloop
.endc
.end
