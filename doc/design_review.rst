Design review
=============

The plan was reviewed before design work by working concrete cases through it (headroom,
range, stability and start-up at the worst corner, budgets and CPU time). DR1 to DR14 are the
findings of the first review, SR1 to SR3 the cases of a second review of the plan and the
specification, DR15 to DR25 the findings of the review of the first build, and RC1 to RC5 the
findings of the review of the running-mode change that followed from them, and CM1 to CM3
the findings of the review of the common-mode feedback change that the yield run on the
extracted ota led to, DR26 to DR30 the findings of the review of the plan's ripple trim and
second gain, RT1 to RT5 those of the review of the ripple trim as built, G1 to G5 those of the
review of the 50 V/V mode, DR33 that of the review of the full scale, and DR31 that of the
review of CI's cost. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it, with whether that test exists yet. Benches and rows are
those of signoff/thumbtrim.toml. Every figure is from a schematic simulation, made before the
ota was drawn, unless its row says otherwise, and "the signoff run" is the run of
signoff/thumbtrim.toml in .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A pair's mismatch budgeted with the single-device coefficient. 70 um2 input devices give
       0.92 mV for the pair and about 1.2 mV with the folding sources, so the worst of 8
       samples fails the ripple row in up to 30% of seed sets.
     - serious
     - Budget with sqrt(2) and the worst of 8 at 2.5 sigma. Each side of the pair is two
       35 um by 2 um halves (140 um2), the folding sources are 60 um by 3 um, and the
       post-chopper sinks are L 4.
     - Exists: bench held, 8 samples, row held_offset_sigma (stretch), which reports the held
       input-referred sigma (sinks included). The ripple row at fast_hot.
   * - DR2
     - A DAC unit from the constant-gm bias alone has a step that grows 28% from 27 to
       110 C, leaving 145 to 230 uV at fast_hot.
     - serious
     - The DAC reference mixes the beta multiplier's PTAT current with a VGS/R current.
     - Exists outside signoff: benches/blocks/bias_measure.py gives Iu/gm1 within 0.996 to
       1.029 of its 27 C value in its runs at the three corners. Exists: the offset row at slow_cold and
       fast_hot; bench dac_drift and row dac_drift (the macro's full-scale weight at -20 and
       110 C within 10% of 27 C at each corner); the crossing ff, 110 C, 1.71 V in
       doc/crossings.rst.
   * - DR3
     - The DAC's effect is larger while chopping than held, so a code from held weights
       over-corrects.
     - serious
     - The trim finds the code in running mode. Bit weights come from held operating points,
       and a second running transient at another code measures the running scale (2.5 at
       typical and 3.2 at slow_cold in the trim bench's logs of the signoff run).
     - Exists: bench trim_injected and row trim_injected (a nominal sample with a known
       500 uV offset must end within 1.1 half steps). The offset row at typical.
   * - DR4
     - A model taking the closed-loop pole as GBW/21 is 26% low on bandwidth.
     - serious
     - The model builds the loop from the ota's open-loop block run (DC gain, GBW and a second
       pole fitted at the crossover) and the feedback network's block run, and applies the
       filter.
     - Exists: tests/test_model.py (a two-pole loop at 60 degrees gives 2.08 MHz after a
       2.2 MHz filter pole); bench model and row model_bandwidth at every corner (1.9 to 2.2%
       in the signoff run of commit 77b2440, ota extracted).
   * - DR5
     - The switched gate capacitance lowers the running bandwidth below the held one.
     - moderate
     - The settling row is taken running. The running noise gain measured larger than
       planned, and its cause was removed later (DR15).
     - Exists: bench step at every corner (0.50 us at slow_cold in the signoff run); bench
       sine gives the running gain at 1 MHz at every corner, and bench sine1 runs a 1 MHz sine
       of 20 mV at every corner, whose runs at typical and slow_cold are the datasheet's
       running-sine curve.
   * - DR6
     - Break-before-make at the folding chopper drives the folding sources out of saturation
       at every edge.
     - moderate
     - Overlapping phases for the output chopper, non-overlapping for the input chopper.
     - Exists: benches/blocks/clkgen_measure.py (overlap 1.25 to 1.73 ns in its runs at the three corners),
       and bench function prints fold_vsd_min_v and fold_swing_mv at every corner.
   * - DR7
     - The common-mode loop crosses near 17 MHz with 20 to 55 degrees of margin.
     - moderate
     - The CMFB steers 10 of each sink's 26 uA, the sense resistors are bypassed by MIM
       capacitors, and the loop has its own budget.
     - Exists: bench loop, row cmfb_phase_margin (69 to 70 degrees at 3 to 5 MHz in the signoff run).
   * - DR8
     - fT of 10 times GBW caps the input devices near 30 um2.
     - moderate
     - Each device's fT is judged against the frequency that matters to it (the pair against
       the 10 MHz clock).
     - Exists: tests/test_sizing_ota.py keeps the pair's sizing as a case (fT 124 MHz from the typical
       tables against 10 MHz, rejected against GBW).
   * - DR9
     - The R C product spans -28% to +36% at the crossings of passives against transistors.
     - moderate
     - Poles, bandwidth and ripple are budgeted over that range.
     - Exists outside CI: make crossings runs the ac, sine, loop and trim benches at ff with
       res and cap high at 110 C and 1.71 V and at ss with res and cap low at -20 C and
       1.89 V (doc/crossings.rst, ota extracted; running bandwidth 1.14 MHz at the first and
       worst ripple 9.89 mV on 8 samples at the second).
   * - DR10
     - The runs add to more CPU time than CI allows.
     - moderate
     - A CPU budget a bench, CMRR from held operating points, at most five short running
       transients a trim sample, faults on short benches.
     - Exists: .ci/run prints the time of each bench and of each signoff run.
   * - DR11
     - The untrimmed offset was taken at the trim condition but filed under the corners.
     - moderate
     - At each corner it is the final run's offset less the DAC's contribution from the
       zero-current point 31.5, from held bit weights at that corner.
     - Exists: bench trim, row offset_untrimmed; bench trim_check and row untrimmed_check,
       which compare it at fast_hot on two samples with running transients at codes 31 and 32
       (within 30 uV).
   * - DR12
     - A worst DC gain of 76 dB gives more gain error than the split allowed.
     - moderate
     - At least 80 dB of loop gain at +-0.4 V a side.
     - Exists: bench ac takes the gain error with the outputs at rest and at +-0.4 V a side;
       bench loop prints the loop gain at +-0.4 V a side, and row loop_gain_swing holds it to
       80 dB at every corner (the cascodes and second stages were lengthened for it,
       doc/failures.rst).
   * - DR13
     - The mismatch draw follows the order of instances, so trim and final decks could differ.
     - moderate
     - Every deck of a sample is one text that differs only in .temp, .param and source
       values. The trim bench names its cells and includes the sign-off netlist first.
     - Exists: the trim bench reads three devices' threshold draws in every run and fails if
       they differ. tests/test_trim.py compares the draws of a trim-condition and a corner
       deck.
   * - DR14
     - A bench-local copy of the top wiring could drift from the real one.
     - low
     - thumbtrim_open brings both loops out as port pairs, and thumbtrim joins them.
     - Exists: bench loop instantiates thumbtrim_open.
   * - DR15
     - With the choppers running, the bandwidth after the filter was 1.07 MHz at typical and
       0.71 MHz at slow_cold (running-sine bench), because the running noise gain was 2.5 to
       3.2 times the held one.
     - serious
     - The cause was the pair's 0.7 pF of gate a side swapped at each edge. Each side is now
       34 um2, with Cf at 15 fF and a two-section ripple filter (RC1 to RC5 below).
     - Exists: bench sine (six tones through the whole macro, choppers running), row
       running_bandwidth at every corner; the settling row.
   * - DR16
     - The trimmed offset reached 138 uV at slow_cold and 165 uV at the duty limits on
       samples that CI does not run.
     - serious
     - The unchopped terms are multiplied by the running noise gain, whose ratio to the held
       one fell from 2.5 to 3.2 to about 1.2 with DR15's fix.
     - Exists: rows offset and offset_duty at four corners; make yield, 24 samples at
       slow_cold, slow_cold_high_cm and fast_hot, recorded in doc/yield.rst. Its rerun with
       the ota extracted missed offset_duty on one sample (153.9 uV at slow_cold_high_cm),
       which stands open in signoff/pending; make offset-model draws 1000 samples from the
       signoff run's spreads (doc/offset_model.rst).
   * - DR17
     - One sample needed code 3 of 63, and a code at an end of the range cannot trim.
     - moderate
     - The DAC units carry 10.4 nA (80 reference fingers), and a code of 0 or 63 fails.
     - Exists: row trim_code_margin (at least one code from either end) at four corners; the
       yield record counts codes at an end. Its rerun with the ota extracted found one sample
       of 24 at code 63 at slow_cold and slow_cold_high_cm, which stands open in
       signoff/pending.
   * - DR18
     - Operating points at slow_cold needed ngspice's transient fallback.
     - moderate
     - The cause is the regenerative inner common-mode loop through the tail, which makes
       gmin and source stepping follow a branch that ends. The fallback's state was shown to
       be the only operating point, and no circuit change was kept (doc/failures.rst).
     - Exists: the note in doc/failures.rst, with its block runs; the trim bench takes one
       operating point at each condition and starts every later one by plain Newton
       iteration from its nodeset, prints how many still needed the fallback, and a test
       (tests/test_trim.py) checks that none does at typical. Not yet: the same in the ac,
       loop, step and noise benches.
   * - DR19
     - The gm/ID tool lost accuracy between short grid lengths and never checked pfet_01v8.
     - moderate
     - See the gm/ID note in doc/failures.rst.
     - The gm/ID tests at off-grid lengths and on pfet_01v8, and bench gmid.
   * - DR20
     - At ss, 1.71 V, -20 C and a 1.0 V common mode the input chopper was off (54.6 kohm)
       and the macro failed (16.5% gain error).
     - serious
     - Both halves of each input switch are low-threshold devices, at most 7.6 kohm there.
     - Exists: corner slow_cold_high_cm, at which every row is judged.
   * - DR21
     - Running bandwidth and ripple trade through the pair's size.
     - serious
     - The pair was shrunk four times for the running bandwidth, and the ripple filter's
       second section takes back the ripple (RC1).
     - Exists: rows running_bandwidth and ripple at four corners; make crossings runs the sine
       and trim benches with the passives against the transistors (doc/crossings.rst).
   * - DR22
     - CPU time not redone for four corners.
     - serious
     - The trim bench counts its running transients (figure transients), and .ci/run prints
       the total CPU time of CI and fails above 200 CPU minutes.
     - Exists: .ci/run's total.
   * - DR23
     - A circuit fault in the drawn ota's schematic only breaks lvs.
     - moderate
     - The circuit faults go into cells that stay schematic. The layout's own fault is a patch
       to the drawing script (a crossed gate wire in the input chopper), caught by lvs.
     - Exists: the fault crossed_chopper_gate of signoff/ota.toml, and the circuit faults
       filter_resistor_decade (the ripple filter's first resistor a decade long, caught by the
       bandwidth row, and the model's bandwidth follows it) and dac_reference_all_ptat (the
       DAC reference's CTAT branch drawn from the PTAT gate, caught by the dac_drift row) of
       signoff/thumbtrim.toml.
   * - DR24
     - A model's running terms taken from the charge-transfer formula.
     - moderate
     - The model takes the running noise gain from a running block run (the trim DAC's step
       running against held), and the trimmed-offset draw takes the drift of the unchopped
       terms from the trim bench's samples.
     - Exists: bench model prints the model's running gain at 1 and 2 MHz against the
       transistors' beside model_bandwidth (within 2.7% at every corner in the signoff run of
       commit 77b2440, ota extracted); make offset-model
       sets the draw against the trim bench's samples first (doc/offset_model.rst).
   * - DR25
     - DAC units in weak inversion leave up to 0.54 of a step of nonlinearity at the midscale
       carry.
     - moderate
     - The units carry 10.4 nA; the trim bench prints the held bit weights and the worst
       nonlinearity at each carry (dnl_worst_steps).
     - Exists: the yield record lists dnl_worst_steps for every sample.
   * - SR1
     - Resistor mismatch at 66 dB of CMRR adds (common mode - vdd/2)/2000 to the trimmed
       offset. At 1.89 V with a 0.8 V common mode that is 72 uV, 182 uV in all.
     - serious
     - Each 20 kohm input resistor is a 4 by 4 array of 20 kohm units.
     - Exists: bench cmrr, 8 samples (row cmrr, stretch). Exists outside CI: the trimmed
       offset at both opposite pairings of supply and common mode, 8 samples each, at most
       88 uV with the ota extracted (doc/crossings.rst). With the ota extracted, ideal resistors in place of the
       arrays left the held CMRR's spread unchanged on 24 samples, and an ideal tail source
       in the ota's schematic raised it above 123 dB. The tail's common-mode change, split by
       the mismatch of the CMFB sinks, set it, and one yield sample missed offset_duty by it
       (doc/failures.rst). The CMFB sinks now sit ahead of the output chopper (CM1 to CM3).
   * - SR2
     - A clock duty error turns the chopped offset into DC offset (Vos x (2D - 1)), and no
       tolerance was set.
     - serious
     - The clk pin carries a duty tolerance of +-0.3%. clkgen adds at most 0.06% of its own (clkgen block bench
       runs).
     - Exists: bench trim repeats the final run at 50.3% and 49.7% duty, row offset_duty.
   * - SR3
     - No bench showed that the DAC cancels +-1 mV at the shunt.
     - serious
     - The trim bench prints the smaller end of the running DAC range from the bit weights
       and the measured running scale.
     - Exists: row dac_range (at least 1000 uV at every corner and sample).

