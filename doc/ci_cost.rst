CI's cost
=========

What CI's runs cost, how the cost is counted and held, and what shortening the runs did to the
figures. Every run here simulates the extracted ota and the schematics of the other cells, as
signoff/thumbtrim.toml sets.

The count
---------

Every deck that CI runs ends its control section with ``rusage all``. ngspice then prints the
run's total iterations and its circuit equations, and their product is the run's work: how many
times the matrix was loaded and solved, times its size. The count does not depend on the
machine's speed or load, so the gate gives the same verdict on a slow machine and a fast one.
``python3 -m measure.work FOLDER...`` sums it over every ngspice log that a folder holds, by
bench, and fails on an ngspice log without the counts. .ci/run sums the gm/ID tables' runs and
both configurations' signoff runs, faults included, and fails above a limit of 8.4 (in units of
1e9), 60% of the work of commit a0e9e06's runs below. The CPU minutes of the whole run, and the
processor, are printed beside it.

Not counted: AC and noise points, which are not iterations; parsing and model loading; Python;
and the tests, whose runs lie in temporary folders. At the limit, 8.4 against 14.04, CI runs
about 56% of a0e9e06's simulation. The limit is not raised to fit a later change; a new row
pays for itself inside it.

The run before
--------------

Commit 1301d66 is a0e9e06's circuits and benches with ``rusage all`` added. On a clean clone of
it, on this project's machine (8 cores of an AMD EPYC), ``make tables``, ``make layout``,
``signoff run signoff/ota.toml`` and ``signoff run signoff/thumbtrim.toml`` were run, and then
``python3 -m measure.work build/gmid build/signoff/ota build/signoff/thumbtrim``. The work was
14.04: the trim bench 8.08 (32 samples, six running transients of 2 us and five or six
operating-point decks each), function 1.06, model 0.97, sine 0.82, step 0.65, trim_check 0.42, loop 0.38,
sine1 0.33, gain_switch 0.32, the tables 0.30, and 0.71 in the rest. The thumbtrim run took
178.7 CPU minutes, while other runs of the project shared the machine. .ci/run on a clean
clone of commit 550e028 (the same circuits and benches) took 250.8 CPU minutes on the same
machine.

The benches' lengths
--------------------

Each running transient was as long as the figures need, judged on the waveforms of the CI run
of commit 550e028 (the earlier lengths, four corners, the trim bench's 8 samples a corner) by
``python3 -m records.windows build/signoff/thumbtrim``, which takes the figures again over the
shorter windows at the same time after the start or the step:

- trim bench: each running transient lasts 0.95 us, and the offset is the mean over two whole
  periods from 0.75 us. Over the 192 running transients of that run, it was within 0.73 uV of
  the mean over ten periods from 1 us (slow_cold_high_cm, sample 5, at 50 V/V). From the held
  start the running offset settles with a time constant of about 0.1 us.
- function bench: each shunt level lasts 1.4 us, averaged over four periods 1 us after its
  step. The gain was within 0.0018% of the gain over ten periods (slow_cold, 50 V/V). A window
  0.8 us after the step moved it by up to 0.04%.
- step bench: the step at 1 us, the initial level over four periods from 0.6 us, the final level
  over four periods 1.6 us after the step. The settling time was the same to the nanosecond.
- gain-switch bench: g50 high at 1.01 us and low at 3.01 us, each level over four periods 1.59 us
  after its edge. Settling and the common-mode move were the same; the gain error moved from
  0.2841 to 0.2864% at slow_cold_high_cm.
- 1 MHz sine: two periods from 0.6 us. The gain was within 0.0005 dB and the phase within 0.032
  degrees.

The trim bench takes its 20 V/V duty cases from the model's duty term, offset + (1 - 2D) times
the running scale times the chopped offset held at the corner, as it did at 50 V/V. In the same
run the term was within 1.8 uV of the transistor runs at 50.3 and 49.7% duty over all 64 cases
(rms 0.49 uV). The row duty_model_check runs both duties on transistors at fast_hot on two
samples, at most 10 uV. It adds two running transients to each of trim_check's two samples, and
trim_check's work still fell from 0.42 to 0.29 (The run after).

The sine bench keeps its length: a window from 0.6 us moved the running bandwidth at slow_cold
by 0.2%, toward its row. The model bench keeps its length too. The trim bench still runs two
transients at the trim condition to find the code, as before; the plan's search on the model
with one verifying run was not built.

The solver
----------

``.option klu`` is set in the transient benches (function, sine, sine1, step, gain_switch,
startup) and in the model bench's running transient. It is not set where .noise runs, and not
in the trim bench's decks, because ngspice with KLU stops a deck that includes the starting
point's nodeset (Design failures, KLU with the trim bench's nodesets). KLU changes the time a
run takes, not the count.

The run after
-------------

.ci/run on a clean clone of commit 30d01ee, with an empty HOME, on the same machine: 464 tests
passed, signoff/ota.toml ended SIGNOFF PASS, signoff/thumbtrim.toml SIGNOFF OPEN on the one row
recorded as out of reach (ripple_dac_step), both planted circuit faults were caught, and .ci/run
exited 0. The work was 7.87 against the limit of 8.4: the trim bench 2.86, model 0.97, sine
0.82, function 0.69, step 0.50, loop 0.38, trim_check 0.29, sine1 0.22, gain_switch 0.20, the
tables 0.30 and 0.64 in the rest. CI took 115.6 CPU minutes and 18 minutes of wall time, against
250.8 CPU minutes for commit 550e028 there. Scaled by that ratio, the review's 2.0 GHz Xeon, on
which a0e9e06 took 342.7, would need about 158 CPU minutes, about 79 minutes on two cores kept busy.

Against the run before, row by row over the same corners and samples, the figures moved by at
most: trimmed offset 0.35 uV, at 50 V/V 0.73 uV, with the duty cases 1.8 uV (now the model's
term); untrimmed offset 0.56 uV; trim range 1.9 uV (0.11%); ripple 0.025 mV at 20 V/V (0.344 to
0.319 mV pp at fast_hot, sample 8, over two periods against ten) and 0.014 mV at 50 V/V; gain
error 0.0018 points at 50 V/V and 0.0004 at 20 V/V; supply current 0.00003 mA; gain at 1 MHz
0.0005 dB. Every offset and ripple code was the same, and so were the rows of the other benches (ac,
loop, noise, cmrr, held, model, dac_drift, startup and sine, KLU included), the settling rows,
the gain-switch rows, trim_injected and untrimmed_check.
