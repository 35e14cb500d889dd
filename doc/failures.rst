Design failures
===============

Each note gives what was seen, its cause and the fix. Every figure is from a simulation with
the kit's SKY130 models, and each note names the run that gave it and says whether the ota in
it was the schematic or the extracted layout. Notes before the ota was drawn are schematic.

Output common mode stuck at 1.07 V
----------------------------------

In the first operating point of the ota alone (a closed-loop deck with an ideal 10 uA bias
current and the phases held, typical) the outputs sat at 1.07 V against a 0.9 V reference,
with the CMFB pair unbalanced by 160 mV. The fixed sinks were sized for 20 uA of the 25 uA that the
cascodes carry, so the CMFB share had to fall to 4 uA, and the cmo mirror, drawn at L 0.15,
doubled its current through the unequal source-drain voltages of diode and mirror. The fixed
sinks were cut to 16 uA and the CMFB loads and mirror went to L 0.35, where their VSG (about
1.0 V) matches the mirror's VSD. The same deck then gave 0.91 V.

PMOS threshold near 1 V at long channels
----------------------------------------

pfet_01v8 has |Vth| of 0.69 V at L 0.15 but about 1.0 V from L 0.5 up (operating points
of single devices at 10 uA, typical), so the first PMOS
cascodes (L 0.5, VSG 1.2 V) left the folding sources 0.34 V of VSD against a VDSAT of 0.25 V,
and a PMOS-input CMFB amplifier had no headroom at all. The PMOS cascodes and their bias diode
went to L 0.25, the cascode bias resistor to 55 kohm, and the CMFB amplifier uses an
nfet_01v8_lvt pair with PMOS loads. The folding sources now keep 0.45 V (function bench,
fold_vsd_min_v at typical).

Untrimmed offset of 2.7 mV in one sample
----------------------------------------

The first trim run with the transistor DAC (the trim bench run alone with a typical header
and mismatch seed 1) found code 0, at the end of the range, for an untrimmed offset of 2.7 mV. The NMOS sinks follow the output chopper, so
their mismatch is not chopped and is raised by the running noise gain. At W 6.4, L 1 they
gave about 1 mV at the ota input before that gain. The sinks and their reference went to L 4
(22.4 um and 14 um wide), and the same run of the same sample now needs code 30 for 184 uV.

Running noise gain 2.5 to 3.2 times the held one
------------------------------------------------

The trim bench's logs in the first full signoff run gave the DAC's running effect at 2.5
times its held effect at typical and 3.2 times at slow_cold, against the 1.5 that the switched
gate capacitance was expected to give. The closed loop slowed by the same ratio. The
running-sine bench (six tones, signoff sim at each corner) then gave a running bandwidth after
the filter of 1.07 MHz at typical and 0.71 MHz at slow_cold. Cutting the Miller capacitors
from 1.7 to 1.1 pF had only treated the symptom.

The cause is the pair's gate capacitance behind the input chopper, about 0.7 pF a side with
140 um2 devices. The summing node is many times smaller, so at each swap the node is pulled
toward the wrong sign and recovers through Rin parallel Rf (19 kohm, about 13 ns against the
50 ns half period). That halves the pair's effective transconductance on top of the
switched-capacitor loss. Each side is now two 17 by 1 um halves (34 um2, the same W/L and
current), Cf went from 34 to 15 fF, and the ripple filter became two RC sections to hold the
ripple from the larger chopped offset. In the scratch runs of that change the running scale
fell to 1.19 at fast_hot (trim bench, 8 samples), and the running bandwidth rose to 1.66 MHz at
typical and 1.36 MHz at slow_cold (running-sine bench). The step bench then settled in 0.50 us
at slow_cold.

Input chopper off at a high common mode
---------------------------------------

At ss, 1.71 V and -20 C with a 1.0 V shunt common mode (corner slow_cold_high_cm) the function
bench gave 16.5% gain error and -218 mV of output offset. An operating point of one input
transmission gate at that corner gave 54.6 kohm at 1.0 V. The lvt NMOS had 0.71 V of VGS
against a threshold near 0.84 V (body effect), and the pfet_01v8 half 1.0 V of VSG against
about 1.04 V. Both halves are now low-threshold devices (nfet_01v8_lvt W 2 L 0.15,
pfet_01v8_lvt W 2 L 0.35). The same operating points give at most 7.6 kohm over 0.75 to
1.05 V at that corner, and the function bench there gave 0.010% gain error with the wider
PMOS of the first try. The PMOS was then halved from W 4 to W 2, because pfet_01v8_lvt has a
larger threshold coefficient (10.89 mV um) and its channel charge changes between the trim
condition and slow_cold, which turns its mismatch into offset drift.

Loop gain short at 110 C with the outputs swung
-----------------------------------------------

