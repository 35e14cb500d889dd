* pin input levels: dc transfer of the first inverter behind clk, g50 and every trim pin
.include header.spice
.include ../../cells/trim_dac.spice
.include ../../cells/clkgen.spice
.include ../../cells/gain_select.spice

vdd vdd 0 {vdd}
vpin pin 0 0

* dac reference and outputs at their operating point
iref vdd ib 0.83u
irefr vdd ibr 4.15u
voutp outp 0 {vdd-0.4}
voutn outn 0 {vdd-0.4}
vroutp routp 0 {vdd-0.4}
vroutn routn 0 {vdd-0.4}

* gain switches at the output common mode
vmid mid 0 {vdd/2}

xdac vdd 0 ib pin pin pin pin pin pin outp outn ibr pin pin pin pin pin pin routp routn trim_dac
xclk vdd 0 pin ph1 ph1b ph2 ph2b po1 po1b po2 po2b clkgen
xgain vdd 0 pin gsel gselb mid mid mid mid gain_select

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let top = v(vdd)
set top = "$&top"
destroy all
dc vpin 0 $top 0.005
wrdata pin_levels.txt v(pin) v(xdac.selb0) v(xdac.selb1) v(xdac.selb2) v(xdac.selb3) v(xdac.selb4) v(xdac.selb5) v(xdac.rselb0) v(xdac.rselb1) v(xdac.rselb2) v(xdac.rselb3) v(xdac.rselb4) v(xdac.rselb5) v(xclk.clkb) v(gselb)
.endc
.end