Review of the running-mode change
---------------------------------

The change for DR15, DR20 and DR21 (a low-threshold input switch, a pair four times smaller
in area, Cf retuned, and a larger DAC unit) was written up with its figures from signoff sim
runs of a working copy and reviewed once before it was built. The reviewer read only the
specification, the plan and the change, and worked the cases below by hand calculation and
single-device ngspice runs. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC1
     - Ripple at the R C -28% crossing. 8.5 mV at fast_hot (first-order filter) scales to
       10.0 to 10.9 mV there, at or over the 10 mV row.
     - serious
     - Two RC sections with the same MIM: 6.4 kohm into 4.1 pF, then 13 kohm into the pin.
       The trim bench at fast_hot on samples 1 to 8 then gave 7.4 mV, against 8.5 mV with
       one section.
     - The ripple row at four corners; the trim bench at the two crossings of passives
       against transistors (doc/crossings.rst).
   * - RC2
     - The first pfet_01v8_lvt switch (W 4) has 10.89 mV um of threshold mismatch and a
       channel charge that changes between the trim condition and slow_cold, about 14 uV
       sigma of offset drift.
     - moderate
     - The PMOS is W 2 (at most 7.6 kohm at ss, 1.71 V, -20 C over 0.75 to 1.05 V).
     - Rows offset and offset_duty at slow_cold; the yield run at slow_cold.
   * - RC3
     - With 13 nA units the step was 62 uV at fast_hot, so the trimmed offset at slow_cold
       could reach 138 uV summed.
     - moderate
     - 80 reference fingers, 10.4 nA units: a step of 50 to 52 uV and a range of at least
       1.56 mV at fast_hot (trim bench, samples 1 to 8).
     - Rows offset, offset_duty and dac_range at four corners; the yield record.
   * - RC4
     - At the R C +36% crossing the running bandwidth scales to about 1.18 MHz, below the
       plan's 1.2 MHz budget but above the 1 MHz row.
     - low
     - None needed for the row; the figure is recorded.
     - The sine bench at both passive crossings (doc/crossings.rst).
   * - RC5
     - pfet_01v8_lvt is outside the gm/ID tool's tables.
     - low
     - The input switches are sized by an on-resistance run, which the ota netlist and its
       sizing script say.
     - sizing/ota.py prints that the switches are not sized by gm/ID.