The loop bench gave 73.6 dB of differential loop gain at fast_hot with the outputs at
+-0.4 V a side, against the 80 dB that the gain-error split asks for. The low side's second
stage (L 0.5) had its gds doubled at 0.53 V of VDS. Three changes were tried in turn, each
with the loop bench at fast_hot. The second stages at L 1 gave 75.8 dB, the NMOS cascodes at
L 1 gave 77.1 dB, and the PMOS cascodes at L 0.35 gave 81.3 dB (84.8 dB at typical), with the
folding sources keeping 0.33 V of VSD at slow_cold (function bench). All three are kept.

Regenerative inner common-mode loop
-----------------------------------

The Tian probe at cmo and cmi gave a return ratio starting at -180 degrees. Opening the CMFB
leaves a second common-mode loop closed: the outputs move the summing nodes through the
feedback resistors (1/21), the pair's source follows, the tail current moves with its VDS,
and the change reaches the first-stage outputs, whose second stage inverts it once more. That
loop is positive with a gain well above one, so the opened circuit has one right-half-plane
pole, and the return ratio's Nyquist curve circles -1 once anticlockwise, which is the stable
case. The margin is read at the unity crossing as usual (70 degrees at typical, loop bench).
The measurement expects 0 degrees at the start of the differential loop and -180 degrees at
the start of the common-mode loop, and it also requires the operating point's output common
mode within 0.1 V of vdd/2, which a CMFB of the wrong sign would miss.

Trim bench stopped on a converged operating point
-------------------------------------------------

The trim bench first treated "gmin stepping failed" as a failed operating point, but ngspice
then converged by source stepping. The bench now fails only on a failed source stepping, a
transient fallback, a too-small time step or an aborted run, and it also checks that the held
output at code 0 is within 0.2 V of zero.

Clock generator gap spread
--------------------------

In the first clkgen the long-channel stages of each delay line set the non-overlap gap with
their PMOS pull-up, and the gap spread 1.7 times between fast_hot and slow_cold, leaving only
about 7% of the 1 to 2 ns window. The line was reordered (short, long, short, long) so that the
gap is set by NMOS pull-downs, which spread 1.39 times, and L 2.6 leaves about 0.25 ns at each
end (1.25 ns fast_hot, 1.73 ns slow_cold, benches/blocks/clkgen_measure.py at each corner).

Clock duty moving with temperature
----------------------------------

The clk receiver's threshold rose by about 3.5% of vdd from -20 to 110 C, which the 1 ns
input edges turned into a duty error of up to -0.10% at slow and hot (a DC sweep of the
receiver, then the clkgen block bench at ss, 110 C). Narrowing the receiver PMOS to 0.75 um
centred that shift, and the block bench now gives a duty error within 0.057% over the three
corners and the four crossings it was run at.

CTAT branch in triode at slow_cold
----------------------------------

In the first bias the VGS/R (CTAT) follower sat in series with a plain PMOS diode, which at
slow_cold and 1.71 V needs 1.1 to 1.2 V, leaving the follower 2 to 30 mV (the bias block
bench, benches/blocks/bias_measure.py). The CTAT current
then moved 6% between 1.71 and 1.8 V. The diode's gate is now driven by an NMOS follower from
its own drain, which gives the CTAT follower at least 0.3 V at 1.71 V, and the supply term of
the DAC step ratio fell below 1%.

Narrow PMOS mirror off by a factor of 2.1
-----------------------------------------

The first DAC reference took its currents through 0.5 um PMOS devices mirrored from 10 um
diodes. In the bias block bench such a mirror carried 2.1 times its share, and the ratio moved
12% over temperature, so the DAC step drifted. Every PMOS finger in the DAC reference path is
now 1 um wide, and the same bench gives the DAC step against gm1 within 0.996 to 1.029 of its
27 C value at each corner.

Slow settling tail from trapezoidal integration
-----------------------------------------------

The first start-up runs of the bias block bench showed meter currents creeping for over
100 us on constant node voltages. The tail came from the trapezoidal integration, not the
circuit. The bias transient deck uses method=gear, and the bias settles in 3 to 5 us after a
1 us ramp.

gm/ID table without a finger-width axis
---------------------------------------

ID/W of the kit's devices changes by 10% or more between 5 and 10 um fingers, so a table swept
at one width put the gmid bench's 6 um stage about 10% off in fu. Finger width (0.42 to 20 um)
is now a table axis, and the gmid bench gives fu within 0.1 to 0.7% of ngspice at the three
corners (signoff run). A related trap: without ngbehavior=hsa a multi-finger device picks its
model bin by total width, so every project ngspice run writes the same start-up file as
signoff.

Operating point found only by the transient fallback
----------------------------------------------------

