thumbtrim dac drift: full-scale trim weight at the shunt at -20, 27 and 110 C, choppers held
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* shunt shorted at the common mode, then the 100 ohm lines
vcm cm 0 {vcm}
rlinep cm inp 100
rlinen cm inn 100

* clock held low
vclk clks 0 0
rclk clks clk 200

* every trim pin follows etrim through 1 kohm: gain 0 is code 0, gain 1 is code 63
etrim trim 0 vdd 0 0
rt0 trim trim0 1k
rt1 trim trim1 1k
rt2 trim trim2 1k
rt3 trim trim3 1k
rt4 trim trim4 1k
rt5 trim trim5 1k

* ripple trim code 32
rr0 rtrim0 0 1k
rr1 rtrim1 0 1k
rr2 rtrim2 0 1k
rr3 rtrim3 0 1k
rr4 rtrim4 0 1k
rr5 vdd rtrim5 1k

* gain select low, 20 V/V
rg50 g50 0 1k

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p

.control
set wr_singlescale
set wr_vecnames
option temp=-20
alter @etrim[gain] = 0
op
let out_diff = v(outp) - v(outn)
wrdata dac_cold_0.txt out_diff
alter @etrim[gain] = 1
op
let out_diff = v(outp) - v(outn)
wrdata dac_cold_63.txt out_diff
option temp=27
alter @etrim[gain] = 0
op
let out_diff = v(outp) - v(outn)
wrdata dac_room_0.txt out_diff
alter @etrim[gain] = 1
op
let out_diff = v(outp) - v(outn)
wrdata dac_room_63.txt out_diff
option temp=110
alter @etrim[gain] = 0
op
let out_diff = v(outp) - v(outn)
wrdata dac_hot_0.txt out_diff
alter @etrim[gain] = 1
op
let out_diff = v(outp) - v(outn)
wrdata dac_hot_63.txt out_diff
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
