Model against the transistors
=============================

The model bench (python3 -m model.bench, the model_bandwidth and model_bandwidth_g50 rows in CI)
was run outside CI over the shunt common-mode range at every corner in both gain modes, and on
mismatch samples at fast_hot, by::

    make model-record

which runs, for each corner C::

    signoff sim signoff/thumbtrim.toml model --corner C --at vcm=0.8,0.9,1.0 -j 3 --out build/model_cm/C

(each point at 20 V/V for the model_bandwidth row and at 50 V/V for the model_bandwidth_g50 row) and::

    signoff sim signoff/thumbtrim.toml model --corner fast_hot --samples 8 -j 4 --out build/model_samples

The samples at 50 V/V were run by::

    signoff sim signoff/thumbtrim.toml model --corner fast_hot --samples 8 -j 4 --at g50=1 --out build/model_samples_g50

This file is written with::

    python3 -m model.record --cm build/model_cm --samples build/model_samples --samples-g50 build/model_samples_g50 --out doc/model.rst --about "commit 6e8227a's circuits and benches, with the ota extracted"

The runs used commit 6e8227a's circuits and benches, with the ota extracted.
The ota is extracted, and the bias, trim DAC, clock generator, gain select cell and passives are
schematic. Each run's gain is the gain_mode_vv figure that it printed.

Bandwidth over the common-mode range
------------------------------------

The held bandwidth is the transistors' .ac of the whole macro after the filter, set against the
model's. The running bandwidth is the model's alone, with the running noise gain that the bench
measures at that point; the transistors' running gain at 1 MHz comes from the same bench's
running transient, whose tones are scaled by 20/50 at 50 V/V so that the outputs swing alike.
slow_cold and slow_cold_high_cm differ only in the common mode, so their rows coincide once it
is swept.

========== ================= =============== ============= =================== ========= ====================== ===================== =========== ==================
gain (V/V) corner            common mode (V) held bw (MHz) model held bw (MHz) error (%) model running bw (MHz) running gain at 1 MHz model (V/V) running noise gain
========== ================= =============== ============= =================== ========= ====================== ===================== =========== ==================
20         typical           0.8             1.666         1.633               2.0       1.439                  16.72                 16.68       27.2
20         typical           0.9             1.683         1.649               2.0       1.455                  16.78                 16.74       27.3
20         typical           1.0             1.697         1.663               2.0       1.462                  16.80                 16.77       27.6
20         slow_cold         0.8             1.385         1.360               1.8       1.148                  15.16                 15.23       28.7
20         slow_cold         0.9             1.410         1.384               1.8       1.139                  15.06                 15.17       30.2
20         slow_cold         1.0             1.425         1.399               1.8       1.137                  15.03                 15.15       30.9
20         slow_cold_high_cm 0.8             1.385         1.360               1.8       1.148                  15.16                 15.23       28.7
20         slow_cold_high_cm 0.9             1.410         1.384               1.8       1.139                  15.06                 15.17       30.2
20         slow_cold_high_cm 1.0             1.425         1.399               1.8       1.137                  15.03                 15.15       30.9
20         fast_hot          0.8             1.993         1.950               2.2       1.767                  17.74                 17.66       26.3
20         fast_hot          0.9             2.009         1.967               2.1       1.785                  17.78                 17.70       26.3
20         fast_hot          1.0             2.020         1.978               2.1       1.797                  17.81                 17.72       26.4
50         typical           0.8             2.114         2.112               0.1       1.686                  44.63                 44.23       67.4
50         typical           0.9             2.148         2.149               0.0       1.713                  44.82                 44.41       67.6
50         typical           1.0             2.179         2.181               0.1       1.724                  44.88                 44.48       68.4
50         slow_cold         0.8             1.760         1.776               0.9       1.334                  41.02                 41.17       71.3
50         slow_cold         0.9             1.806         1.827               1.1       1.309                  40.56                 40.84       75.2
50         slow_cold         1.0             1.836         1.859               1.2       1.305                  40.46                 40.78       77.1
50         slow_cold_high_cm 0.8             1.760         1.776               0.9       1.334                  41.02                 41.17       71.3
50         slow_cold_high_cm 0.9             1.806         1.827               1.1       1.309                  40.56                 40.84       75.2
50         slow_cold_high_cm 1.0             1.836         1.859               1.2       1.305                  40.46                 40.78       77.1
50         fast_hot          0.8             2.508         2.483               1.0       2.064                  46.42                 45.89       65.0
50         fast_hot          0.9             2.543         2.518               1.0       2.095                  46.54                 46.00       65.1
50         fast_hot          1.0             2.570         2.542               1.1       2.114                  46.61                 46.06       65.2
========== ================= =============== ============= =================== ========= ====================== ===================== =========== ==================


The chopped offset is half the held output's change between the two chopper phases, referred
to the ota input. The model puts it through the running loop and the filter at the clock's odd
harmonics. The transistors' ripple is the running transient's first window with its mean and
tones fitted out, so it also holds the clock's own charge injection, which the model leaves out,
and the tones' products with each other and with the clock. Folded onto one clock period, the
same window keeps the clock's harmonics alone. The ripple trim is at code 32 in these runs.

Ripple on mismatch samples at 20 V/V
------------------------------------

====== ==================================== =========================== ==================== ==================================================== ===========================
sample chopped offset at the ota input (uV) model ripple per mV (mV pp) model ripple (mV pp) transistors' ripple at the clock's harmonics (mV pp) transistors' ripple (mV pp)
====== ==================================== =========================== ==================== ==================================================== ===========================
1      -2434                                3.85                        9.38                 8.52                                                 8.80
2      -2265                                3.94                        8.93                 7.94                                                 8.21
3      -622                                 3.86                        2.41                 2.15                                                 2.45
4      -1397                                3.94                        5.50                 4.96                                                 5.24
5      -549                                 3.80                        2.09                 1.85                                                 2.14
6      562                                  3.84                        2.16                 2.20                                                 2.51
7      -3500                                3.94                        13.81                12.29                                                12.56
8      68                                   3.69                        0.25                 0.33                                                 0.74
====== ==================================== =========================== ==================== ==================================================== ===========================


Ripple on mismatch samples at 50 V/V
------------------------------------

====== ==================================== =========================== ==================== ==================================================== ===========================
sample chopped offset at the ota input (uV) model ripple per mV (mV pp) model ripple (mV pp) transistors' ripple at the clock's harmonics (mV pp) transistors' ripple (mV pp)
====== ==================================== =========================== ==================== ==================================================== ===========================
1      -2437                                7.37                        17.96                16.97                                                17.30
2      -2266                                7.59                        17.20                15.81                                                16.13
3      -622                                 7.42                        4.61                 4.27                                                 4.61
4      -1398                                7.57                        10.59                9.93                                                 10.26
5      -549                                 7.29                        4.00                 3.64                                                 3.97
6      562                                  7.33                        4.12                 4.40                                                 4.75
7      -3503                                7.55                        26.45                24.51                                                24.83
8      68                                   6.96                        0.48                 0.63                                                 1.12
====== ==================================== =========================== ==================== ==================================================== ===========================