At slow_cold the first operating point of the ac, loop, step and noise benches failed gmin
stepping and source stepping, and ngspice used the state at the end of its 10 us transient
fallback instead. At typical the ac, step and noise benches did the same and the loop bench
converged by source stepping. At slow_cold_high_cm every operating point converged by source
or gmin stepping, and at fast_hot by gmin stepping (one run of each bench at each corner,
seed 1, schematic). These runs, and those below, were of a working copy with the smaller pair
and the low-threshold input switch, before the cascodes and second stages were lengthened
and the filter got its second section.

Each block was then solved alone at slow_cold with its loads and with its inputs held as the
macro holds them (clk low through 200 ohm, trim code 32 through 1 kohm). The bias cell, the
clock generator and the trim DAC converge by plain Newton iteration. The ota with an ideal
7.5 uA bias current, ideal phases, ideal DAC currents and the macro's resistor network needs
true gmin stepping, and with the real clock generator or the real trim DAC in place of the
ideal sources the whole ladder fails.

The cause is the regenerative inner common-mode loop described above. With the CMFB held at
AC (1 F on cmi) and the loop broken at oap and oan, its return ratio at 10 Hz is -220 at
typical and -470 at slow_cold, and with the tail replaced by an ideal current source it falls
to 2e-4. The CMFB holds the closed loop at one state, but both continuation methods pass
through conditions where the CMFB has lost control and follow a branch with the outputs at
the supply, and that branch ends. Source stepping stops at 80.6% of the sources, near the
supply at which the ota turns on in a slow supply ramp (1.40 to 1.45 V at slow_cold). Gmin
stepping stops at a node conductance of 2.6e-8 S. The trim DAC's units carry 6.5 nA each, and
with 3.3e-8 S on every node the DAC draws 7.9 uA from each folding node instead of
0.22 uA. With an ideal tail the macro converges by gmin stepping.

The fallback's state is the macro's operating point apart from the bias cell's CTAT branch.
Plain Newton iteration started from it converges at once, and only ctat and ctat_gate move by
more than 0.5 mV (30 and 13 mV at slow_cold, 43 and 5 mV at typical), because the fallback
transient had not settled there. The ac bench at slow_cold run from that Newton solution gives
the same gain error (0.036%) and bandwidth (1.538 MHz) as from the fallback.

No second state exists at the operating supply. With the CMFB opened and cmi swept from 0 to
1.2 V, the outputs sit at ground up to a cmi of 0.682 to 0.690 V and at the supply above it,
while the CMFB output is 0.735 to 0.743 V in the first case and 0.147 to 0.368 V in the
second, so cmo equals cmi exactly once at each of the four corners. Supply ramps at
slow_cold and slow_cold_high_cm (up in 100 us, down to 1.2 V and up again) agree within 6 mV
from 1.45 V up. The other suspects were ruled out as follows:

- The clock generator has one state with clk held low, because clkb holds n2 low whatever d1
  is. Plain Newton started from the other phase state returns to phase 1.
- The bias cell opened at the gate of xm3 returns pgate equal to its input once at each
  corner, and with xm3 off the start-up holds pgate at 0.36 to 0.67 V, so there is no
  zero-current state.
- A 100 Mohm shunt on every node leaves the failure unchanged, so no node without a DC path
  is involved. The only floating node found is xnor2_stack in the clock generator, between two
  PMOS that are both off with clk low. It drives no gate.

No circuit change was made. Removing the loop needs a tail about 500 times stiffer, which the
0.21 V across the tail at slow_cold does not allow. Taking every mirror of ib to L 4 (tail
W 96) let gmin stepping converge at slow_cold, slow_cold_high_cm and fast_hot but not at
typical, and lowered the output common mode by 65 to 93 mV, so it was not kept. The ac, loop,
step and noise benches still accept the fallback, so they would not flag a second state if a
later change introduced one.

gm/ID tables wrong between grid lengths below 0.5 um
----------------------------------------------------

Intrinsic gain stages sized from the first tables (lengths 0.15, 0.25, 0.35 and 0.5 um;
gmid.igs with the kit header, VDS vdd/2, 1 pF, typical) missed ngspice by far more between
grid lengths than at them. An nfet_01v8_lvt stage at gm/ID 15 and 50 MHz gave ID +6.2% and
fu +5.2% at L 0.3 (0.7% fu at L 0.5), and ID -22% with gm/ID +9.0% at L 0.17. A pfet_01v8
stage at gm/ID 10 and L 0.2 was 17% off in gm/ID, and the pfet had never been checked.

The cause is the length grid. Inside one model bin the threshold moves by up to 65 mV
(nfet_01v8 from 0.15 to 0.18 um, pfet_01v8 from 0.18 to 0.25 um), so the VGS found at one
gm/ID between 0.15, 0.25 and 0.35 um was up to 40 mV off. Once the grid was dense a second
cause showed: the ss and ff corners shift each bin on its own, so the models jump at the bin
edges (at 0.18 um by up to 27 mV in VGS and 28% in ID), and a grid point at an edge carried
the upper bin into the interval below it. A third, smaller cause: pfet_01v8's gm/ID rises
again below threshold, so the first fall through a target could lie in weak inversion.

