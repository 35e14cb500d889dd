# thumbtrim chopper

thumbtrim chopper is a chopper-stabilised current-sense amplifier, built as a SKY130 hard macro
at 1.8 V for on-die power telemetry. It amplifies the voltage across an on-die shunt by 20 V/V,
or 50 V/V with the pin g50 high, with at least 1 MHz of bandwidth after its ripple filter in
both modes, and a 6-bit production trim holds its offset at the shunt within 150 uV over 1.71
to 1.89 V, -20 to 110 C, a shunt common mode of 0.8 to 1.0 V and mismatch.

The core is a fully differential folded-cascode OTA with an nfet_01v8_lvt input pair and
Miller-compensated class-A second stages. Transmission-gate choppers at 10 MHz sit at the input
and at the folding nodes, so the pair's and the folding sources' offset and flicker noise move
to the clock frequency. The input switches are low-threshold on both halves, so they conduct
over the whole common-mode range at 1.71 V and -20 C. The pair is small (34 um2 a side) because
the input chopper swaps its gate capacitance between the summing nodes at every edge, which
would otherwise raise the running noise gain and lower the running bandwidth. The larger
chopped offset that follows is cancelled by the ripple trim, a binary current DAC that injects
on the pair's side of the output chopper, where a DC current is a chopped offset, and what is
left is held by a two-section ripple filter. What chopping leaves (the sinks after the output
chopper, charge injection, the second stage) is cancelled by the offset trim, a second binary
current DAC that injects on the demodulated side of the folding nodes. The common-mode
feedback's sinks sit on the folding nodes, ahead of the output chopper, so their mismatch is
chopped too. Both codes come from pins and are found in production at 20 V/V, and hold at 50
V/V. For 50 V/V a transmission gate on each feedback string opens and leaves 1005 kohm in place
of 402 kohm, and part of each Miller capacitor crosses to the other side, so the differential
loop keeps its crossover at the higher noise gain while the common-mode loop sees the same
capacitance in both modes. Every circuit is hand-written SPICE on the kit's devices, except the
trim DAC and the clock generator, whose netlists are typed out by sizing/trim_dac.py and
sizing/clkgen.py. The ota core is drawn by layout/ota.py, checked by Magic and netgen through
signoff, and every row of the macro is simulated with its extracted netlist.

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

## Results

