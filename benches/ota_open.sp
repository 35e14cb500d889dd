thumbtrim ota open loop: differential gain of the ota alone with its loads, choppers held
* the ota cell alone (the extracted layout under signoff/ota.toml); a differential servo
* through 1 GH holds the inputs at the corner's shunt common mode and the outputs near
* zero apart (oap follows sump), and the ac drive comes in through 1 F
.include cells/ota.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA bias from the bias cell, cmfb loop closed as in the macro
iib vdd ib 10u
vcmfb cmo cmi 0

* choppers held: input phase 1 and output phase 1 on
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vpo1 po1 0 {vdd}
vpo1b po1b 0 0
vpo2 po2 0 0
vpo2b po2b 0 {vdd}

* 20 V/V compensation
vsel sel 0 0
vselb selb 0 {vdd}

xdut vdd vss sump sumn oap oan dacp dacn ph1 ph1b ph2 ph2b po1 po1b po2 po2b ib cmo cmi folda foldb sel selb ota

* dc servo on the differential mode only, so that it leaves the common-mode loops alone
bsp sp 0 v = {vcm} - 0.5 * (v(oap) - v(oan))
bsn sn 0 v = {vcm} + 0.5 * (v(oap) - v(oan))
lsp sp sump 1g
lsn sn sumn 1g
vinp ip 0 dc 0 ac 0.5
vinn in 0 dc 0 ac -0.5
cinp ip sump 1
cinn in sumn 1

* its loads in the macro: 402 kohm and 35 fF of feedback to the summing node,
* the filter's 6.4 kohm into 4.1 pF and 13 kohm into the 3 pF pin, 20 fF of wire
rfp oap 0 402k
rfn oan 0 402k
cfp oap 0 35f
cfn oan 0 35f
rap oap fp 6.4k
ran oan fn 6.4k
cap fp 0 4.1p
can fn 0 4.1p
rbp fp pp 13k
rbn fn pn 13k
cpp pp 0 3p
cpn pn 0 3p
cwp oap 0 20f
cwn oan 0 20f

.control
set wr_singlescale
set wr_vecnames
op
let in_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(oap) + v(oan)) / 2
let supply_ua = -i(vdd) * 1e6
wrdata ota_op.txt in_cm out_cm supply_ua
ac dec 40 1 1g
let a_re = real((v(oap) - v(oan)) / (v(sump) - v(sumn)))
let a_im = imag((v(oap) - v(oan)) / (v(sump) - v(sumn)))
wrdata ota_ac.txt a_re a_im
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