The tables now have 24 lengths, dense below 0.5 um, and 14 widths, with the 0.18, 0.25 and
0.5 um and the 0.55 and 1 um bin edges swept from both sides. The lookup takes the last fall
of gm/ID through the target, and the sizing halves its bracket once a pass overshoots. The
gmid bench now checks four stages (a grid length, nfet_01v8_lvt at L 0.325, nfet_01v8 at
L 0.175 and pfet_01v8 at L 0.235), and its worst case gave gm/ID within 0.68, 0.86 and 0.35%
and fu within 0.99, 1.23 and 1.52% at typical, slow_cold and fast_hot (signoff sim, one run
at each corner). In a wider check of lookups at 5 mV steps, 40 of about 33,000 still miss 2%
in gm/ID, all at L 0.26 um or shorter and mostly at widths of 0.5 to 1.25 um (worst 3.7%,
nfet_01v8 at W 0.5 at slow_cold), with fu within 8.3%. The tables take about 2 CPU minutes a
corner to build, against 23 s before.

Trim bench reading threshold draws by schematic device names
------------------------------------------------------------

The trim bench checks that every run of a sample draws the same mismatch, by reading the
threshold draw of three devices of the ota (delvto) in each run. It named them by their
schematic instances (xm1a, xm2b, xm3). With the ota extracted, its instances are numbered by
the extraction (x20 and so on), so those names no longer exist in the netlist. The bench now
reads the ota's subcircuit from the netlist it is given and takes the first and last
nfet_01v8_lvt and the first pfet_01v8 instance there, so the same check serves the schematic
and the extracted cell, and it stops with an error if the subcircuit or either model is
missing (tests/test_trim.py).

CMFB tail starved by its degeneration at slow_cold
--------------------------------------------------

The CMFB pair had 5.6 kohm of res_high_po degeneration in each source, which drops about
56 mV at 10 uA. With the extracted ota at slow_cold, the tail (xm17, W 8 L 1 at 20 uA) lost
its drain voltage and carried about 15 of its 20 uA, and the output common mode moved by
about 0.1 V. These figures are from the operating point of a scratch function-bench run at
slow_cold whose log was not kept. The degeneration was there to lower the pair's gm/ID from
15 to 8; it was removed, and the CMFB loop's phase margin was held instead by the shorter
cmo diode and CMFB sinks below. The loop bench on the extracted ota now gives 63.1 to
66.9 degrees over the four corners (signoff sim, one run at each corner).

CMFB sinks at L 4 slowing the cmo node
--------------------------------------

The CMFB share of the sinks (xm11, xm12) and the cmo diode (xm23) were L 4, W 14, for matching
with the fixed sinks. Their gate capacitance, with the drawn cell's wiring on cmo, sets the
pole of the cmo node inside the CMFB loop, whose crossing is 4 to 7 MHz. They are now W 6.5
L 2 at the same 10 uA. The diode drives three equal gates, so the pole lies near a third of
its fT before wiring: sizing/ota.py gives fT 0.066 GHz at L 4 (the sink reference) and
0.264 GHz at L 2, so the pole moved from about 22 MHz to about 88 MHz. The CMFB sinks carry only a third of each side's sink current, so their
mismatch weighs less than the fixed sinks', which stay L 4. The phase margin before the
change, on the extracted ota, is not kept; after it, the loop bench gives the figures of the
note above.

Loop gain at +-0.4 V a side with little margin at 110 C
-------------------------------------------------------

Before the ota was drawn, the loop bench gave 80.9 dB of loop gain at +-0.4 V a side at
fast_hot against the 80 dB row (schematic, the CI run of commit c3d1d3b), too little to absorb
the drawn cell's parasitics. The PMOS cascodes (xm5, xm6) went from W 19 L 0.35 at 25 uA to
W 30 L 0.5 at 29 uA, with the NMOS cascodes and fixed sinks carrying the extra current. The
loop bench on the extracted ota gives 83.8 dB at fast_hot and 86.4 to 87.0 dB at the other
corners (signoff sim, one run at each corner).

Trim bench over the CPU budget with the ota extracted
-----------------------------------------------------

With the ota extracted (204 devices and 682 coupling capacitors against 63 devices), the trim
bench took 33.6 CPU minutes for 8 samples at typical and 43.3 to 44.9 at the other corners
(signoff sim at each corner, one process each), which with the other benches put CI near
its 200 CPU-minute limit. Timing one sample's decks showed where it went: each held
operating point took about 9 s and each running transient about 33 s, of which about 8 s
was its operating point, and a sample at a corner other than typical has 19 operating
points. Each was found anew by the ladder that the transient-fallback note above describes.

