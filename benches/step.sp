thumbtrim step: full-scale shunt step, 0.8 V differential at the outputs, choppers running
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* shunt around the common mode, 10 mohm, then the 100 ohm lines
vcm cm 0 {vcm}
vshp shp cm pwl(0 0 1u 0 1.001u {0.4/gain})
vshn cm shn pwl(0 0 1u 0 1.001u {0.4/gain})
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

* gain select; a g50 given at the corner comes ahead of this default in the deck and takes
* precedence, and the deck writes the gain it ran at for its script to check
.param g50 = 0
.param gain = {20 + 30*g50}
.csparam gain = {gain}
vg50 g50s 0 {g50*vdd}
rg50 g50s g50 1k

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p

* KLU: the same figures in less time for transients
.option klu
.control
echo "gain $&gain" > gain.txt
set wr_singlescale
set wr_vecnames
option interp
save v(outp) v(outn)
tran 1n 3u
wrdata step.txt v(outp) v(outn)
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
