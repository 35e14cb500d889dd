thumbtrim ac: closed-loop gain and bandwidth with the choppers held in phase 1
.include cells/thumbtrim.spice

vdd vdd 0 {vdd}
vss vss 0 0

* shunt around the common mode, then the 100 ohm lines
vcm cm 0 {vcm}
vshp shp cm dc 0 ac 0.5
vshn cm shn dc 0 ac 0.5
rshp shp sp 5m
rshn shn sn 5m
rlinep sp inp 100
rlinen sn inn 100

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

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p

* outputs at rest, then at +-0.4 V a side
.control
echo "gain $&gain" > gain.txt
set wr_singlescale
set wr_vecnames
let shunt_dc = vector(3)
let shunt_dc[0] = 0
let shunt_dc[1] = 0.4 / gain
let shunt_dc[2] = -0.4 / gain
let index = 0
while index < 3
  alter @vshp[dc] = shunt_dc[index]
  alter @vshn[dc] = shunt_dc[index]
  op
  ac dec 40 1k 100meg
  let out_re = real(v(outp) - v(outn))
  let out_im = imag(v(outp) - v(outn))
  let in_re = real(v(sp) - v(sn))
  let in_im = imag(v(sp) - v(sn))
  if index = 0
    wrdata ac_rest.txt out_re out_im in_re in_im
  end
  if index = 1
    wrdata ac_high.txt out_re out_im in_re in_im
  end
  if index = 2
    wrdata ac_low.txt out_re out_im in_re in_im
  end
  let index = index + 1
end
* ngspice's own count of its work (iterations and equations), which CI sums
rusage all
.endc
.end
