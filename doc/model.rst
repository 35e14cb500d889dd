Model against the transistors
=============================

The model bench (python3 -m model.bench, the model_bandwidth row in CI) was run outside CI
over the shunt common-mode range at every corner, and on mismatch samples at fast_hot, by::

    make model-record

which runs, for each corner C::

    signoff sim signoff/thumbtrim.toml model --corner C --at vcm=0.8,0.9,1.0 -j 3 --out build/model_cm/C

and::

    signoff sim signoff/thumbtrim.toml model --corner fast_hot --samples 8 -j 4 --out build/model_samples

and writes this file with::

    python3 -m model.record --cm build/model_cm --samples build/model_samples --out doc/model.rst --about "the circuits and benches of commit 77b2440"

The runs used the circuits and benches of commit 77b2440.
The ota is extracted, and the bias, trim DAC, clock generator and passives are schematic.

Bandwidth over the common-mode range
------------------------------------

The held bandwidth is the transistors' .ac of the whole macro after the filter, set against the
model's. The running bandwidth is the model's alone, with the running noise gain that the bench
measures at that point; the transistors' running gain at 1 MHz comes from the same bench's
running transient. slow_cold and slow_cold_high_cm differ only in the common mode, so
their rows coincide once it is swept.

================= =============== ============= =================== ========= ====================== ===================== =========== ==================
corner            common mode (V) held bw (MHz) model held bw (MHz) error (%) model running bw (MHz) running gain at 1 MHz model (V/V) running noise gain
================= =============== ============= =================== ========= ====================== ===================== =========== ==================
typical           0.8             1.664         1.629               2.1       1.449                  16.81                 16.72       26.9
typical           0.9             1.681         1.645               2.1       1.464                  16.87                 16.77       27.0
typical           1.0             1.694         1.659               2.1       1.472                  16.89                 16.80       27.2
slow_cold         0.8             1.387         1.360               1.9       1.163                  15.35                 15.32       28.3
slow_cold         0.9             1.411         1.384               1.9       1.156                  15.28                 15.28       29.5
slow_cold         1.0             1.425         1.398               1.9       1.155                  15.27                 15.27       30.3
slow_cold_high_cm 0.8             1.387         1.360               1.9       1.163                  15.35                 15.32       28.3
slow_cold_high_cm 0.9             1.411         1.384               1.9       1.156                  15.28                 15.28       29.5
slow_cold_high_cm 1.0             1.425         1.398               1.9       1.155                  15.27                 15.27       30.3
fast_hot          0.8             1.987         1.943               2.2       1.772                  17.78                 17.67       26.0
fast_hot          0.9             2.003         1.958               2.2       1.790                  17.81                 17.71       26.0
fast_hot          1.0             2.014         1.970               2.2       1.801                  17.84                 17.73       26.1
================= =============== ============= =================== ========= ====================== ===================== =========== ==================


Ripple on mismatch samples
--------------------------

The chopped offset is half the held output's change between the two chopper phases, referred
to the ota input. The model puts it through the running loop and the filter at the clock's odd
harmonics. The transistors' ripple is the running transient's first window with its mean and
tones fitted out, so it also holds the clock's own charge injection, which the model leaves out.

====== ==================================== ==================== ===========================
sample chopped offset at the ota input (uV) model ripple (mV pp) transistors' ripple (mV pp)
====== ==================================== ==================== ===========================
1      584                                  2.21                 2.46
2      1230                                 4.84                 4.73
3      -483                                 1.87                 2.02
4      -1018                                4.00                 3.93
5      720                                  2.86                 2.92
6      105                                  0.41                 0.79
7      -2504                                9.83                 9.30
8      -650                                 2.57                 2.60
====== ==================================== ==================== ===========================