The reviewer also found no fault in the switch on-resistance over the process, supply,
temperature and common-mode ranges, the smaller pair's gm/ID, fT (about 0.5 GHz) and headroom,
the held noise at 10 MHz, the DC CMRR, Cf, start-up and the held mode, and the DAC range. It
did not check the clock generator's drive of the larger input switches. The clkgen block
bench loads each phase with 50 fF, against about 30 fF estimated for two PMOS switch gates
and the 15 fF wire estimate.

Review of the common-mode feedback change
-----------------------------------------

The yield run on the extracted ota (commit 77b2440) missed offset_duty on one sample at
slow_cold_high_cm and needed an end code on another. In scratch copies of the circuits the
unchopped part of the common-mode drift (the cmrr bench's operating points at 0.8 and 1.0 V,
clock held low and held high, the mean of the two phases) came from the CMFB sinks. At ss,
-20 C and 1.0 V they carried 1.6 uA each, in weak inversion, and split the tail's 1.45 uA of
common-mode change by their 7% current ratio. The change put forward was the CMFB sinks on
the folding nodes (A), the fixed sinks cut from 2 to 1.6 times the nbs diode so that the CMFB
sinks carry near their amplifier's half tail (B), and trim DAC units of 13 nA instead of
10.4 nA (C). It was written up with its figures and reviewed once before it was built. The
reviewer read only the specification, the plan and the change, and worked the cases below by
hand calculation and small ngspice runs of single devices and mirrors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CM1
     - The DAC's running effect moves with the common mode as well (4.6% between 0.8 and
       1.0 V on the sample that missed), which A does not touch. About the 0.9 V trim point
       that is 2.3% of the correction at each end, 40 uV for a 1.74 mV correction, and with
       C's half step and the rest of the unchopped drift 94 to 100 uV at slow_cold_high_cm.
     - moderate
     - C was dropped (CM2). With A the untrimmed offset at the trim condition fell to a sigma
       of 311 uV (trim bench, 24 samples at slow_cold_high_cm, ota schematic, scratch copy),
       so the correction, and this term with it, fell by about half.
     - The yield record at slow_cold and slow_cold_high_cm, 24 samples (doc/yield.rst).
   * - CM2
     - C rested on a sample of the circuit before A. With A and B the unchopped sink
       mismatch falls to 0.65 of its sigma (200 draws at typical), and C's step would be 65
       to 77 uV.
     - moderate
     - C dropped, the units stay 10.4 nA. The fast_hot trim bench with A and B (24 samples,
       ota schematic, scratch copy) ended on codes 20 to 43.
     - Row trim_code_margin at four corners; the yield record's codes and steps.
   * - CM3
     - The static mismatch of the CMFB sinks now sits between the choppers, 0.27 to 0.34 mV
       at the pair's gates (200 draws at each of three corners) against the pair's 1.32 mV,
       so the chopped offset's rms rises about 3%.
     - low
     - None needed. The fast_hot trim bench on the same 24 draws of the ota's schematic gave
       a ripple rms of 4.43 mV with A and B and 4.37 mV without, and both missed 10 mV on
       sample 11 (11.65 and 12.0 mV), which is a finding of its own (doc/failures.rst).
     - Rows ripple and offset_duty at four corners; the yield record at fast_hot.