Figures are from `signoff run` of both configurations on commit 6e8227a (a worktree with the
gm/ID tables built), read from build/signoff/thumbtrim/spec/values.csv and
build/signoff/ota/spec/values.csv, and the datasheet (doc/datasheet.md) is drawn from the same
run. In every row of the macro the ota is its extracted netlist (transistors with the drawn
junctions and the wires' capacitance to ground and between nets, no wire resistance), and the
bias, trim DAC, clock generator and gain select are schematic with junction areas and
estimated wire loads, as are the arrays, Cf and filter of thumbtrim_open. signoff's status
column reads "on the schematic" for these rows because those blocks are; its report names them
as the blocks simulated with no layout extracted. A worst figure is over the 8 mismatch
samples at that corner. slow_cold_high_cm is slow_cold with a 1.0 V shunt common mode. The
ripple trim's rows are read at the trim condition of the corner's process (1.8 V, 27 C,
0.9 V), where its code is found, so the two slow corners share their figures.

| Row | Limit | typical | slow_cold | slow_cold_high_cm | fast_hot |
|---|---|---|---|---|---|
| gain error, choppers running (function) | 1.5% | 0.018% | 0.067% | 0.049% | 0.037% |
| gain error, held, lines included (ac) | 1.5% | 0.013% | 0.075% | 0.057% | 0.042% |
| bandwidth after the filter, held (ac) | 1 MHz | 1.68 MHz | 1.39 MHz | 1.42 MHz | 2.02 MHz |
| bandwidth after the filter, running, six tones (sine) | 1 MHz | 1.45 MHz | 1.13 MHz | 1.12 MHz | 1.81 MHz |
| model against transistors, held bandwidth after the filter (model) | 10% | 2.0% | 1.8% | 1.8% | 2.1% |
| gain at 1 MHz, running, one 20 mV sine (sine1, reported) | | -1.53 dB | -2.41 dB | -2.48 dB | -1.01 dB |
| phase margin, differential loop, least of rest and +-0.4 V a side | 55 deg | 87 deg | 87 deg | 86 deg | 85 deg |
| phase margin, common-mode loop, least of rest and +-0.4 V a side | 55 deg | 70 deg | 71 deg | 71 deg | 69 deg |
| loop gain at +-0.4 V a side | 80 dB | 91.2 dB | 91.2 dB | 91.4 dB | 88.5 dB |
| offset after trim, worst of 8 samples | 150 uV | 25 uV | 57 uV | 35 uV | 38 uV |
| offset after trim at 50.3% and 49.7% clock duty, worst of 8 | 150 uV | 25 uV | 58 uV | 36 uV | 38 uV |
| offset before trim, worst of 8 (reported) | | 496 uV | 546 uV | 582 uV | 436 uV |
| DAC range at the shunt, running, smallest of 8 | 1 mV | 1.67 mV | 1.75 mV | 1.67 mV | 1.68 mV |
| codes from the trimmed code to the nearer end, least of 8 | 1 | 23 | 22 | 22 | 24 |
| DAC full-scale weight, held, -20 and 110 C against 27 C | 10% | 2.8% | 2.5% | 2.3% | 2.8% |
| untrimmed offset against codes 31 and 32, 2 samples | 30 uV | | | | 3.3 uV |
| ripple after the filter, worst of 8 samples | 10 mV pp | 0.29 mV | 0.28 mV | 0.21 mV | 0.55 mV |
| ripple trim: codes from its code to the nearer end, least of 8 | 1 | 15 | 14 | 14 | 16 |
| ripple trim range at the shunt, held, smallest of 8 | 6 mV | 7.13 mV | 6.76 mV | 6.76 mV | 7.59 mV |
| ripple trim step at the shunt, held, largest of 8 (unmet, pending) | 0.2 mV | 0.240 mV | 0.228 mV | 0.228 mV | 0.255 mV |
| residual of a trimmed 500 uV offset, nominal sample | 1.1 half steps | 0.97 | | | |
| settling of a 0.8 V step to 1%, running | 1.2 us | 0.47 us | 0.61 us | 0.62 us | 0.38 us |
| supply current | 2 mA | 0.48 mA | | | |
| start-up after 1 us and 100 us ramps | 20 us | 1.2 us | 1.6 us | 1.6 us | 1.0 us |
| noise at 10 MHz, held, .noise estimate (stretch) | 35 nV/rtHz | 34.0 | 35.0 | 36.3 | 35.6 |
| DC CMRR, worst of 8 samples (stretch) | 80 dB | 66.5 dB | | | |
| held input-referred offset, sigma of 8 (stretch, budget) | 0.8 mV | 1.39 mV | | | |
| ota open-loop gain, extracted ota alone with its loads (ota_open, signoff/ota.toml) | 90 dB | 118.9 dB | 118.9 dB | 119.1 dB | 115.4 dB |
| ota area, drawn cell's bounding box (stretch, reported) | | 34,346 um2 | | | |
| gm/ID of four sized stages, worst, table against ngspice (gmid) | 2% | 0.68% | 0.86% | 0.86% | 0.35% |
| fu of those stages, worst (gmid) | 10% | 0.99% | 1.23% | 1.23% | 1.52% |

The rows of the 50 V/V mode are the project's own, with g50 high and full scale +-16 mV at the
shunt. The trim codes are the ones the trim found at 20 V/V, and the duty case is the 50 V/V
run's offset with the model's duty term added.

| Row at 50 V/V | Limit | typical | slow_cold | slow_cold_high_cm | fast_hot |
|---|---|---|---|---|---|
| gain error, choppers running (function) | 1.5% | 0.021% | 0.021% | 0.020% | 0.075% |
| gain error, held, lines included (ac) | 1.5% | 0.006% | 0.040% | 0.040% | 0.061% |
| bandwidth after the filter, held (ac) | 1 MHz | 2.14 MHz | 1.75 MHz | 1.83 MHz | 2.56 MHz |
| bandwidth after the filter, running, six tones (sine) | 1 MHz | 1.67 MHz | 1.29 MHz | 1.25 MHz | 2.10 MHz |
| model against transistors, held bandwidth after the filter (model) | 10% | 0.0% | 0.9% | 1.2% | 1.1% |
| phase margin, differential loop | 55 deg | 68 deg | 69 deg | 68 deg | 68 deg |
| phase margin, common-mode loop | 55 deg | 71 deg | 72 deg | 72 deg | 69 deg |
| loop gain at +-0.4 V a side | 80 dB | 84.4 dB | 84.5 dB | 84.7 dB | 81.6 dB |
| settling of a 0.8 V step to 1%, running | 1.2 us | 0.49 us | 0.46 us | 0.48 us | 0.29 us |
| offset with the 20 V/V codes, worst of 8 | 150 uV | 34 uV | 45 uV | 44 uV | 41 uV |
| the same at 50.3% and 49.7% clock duty, model's duty term, worst of 8 | 150 uV | 34 uV | 46 uV | 45 uV | 41 uV |
| ripple after the filter, worst of 8 (budget 7.5 mV) | 10 mV pp | 0.56 mV | 0.52 mV | 0.39 mV | 1.13 mV |
| noise at 10 MHz, held, .noise estimate (reported) | | 33.0 | 33.1 | 34.5 | 35.0 |
| g50 switched with the clock running, settling to 1% | 1 us | | | 0.54 us | 0.34 us |
| the same, largest move of the output common mode | 100 mV | | | 4.2 mV | 5.0 mV |

The gmid rows judge the gm/ID tables against ngspice and involve no circuit of the macro.
signoff/ota.toml ended SIGNOFF PASS: DRC with no error, LVS matched with folda, foldb, sel and
selb as ports, extraction, the row above at the four corners, and its planted layout fault
caught by LVS. In signoff/thumbtrim.toml every row of the specification and every row of the
project's own, in both modes, was met at the four corners except the ripple trim's step. That
row reads the same held step as the range row, and the two hold together only for a step of
190.5 to 200 uV, while I/gm1 moves -8% and +9% over process and about 4% sigma over mismatch,
so it stands in signoff/pending with three recorded attempts (doc/attempts/). The stretch rows
noise, CMRR and held offset are missed as notes and stand in signoff/pending with their
figures. Both planted circuit faults were caught. signoff listed every stretch row and the 50
V/V noise as notes.

The same run was made on the 8-core machine beside the outside-CI records below, so its CPU
time is not CI's. Run alone, `signoff run signoff/thumbtrim.toml` on commit 1ebbf81 (the same
circuits and benches, before the model took the on gain switch into one string; its model bench
stopped at slow_cold_high_cm at 20 V/V on the switch's negative reading) took 154.0 CPU minutes
(user and system time), of which the benches took 152.8 and the trim bench 98.0 over its 32
samples (six running transients, one of them at 50 V/V, and three held decks a sample).

CI's gate is a count of work, not of seconds (CI's cost). Every deck ends with ngspice's own
count (rusage all), and .ci/run sums total iterations times circuit equations over the gm/ID
tables and both signoff runs and fails above 8.4 (in units of 1e9), 60% of the work of commit
a0e9e06's runs, so its verdict is the same on any machine. It prints the CPU minutes and the
processor beside it. On a clean clone of commit 30d01ee, on this project's 8 cores of an AMD
EPYC, the work was 7.87 and .ci/run took 115.6 CPU minutes and 18 minutes of wall time, where
commit 550e028 took 250.8 CPU minutes there: the trim bench runs four running transients of
0.95 us a sample instead of six of 2 us, and takes its 20 V/V duty cases from the model's duty
term; the function, step, gain-switch and 1 MHz sine runs are shorter; and the transient benches
use ngspice's KLU solver. Against the run before (both with the ota extracted), the trimmed
offsets moved by at most 0.73 uV, the duty cases by 1.8 uV and the gain error by 0.002 points,
with the same codes everywhere.