The bench now takes one operating point at each condition of a sample (the trim condition,
and the corner where it differs), writes its node voltages, and includes them as a nodeset
in every later deck at that condition. The trim DAC's nodes and the trim pins are left out,
because they follow the code. Plain Newton iteration then converges from the nodeset at
every code in most samples: the same runs gave 0 to 2 operating points by the fallback a
sample at typical, slow_cold and slow_cold_high_cm, where there had been 11 to 19. At fast_hot
(a run of six samples, stopped when the circuit changed) one sample still needed the fallback
at all 10 operating points of the trim condition, so Newton did not converge from that
sample's nodeset; the bench accepts the fallback there as before. The trim bench took 20.6 CPU minutes at typical and 22.8 to 22.9 at
slow_cold and slow_cold_high_cm, and its figures moved by little, because every operating
point is now Newton's solution rather than the fallback's state (worst trimmed offset
22.3 against 22.9 uV at typical, 87.9 against 87.0 uV at slow_cold, 126.8 against 127.6 uV
at slow_cold_high_cm).

Ripple over its row at fast_hot with the ota extracted
------------------------------------------------------

The trim bench at fast_hot with the ota extracted gave 10.57 mV of ripple in sample 7
against the 10 mV row, with 5.2 mV of the 10 MHz fundamental and less than 0.1 mV at each
harmonic (one transient of that sample, read over whole periods). Sample 7 has the largest
held offset of the eight (-3.02 mV, held bench at typical; sigma 1.42 mV). Ripple and
running bandwidth trade against each other here, since both scale with the loop's gain-
bandwidth, and the bandwidth after the filter was 1.21 MHz at slow_cold_high_cm (sine
bench), near the 1.2 MHz that the plan budgets. Each lever was run on that sample's final
deck at fast_hot, and the bandwidth by the sine bench at slow_cold_high_cm:

- a third RC section (13 kohm split in two around 1.9 pF): 8.17 mV, 1.064 MHz;
- the first filter capacitor from 4.1 to 5 pF: 9.23 mV;
- Cf from 15 to 50 fF: 8.53 mV, 1.109 MHz; to 75 fF: 7.31 mV, 1.043 MHz;
- Cf at 35 fF: 9.17 mV, 1.150 MHz, with the differential phase margin at fast_hot up from
  79.0 to 86.8 degrees (loop bench) and settling at slow_cold_high_cm 0.60 us (step bench).

Cf does the most for the bandwidth it costs, because the Rf Cf pole lowers the noise gain
that carries the chopped offset to the outputs at 10 MHz, and its phase lead raises the
margin. Cf is now 35 fF, and the CI run of commit 2b7e434 (the ota extracted, 8 samples)
gave a worst ripple of 9.24 mV at fast_hot (sample 7) and a running bandwidth of 1.15 MHz at
slow_cold_high_cm. The lever that removes the trade rather than moving along it, a
bias whose gain-bandwidth does not follow R C over the corners, is an architecture change
and is not built.

Model bandwidth low with the arrays' driving-point capacitance
--------------------------------------------------------------

The first model bench gave a held bandwidth after the filter 12.3% below the transistors' at
typical (1.474 against 1.681 MHz), against the 10% of the model_bandwidth row. The ota's gain
and the filter matched the macro's own nodes within 0.1% over 0.1 to 10 MHz, but the feedback
factor did not. The loop in the macro (the held macro with the differential loop broken at the
ota outputs) had a nearly flat feedback factor, 0.8 degrees of lead at 1 MHz, where the model
had 5.4 degrees. The model took Cf as the feedback string's admittance seen from a driven end
with the other end grounded (54 fF), which counts the string's and the MIM's capacitance to
the substrate at that end as if it crossed the resistor. The transfer admittance of the same
network is only 22 fF, and each end carries 32 fF to ground (the input array 25 fF), which
belongs to the summing node. The passives block run now drives each array from each side, and
the model takes the transfer capacitances across and the ends' capacitances at the summing
node. The error fell to 2.1% at typical and 1.9 to 2.2% at the other corners (model bench, one
run at each corner, ota extracted), and the signoff run of commit 77b2440 gave the same.

Yield misses with the ota extracted
-----------------------------------

make yield, rerun with the ota extracted (commit 77b2440, doc/yield.rst), met the offset and
ripple rows on all 72 samples but missed two others. Sample 19 gave 153.9 uV at the duty
limits at slow_cold_high_cm against the 150 uV of offset_duty (146 uV at 50% duty), and 4.6 uV
at slow_cold, the same process and temperature at a common mode of 0.8 V. Its running
untrimmed offset was -1249 uV at 0.8 V and -1041 uV at 1.0 V. Sample 24 had an untrimmed
offset of -1.74 mV at the trim condition and needed code 63 at slow_cold and
slow_cold_high_cm, against a DAC range of 1.65 to 1.95 mV. Its trimmed offset was 47 uV, but
an end code fails the part.

