# thumbtrim chopper datasheet

thumbtrim chopper is a chopper-stabilised current-sense amplifier for on-die power telemetry, a
SKY130 hard macro on a 1.8 V supply. It amplifies the voltage across a shunt by 20 or 50 V/V,
selected by a pin, with at least 1 MHz of bandwidth after its ripple filter in either mode, and
6-bit production trims hold its offset
at the shunt within 150 uV over 1.71 to 1.89 V, -20 to 110 C, a shunt common mode of 0.8 to
1.0 V and mismatch.

## Description

The shunt reaches the macro through two 100 ohm lines and 20 kohm input arrays. A fully
differential two-stage OTA holds the summing nodes, with 402 kohm feedback strings and 35 fF
of Cf, so the gain with the lines included is 402/20.1 = 20.0. The first stage is a folded
cascode with an nfet_01v8_lvt input pair and the second a Miller-compensated class-A stage.
Choppers at 10 MHz sit between the summing nodes and the pair and at the folding nodes, so the
pair's, the folding sources' and the CMFB sinks' offset and flicker noise are moved to the
clock frequency and its odd harmonics. That chopped offset is cancelled by the ripple trim, a
binary current DAC on the folding nodes ahead of the output chopper, and what is left is
removed by a two-section RC filter after the loop (6.4 kohm into 4.1 pF, then 13 kohm into the
3 pF pin load). What chopping leaves behind (the sinks after the output chopper, charge
injection, the second stage) is cancelled by the offset trim, a second binary current DAC that
injects on the demodulated side of the folding nodes. Both codes are set by pins.

At 50 V/V (g50 high) each feedback string is 1005 kohm: a transmission gate that shorts its
outer 603 kohm at 20 V/V is open, so the gain is 1005/20.1 = 50.0. The switch carries only the
string's current, and its on-resistance (at most 398 ohm over 0.2 to 1.6 V at every corner, in
the design review's on-resistance runs of the schematic) adds to the 402 kohm at 20 V/V. The
noise gain rises from 21 to 51, so the mode also cuts the differential Miller capacitance from
1.12 to 0.55 pF: a 0.29 pF part of each side's Miller capacitor is switched across to the other
side. For a common-mode signal both outputs move together and the capacitance is 1.12 pF in
either mode, so the common-mode loop keeps its crossover. Nothing switches at the summing
nodes, where a switch would carry the input chopper's charge. Full scale is +-40 mV at 20 V/V
and +-16 mV at 50 V/V, +-0.4 V a side at the outputs in both. The trim codes are found at 20
V/V and hold at 50 V/V.