Outside CI, make yield ran the trim bench on mismatch samples 1 to 24 at slow_cold,
slow_cold_high_cm and fast_hot (commit 6e8227a's circuits and trim bench, doc/yield.rst). Every
one of the 72 samples met the offset, duty, ripple and code-margin rows in both modes: the
trimmed offset reached 90 uV (slow_cold, sample 21) and 91 uV at the duty limits, and 81 and 82
uV at 50 V/V with the same codes; the ripple reached 0.63 mV at 20 V/V and 1.26 mV at 50 V/V
(fast_hot), and the offset and ripple codes stayed 22 and 14 codes or more from either end.
make crossings ran on the same circuits (doc/crossings.rst): every block bench passed at every
crossing, and every row printed there was met in both modes but the ripple trim's step. The
closest were the running bandwidth at ff, 110 C with slow passives (1.11 MHz at 20 V/V, 1.27
MHz at 50 V/V), the trimmed offset at ss, -20 C with fast passives (92 uV at 20 V/V, 77 uV at
50 V/V), the 50 V/V ripple there (1.72 mV against the 7.5 mV budget) and the 50 V/V loop gain
at ff, 110 C with slow passives (81.2 dB). The crossing of ff and 110 C with a 1.71 V supply,
which the design review ran and the record does not, misses the 50 V/V loop gain row (76.1 dB,
signoff/pending). make model-record on the same circuits (doc/model.rst) compares the model
with the transistors over the common-mode range at every corner in both modes, and on 8
mismatch samples at fast_hot in each mode. make offset-model, drawing 1000 samples a corner
from the spreads of the signoff run's 20 V/V trim samples, puts none over 150 uV and none at an
end code, with 114 uV at worst at slow_cold_high_cm (doc/offset_model.rst); it does not model
the 50 V/V run.

Of the gm/ID tool's lookups, 40 of about 33,000 at L 0.26 um or shorter, mostly at widths of
0.5 to 1.25 um, miss ngspice by more than 2% in gm/ID (worst 3.7%, fu within 8.3%). The
project's sized stages and the gmid bench's four cases are within 0.9%, which is what the
gmid rows judge.

## Model

model/loop.py is the macro's behavioural model, written as its equations on one half circuit:
the ota as two poles (DC gain, gain-bandwidth and a second pole), the input array and the
feedback string with Cf as transfer admittances, the summing node's capacitance, the loop
gain, the closed loop and the two-section filter. At 50 V/V the string is two sections with
the tap as a node of its own: the inner 402 kohm with Cf, then the outer 603 kohm with its
capacitor, and the tap's capacitance to ground. A single transfer capacitance read at 1 MHz
comes out negative there (-12.5 fF) and put the model's held bandwidth 9.8% low at typical
(schematic, in the working copy of the mode). At 20 V/V the on switch is folded into one
string. Running, the input chopper's switched charge
is a conductance from each summing node to the midpoint, set by the running noise gain that a
running block run measures (the trim DAC's step running against held). The same loop gives the
ripple of a chopped offset at the clock's odd harmonics and, with the ota's .noise block run
and the resistors' thermal noise, an estimate of the held input noise. model/offset.py holds
the offset against the offset trim's code, the chopped offset against the ripple trim's code,
the running offset at a clock duty off 50% from the chopped offset that the ripple trim
leaves, and the bit-by-bit search that the production trim runs on each. model/trimmed.py
draws trimmed offsets from the trim bench's measured spreads.

The model bench (python3 -m model.bench) runs in the gain mode that signoff gives it (g50 from
a row's `at`), once at 20 V/V for the model_bandwidth row and once at 50 V/V for
model_bandwidth_g50. It runs the block runs at the corner on the netlist that signoff gives it
(the ota extracted): the ota with the bias cell and the trim DAC, held, with its loads in the
macro (.ac and .noise), and one feedback string with its gain switch, the input array and the
filter (.op and .ac). It
then runs the whole macro held (.ac and .noise, and operating points at two codes, in both
chopper phases and at the ripple trim's codes 0 and 63) and running (one transient with two
tones and a step of the trim code, the ripple trim at code 32). It prints bw_error_pct for the
model_bandwidth row, and beside it the model's and the transistors' gain error, running gain
at 1 and 2 MHz, ripple and noise, and the ripple code that the model would choose with the
ripple it would leave. In the signoff run named under Results the held bandwidth error was
1.8 to 2.1% at 20 V/V and 0.0 to 1.2% at 50 V/V, and the noise within 1.0%. The running gain
at 1 and 2 MHz was within 4.4% of the transistors' at 20 V/V (1.4% at typical, 3.8 and 4.4% at
the slow corners, 0.5% at fast_hot) and within 10.4% at 50 V/V (4.1% at typical, 9.8 and 10.4%
at the slow corners, 1.2% at fast_hot), where the two-pole ota fits the 50 V/V compensation
less well near 10 MHz; only the held bandwidth is a row. The
bench also runs the held macro again from the node voltages of ngspice's transient fallback by
Newton iteration alone, and fails if its bandwidth, gain error or noise moves by more than
0.5%. In that run the held macro took the fallback at the two slow corners only, and its
figures moved by at most 0.004%; the ac, loop, step and noise benches take their operating
point the same way.

## Layout

layout/ota.py, one klayout.db script with every coordinate typed out by its rules and no
router, draws the ota core (`make layout` writes build/gds/ota.gds, which is never
committed). The cell is 139.7 by 245.9 um (34,346 um2). Its rows, each inside its own guard
ring, hold from the top: the second-stage PMOS loads and the folding sources, the PMOS
cascodes and CMFB loads, both choppers' PMOS and NMOS halves with the compensation switches at
their ends, the input pair, the NMOS
cascodes and second stages, the bias mirrors with the CMFB pair, the CMFB sinks, the fixed
sinks, and the res_high_po segments of the CMFB divider, the cascode bias resistors and the
nulling resistors. The four input-pair halves are a common-centroid ABBA array with a dummy
finger at each end; the folding sources, the sinks and the second stages are interdigitated,
and every mirror output is drawn on fingers as wide as its reference. The CMFB divider's
800 kohm resistors, 24 segments of 70 um each, make the resistor row the widest and set the
cell's width. The Miller and CMFB MIM capacitors stand on the right, each switched Miller
capacitor beside its side's fixed one. Each net runs on one met2 track a row, joined by
met3 trunks on the left, and the two nets of each differential pair (sump and sumn, folda and
foldb, the outputs and the rest) take neighbouring tracks and trunks; the input nets are
nested as sump, gp, gn, sumn, and the compensation nets as dacp, za, xa, xb, zb, dacn. The
folding nodes folda and foldb and the switches' controls sel and selb are ports, labelled on their
trunks, so that the ripple trim outside the cell reaches them, and LVS checks them with the
other ports.

![ota layout](doc/ota_layout.png)

doc/ota_layout.png is written by layout/plot.py from that GDS (`python3 layout/plot.py`).
signoff/ota.toml (kind analog) runs signoff's DRC, LVS and extraction on the drawn cell, one
row on the extracted ota alone (open-loop gain with its loads in the macro, bench ota_open),
and the layout's planted fault: tests/cases/ota_crossed_chopper_gate.patch, a deliberate test
bug that draws one input-chopper switch to the wrong gate of the pair, which LVS must catch.
In signoff/thumbtrim.toml the ota has its layout key with parasitics = "c", so every bench of
the macro simulates the extracted ota with its wire capacitances (not wire resistance); the
bias, trim DAC, clock generator and gain select stay schematic with estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | analog input | shunt terminals, common mode 0.8 to 1.0 V, full scale +-40 mV differential at 20 V/V and +-16 mV at 50 V/V |
| outp, outn | analog output | 20 or 50 x (inp - inn) around vdd/2, after the ripple filter, 3 pF load each |
| g50 | digital input | gain select, low 20 V/V, high 50 V/V; may be switched with the clock running |
| clk | digital input | 10 MHz chopping clock, duty 50% +-0.3%; held low, the choppers stay in phase 1 |
| trim0 to trim5 | digital input | offset trim, offset binary; zero DAC current lies between codes 31 and 32 |
| rtrim0 to rtrim5 | digital input | ripple trim, offset binary, zero between codes 31 and 32; cancels the chopped offset |

The clock duty tolerance matters because a chopped offset Vc leaves Vc x (1 - 2D) after
demodulation at a duty D (the clock is high in the phase whose held output is Vu - Vc). The
ripple trim leaves Vc within about 0.2 mV, so 50 +-0.3% moves the offset by about 2 uV, and a
divide-by-two flip-flop meets it. The trim bench takes the offset at 50.3% and 49.7% duty from
the final run and the model's duty term (row offset_duty), and the trim_check bench runs both duties
on transistors at fast_hot on two samples against that term (row duty_model_check, at most 10
uV).

## Blocks

| Cell | Contents | Typical current |
|---|---|---|
| ota | input chopper, folded cascode, output chopper, second stages, CMFB with res_high_po sense divider and its sinks on the folding nodes, MIM Miller capacitors with the 50 V/V compensation switches; drawn (layout/ota.py) and extracted | 0.42 mA |
| bias | beta multiplier on res_high_po with start-up, PTAT and VGS/R mix for both DAC references | 43 uA |
| trim_dac | the offset trim (63 units of 10.4 nA from a 0.83 uA reference in 80 fingers) and the ripple trim (63 units of 57.5 nA from its own 4.15 uA reference in 72 fingers), in binary groups with differential steering | 9.3 uA |
| clkgen | non-overlapping phases for the input chopper, overlapping phases for the output chopper | 14 uA at 10 MHz |
| gain_select | the g50 receiver and buffer (sel, selb to the ota) and the two feedback-string switches, lvt transmission gates of 32 um a half | no static current |
| thumbtrim_open | the blocks, input arrays, feedback strings (402 kohm and 35 fF, then 603 kohm and 50 fF to the tap), and the ripple filter, with both loops brought out | |
| thumbtrim | thumbtrim_open with each loop joined | |

The bias, trim_dac and clkgen currents are from their block benches at typical in `make blocks`
(benches/blocks/, schematic with estimated wire loads). The bias figure is its supply current at
27 C and 1.8 V, which includes the 9.9 uA OTA bias, the offset trim's 0.83 uA reference and the
ripple trim's 4.15 uA reference copy. The trim_dac figure is each trim's reference and full
scale, 1.5 uA for the offset trim and 7.8 uA for the ripple trim, so the two references are
counted in both rows. The ota's figure is the function bench's supply current at typical in the
signoff run named under Results (0.475 mA) less the bias and clkgen figures; the trim DACs'
output currents flow from the ota's supply and are counted in it.

## Use

The set-up and the main job (the gm/ID tables, then the whole macro at the typical corner with
the choppers running):

    make tables sim

The tests:

    make test

`make sizing` prints every block's sizes from the gm/ID tables, `make layout` draws the ota,
`make blocks` runs the block benches at the four corners, and `make signoff` runs every
sign-off row of both configurations. `.ci/run` installs
what it uses and runs all of it, prints the CPU time of each bench and of the whole run, and
fails when ngspice's count of work passes its limit.

Records too long for CI are make targets whose results, failures included, are written to
doc/ with the commands that made them:

| Target | Runs | Record |
|---|---|---|
| `make yield` | the trim bench on mismatch samples 1 to 24 at slow_cold, slow_cold_high_cm and fast_hot | doc/yield.rst |
| `make yield JOBS=3` on commit d67641a, its record written again under this name by `python3 -m records.write` from the same runs | the same on the circuits with the CMFB sinks ahead of the output chopper and no ripple trim | doc/yield_cmfb_sinks.rst |
| `make crossings` | each block's shortest bench at the crossings of the ranges that no locked corner covers, the sine, loop and trim benches with the passives against the transistors, and the trimmed offset at 1.89 V with 0.8 V and at 1.71 V with 1.0 V | doc/crossings.rst |
| `make model-record` | the model bench at every corner over the shunt common mode 0.8, 0.9 and 1.0 V in both modes, and on mismatch samples 1 to 8 at fast_hot in each mode | doc/model.rst |
| `make offset-model` | the trimmed offset of 1000 samples drawn from the spreads of the last signoff run's trim samples, set first against those samples | doc/offset_model.rst |

`make plots` draws the datasheet's curves from the last signoff run (build/signoff/thumbtrim),
with doc/plots.py, and `python3 doc/characteristics.py` prints its table of electrical
characteristics from the same run. Both need a whole `signoff run`, and plots needs
matplotlib, which the target installs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs the
benches in benches/ at the corners and mismatch samples of signoff/thumbtrim.limits.toml and
holds each figure to its row (signoff/thumbtrim.toml), and for the drawn ota it runs DRC,
LVS, extraction and the ota's own row at the corners of signoff/ota.limits.toml
(signoff/ota.toml). Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failed only rows that stand in signoff/pending with their reasons.

Each configuration also plants its faults in a copy of the project and requires the named row
or check to fail there. The patches are in tests/cases/, and each begins by saying that it is
a deliberate test bug:

| Fault | Slip | Caught by |
|---|---|---|
| crossed_chopper_gate (signoff/ota.toml) | one input-chopper switch drawn to the wrong gate of the pair | lvs |
| filter_resistor_decade | the ripple filter's first resistor typed a decade long (64 kohm), which also moves the model's bandwidth | row bandwidth |
| dac_reference_all_ptat | the DAC reference's CTAT branch drawn from the beta multiplier's gate | row dac_drift |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, SPICE subcircuits |
| layout/ | the ota's layout script and the script that plots it |
| sizing/ | one script a block, printing W, L, gm/ID and current from the gm/ID tables |
| gmid/ | gm/ID sweep, tables, lookups and sizing (Jespers and Murmann, Systematic Design of Analog CMOS Circuits, chapter 3) |
| benches/ | sign-off benches; benches/blocks/ holds block benches run outside sign-off |
| measure/ | measurements that the benches' post scripts run |
| trim/ | the production trim bench |
| model/ | the behavioural model with the trims' code search, its bench, and the records drawn from it |
| runner/ | the deck runner that the trim and model benches share |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot and table generators, design review, design failures, and the records |
| records/ | the writers of the records and the crossing corners |
| tests/ | tests of the tool, the measurements, the trim, the model and the layout script; tests/cases/ holds the planted faults' patches |
