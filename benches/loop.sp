thumbtrim loop: differential and common-mode loop gain by Tian's method, choppers held
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* shunt at rest, then at full scale for +-0.4 V a side
vcm cm 0 {vcm}
vshp shp cm dc 0
vshn cm shn dc 0
rlinep shp inp 100
rlinen shn inn 100

* clock held low
vclk clks 0 0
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

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 oap oan lap lan cmo cmi thumbtrim_open
cloadp outp 0 3p
cloadn outn 0 3p

* probes: series voltage from ota side to load side, current into the ota side
* the n side is wired reversed, so equal ac values inject differentially
vzp lap oap dc 0 ac 0
vzn oan lan dc 0 ac 0
izp 0 oap dc 0 ac 0
izn oan 0 dc 0 ac 0
vzc cmi cmo dc 0 ac 0
izc 0 cmo dc 0 ac 0

.control
echo "gain $&gain" > gain.txt
set wr_singlescale
set wr_vecnames

* at rest
op
let out_cm = (v(outp) + v(outn)) / 2
let out_rest = v(outp) - v(outn)
wrdata loop_op.txt out_cm
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
ac dec 30 1 1g
let vxp_re = real(v(oap))
let vxp_im = imag(v(oap))
let vxn_re = real(v(oan))
let vxn_im = imag(v(oan))
let vyp_re = real(v(lap))
let vyp_im = imag(v(lap))
let vyn_re = real(v(lan))
let vyn_im = imag(v(lan))
wrdata loop_dm_voltage.txt vxp_re vxp_im vxn_re vxn_im vyp_re vyp_im vyn_re vyn_im
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 30 1 1g
let ip_re = real(i(vzp))
let ip_im = imag(i(vzp))
let in_re = real(i(vzn))
let in_im = imag(i(vzn))
wrdata loop_dm_current.txt ip_re ip_im in_re in_im
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 30 1 1g
let vx_re = real(v(cmo))
let vx_im = imag(v(cmo))
let vy_re = real(v(cmi))
let vy_im = imag(v(cmi))
wrdata loop_cm_voltage.txt vx_re vx_im vy_re vy_im
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 30 1 1g
let i_re = real(i(vzc))
let i_im = imag(i(vzc))
wrdata loop_cm_current.txt i_re i_im
alter @izc[acmag] = 0

* then with the outputs at +0.4 and -0.4 V a side, the shunt driven about the rest point so
* that a sample's own offset, times the noise gain, does not move the swing
setplot const
let swing_high = (0.8 - op1.out_rest) / (2 * gain)
let swing_low = (-0.8 - op1.out_rest) / (2 * gain)
alter @vshp[dc] = swing_high
alter @vshn[dc] = swing_high
op
let out_diff = v(outp) - v(outn)
wrdata loop_swing_high_op.txt out_diff
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
ac dec 30 1 1g
let vxp_re = real(v(oap))
let vxp_im = imag(v(oap))
let vxn_re = real(v(oan))
let vxn_im = imag(v(oan))
let vyp_re = real(v(lap))
let vyp_im = imag(v(lap))
let vyn_re = real(v(lan))
let vyn_im = imag(v(lan))
wrdata loop_swing_high_voltage.txt vxp_re vxp_im vxn_re vxn_im vyp_re vyp_im vyn_re vyn_im
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 30 1 1g
let ip_re = real(i(vzp))
let ip_im = imag(i(vzp))
let in_re = real(i(vzn))
let in_im = imag(i(vzn))
wrdata loop_swing_high_current.txt ip_re ip_im in_re in_im
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 30 1 1g
let vx_re = real(v(cmo))
let vx_im = imag(v(cmo))
let vy_re = real(v(cmi))
let vy_im = imag(v(cmi))
wrdata loop_swing_high_cm_voltage.txt vx_re vx_im vy_re vy_im
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 30 1 1g
let i_re = real(i(vzc))
let i_im = imag(i(vzc))
wrdata loop_swing_high_cm_current.txt i_re i_im
alter @izc[acmag] = 0

alter @vshp[dc] = swing_low
alter @vshn[dc] = swing_low
op
let out_diff = v(outp) - v(outn)
wrdata loop_swing_low_op.txt out_diff
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
ac dec 30 1 1g
let vxp_re = real(v(oap))
let vxp_im = imag(v(oap))
let vxn_re = real(v(oan))
let vxn_im = imag(v(oan))
let vyp_re = real(v(lap))
let vyp_im = imag(v(lap))
let vyn_re = real(v(lan))
let vyn_im = imag(v(lan))
wrdata loop_swing_low_voltage.txt vxp_re vxp_im vxn_re vxn_im vyp_re vyp_im vyn_re vyn_im
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 30 1 1g
let ip_re = real(i(vzp))
let ip_im = imag(i(vzp))
let in_re = real(i(vzn))
let in_im = imag(i(vzn))
wrdata loop_swing_low_current.txt ip_re ip_im in_re in_im
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 30 1 1g
let vx_re = real(v(cmo))
let vx_im = imag(v(cmo))
let vy_re = real(v(cmi))
let vy_im = imag(v(cmi))
wrdata loop_swing_low_cm_voltage.txt vx_re vx_im vy_re vy_im
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 30 1 1g
let i_re = real(i(vzc))
let i_im = imag(i(vzc))
wrdata loop_swing_low_cm_current.txt i_re i_im
alter @izc[acmag] = 0
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