```
                 line   Rin 4x4 x 20k     402k (Cf 35 fF)  603k (50 fF)
 shunt+ o--100R--/\/\--20k--+-----------/\/\-------+-----/\/\-----+
                            |                    tap |__switch___| on at 20 V/V
                          sump  +-------------------------+      |   ripple filter
                            +-->| chop   lvt    fold chop  |  outn_ota --6.4k--+--13k-- outn (3 pF)
                            +-->| in  -> pair -> cascode ->|  outp_ota --6.4k--+--13k-- outp (3 pF)
                          sumn  |        CMFB   2nd stage  |      |            4.1 pF MIM
                            |   +----^-----------^--^---^--+      |
 shunt- o--100R--/\/\--20k--+--------|-----------|--|---|--- the same string, crossed
                                     | phases    |  |   | sel, selb (Miller switches)
                                     |           |  | folda, foldb (ripple trim)
                                     |           | dacp, dacn (offset trim)
   clk o-------------------------- clkgen      trim_dac <----o trim[5:0], rtrim[5:0]
                                   bias        gain_select <----o g50
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | analog input | shunt terminals, common mode 0.8 to 1.0 V, full scale +-40 mV differential at 20 V/V and +-16 mV at 50 V/V |
| outp, outn | analog output | 20 or 50 x (inp - inn) around vdd/2, after the ripple filter, 3 pF load each |
| g50 | digital input | gain select: low 20 V/V, high 50 V/V; may be switched with the clock running |
| clk | digital input | 10 MHz chopping clock, duty 50% +-0.3%; held low, the choppers stay in phase 1 |
| trim0 to trim5 | digital input | offset trim code, offset binary; zero DAC current lies between codes 31 and 32 |
| rtrim0 to rtrim5 | digital input | ripple trim code, offset binary, which cancels the chopped offset (the offset that changes sign with the clock phase), found in production from two held operating points with the clock held low and held high |

### Trim codes

Both trim DACs steer 63 units between their two outputs, so that the differential current is
(2 x code - 63) units and passes zero between codes 31 and 32. trim5 and rtrim5 are the most
significant bits. An offset trim unit is one sink finger mirrored from a 0.83 uA reference that
runs through 80 such fingers, which gives 10.4 nA. A ripple trim unit is the same single
finger, mirrored from the ripple trim's own 4.15 uA reference (five copies of the offset
trim's) in 72 fingers, which gives 57.5 nA. The currents below are from the trim_dac block
bench at typical in `make blocks` (schematic, outputs held at 1.2 V), as the current sunk at the
DAC's p output less that at its n output. The offset at the shunt is the step times
(code - 31.5), with the medians of the signoff run's 8 samples at typical: 55.9 uV for the
offset trim (running, the mean step over its range) and 237 uV for the ripple trim (held, in
the chopped offset with the clock held low). The trim bench's log gives each sample's own.

| Code | Offset trim current | Offset at the shunt | Ripple trim current | Chopped offset at the shunt |
|---|---|---|---|---|
| 0 | -654 nA | -1.76 mV | -3623 nA | -7.5 mV |
| 31 | -10.4 nA | -28 uV | -57.5 nA | -0.12 mV |
| 32 | 10.4 nA | 28 uV | 57.5 nA | 0.12 mV |
| 63 | 654 nA | 1.76 mV | 3623 nA | 7.5 mV |

### Input levels

clk, g50 and the trim pins each drive the gates of one CMOS inverter and draw no static
current. The inverter behind a trim pin or g50 is an nfet_01v8 of 0.42/0.15 um and a pfet_01v8
of 0.84/0.15 um, and the clock receiver has a pfet of 0.75/0.15 um. VIL and VIH are the input
voltages at which the inverter's DC gain is -1. The table gives the lowest VIL and the highest
VIH over the four corners of the specification, each at its own supply, rounded outward to
10 mV. They come from a DC sweep of the schematic in 5 mV steps,
`python3 benches/blocks/pin_levels.py`, which prints each pin at each corner (the g50 pin's
figures from the run of the working copy before commit 1ebbf81). The skewed process corners
(sf, fs) and mismatch were not run.

| Pins | VIL max | VIH min |
|---|---|---|
| trim0 to trim5, rtrim0 to rtrim5, g50 | 0.72 V | 1.11 V |
| clk | 0.71 V | 1.09 V |

### Open pins

clk, g50 and the trim pins have no pull-up or pull-down resistor, so an open pin floats
wherever leakage and coupling take it. It can rest between VIL and VIH, where the inverter
behind it draws current and the code, the gain or the clock phase is undefined. Every digital
pin must be driven.

### Absolute ratings

The SKY130 documentation gives no absolute maximum ratings for its 1.8 V transistors, and none
is given for the macro. It gives the range over which their SPICE models are valid (SkyWater
SKY130 PDK documentation, Device Details, sections 1.8V NMOS FET and 1.8V PMOS FET): drain to
source and gate to source voltages of 0 to 1.95 V in magnitude, with the bulk forward of the
source by at most 0.3 V for the nfet and 0.1 V for the pfet. The models, and with them every
figure in this datasheet, say nothing of a supply above 1.95 V or of a digital pin outside vss
to vdd.

Within the supply range, the outputs of the clock generator's four long-channel delay stages
(the L 2.6 um inverters) are still driven beyond both rails on every clock edge, because the
channel charge of the long devices lands on a small output node that only their drain
junctions clamp. This takes those devices and the gates of the stages that follow outside the
models' range and forward-biases the drain junctions, which then inject into the substrate and
the n-well on each edge. The timing of the clock phases therefore rests on the models outside
their range. The project's benches judge the phases alone and never read these nodes.

## Electrical characteristics

Every figure in this datasheet is from `signoff run signoff/thumbtrim.toml` on commit 6e8227a
(its folder build/signoff/thumbtrim), unless its text names another run. The four
corners are typical (tt, 1.8 V, 27 C, common mode 0.9 V), slow_cold (ss, 1.71 V, -20 C,
0.8 V, resistors and capacitors high), slow_cold_high_cm (the same at 1.0 V) and fast_hot (ff,
1.89 V, 110 C, 1.0 V, resistors and capacitors low). Min and max are over the corners and,
where a row runs them, mismatch samples 1 to 8; typ is the typical corner, or the median of
its samples. In every transistor figure the ota is its extracted layout netlist (the drawn
junctions and the wires' capacitance, no wire resistance), and the bias, trim DACs, clock
generator, gain select, arrays, Cf and filter are schematic with estimated wire loads. Model
figures come from the Python model built from block runs in the same run. The tables are
printed by `python3 doc/characteristics.py --run build/signoff/thumbtrim` (add `--gain 50` for
the second), and their limits are the specification's rows and the project's own. The ripple
trim's step misses its 0.2 mV target on every sample (see Offset and trim).

At 20 V/V (g50 low):

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Gain error against 20 V/V | choppers running, lines included | 0.017 | 0.017 | 0.066 | % | at most 1.5 | transistors, ota extracted |
| Gain error against 20 V/V | choppers held | 0.013 | 0.013 | 0.075 | % | at most 1.5 | transistors, ota extracted |
| Bandwidth after the filter, -3 dB | choppers held, .ac | 1.386 | 1.681 | 2.017 | MHz | at least 1 | transistors, ota extracted |
| Bandwidth after the filter, -3 dB | choppers running, six tones | 1.116 | 1.450 | 1.808 | MHz | at least 1 | transistors, ota extracted |
| Gain at 1 MHz against 20 V/V | choppers running, 20 mV sine | -2.48 | -1.53 | -1.01 | dB |  | transistors, ota extracted |
| Settling to 1% of a 0.8 V step | choppers running | 0.38 | 0.47 | 0.62 | us | at most 1.2 | transistors, ota extracted |
| Phase margin, differential loop | choppers held, least of rest and +-0.4 V a side | 85.5 | 86.6 | 87.4 | deg | at least 55 | transistors, ota extracted |
| Phase margin, common-mode loop | choppers held, least of rest and +-0.4 V a side | 68.8 | 70.5 | 71.3 | deg | at least 55 | transistors, ota extracted |
| Loop gain at low frequency | outputs at +-0.4 V a side | 88.5 | 91.2 | 91.4 | dB | at least 80 | transistors, ota extracted |
| Offset at the shunt after trim | 8 samples a corner | 0 | 13 | 57 | uV | at most 150 | transistors, ota extracted |
| Offset at the shunt after trim | clock duty 50 +-0.3% | 1 | 14 | 58 | uV | at most 150 | transistors, ota extracted |
| Offset at the shunt before trim | 8 samples a corner | 2 | 179 | 582 | uV |  | transistors, ota extracted |
| Trim range at the shunt, smaller end | running | 1665 | 1761 | 2027 | uV | at least 1000 | transistors, ota extracted |
| Trim step at the shunt | running, mean over the range | 52.9 | 55.9 | 64.3 | uV |  | transistors, ota extracted |
| Trim full-scale drift | -20 and 110 C against 27 C, held | 2.3 | 2.8 | 2.8 | % | at most 10 | transistors, ota extracted |
| Chopped offset at the shunt before ripple trim | held, code 32, trim condition | 32 | 1052 | 3734 | uV |  | transistors, ota extracted |
| Chopped offset at the shunt after ripple trim | held, at the corner | 0 | 33 | 182 | uV |  | transistors, ota extracted |
| Ripple trim range at the shunt | held, 31.5 steps, trim condition | 6756 | 7463 | 8044 | uV | at least 6000 | transistors, ota extracted |
| Ripple trim step at the shunt | held, trim condition | 214.5 | 236.9 | 255.4 | uV | at most 200 | transistors, ota extracted |
| Ripple after the filter | peak to peak, 8 samples a corner | 0.07 | 0.14 | 0.55 | mV | at most 10 | transistors, ota extracted |
| Input-referred noise at 10 MHz | choppers held, .noise estimate | 34.0 | 34.0 | 36.3 | nV/rtHz | at most 35 (stretch) | transistors, ota extracted |
| DC common-mode rejection | 0.8 to 1.0 V, held, 8 samples | 66.5 | 76.8 | 90.5 | dB | at least 80 (stretch) | transistors, ota extracted |
| Held input offset, sigma | choppers held, 8 samples | 1.39 | 1.39 | 1.39 | mV | at most 0.8 (stretch) | transistors, ota extracted |
| Supply current | 1.8 V, 27 C, clock running | 0.475 | 0.475 | 0.475 | mA | at most 2 | transistors, ota extracted |
| Start-up, bias and output common mode | supply ramps of 1 and 100 us | 1.0 | 1.2 | 1.6 | us | at most 20 | transistors, ota extracted |
| Bandwidth after the filter, held | model | 1.360 | 1.649 | 1.978 | MHz |  | model, from block runs |
| Bandwidth after the filter, running | model | 1.137 | 1.455 | 1.797 | MHz |  | model, from block runs |
| Model against transistors, held bandwidth | model_bandwidth row | 1.8 | 2.0 | 2.1 | % | at most 10 | model and transistors |
| Area of the ota core | bounding box of the drawn cell | 34346 | 34346 | 34346 | um2 |  | drawn layout |

At 50 V/V (g50 high), with the trim codes found at 20 V/V:

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Gain error against 50 V/V | choppers running, lines included | 0.020 | 0.021 | 0.075 | % | at most 1.5 | transistors, ota extracted |
| Gain error against 50 V/V | choppers held | 0.006 | 0.006 | 0.061 | % | at most 1.5 | transistors, ota extracted |
| Bandwidth after the filter, -3 dB | choppers held, .ac | 1.753 | 2.143 | 2.562 | MHz | at least 1 | transistors, ota extracted |
| Bandwidth after the filter, -3 dB | choppers running, six tones | 1.253 | 1.673 | 2.102 | MHz | at least 1 | transistors, ota extracted |
| Settling to 1% of a 0.8 V step | choppers running | 0.29 | 0.49 | 0.49 | us | at most 1.2 | transistors, ota extracted |
| Phase margin, differential loop | choppers held, least of rest and +-0.4 V a side | 67.7 | 68.3 | 69.1 | deg | at least 55 | transistors, ota extracted |
| Phase margin, common-mode loop | choppers held, least of rest and +-0.4 V a side | 69.3 | 71.0 | 71.7 | deg | at least 55 | transistors, ota extracted |
| Loop gain at low frequency | outputs at +-0.4 V a side | 81.6 | 84.4 | 84.7 | dB | at least 80 | transistors, ota extracted |
| Offset at the shunt after trim | codes from the 20 V/V trim, 8 samples a corner | 0 | 16 | 45 | uV | at most 150 | transistors, ota extracted |
| Offset at the shunt after trim | clock duty 50 +-0.3%, model's duty term | 1 | 16 | 46 | uV | at most 150 | transistors and model |
| Ripple after the filter | peak to peak, 8 samples a corner | 0.14 | 0.26 | 1.13 | mV | at most 10 | transistors, ota extracted |
| Input-referred noise at 10 MHz | choppers held, .noise estimate | 33.0 | 33.0 | 35.0 | nV/rtHz |  | transistors, ota extracted |
| Gain switching, settling to 1% | g50 either way, clock running, two corners | 0.34 |  | 0.54 | us | at most 1 | transistors, ota extracted |
| Gain switching, output common-mode move | g50 either way, clock running, two corners | 4.2 |  | 5.0 | mV | at most 100 | transistors, ota extracted |
| Bandwidth after the filter, held | model | 1.776 | 2.149 | 2.542 | MHz |  | model, from block runs |
| Model against transistors, held bandwidth | model_bandwidth_g50 row | 0.0 | 0.0 | 1.2 | % | at most 10 | model and transistors |

## Bandwidth, held and running

With the clock held, the macro is a plain inverting amplifier and its bandwidth after the
filter is set by the loop (gain-bandwidth over a noise gain of 21) and the filter's two poles.
With the clock running, the input chopper swaps the pair's gate charge between the summing
nodes at every edge. This acts as a conductance from each summing node to the midpoint, which
raises the noise gain to 26 to 31 (21 held, from the model bench's running block run) and
lowers the loop gain, while the signal gain stays at 20 V/V. The running bandwidth is therefore
the one that matters in use, and it is the one held to 1 MHz. At 20 V/V the running bandwidth
after the filter was 1.45 MHz at typical and 1.12 MHz at slow_cold_high_cm, the lowest corner,
from six tones through the whole macro. The held bandwidth was 1.68 and 1.42 MHz there.

A 1 MHz sine of 20 mV differential at the shunt comes out 1.53 dB below 20 V/V at typical and
2.41 dB below at slow_cold (2.48 dB at slow_cold_high_cm, 1.01 dB at fast_hot), with the
choppers running (bench sine1). The plots show typical, with the model's held and running
responses beside the transistors'.

![gain against frequency](gain_frequency.png)

![running sine](running_sine.png)

## The 50 V/V mode

With g50 high the gain is 50 V/V and full scale at the shunt is +-16 mV, +-0.4 V a side at the
outputs as at 20 V/V. The switched Miller capacitance keeps the loop's crossover. The
differential margin is lower than at 20 V/V (about 68 degrees against 86), so the closed loop
rises a little ahead of the filter's poles, and the bandwidth after the filter is higher than
at 20 V/V: 1.83 MHz held and 1.25 MHz running at slow_cold_high_cm, the lowest corner, and 1.67
MHz running at typical. The gain error was at most 0.075%, the differential margin at least
67.7 degrees and the common-mode margin at least 69.3 degrees. The common-mode loop's crossover
was 3.1 to 5.1 MHz over the corners, the same in either mode at each corner to 0.1%. The loop
gain at +-0.4 V a side is about 7 dB below the 20 V/V figure, because the feedback factor falls
from 1/21 to 1/51 (7.7 dB) while the 1005 kohm strings load the outputs less, and was at least
81.6 dB, at fast_hot. At the crossing of ff and 110 C with a 1.71 V supply, which no locked
corner covers, it is 76.1 dB against the project's 80 dB (design review G1), and the gain error
it leaves there is about 0.02%.

The trim codes are found at 20 V/V and hold at 50 V/V. With them the offset at 50 V/V was at
most 45 uV over the run's 8 samples a corner, and the ripple at most 1.13 mV pp (fast_hot)
against a budget of 7.5 mV, about twice the 20 V/V ripple because the differential Miller
capacitance is half. The .noise estimate at 10 MHz was 34.5 and 35.0 nV/rtHz at
slow_cold_high_cm and fast_hot, a little below the 20 V/V figures, because the 1005 kohm
strings add less current noise at the summing nodes.

g50 may be switched with the clock running. The outputs reach the new gain's value within 1 us
(to 1% of the step; 0.54 us at worst over slow_cold_high_cm and fast_hot, bench gain_switch,
with 12 mV at the shunt), and the output common mode moves by at most 5.0 mV meanwhile.

![gain against frequency at 50 V/V](gain_frequency_g50.png)

## Step response

A 40 mV step at the shunt (0.8 V differential at the outputs) settled to 1% in 0.47 us at
typical and 0.62 us at slow_cold_high_cm, the slowest corner, with the choppers running. The
settling follows the running loop's pole, so it moves with the running bandwidth. At 50 V/V a
16 mV step settled in 0.49 us at typical and at most 0.49 us over the corners.

![step response](step_response.png)

## Ripple

A chopped offset Vos of the first stage leaves a square wave of +-Vos in series with the ota's
input, which reaches the pins through the loop and the filter at the clock's odd harmonics. The
model gives 2.4 mV pp of ripple per mV of chopped offset at typical, 1.5 at slow_cold and 3.9
at fast_hot at 20 V/V, where the loop is fastest, and 4.4, 2.4 and 7.5 at 50 V/V. Before the
ripple trim the chopped offset at the shunt reached 3.7 mV on the run's samples (1.05 mV at
the typical median). Left untrimmed, at code 32, it gave up to 12.6 mV pp at 20 V/V and
24.8 mV pp at 50 V/V at fast_hot on 8 samples (make model-record, doc/model.rst). The ripple
trim cancels it to its residual, at most 182 uV held at the corners, and the worst ripple of
the run's 8 samples was 0.55 mV at 20 V/V (fast_hot, sample 2, shown below) and 1.13 mV at
50 V/V, against 10 mV. The rest of each figure is the residual chopped offset and the
chopper's charge injection, which the model leaves out: at typical, with no mismatch, the
model bench's running transient gave 0.67 mV pp at 20 V/V for a chopped offset of 0.11 mV, of
which the model accounts for 0.27 mV and the clock's harmonics alone 0.33 mV.

| Corner | Chopped offset before the ripple trim, largest of 8 | After, largest of 8 | Ripple at 20 V/V, least of 8 | Largest of 8 | Ripple at 50 V/V, largest of 8 |
|---|---|---|---|---|---|
| typical | 3.69 mV | 107 uV | 0.08 mV | 0.29 mV | 0.56 mV |
| slow_cold | 3.73 mV | 182 uV | 0.09 mV | 0.28 mV | 0.52 mV |
| slow_cold_high_cm | 3.73 mV | 132 uV | 0.07 mV | 0.21 mV | 0.39 mV |
| fast_hot | 3.64 mV | 153 uV | 0.16 mV | 0.55 mV | 1.13 mV |

![ripple](ripple.png)

## Offset and trim

The untrimmed offset at the shunt is set by what chopping does not remove, multiplied by the
running noise gain, and the ripple is set by the chopped offset. Both are trimmed in
production at 1.8 V, 27 C and a common mode of 0.9 V with the inputs shorted and g50 low
(20 V/V); the codes then hold at 50 V/V:

1. With the clock held low, measure the held output at offset code 0 and with each offset
   trim bit set alone (bit weights), both at ripple code 32.
2. At offset code 32, hold the clock high and measure again. The chopped offset is
   Vc = (V1 - V2)/2 and the unchopped Vu = (V1 + V2)/2, with V1 and V2 the held outputs at the
   shunt with the clock low and high, because only the chopped part changes sign.
3. With the clock held low, measure the held output at ripple codes 0 and 63, which gives the
   ripple trim's step r. Search the ripple code bit by bit on Vc + r (code - 32).
4. Measure Vc again at the code found. Where more than half a step is left, measure both
   neighbouring codes too, and keep the code that leaves the least.
5. With the clock running and the ripple code set, measure the running offset at offset code
   32, and search the offset code bit by bit on the offset model with a first running scale of
   1.5.
6. Measure the running offset at a second code at least 8 codes from 32, which gives the
   running scale (the DAC's running effect over its held effect), and search again.
7. Program both codes. A code of 0 or 63 on either trim fails the part, because that trim's
   range was used up.

The trimmed offset at a corner is the residual of the search (within half a step and the DAC's
nonlinearity) plus the drift of the untrimmed offset between 27 C and the corner. Over the
run's 8 samples the trimmed offset was at most 25 uV at typical, 57 uV at slow_cold, 35 uV at
slow_cold_high_cm and 38 uV at fast_hot, and the untrimmed offset reached 582 uV. The least
distance from either end was 22 codes for the offset trim and 14 for the ripple trim. At
50 V/V the same codes left at most 45 uV. The running noise gain, which scales the offset
trim's effect, is 1.30 times the held one at 20 V/V and 1.33 times at 50 V/V (model bench at
typical), so the trimmed amount moves by about 2% between the modes.

The ripple trim's range was at least 6.76 mV, against 6 mV. Its step was 214.5 to 255.4 uV at
the trim condition, against a target of 0.2 mV that it misses on every sample, because a
step of at most 0.2 mV with 31.5 steps of at least 6 mV leaves 190.5 to 200 uV and the step
follows I/gm1 of the pair, which moves -8% and +9% over process and about 4% sigma over
mismatch. Half of the largest step leaves about 0.13 mV of chopped offset, which the ripple
figures above show to be harmless. The three attempts at the target are recorded in
doc/attempts/.

Outside CI, make yield ran the trim bench on 24 samples at slow_cold, slow_cold_high_cm and
fast_hot (doc/yield.rst), on commit 6e8227a's circuits. Every sample met the offset, duty,
ripple and code-margin rows in both modes: the trimmed offset reached 90 uV, 91 uV at the duty
limits and 81 uV at 50 V/V, the ripple 0.63 mV at 20 V/V and 1.26 mV at 50 V/V, and the offset
and ripple codes stayed at least 22 and 14 codes from either end. The draw of 1000 samples a
corner from the signoff run's 20 V/V spreads (make offset-model, doc/offset_model.rst) puts
none over 150 uV and none at an end code.

![offset before and after trim](offset_trim.png)

## Clock duty

The clock is high in the phase of V2, so at a duty D the chopped offset Vc left by the ripple
trim adds (1 - 2D) times the running scale times Vc to the running offset. With Vc at most
about 0.2 mV and a running scale near 1.3, a duty of 50 +-0.3% moves the offset by about 2 uV.
A divide-by-two flip-flop ahead of the macro meets that tolerance. In the run that the tables
name, the trim bench repeated its final run at 50.3 and 49.7% duty on transistors. The worse of
the two was at most 58 uV over the run's samples (slow_cold), within 2.6 uV of the 50% figure on
every sample. At 50 V/V the duty cases are the 50 V/V run's offset with the model's duty term
added, at most 46 uV. The trim bench now takes the 20 V/V duty cases from the model's duty term
too: over the 64 transistor cases of the CI run of commit 550e028 (ota extracted) the term was
within 1.8 uV of them, and the row duty_model_check runs both duties on transistors at fast_hot on two samples,
at most 10 uV (CI's cost, section The benches' lengths).

## Noise

The noise figures are estimates from .noise with the clock held, because ngspice has no
periodic noise analysis for the running macro. The input-referred density at 10 MHz was
34.0 nV/rtHz at typical and 36.3 nV/rtHz at slow_cold_high_cm at 20 V/V, against the stretch
goal of 35, and 33.0 and 34.5 nV/rtHz at 50 V/V.
About 26 nV/rtHz of it is the thermal noise of the two input arrays and lines
(2 x 4kT x 20.1 kohm). The ripple trim's white current noise at the folding nodes adds 0.2% at
code 32 and 0.4% at code 63 (held .noise at fast_hot in a design review's own decks). The
model's estimate, from the ota's own .noise block run and the resistors' thermal noise, agreed
within 0.4% at 20 V/V and 1.0% at 50 V/V at every corner.

## Area

The drawn ota core is 139.7 by 245.9 um (34,346 um2), from the drawn cell's bounding box. Its
800 kohm CMFB sense resistors set its width. The bias, trim DACs, clock generator, gain select,
arrays, feedback strings and filter are not drawn yet.

![ota layout](ota_layout.png)

## Model

The model in model/loop.py builds the loop from block runs at each corner: the ota's open-loop
gain with its loads (DC gain, gain-bandwidth and a second pole fitted at the loop's
crossover), the arrays and Cf as transfer admittances with their ends' capacitance at the
summing node, and the two-section filter. At 50 V/V the feedback string is two sections with
the tap as a node. Running, it adds the conductance that raises the noise gain to the value
measured by a running block run. The model bench set it against the transistors in the run:

| Gain | Corner | Held bw, model | Held bw, .ac | Error | Running bw, model | Running bw, six tones | Gain at 1 MHz running, model | Same, transistors | Noise, model | Noise, .noise |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 V/V | typical | 1.649 MHz | 1.683 MHz | 2.0% | 1.455 MHz | 1.450 MHz | 16.74 V/V | 16.78 V/V | 34.0 nV/rtHz | 34.0 nV/rtHz |
| | slow_cold | 1.360 | 1.385 | 1.8% | 1.148 | 1.133 | 15.23 | 15.16 | 34.9 | 35.0 |
| | slow_cold_high_cm | 1.399 | 1.425 | 1.8% | 1.137 | 1.116 | 15.15 | 15.03 | 36.3 | 36.3 |
| | fast_hot | 1.978 | 2.020 | 2.1% | 1.797 | 1.808 | 17.72 | 17.81 | 35.6 | 35.6 |
| 50 V/V | typical | 2.149 | 2.148 | 0.0% | 1.713 | 1.673 | 44.41 | 44.82 | 33.1 | 33.0 |
| | slow_cold | 1.776 | 1.760 | 0.9% | 1.334 | 1.287 | 41.17 | 41.02 | 33.3 | 33.1 |
| | slow_cold_high_cm | 1.859 | 1.836 | 1.2% | 1.305 | 1.253 | 40.78 | 40.46 | 34.8 | 34.5 |
| | fast_hot | 2.542 | 2.570 | 1.1% | 2.114 | 2.102 | 46.06 | 46.61 | 35.0 | 35.0 |

The model_bandwidth and model_bandwidth_g50 rows hold the held error to 10%. The running
bandwidth of the six tones is the sine bench's, and the other transistor figures are the model
bench's own runs. The model's gain error agreed with the held .ac within 0.003 points of a
percent. At 50 V/V the two-pole ota fits the switched compensation less well near 10 MHz, and
the running gain at 2 MHz was up to 10.4% off at the slow corners, which no row judges. The
model also takes the ripple trim: from the held points at the ripple codes 0 and 63 and in
both chopper phases it chooses the ripple code and gives the ripple that the code would leave
(ripple_code_model and ripple_trimmed_model_mvpp in the model bench's log). make model-record
(doc/model.rst, commit 6e8227a's circuits) holds the same comparison over the common-mode
range at every corner in both modes, and the ripple on 8 mismatch samples at fast_hot with the
ripple trim left at code 32: there the model's ripple came within 2.0 mV (8%) of the transistors'
at the clock's harmonics on every sample, 13.81 against 12.29 mV on the largest at 20 V/V and
26.45 against 24.51 mV at 50 V/V, for a chopped offset of 3.5 mV at the ota input.
