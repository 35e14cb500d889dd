* clkgen block test, running clock
.include header.spice
.include ../../cells/clkgen.spice

.param duty=0.5 period=100n edge=1n delay=20n

vdd vdd 0 {vdd}
vss vss 0 0

* clock through the 200 ohm source, held low for the first 20 ns
vclk clksrc 0 pulse(0 {vdd} {delay} {edge} {edge} {duty*period-edge} {period})
rclk clksrc clk 200

xdut vdd vss clk ph1 ph1b ph2 ph2b po1 po1b po2 po2b clkgen

* input chopper gates and wire
cph1 ph1 0 50f
cph1b ph1b 0 50f
cph2 ph2 0 50f
cph2b ph2b 0 50f

* output chopper gates and wire
cpo1 po1 0 80f
cpo1b po1b 0 80f
cpo2 po2 0 80f
cpo2b po2b 0 80f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(po1) v(po1b) v(po2) v(po2b) i(vdd)
tran 10p 540n 0 20p
wrdata clkgen_tran.txt v(clk) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(po1) v(po1b) v(po2) v(po2b) i(vdd)
.endc
.end