The reviewer found no fault in the CMFB sinks' headroom on the folding nodes (about 1.4 V
across them at 1.71 V), the CMFB loop's sign and its recovery from either rail of cmi, the
first stage's current under a 40 mV input step, the sinks' noise or the folding-node pole.
It scaled the CMFB crossover to about 10 MHz at the passives' -28% crossing, and pointed to the
folding sources at ff, 110 C and 1.71 V, where about 0.3 V across them leaves a gm/gds near
6, for the crossing at low supply. It did not check the layout, the extraction, the CMFB loop
while running, the transient trim, or start-up in simulation.

A and B were built (commit d67641a). The NMOS cascodes were then narrowed from 20 to 11 um,
which keeps them at a gm/ID of 15.5 at their new 16 uA, because at 20 um they would fall
below the sizing tool's fT rule against the loop's GBW. The yield run on the extracted ota
then met offset_duty and trim_code_margin on every sample, but the change's signoff run
failed the ripple row on the new mismatch draws of its extracted netlist (16.1 mV at
fast_hot), so the circuits were returned to those before it (doc/failures.rst).

Review of the ripple trim and the second gain
---------------------------------------------

The yield and crossing records of the drawn build showed the ripple row held at about two
sigma of the chopped offset, and the CMFB sinks after the output chopper leaving a trim-range
and a duty-limit miss in 1 to 3% of samples. The plan's answer, the ripple trim and the second
gain of 50 V/V, was reviewed once by reading, before it was built. DR26 to DR30 are that
review's findings; the ripple trim's own mechanism (the two held phases, its range and step,
its noise, its load on the folding node, the duty row) was found sound there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR26
     - With g50 high, Miller capacitors cut by 21/51 move the CMFB loop's crossover from 4 to
       7 MHz to 10 to 17 MHz at fast_hot, and its margin from 63 to about 35 to 45 degrees.
     - serious
     - Built: part of each Miller capacitor (0.29 of 1.12 pF) is switched to the other side at
       50 V/V, so the differential Miller capacitance falls to 0.55 pF while the common-mode
       loop sees 1.12 pF in both modes and keeps its crossover (3.1 to 5.1 MHz over the
       corners, the same in both modes at each corner to 0.1%, in the signoff run that the
       README's results name).
     - Exists: rows phase_margin, cmfb_phase_margin and their _g50 rows, the least of the
       outputs at rest and at +-0.4 V a side, at every corner.
   * - DR27
     - At 50 V/V the function bench's +-40 mV asks for 2 V differential at the outputs.
     - serious
     - Built: every bench that takes the mode scales its stimulus by 20/gain, so full scale is
       +-16 mV at 50 V/V.
     - Exists: row function_g50 (+-16 mV), and the ac, loop and step benches at 50 V/V.
   * - DR28
     - A clock-high held point with its own first solve, the ripple trim's bit weights at every
       sample and a second mode's transients take CI past 200 CPU minutes.
     - serious
     - For the ripple trim: the chopped offset from one clock-high point at offset code 32 in
       the trim bench's existing held deck, and the ripple trim's step from two more points
       there (codes 0 and 63) rather than a block run a corner, because a block run draws
       other mismatch and the step moves about 4% sigma from sample to sample. Both DACs
       were rebuilt with one cascode and steering pair a bit, which took the function bench
       from 144 to 59 CPU seconds (doc/failures.rst). At 50 V/V the trim bench runs one final
       transient a sample with the codes found at 20 V/V and takes the duty cases from the
       model's duty term; the short benches run once more with g50 high.
     - Exists: the CPU total that .ci/run prints (see the README's results).
   * - DR29
     - A gain switch in series with an ota input carries the chopper's charge and slows the
       running loop.
     - serious
     - Built: a transmission gate per side shorts the outer 603 kohm of the 1005 kohm feedback
       string at 20 V/V; nothing switches at the summing nodes.
     - Exists: rows running_bandwidth and running_bandwidth_g50 (sine bench) at every corner,
       slow_cold_high_cm among them.
   * - DR30
     - The ripple target does not carry to 50 V/V (about 2.5 times the 20 V/V ripple).
     - moderate
     - The 50 V/V ripple is budgeted at 7.5 mV under the 10 mV row. With the ripple trim it is
       about twice the 20 V/V ripple (the ratio of the two modes' Miller capacitance), a little
       over a millivolt at fast_hot (the README's results).
     - Exists: row ripple_g50 at every corner over 8 samples.

The ripple trim was then built with three departures from the plan, each with its reason in
doc/failures.rst: its own reference (five copies of the offset trim's reference fingers in the
bias cell, into 72 fingers) instead of the offset trim's reference line, every unit sink its
own one-finger instance, and one cascode and steering pair a bit in both DACs. The build was
reviewed once more by a reviewer who read only the specification, the plan, its review and a
write-up of the change, worked the cases below by hand and with operating-point, .ac and
.noise decks of its own, and ran the trim bench on 12 samples of mismatch seed 77, which no
project run uses (fast_hot, slow_cold_high_cm, and fast_hot at 0.8 V and at 1.71 V). On those
samples the ripple after trim was 0.07 to 0.70 mV pp and the trimmed offset and the duty case
at most 36 uV. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RT1
     - The range row (31.5 steps, at least 6 mV) and the step row (at most 0.2 mV) both read
       one held step, so they hold together only for 190.5 to 200 uV. The reviewer's samples
       (trim bench, seed 77, ota extracted) gave 221 to 232 uV at the ss and 248 to 259 uV
       at the ff trim condition, and process
       alone moves the step 12% between them. Missing 0.2 mV costs little: half of a 0.25 mV
       step at about 3.9 mV pp per mV is about 0.5 mV pp at fast_hot.
     - serious
     - Proposed: a step target taken from the ripple budget (for example 0.3 mV) through a
       review of the plan, or a seventh bit. Neither was done, because the 0.2 mV is the
       plan's target and a seventh bit changes the pins. The range row is met with margin,
       and the step row stands unmet in signoff/pending with its three attempts
       (out_of_reach in signoff/thumbtrim.toml).
     - Exists: rows ripple_dac_range and ripple_dac_step at the four corners; make yield.
   * - RT2
     - The residual chopped offset's drift from the trim condition to the corner (budget 15%
       of the cancelled amount) is printed but not judged. The reviewer measured up to 7.2%
       at ff, 110 C, 1.71 V and 1.0 V, mostly from the shunt common mode (+79 to +145 uV
       between 1.0 and 0.8 V at ff and 110 C), which the plan's budget does not name.
     - minor
     - The trim bench now measures the residual at the trim condition (RT3) and prints the
       drift (chopped_drift_uv, and chopped_drift_pct against the larger of the cancelled
       amount and one step). It gates nothing, because the ripple row is what the drift can
       fail and a share of a small cancelled amount bounds nothing useful.
     - Exists: the figures in the trim bench's logs and in the yield record.
   * - RT3
     - The residual at the trim condition was the model's alone (ideal binary weights of one
       measured step). With carry errors like the offset trim's (0.29 to 0.36 of a step) the
       code can be one off and leave about 0.85 of a step.
     - minor
     - After the search the trim measures the clock's two phases at the found code, and at
       both neighbours when more than half a step is left, and keeps the least.
     - Exists: the trim bench's log (measured chopped offset at each code tried); the yield
       record's chopped_trim_uv.
   * - RT4
     - Two of a sample's five transients are the duty runs, which the held model predicts
       within 2.8 uV; they cost about 20 of CI's CPU minutes.
     - minor
     - Kept at 20 V/V, where the offset_duty row is judged on the transistors at every corner
       and the model's prediction is logged beside each run. The 50 V/V mode takes the duty
       term from the model (DR28).
     - Exists: row offset_duty; the trim bench's log.
   * - RT5
     - Three pending rows (ripple-margin, offset-duty-yield, trim-range-yield) describe the
       circuits before the change.
     - minor
     - make yield was run on the new circuits and the rows follow from it.
     - Exists: doc/yield.rst, signoff/pending.

The reviewer found sound: the ripple trim's headroom on the folding nodes at ss, 1.71 V,
-20 C and ff, 1.89 V, 110 C at both common-mode ends (the folding node sits at 1.32 to 1.37 V
and every device of the DAC keeps several times its saturation voltage), the cascode currents
against the code, the folding-node pole (45 fF more a side, 168 to 144 MHz), the clock-high
held point (both choppers swap and the clock generator has one state), the sign and size of
the duty term, the search's end codes, the noise (+0.22% at code 32 and +0.38% at code 63 at
10 MHz, fast_hot, against the plan's 1%), start-up (1.62 us at slow_cold_high_cm), the trim
bench's CPU (1.8 to 2.0 minutes a sample), the production steps on a real part, and both
departures from the plan. It did not check the model's ripple with the ripple code, the loop,
ac, step and sine benches at the corners, the typical and slow_cold corners, the locked seeds,
the 50 V/V mode, or the routing of folda and foldb to the DAC, where clock coupling would add
chopped offset.

Review of the 50 V/V mode
-------------------------

The 50 V/V mode was built as DR26 to DR30 ask: a transmission gate on each feedback string,
part of each Miller capacitor switched across to the other side, and a CMFB sense divider of
2 x 800 kohm for the loop gain at 50 V/V. Before the drawn ota was changed, a reviewer who read
only the specification, the plan, its review and a write-up of the change worked cases through
it, on the schematic with signoff sim and scratch decks of its own: the loop bench with 8
samples at slow_cold_high_cm, the crossing of ff, 110 C with 1.71 V, the crossing of ss,
-20 C with fast passives, the switches' on-resistance and leakage over the output swing, g50
switched with the clock running, and two trim samples of mismatch seed 7 at fast_hot, which
no project run uses. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - At ff, 110 C and 1.71 V, a crossing of the ranges, the loop gain at +-0.4 V a side at
       50 V/V is 76.1 dB against the 80 dB row (83.4 dB at 20 V/V), because the feedback
       factor costs 7.7 dB and the swing to +-0.4 V a side costs 5.8 dB at the low supply
       (81.9 dB with the outputs at rest there). The gain error it leaves is about 0.02%.
     - moderate
     - Not mended. A CMFB reference at 0.46 of the supply in place of 0.5 gave 77.8 dB there
       (loop bench, schematic), a 1.2 Mohm sense divider 0.2 dB more than 800 kohm at
       fast_hot, and longer pmos cascodes break the sizing rule. Listed in signoff/pending as
       a crossing miss with its figure.
     - Exists: the loop bench at that crossing (scratch runs with signoff sim's --at vdd=1.71
       at fast_hot).
   * - G2
     - The loop bench cannot run under mismatch at 50 V/V: a sample's held offset times the
       noise gain of 51 puts the outputs 0.1 V off the +-0.4 V a side the shunt drive aimed at,
       and the script stops (2 of 8 samples at slow_cold_high_cm).
     - minor
     - The loop bench now takes the outputs' differential voltage at rest first and drives
       the shunt about it.
     - Exists: the loop bench's swing check, which stops a run off +-0.4 V a side. The
       bench was not run on mismatch samples again after the change.
   * - G3
     - The phase margins were read at rest only. At slow_cold_high_cm the common-mode margin is
       8 degrees lower with the outputs at +-0.4 V a side.
     - minor
     - The loop bench reads both loops at rest and at +-0.4 V a side, and pm_dm_deg and
       pm_cm_deg are the least of the three points.
     - Exists: rows phase_margin, cmfb_phase_margin and their _g50 rows.
   * - G4
     - The compensation switches were standard-threshold and reached about 70 kohm at the
       0.93 V output common mode at ss, -20 C and 1.71 V (the same hazard as DR20), which
       cost 5.9 degrees of differential margin at 50 V/V.
     - minor
     - Low-threshold halves, as the input chopper and the string switches have. The margin at
       slow_cold_high_cm at 50 V/V went from 62.9 to 68.3 degrees (schematic).
     - Exists: rows phase_margin_g50 and cmfb_phase_margin_g50 at slow_cold_high_cm.
   * - G5
     - The write-up's margins and two comments of the netlists did not match the circuit: the
       differential Miller capacitance measures 0.55 pF, not 0.46, and the outer string's
       capacitor does not give it the inner section's time constant.
     - minor
     - The comments were corrected. The figures in the project's documents come from the CI
       run.
     - Exists: the README's results and the datasheet, from that run.

The reviewer found sound: the string switch's on-resistance (at most 398 ohm over 0.2 to
1.6 V at every corner, 0.1% of 402 kohm), the off switch's leakage at ff, 110 C (at most
1.4 nA, about 17 uV a side at the shunt), the gain error and bandwidth at slow_cold in both
modes, g50 switched with the clock running at slow_cold_high_cm (settled to 1% in 0.48 and
0.45 us, the output common mode moving 0.5 mV), the running bandwidth and noise at 50 V/V at
slow_cold_high_cm, the trimmed offset and ripple at 50 V/V on its two samples (11 to 24 uV,
0.29 to 1.12 mV pp), the larger sense divider (common-mode margin up 2 degrees, the output
common mode unchanged) and start-up at 50 V/V. It did not check the extracted ota, g50
switched at fast_hot or near full scale, the function and step benches at 50 V/V, the trim at
other corners or on more samples, the sf and fs corners, or an open g50 pin.

Review of the full scale
------------------------

One finding of the review of the build with both modes concerns the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR33
     - +-50 mV at 20 V/V is +-0.5 V a side, past the +-0.4 V stated and driven.
     - moderate
     - +-40 mV at 20 V/V in both pin tables.
     - The function bench drives +-40 mV. No test compares it with the pin table.

Review of CI's cost
-------------------

One finding of the review of the build with both modes concerns CI's gate. The bench repairs
that the plan puts beside it (DR34 and DR35) are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR31
     - CI took 342.7 CPU minutes on a 2.0 GHz Xeon against a 200-minute gate that assumed one
       machine speed.
     - serious
     - A gate on ngspice's count of work at 60% of a0e9e06's; shorter runs.
     - .ci/run of commit 30d01ee: 7.87 against 8.4, 115.6 CPU minutes (CI's cost).
