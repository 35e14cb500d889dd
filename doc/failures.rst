Design failures
===============

Each note gives what was seen, its cause and the fix. Figures are from schematic runs with
the kit's SKY130 models unless a note says otherwise.

Output common mode stuck at 1.07 V
----------------------------------

In the first ota operating point the outputs sat at 1.07 V against a 0.9 V reference, with
the CMFB pair unbalanced by 160 mV. The fixed sinks were sized for 20 uA of the 25 uA that the
cascodes carry, so the CMFB share had to fall to 4 uA, and the cmo mirror, drawn at L 0.15,
doubled its current through the unequal source-drain voltages of diode and mirror. The fixed
sinks were cut to 16 uA and the CMFB loads and mirror went to L 0.35, where their VSG (about
1.0 V) matches the mirror's VSD. The output common mode is now 0.91 V at typical.

PMOS threshold near 1 V at long channels
----------------------------------------

pfet_01v8 has |Vth| of 0.69 V at L 0.15 but about 1.0 V from L 0.5 up, so the first PMOS
cascodes (L 0.5, VSG 1.2 V) left the folding sources 0.34 V of VSD against a VDSAT of 0.25 V,
and a PMOS-input CMFB amplifier had no headroom at all. The PMOS cascodes and their bias diode
went to L 0.25, the cascode bias resistor to 55 kohm, and the CMFB amplifier uses an
nfet_01v8_lvt pair with PMOS loads. The folding sources now keep 0.45 V (function bench,
fold_vsd_min_v at typical).

Untrimmed offset of 2.7 mV in one sample
----------------------------------------

The first trim run with the transistor DAC found code 0, at the end of the range, for an
untrimmed offset of 2.7 mV (typical, seed 1). The NMOS sinks follow the output chopper, so
their mismatch is not chopped and is raised by the running noise gain. At W 6.4, L 1 they
gave about 1 mV at the ota input before that gain. The sinks and their reference went to L 4
(22.4 um and 14 um wide), and the same sample now needs code 30 for 184 uV.

Running noise gain 2.5 to 3.2 times the held one
------------------------------------------------

The trim bench measures the DAC's running effect at 2.5 times its held effect at typical and
3.2 times at slow_cold, against the 1.5 that the switched gate capacitance was expected to
give. The closed loop slows by the same ratio, and the step bench settled in 1.44 us at
slow_cold against 1.2 us. The Miller capacitors went from 1.7 pF to 1.1 pF, which raised the
held crossover from 2.2 to 3.2 MHz at typical with 77 degrees of margin, and slow_cold now
settles in 1.01 us. The cause of the larger switched-capacitance effect is not yet known.

Regenerative inner common-mode loop
-----------------------------------

The Tian probe at cmo and cmi gave a return ratio starting at -180 degrees. Opening the CMFB
leaves a second common-mode loop closed: the outputs move the summing nodes through the
feedback resistors (1/21), the pair's source follows, the tail current moves with its VDS,
and the change reaches the first-stage outputs, whose second stage inverts it once more. That
loop is positive with a gain well above one, so the opened circuit has one right-half-plane
pole, and the return ratio's Nyquist curve circles -1 once anticlockwise, which is the stable
case. The margin is read at the unity crossing as usual (69 degrees at typical). The loop
measurement accepts a start at 0 or -180 degrees and prints that phase.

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
end (1.25 ns fast_hot, 1.73 ns slow_cold).

Clock duty moving with temperature
----------------------------------

The clk receiver's threshold rose by about 3.5% of vdd from -20 to 110 C, which the 1 ns
input edges turned into a duty error of up to -0.10% at slow and hot. Narrowing the receiver
PMOS to 0.75 um centred that shift, and the block's own duty error is now within 0.057% over
the corners and crossings run.

CTAT branch in triode at slow_cold
----------------------------------

In the first bias the VGS/R (CTAT) follower sat in series with a plain PMOS diode, which at
slow_cold and 1.71 V needs 1.1 to 1.2 V, leaving the follower 2 to 30 mV. The CTAT current
then moved 6% between 1.71 and 1.8 V. The diode's gate is now driven by an NMOS follower from
its own drain, which gives the CTAT follower at least 0.3 V at 1.71 V, and the supply term of
the DAC step ratio fell below 1%.
