thumbtrim sine: six tones from 0.25 to 3 MHz through the whole macro, choppers running
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* shunt tones, 3 mV differential each, phases spread to hold the crest down
vcm cm 0 {vcm}
vp1 cm p1 sin(0 {-0.03/gain} 0.25meg 0 0 0)
vp2 p1 p2 sin(0 {-0.03/gain} 0.5meg 0 0 30)
vp3 p2 p3 sin(0 {-0.03/gain} 1meg 0 0 120)
vp4 p3 p4 sin(0 {-0.03/gain} 1.5meg 0 0 270)
vp5 p4 p5 sin(0 {-0.03/gain} 2meg 0 0 120)
vp6 p5 shp sin(0 {-0.03/gain} 3meg 0 0 30)
vn1 cm n1 sin(0 {0.03/gain} 0.25meg 0 0 0)
vn2 n1 n2 sin(0 {0.03/gain} 0.5meg 0 0 30)
vn3 n2 n3 sin(0 {0.03/gain} 1meg 0 0 120)
vn4 n3 n4 sin(0 {0.03/gain} 1.5meg 0 0 270)
vn5 n4 n5 sin(0 {0.03/gain} 2meg 0 0 120)
vn6 n5 shn sin(0 {0.03/gain} 3meg 0 0 30)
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
save v(outp) v(outn) v(sp) v(sn)
tran 1n 5u
wrdata sine.txt v(outp) v(outn) v(sp) v(sn)
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