The first scratch runs pointed at the ota's tail. With ideal resistors in place of the input
arrays and feedback strings (a scratch copy of commit 77b2440's circuits, ota extracted) the
held CMRR on samples 1 to 24 at slow_cold_high_cm spread as before (63.3 to 99.9 dB against
63.7 to 98.0 dB), and with the ota's schematic an ideal 60 uA tail raised it from 65.4 to 107.7
dB to 123.4 to 164.8 dB. A tail of L 4 (every ib mirror at L 4, ota schematic) cut the worst
drift that chopping leaves, measured as below, only from 117 to 70 uV, because at 0.8 V and -20 C the tail sits 0.1 V above its saturation
edge, where its output conductance stays high at any length, and there is no room for a
cascode.

The cause was found by splitting the common-mode drift into its chopped and unchopped parts.
The cmrr bench's operating points at 0.8 and 1.0 V were repeated with the clock held high as
well as low. The mean of the two phases is the part that chopping leaves, and it is what the
running untrimmed offset follows (104 uV on sample 19 held, 140 uV running with its running
scale of 1.34). In the operating points of the ota's schematic the common mode raised the
tail's current by 1.45 uA, which the CMFB sinks xm11/xm12 have to take off the sinks' side.
At ss, -20 C and 1.0 V they carried only 1.6 uA each, in weak inversion, because their current
is what the folding sources leave after the pair and the fixed sinks, and their 7% current
ratio split the change unequally (0.741 against 0.698 uA on sample 10, about 90 uV at the
input). Their static mismatch was also the largest part of the untrimmed offset, which is why
sample 24 ran out of range.

Attempt 1 (commit d67641a, reviewed as CM1 to CM3 in doc/design_review.rst) moved the CMFB
sinks onto the folding nodes, ahead of the output chopper, so that their mismatch and their
share of the common-mode change are chopped, and cut the fixed sinks and NMOS cascodes to
16 uA so that the CMFB sinks carry near their amplifier's half tail (in the ota's schematic
8.9 uA at typical and 4.2 to 4.5 uA at slow_cold_high_cm). The sinks moved alone were not
enough: the loop bench at slow_cold_high_cm (ota schematic) then stopped on its own check with
the output common mode at 0.959 V, more than 0.1 V from half the supply, because the CMFB sinks
needed almost no current there and their amplifier ran out of range. Cutting the fixed sinks
mended it (CMFB phase margin 68.7 to 70.7 degrees at the four corners, ota schematic). In the ota's schematic the unchopped drift on samples 1 to 24 at
slow_cold_high_cm fell from an rms of 46.7 to 20.4 uV (worst 117 to 42 uV), and with ideal
resistors to 9.2 uV, so what remains is mostly the arrays' mismatch. make yield on commit
d67641a's circuits with the ota extracted (doc/yield_cmfb_sinks.rst) gave at worst 94.7 uV at
the duty limits at slow_cold, 78.1 uV at slow_cold_high_cm and 57.3 uV at fast_hot, with codes
at least 19 from either end, so both misses were gone. At fast_hot it missed the ripple row on
4 of 24 samples (16.1 mV at worst). The untrimmed offset at slow_cold_high_cm reached 672 uV
(1.73 mV before).

The attempt did not land, because its signoff run (.ci/run on a clean clone of d67641a) failed
the ripple row: 16.1 mV at fast_hot on sample 2, and 10.1 and 10.7 mV on samples 6 and 7,
against 10 mV. The change moved the extracted netlist's devices, so each locked seed drew new
mismatch, and on sample 2 the pair's threshold difference came out at 3.83 mV, 2.9 times the
1.32 mV sigma that the kit's coefficient gives the pair. The change itself left the ripple's spread as it was: on the same 24
draws of the ota's schematic at fast_hot the rms of the 24 ripple figures was 4.43 mV with it
and 4.37 mV without, and both missed 10 mV on sample 11 (11.65 and 12.0 mV). The circuits
were returned to those of commit 9283d91, whose locked seeds meet the ripple row, and the misses stand in
signoff/pending with this attempt's figures.

Ripple margin over mismatch draws
---------------------------------

The ripple after the filter follows the chopped offset. At fast_hot, where the filter's poles
are highest, the signoff run of commit d67641a gave about 3.4 mV pp per mV of chopped offset
at the shunt (16.1 mV for 4.7 mV on sample 2), so the 10 mV row allows about 2.9 mV, a little
over twice the chopped offset's sigma. That holds in about 96% of draws, and 8 draws pass
together in only about three runs of four. The draws of commit 9283d91's circuits meet it
(9.1 mV at worst of 8 in its signoff run, 9.41 mV at worst of 24 in make yield), but any
change that moves the extracted devices draws anew. The levers are a larger pair, which the
running bandwidth does not allow (1.13 to 1.15 MHz at slow_cold_high_cm against the 1 MHz row),
or more filtering at 10 MHz, which costs the same bandwidth. The behavioural model, fed with
the block runs of the signoff run of commit 77b2440 and evaluated by a scratch script that is
not committed, gives 3.93 mV pp at fast_hot per mV of chopped offset at the ota's input and a
running bandwidth of 1.155 MHz at slow_cold_high_cm. The second filter resistor 1.5 times
larger gives 2.95 mV pp and 1.048 MHz, and all of the filter's resistors and its capacitor
1.2 times larger give 2.76 mV pp and 1.029 MHz. So a 30% cut in ripple leaves about 3% of
bandwidth margin, within the model's own 2% error.

