* thumbtrim chopper ota: chopped folded cascode, miller second stages, cmfb
.subckt ota vdd vss sump sumn outp outn dacp dacn ph1 ph1b ph2 ph2b po1 po1b po2 po2b ib cmo cmi folda foldb sel selb

* bias reference, 10 uA in from the bias cell
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12.5, L 1, 10 uA

* pmos gate bias, 10 uA
xmb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12.5, L 1, 10 uA
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 6.6, L 3, 10 uA

* nmos cascode bias, 10 uA through 25 kohm sets 0.25 V across the sinks
xmb3 pbc pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 6.6, L 3, 10 uA
xmb4 pbc pbc nbcr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 14.5, L 0.5, 10 uA
xrb0 nbcr vss vss sky130_fd_pr__res_high_po_0p69 l=52 $ 25 kohm

* pmos cascode bias, 10 uA through 55 kohm leaves 0.5 V across the folding sources
xmb6 nbpcr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12.5, L 1, 10 uA
xmb7 nbpcr nbpcr pbcr vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gm/ID 13, L 0.25, 10 uA
xrb1 vdd pbcr vss sky130_fd_pr__res_high_po_0p69 l=116 $ 55 kohm

* sink bias, long so the post-chopper sinks match
xmb9 nbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 6.6, L 3, 10 uA
xmb8 nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 12.5, L 4, 10 uA

* tail, 60 uA
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 12.5, L 1, 60 uA

* input chopper, non-overlapping phases
* both halves lvt: at ss, 1.71 V, -20 C and a 1.0 V common mode a pfet_01v8 half has
* 1.0 V of vsg against a 1.04 V threshold; these stay within 7.6 kohm over 0.75 to 1.05 V
* sized by an on-resistance run, outside the gm/ID tables
xsi1n sump ph1 gp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi1p sump ph1b gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2n sumn ph1 gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2p sumn ph1b gn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3n sump ph2 gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3p sump ph2b gn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4n sumn ph2 gp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4p sumn ph2b gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, two halves a side for the common-centroid array
xm1a folda gp tail vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gm/ID 18, L 1, 15 uA, fT 490 MHz, 17 um2 a half keeps the switched gate near 0.16 pF a side
xm1b folda gp tail vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gm/ID 18, L 1, 15 uA, fT 490 MHz
xm2a foldb gn tail vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gm/ID 18, L 1, 15 uA, fT 490 MHz
xm2b foldb gn tail vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gm/ID 18, L 1, 15 uA, fT 490 MHz

* folding sources, 56 uA a side
xm3 folda pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/ID 6.6, L 3, 56 uA, long for matching
xm4 foldb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/ID 6.6, L 3, 56 uA, long for matching

* output chopper, overlapping phases
xso1n folda po1 dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso1p folda po1b dacp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso2n foldb po1 dacn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso2p foldb po1b dacn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso3n folda po2 dacn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso3p folda po2b dacn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso4n foldb po2 dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso4p foldb po2b dacp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes, 16 uA a side, dac injected at their sources
xm5 o1a nbpcr dacp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID 15, L 0.5, 16 uA, L 0.5 for loop gain at +-0.4 V a side and 110 C
xm6 o1b nbpcr dacn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID 15, L 0.5, 16 uA

* nmos cascodes and fixed sinks, 16 uA
* the sinks follow the output chopper, so their mismatch is not chopped and sets the
* untrimmed offset; L 4 keeps it near 0.3 mV at the shunt
xm7 o1a pbc sna vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ gm/ID 15.5, L 1, 16 uA
xm8 o1b pbc snb vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ gm/ID 15.5, L 1, 16 uA
xm9 sna nbs vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ gm/ID 12.5, L 4, 16 uA, 1.6 x the nbs diode
xm10 snb nbs vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ gm/ID 12.5, L 4, 16 uA

* cmfb sinks on the folding nodes, ahead of the output chopper
* there their mismatch, and the share of the tail's common-mode change that they take, are
* chopped; on the sinks' side they turned the common mode into about 0.1 mV of offset
xm11 folda cmi vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 12.5, L 2, 10 uA, as the cmo diode
xm12 foldb cmi vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 12.5, L 2, 10 uA

* second stages, 112 uA a side
xm13 outp o1a vss vss sky130_fd_pr__nfet_01v8 w=38 l=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ gm/ID 12, L 1, 112 uA, sets the second pole, L 1 for loop gain at +-0.4 V a side
xm14 outn o1b vss vss sky130_fd_pr__nfet_01v8 w=38 l=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ gm/ID 12, L 1, 112 uA, sets the second pole
xm15 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/ID 6.6, L 3, 112 uA
xm16 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/ID 6.6, L 3, 112 uA

* miller compensation with nulling resistors, 1.12 pF a side for the common mode in both modes
* at 50 V/V the switched 0.29 pF crosses to the other side, so the differential miller
* capacitance falls to 0.55 pF and the loop keeps its crossover at a noise gain of 51, while
* the common-mode loop sees the same 1.12 pF and keeps its own
xrza outp za vss sky130_fd_pr__res_high_po_0p69 l=1 $ about 1 kohm
xrzb outn zb vss sky130_fd_pr__res_high_po_0p69 l=1 $ about 1 kohm
xcca za o1a sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 0.83 pF
xccb zb o1b sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 0.83 pF
xcxa xa o1a sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 $ 0.29 pF
xcxb xb o1b sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 $ 0.29 pF

* compensation switches, in series with the switched part only, on the nulling-resistor side
* lvt halves: at ss, -20 C and 1.71 V standard halves reach 70 kohm at the 0.93 V output common
* mode and cost 6 degrees of differential margin at 50 V/V
xs2an xa selb za vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2ap xa sel za vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5an xa sel zb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5ap xa selb zb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2bn xb selb zb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2bp xb sel zb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5bn xb sel za vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5bp xb selb za vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb sense divider, bypassed
* 800 kohm, not 200: the divider loads the second stage, and at 50 V/V, ff, 110 C and
* +-0.4 V a side the larger value lifts the loop gain from 80.0 to 81.8 dB
xrsa outp cms vss sky130_fd_pr__res_high_po_0p69 l=1680 $ 800 kohm
xrsb outn cms vss sky130_fd_pr__res_high_po_0p69 l=1680 $ 800 kohm
xcsa outp cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF
xcsb outn cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF

* cmfb reference at half supply
xrra vdd cmr vss sky130_fd_pr__res_high_po_0p69 l=420 $ 200 kohm
xrrb cmr vss vss sky130_fd_pr__res_high_po_0p69 l=420 $ 200 kohm

* cmfb amplifier, lvt pair, pmos loads mirrored into the cmo diode; no degeneration, so that
* its tail keeps its drain voltage at ss and -20 C (with 56 mV of degeneration it fell to
* 15 of 20 uA there and moved the output common mode 0.1 V)
* L 0.35 loads: |vth| nears 1 V from L 0.5 up and would starve the pair, while
* L 0.15 leaves the cmo mirror off by 2x through its unequal vsd
xm17 cmt ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12.5, L 1, 20 uA
xm18 cmds cms cmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 13, L 1, 10 uA
xm19 cmdr cmr cmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 13, L 1, 10 uA
xm20 cmds cmds vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/ID 15, L 0.35, 10 uA
xm21 cmdr cmdr vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/ID 15, L 0.35, 10 uA
xm22 cmo cmdr vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/ID 15, L 0.35, 10 uA
xm23 cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 12.5, L 2, 10 uA; L 2, not 4, keeps the cmo pole (sinks and diode gates) past 40 MHz, for the cmfb phase margin

.ends ota
