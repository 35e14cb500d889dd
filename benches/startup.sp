thumbtrim startup: supply ramps of 1 us and 100 us from zero, clock held low
.include cells/thumbtrim.spice

.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

* shunt at rest
vcm cm 0 {vcm}
rlinep cm inp 100
rlinen cm inn 100

* clock held low
vclk clks 0 0
rclk clks clk 200

* trim code 32
vt5 t5 0 pwl(0 0 {ramp} {vdd})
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
save v(outp) v(outn) i(vdd)
tran 10n 31u
wrdata startup_fast.txt v(outp) v(outn) i(vdd)
alterparam ramp=100u
reset
tran 50n 130u
wrdata startup_slow.txt v(outp) v(outn) i(vdd)
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
