* thumbtrim chopper with both loops opened at port pairs

* 20 kohm input resistor, 4 x 4 array of 20 kohm units
* the array averages 16 unit draws, so its mismatch is a quarter of one unit's
.subckt rin_array a b vss
xr00 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr01 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr02 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr03 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr10 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr11 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr12 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr13 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr20 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr21 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr22 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr23 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr30 r3 b vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr31 r3 b vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr32 r3 b vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr33 r3 b vss sky130_fd_pr__res_high_po_0p69 l=41.35
.ends rin_array

* 402 kohm feedback resistor, 20 units and a 2 kohm segment
.subckt rf_string a b vss
xr01 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr02 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr03 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr04 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr05 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr06 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr07 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr08 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr09 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr10 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr11 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr13 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr14 r13 r14 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr15 r14 r15 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr16 r15 r16 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr17 r16 r17 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr18 r17 r18 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr19 r18 r19 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr20 r19 r20 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr21 r20 b vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ 2 kohm
.ends rf_string

* 603 kohm outer feedback section for 50 V/V, 30 units and a 3 kohm segment
.subckt rf_outer a b vss
xr01 a r1 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr02 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr03 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr04 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr05 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr06 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr07 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr08 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr09 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr10 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr11 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr13 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr14 r13 r14 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr15 r14 r15 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr16 r15 r16 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr17 r16 r17 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr18 r17 r18 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr19 r18 r19 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr20 r19 r20 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr21 r20 r21 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr22 r21 r22 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr23 r22 r23 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr24 r23 r24 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr25 r24 r25 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr26 r25 r26 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr27 r26 r27 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr28 r27 r28 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr29 r28 r29 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr30 r29 r30 vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr31 r30 b vss sky130_fd_pr__res_high_po_0p69 l=5.25 $ 3 kohm
.ends rf_outer

* 402 kohm feedback string with cf across it
* cf 35 fF puts the rf cf pole near 11 MHz, which lowers the noise gain that carries the
* chopped offset to the outputs at 10 MHz; against 15 fF, with the ota extracted: 13% less
* ripple in the worst sample at fast_hot, 5% less running bandwidth at slow_cold_high_cm, and
* the differential phase margin at fast_hot up from 79 to 87 degrees
* at 50 V/V the outer 603 kohm follows; its 50 fF, above the 22 fF of an equal time constant,
* offsets the lag of the outer string's own capacitance at the crossover
.subckt feedback a t b vss
xrf a t vss rf_string
xcf a t sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 35 fF
xro t b vss rf_outer
xco t b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
.ends feedback

* ripple filter, one side, two rc sections: 6.4 kohm into 4.1 pF, then 13 kohm into the 3 pF
* pin load; the same mim as one 10 kohm section, with 10 MHz attenuated 1.3 and 30 MHz 2.8
* times more
.subckt ripple_filter in out vss
xr1 in mid vss sky130_fd_pr__res_high_po_0p69 l=12.45 $ 6.4 kohm
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF
xr2 mid out vss sky130_fd_pr__res_high_po_0p69 l=26.47 $ 13 kohm
cw_mid mid vss 10f $ wire estimate
.ends ripple_filter

* oap oan: ota outputs, lap lan: their loads, cmo cmi: cmfb output and sink gates
.subckt thumbtrim_open vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 oap oan lap lan cmo cmi

* bias, clock and trim; the offset trim injects after the ota's output chopper (dacp, dacn),
* the ripple trim ahead of it, on the folding nodes (folda, foldb)
xbias vdd vss ib_ota ib_dac ib_rdac bias
xclk vdd vss clk ph1 ph1b ph2 ph2b po1 po1b po2 po2b clkgen
xdac vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 trim5 dacp dacn ib_rdac rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 folda foldb trim_dac

* amplifier
xota vdd vss sump sumn oap oan dacp dacn ph1 ph1b ph2 ph2b po1 po1b po2 po2b ib_ota cmo cmi folda foldb sel selb ota

* input resistors
xrinp inp sump vss rin_array
xrinn inn sumn vss rin_array

* feedback strings with cf across, then the ripple filter, one subcircuit a side; the ota's
* side a (oap) rises with sump, so each feedback string crosses over to the other side
xfbp sump tapp lan vss feedback
xfbn sumn tapn lap vss feedback
xgain vdd vss g50 sel selb tapp lan tapn lap gain_select
xflp lap outp vss ripple_filter
xfln lan outn vss ripple_filter

* wire estimates
cw_sump sump vss 15f
cw_sumn sumn vss 15f
cw_dacp dacp vss 10f
cw_dacn dacn vss 10f
cw_folda folda vss 10f
cw_foldb foldb vss 10f
cw_tapp tapp vss 10f
cw_tapn tapn vss 10f
cw_lap lap vss 20f
cw_lan lan vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_ph1 ph1 vss 15f
cw_ph1b ph1b vss 15f
cw_ph2 ph2 vss 15f
cw_ph2b ph2b vss 15f
cw_po1 po1 vss 15f
cw_po1b po1b vss 15f
cw_po2 po2 vss 15f
cw_po2b po2b vss 15f
.ends thumbtrim_open