Attempt 1 took the second filter resistor from 13 to 19.5 kohm in a scratch copy of commit
9283d91's circuits (ota extracted, not committed). The trim bench at fast_hot on the locked
samples 1 to 8 gave 6.92 mV at worst, against 9.11 mV in the signoff run of those circuits,
and the sine bench gave a running bandwidth of 1.049 MHz at slow_cold_high_cm and 1.059 MHz at
slow_cold. That is a quarter less ripple for 9% of the bandwidth, which leaves 5% to the row,
and it would still have left sample 2 of commit d67641a's draws near 12 mV. It was not
adopted, and this stands in signoff/pending.

Ripple trim units on the offset trim's reference line
-----------------------------------------------------

The first ripple trim hung its units on the offset trim's reference diode, each unit five
single-finger sinks, so 315 fingers of W 2, L 4 more on a line that the bias charges with
0.83 uA. The bias block bench (`make blocks`, schematic) then settled after a 1 us supply ramp
in 10.3 us at typical and 12.0 us at slow_cold, against its budget of 10 us. The ripple trim
now has its own reference: five separate copies of each of the bias cell's two DAC reference
fingers (4.15 uA) into its own reference diodes, and single-finger units. The same bench gives
3.4 and 4.3 us. The copies add their own mismatch to the ripple trim's step, which the ratio of
its step to the offset trim's shows: 4.90 to 4.98 over 24 samples at the tt trim condition on
the shared line (a scratch study), 4.64 to 5.23 over 16 samples at the tt and ss trim
conditions on its own reference (trim bench, ota extracted).

Five-finger device against one-finger unit
------------------------------------------

A ripple unit drawn as one device of five fingers (w 10, nf 5) did not keep its ratio of five
to the single-finger offset unit over process: 5.225 at slow_cold and 4.846 at fast_hot in the
trim_dac block bench (schematic), for 4.997 at typical. The kit's corner threshold shift scales
with the device's total width (a term 0.035 x 7/w in the nfet's delvto), so a wider device
shifts less than a narrow one at ss and ff. Every sink is now an instance of one finger, and
the bias cell's reference copies are separate instances of the one-finger original. The ratio
stays within 4.976 to 5.0 at the four corners with five copies into 80 fingers.

Simulation time of a cascode and switch pair in every unit
----------------------------------------------------------

With a cascode and a steering pair in each of its 63 units, as the offset trim was built, the
second DAC took the trim_dac cell to 556 transistors, most of the macro. The function bench at
typical (signoff sim in working copies, ota extracted) then took 144 s of CPU against 72 s on
commit 7339971, and 81 s in a scratch copy without the ripple units, so every transient bench
nearly doubled and CI would have passed its
200 CPU-minute budget. A bit k is now 2^k single-finger sinks under one cascode of 2^k fingers
and one steering pair 2^k times as wide, in both DACs. The sinks alone set the current, so the
binary ratios and the sinks' mismatch are those of the unit cells, and the cell has 214
transistors. The function bench takes 59 s.

Trim bench operating points back on the transient fallback
----------------------------------------------------------

The trim bench starts each operating point from a nodeset of the first one and left out every
node of the trim DAC cell, because its select lines follow the code. With the ripple trim's
units on the folding nodes, those units started from zero, Newton iteration failed at fast_hot,
and 9 to 12 operating points a sample took ngspice's transient fallback (trim bench, 8 samples
at fast_hot, ota extracted), 9.3 CPU minutes a sample against 2.25 before. The nodeset now
leaves out only the select lines, and the same runs need no fallback.

Duty term of the wrong sign
---------------------------

The model's running offset at a clock duty off 50% was first written as (2D - 1) times the
chopped offset. The trim bench logs it beside the transistors' duty runs, and at fast_hot (8
samples in a working copy before commit 5b0203e, ota extracted) the transistors moved the other
way on every sample (sample 1: -31.6 uV at 50.3% against -30.9 uV
at 50%, the model -30.2 uV). The clock is high in the phase whose held output is V2, so a
longer high time pulls the offset toward Vu - Vc, and the term is (1 - 2D). The same samples
then agree within 1.1 uV.

String switch too small for the 20 V/V gain
-------------------------------------------

