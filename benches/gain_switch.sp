thumbtrim gain switch: g50 raised and lowered with the clock running and a steady shunt voltage
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 12 mV across the shunt: 0.24 V differential at 20 V/V, 0.6 V at 50 V/V
vcm cm 0 {vcm}
vshp shp cm dc 6m
vshn cm shn dc 6m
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

* g50 high at 1 us and low again at 3 us, 1 ns edges through 1 kohm, away from the clock's edges
vg50 g50s 0 pwl(0 0 1.01u 0 1.011u {vdd} 3.01u {vdd} 3.011u 0)
rg50 g50s g50 1k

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
tran 1n 5u
wrdata gain_switch.txt v(outp) v(outn) v(sp) v(sn)
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
