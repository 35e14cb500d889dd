thumbtrim sine1: one 1 MHz sine, 20 mV differential at the shunt, through the whole macro, choppers running
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 10 mV a side, opposite phases, then the 100 ohm lines
vcm cm 0 {vcm}
vshp shp cm sin(0 10m 1meg 0 0 0)
vshn cm shn sin(0 10m 1meg 0 0 0)
rshp shp sp 5m
rshn shn sn 5m
rlinep sp inp 100
rlinen sn inn 100

* 10 MHz clock through 200 ohm, 1 ns edges
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clks clk 200

* trim code 32
vt5 t5 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k
rt4 trim4 0 1k
rt5 t5 trim5 1k

* ripple trim code 32
rr0 rtrim0 0 1k
rr1 rtrim1 0 1k
rr2 rtrim2 0 1k
rr3 rtrim3 0 1k
rr4 rtrim4 0 1k
rr5 t5 rtrim5 1k

* gain select low, 20 V/V
rg50 g50 0 1k

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p

* KLU: the same figures in less time for transients
.option klu
.control
set wr_singlescale
set wr_vecnames
option interp
save v(outp) v(outn) v(sp) v(sn)
tran 1n 2.6u
wrdata sine1.txt v(outp) v(outn) v(sp) v(sn)
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