The first string switch of the gain select (lvt halves of W 8 um) put its on-resistance in
series with the 402 kohm of every 20 V/V run, and the held gain error rose from 0.04 to 0.54%
at slow_cold (ac bench, worst of the outputs at rest and at +-0.4 V a side, schematic, in the
working copy of the 50 V/V mode), where ss devices at -20 C and 1.71 V leave both halves weak.
At W 32 um the
same bench gives 0.17% there and 0.03% at typical.

Differential margin at 50 V/V with equal time constants
-------------------------------------------------------

The outer 603 kohm of the 50 V/V feedback string was first given 22 fF, the capacitor that
makes its time constant equal to the inner section's. The loop bench gave a differential
margin of 59 degrees at typical (schematic), against 89 at 20 V/V, because the outer string's
own distributed capacitance to the substrate lags the feedback at the crossover. 50 fF
across it and a differential Miller capacitance of 0.54 pF in place of 0.46 pF (21/51 of
1.12) give 66 to 73 degrees at the four corners, and the held bandwidth keeps 1.9 to 2.6 MHz.

Loop gain at 50 V/V and 110 C
-----------------------------

The loop gain at +-0.4 V a side falls with the feedback factor, by 7.7 dB from 20 to 50 V/V,
and read 79.97 dB at fast_hot (loop bench at 50 V/V, schematic) against the 80 dB row. The
pmos cascodes set the first stage's output resistance, but at L 1 they fall below the sizing
rule (fT at least ten times GBW) and cost 2 to 3 degrees of CMFB margin. The CMFB sense
divider (2 x 200 kohm) loaded the second stage instead; at 2 x 800 kohm the loop gain is
81.8 dB there, and the CMFB margin rose by 2 degrees because the divider's bypass zero moved
down. At the crossing of ff and 110 C with a 1.71 V supply the design review found 76.1 dB
(G1), where the second stage's loads also lose headroom. A CMFB reference at 0.46 of the
supply gave 77.8 dB there and a 1.2 Mohm divider 0.2 dB more than 800 kohm (schematic, loop
bench at that point), so that case stands in signoff/pending with its figure.

Negative switch resistance in the model's passives
--------------------------------------------------

The model bench first read the 20 V/V string as two sections, the inner 402 kohm and the on
gain switch across the outer 603 kohm, each from its share of one drop at 1 Hz. In the signoff
run of commit 1ebbf81 (ota extracted) the switch read -58 ohm at slow_cold_high_cm, outside the
bench's bound, and the model_bandwidth row had no value there. The resistors' voltage
coefficient enters that split, and a few hundred ohm against 402 kohm is below what the split
can resolve, while the sum is exact. At 20 V/V the model now folds the switch into one string
of the sum, with no tap, and the row is met there (1.8%).

Compensation switches off at ss and -20 C
-----------------------------------------

The first switches of the split Miller capacitors were standard-threshold halves (nfet W 2 and
pfet W 4, L 0.15). At ss, -20 C and 1.71 V the design review measured 9.3 to 76 kohm over 0.80
to 1.00 V, about 70 kohm at the 0.93 V output common mode, and 5.9 degrees less differential
margin at 50 V/V (schematic, its own decks against the switches replaced by 1 ohm), the
hazard of DR20 once more. They are now lvt halves (pfet at L 0.35), and the margin at
slow_cold_high_cm at 50 V/V went from 62.9 to 68.3 degrees (loop bench, schematic).

Loop bench off its swing under mismatch
---------------------------------------

The loop bench drove the shunt to the full scale's nominal value for +-0.4 V a side. At 50 V/V
a sample's held offset times the noise gain of 51 put the outputs 0.1 V off that, and the
script's swing check stopped 2 of 8 samples at slow_cold_high_cm (design review G2,
schematic). The bench now reads the outputs at rest first and drives the shunt about them.
It was not run on mismatch samples again after the change.

CI over its CPU gate on slower machines
---------------------------------------

.ci/run held the whole of CI to 200 CPU minutes. The review's run of commit a0e9e06 on a
2.0 GHz Xeon took 342.7, the project's CI took 230.0 on commit 550e028, and a clean clone of
550e028 took 250.8 on this project's 8-core AMD EPYC, each with the same circuits and benches.
The gate counted seconds, which change with the machine, and the trim bench took 58% of
ngspice's work, most of it in six running transients of 2 us a sample. CI now counts ngspice's own iterations
times equations and holds them to 60% of a0e9e06's work (CI's cost, section The count), and the
running transients are as long as the figures need.

KLU with the trim bench's nodesets
----------------------------------

With `.option klu` in the trim bench's decks, ngspice stopped every deck that includes the
starting point's nodeset: "KLU mode cannot create a new element" for a .nodeset, then "incomplete
or empty netlist" (the test of the starting point, typical, schematic). The trim bench's decks
stay on ngspice's default solver; KLU serves the benches' transients and the model bench's
running transient, which take no nodeset.
