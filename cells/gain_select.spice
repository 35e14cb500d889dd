* thumbtrim chopper gain select: g50 receiver and the feedback-string switches
.subckt gain_select vdd vss g50 sel selb tapa outa tapb outb

* receiver, then a buffer for the ota's compensation switches
xinn selb g50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ receiver, no static current
xinp selb g50 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ receiver, no static current
xbfn sel selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, eight switch gates
xbfp sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer, eight switch gates

* string switches, on at 20 V/V, shorting the outer 603 kohm of each feedback string
* lvt halves: the tap swings 0.45 to 1.25 V, where a standard half at ss and -20 C is off;
* on-resistance enters the gain as its share of 402 kohm
xsan tapa selb outa vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsap tapa sel outa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsbn tapb selb outb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsbp tapb sel outb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

cw_sel sel vss 10f $ wire estimate
cw_selb selb vss 10f $ wire estimate
.ends gain_select
