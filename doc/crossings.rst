Crossings
=========

Each block's shortest bench once at the crossings of the specification's ranges that no
locked corner covers, the ac, running-sine and trim benches with the passives against the
transistors, and the trimmed offset at the opposite pairings of supply and common mode at
the typical process and temperature. Every figure is from the schematic. Each section gives
the command and what it printed, with its exit status. The crossing corners are defined in
records/crossings.corners.toml.

Written by records/crossings.py from the runs' output.

clkgen at slow_cold
-------------------

Made by::

    make crossings: python3 benches/blocks/clkgen_measure.py --corner slow_cold

::

    run = slow_cold
    ph_gap_min_ns = 1.728
    ph_gap_max_ns = 1.729
    po_overlap_min_ns = 1.728
    po_overlap_max_ns = 1.729
    centre_offset_ns = 0.00707
    clk_duty_pct = 50
    duty_error_pct = 0.03844
    skew_ns = 0.1332
    edge_ns = 0.2819
    idd_ua = 12.85
    held_high_min_v = 1.71
    held_low_max_v = 1.599e-09
    vdd_v = 1.71
    periods = 4
    result = pass
    exit status 0

bias at slow_cold
-----------------

Made by::

    make crossings: python3 benches/blocks/bias_measure.py --corner slow_cold

::

    corner = slow_cold
     temp   vdd  ib_ota uA  ib_dac uA   Iu nA  gm1 uS  idd uA  ratio
      -20  1.71      7.511      0.740   8.759   495.3   30.96  1.005
      -20  1.80      7.612      0.744   8.813   499.9   31.36  1.002
      -20  1.89      7.709      0.749   8.865   504.3   31.76  0.999
        0  1.71      7.971      0.736   8.745   494.8   32.34  1.004
        0  1.80      8.069      0.740   8.798   499.1   32.73  1.001
        0  1.89      8.165      0.745   8.848   503.2   33.12  0.999
       27  1.71      8.588      0.731   8.726   494.8   34.19  1.002
       27  1.80      8.685      0.736   8.779   498.7   34.58  1.000
       27  1.89      8.779      0.740   8.830   502.4   34.96  0.998
       50  1.71      9.106      0.728   8.711   494.5   35.75  1.001
       50  1.80      9.202      0.732   8.766   498.1   36.13  1.000
       50  1.89      9.295      0.737   8.820   501.5   36.50  0.999
       80  1.71      9.763      0.724   8.702   493.2   37.73  1.002
       80  1.80      9.858      0.729   8.766   496.5   38.10  1.003
       80  1.89      9.949      0.735   8.836   499.6   38.47  1.005
      110  1.71     10.396      0.725   8.752   490.6   39.63  1.013
      110  1.80     10.489      0.734   8.857   493.6   40.00  1.019
      110  1.89     10.579      0.744   8.986   496.4   40.37  1.028
    at 27 C 1.8 V: ib_ota_ua = 8.685, ib_dac_ua = 0.7357, idd_ua = 34.58, iu_over_gm1_uv = 17.6
    at -20 C 1.71 V: ib_ota_ua = 7.511, ib_dac_ua = 0.7401, idd_ua = 30.96, iu_over_gm1_uv = 17.69
    ratio_low = 0.9984 at 27 C 1.89 V
    ratio_high = 1.0282 at 110 C 1.89 V
    ramp_1us_settle_us = 4.27  (ib_ota 7.51 uA, ib_dac 0.74 uA)
    ramp_100us_settle_us = 0  (ib_ota 7.51 uA, ib_dac 0.74 uA)
    result = pass
    exit status 0

trim_dac at slow_cold
---------------------

Made by::

    make crossings: python3 benches/blocks/trim_dac_measure.py --corner slow_cold

::

    corner = slow_cold
    code  out V   outp nA   outn nA
       0   1.20     0.076   551.755
       0   1.51     0.095   551.778
      31   1.20   271.537   280.294
      31   1.51   271.558   280.315
      32   1.20   280.294   271.537
      32   1.51   280.315   271.558
      63   1.20   551.755     0.076
      63   1.51   551.778     0.095
    iu_na = 8.76
    linearity_pct = 0.01756
    compliance_pct = 0.007733
    zero_code = 31.5
    ib_ua = 0.7401
    block_ua = 1.292
    result = pass
    exit status 0

ota (ac bench) at slow_cold
---------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml ac --corner slow_cold --out build/crossings/ac_slow_cold

::

    ac slow_cold: gain_error_pct=0.0402, bw_mhz=1.5595
    row gain_error, met on the schematic: 0.0401996 % (at most 1.5) at slow_cold
    row bandwidth, met on the schematic: 1.55945 MHz (at least 1) at slow_cold
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/ac_slow_cold/spec
    exit status 0

clkgen at fast_hot_low_supply
-----------------------------

Made by::

    make crossings: python3 benches/blocks/clkgen_measure.py --corner fast_hot_low_supply

::

    run = fast_hot_low_supply
    ph_gap_min_ns = 1.432
    ph_gap_max_ns = 1.432
    po_overlap_min_ns = 1.432
    po_overlap_max_ns = 1.432
    centre_offset_ns = 0.002105
    clk_duty_pct = 50
    duty_error_pct = -0.01588
    skew_ns = 0.0884
    edge_ns = 0.2141
    idd_ua = 14.61
    held_high_min_v = 1.71
    held_low_max_v = 0.0001387
    vdd_v = 1.71
    periods = 4
    result = pass
    exit status 0

bias at fast_hot_low_supply
---------------------------

Made by::

    make crossings: python3 benches/blocks/bias_measure.py --corner fast_hot_low_supply

::

    corner = fast_hot_low_supply
     temp   vdd  ib_ota uA  ib_dac uA   Iu nA  gm1 uS  idd uA  ratio
      -20  1.71     10.134      0.975  12.873   608.9   41.16  1.016
      -20  1.80     10.266      0.981  12.952   614.3   41.68  1.013
      -20  1.89     10.393      0.986  13.028   619.5   42.20  1.010
        0  1.71     10.748      0.969  12.756   606.9   43.02  1.010
        0  1.80     10.878      0.975  12.833   611.9   43.53  1.007
        0  1.89     11.004      0.980  12.907   616.8   44.04  1.005
       27  1.71     11.574      0.963  12.619   605.3   45.52  1.001
       27  1.80     11.701      0.968  12.695   609.8   46.02  1.000
       27  1.89     11.825      0.974  12.769   614.2   46.51  0.999
       50  1.71     12.266      0.958  12.520   603.8   47.62  0.996
       50  1.80     12.393      0.964  12.597   608.0   48.12  0.995
       50  1.89     12.515      0.970  12.674   612.0   48.60  0.995
       80  1.71     13.147      0.954  12.419   601.1   50.30  0.992
       80  1.80     13.271      0.960  12.508   604.9   50.78  0.993
       80  1.89     13.392      0.967  12.602   608.6   51.26  0.995
      110  1.71     13.996      0.955  12.405   597.0   52.87  0.998
      110  1.80     14.119      0.965  12.541   600.6   53.35  1.003
      110  1.89     14.238      0.977  12.704   603.9   53.83  1.010
    at 27 C 1.8 V: ib_ota_ua = 11.7, ib_dac_ua = 0.9684, idd_ua = 46.02, iu_over_gm1_uv = 20.82
    at 110 C 1.71 V: ib_ota_ua = 14, ib_dac_ua = 0.9545, idd_ua = 52.87, iu_over_gm1_uv = 20.78
    ratio_low = 0.9925 at 80 C 1.71 V
    ratio_high = 1.0156 at -20 C 1.71 V
    ramp_1us_settle_us = 2.8  (ib_ota 14 uA, ib_dac 0.955 uA)
    ramp_100us_settle_us = 0  (ib_ota 14 uA, ib_dac 0.955 uA)
    result = pass
    exit status 0

trim_dac at fast_hot_low_supply
-------------------------------

Made by::

    make crossings: python3 benches/blocks/trim_dac_measure.py --corner fast_hot_low_supply

::

    corner = fast_hot_low_supply
    code  out V   outp nA   outn nA
       0   1.20     0.219   781.293
       0   1.51     0.239   781.318
      31   1.20   384.557   396.955
      31   1.51   384.579   396.978
      32   1.20   396.955   384.557
      32   1.51   396.978   384.579
      63   1.20   781.293     0.219
      63   1.51   781.318     0.239
    iu_na = 12.41
    linearity_pct = 0.0309
    compliance_pct = 0.005794
    zero_code = 31.5
    ib_ua = 0.9545
    block_ua = 2.073
    result = pass
    exit status 0

ota (ac bench) at fast_hot_low_supply
-------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml ac --corner fast_hot_low_supply --out build/crossings/ac_fast_hot_low_supply

::

    ac fast_hot_low_supply: gain_error_pct=0.066292, bw_mhz=2.154
    row gain_error, met on the schematic: 0.0662923 % (at most 1.5) at fast_hot_low_supply
    row bandwidth, met on the schematic: 2.15395 MHz (at least 1) at fast_hot_low_supply
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/ac_fast_hot_low_supply/spec
    exit status 0

clkgen at fast_hot_slow_passives
--------------------------------

Made by::

    make crossings: python3 benches/blocks/clkgen_measure.py --corner fast_hot_slow_passives

::

    run = fast_hot_slow_passives
    ph_gap_min_ns = 1.432
    ph_gap_max_ns = 1.432
    po_overlap_min_ns = 1.432
    po_overlap_max_ns = 1.432
    centre_offset_ns = 0.002105
    clk_duty_pct = 50
    duty_error_pct = -0.01588
    skew_ns = 0.0884
    edge_ns = 0.2141
    idd_ua = 14.61
    held_high_min_v = 1.71
    held_low_max_v = 0.0001387
    vdd_v = 1.71
    periods = 4
    result = pass
    exit status 0

bias at fast_hot_slow_passives
------------------------------

Made by::

    make crossings: python3 benches/blocks/bias_measure.py --corner fast_hot_slow_passives

::

    corner = fast_hot_slow_passives
     temp   vdd  ib_ota uA  ib_dac uA   Iu nA  gm1 uS  idd uA  ratio
      -20  1.71      7.260      0.708   9.361   468.3   29.63  1.032
      -20  1.80      7.357      0.712   9.418   472.7   30.03  1.028
      -20  1.89      7.451      0.716   9.473   477.0   30.43  1.025
        0  1.71      7.702      0.703   9.256   469.0   30.95  1.018
        0  1.80      7.797      0.707   9.312   473.1   31.34  1.016
        0  1.89      7.890      0.711   9.366   477.1   31.73  1.013
       27  1.71      8.296      0.696   9.132   470.4   32.74  1.002
       27  1.80      8.390      0.700   9.187   474.1   33.12  1.000
       27  1.89      8.481      0.704   9.240   477.7   33.50  0.998
       50  1.71      8.795      0.691   9.039   471.1   34.24  0.990
       50  1.80      8.888      0.695   9.095   474.5   34.61  0.989
       50  1.89      8.978      0.700   9.150   477.9   34.99  0.988
       80  1.71      9.428      0.686   8.939   471.0   36.15  0.979
       80  1.80      9.519      0.691   9.001   474.1   36.51  0.980
       80  1.89      9.608      0.696   9.068   477.2   36.88  0.981
      110  1.71     10.037      0.684   8.900   469.5   37.98  0.978
      110  1.80     10.127      0.691   8.996   472.3   38.34  0.983
      110  1.89     10.215      0.700   9.113   475.1   38.70  0.990
    at 27 C 1.8 V: ib_ota_ua = 8.39, ib_dac_ua = 0.7002, idd_ua = 33.12, iu_over_gm1_uv = 19.38
    at 110 C 1.71 V: ib_ota_ua = 10.04, ib_dac_ua = 0.6842, idd_ua = 37.98, iu_over_gm1_uv = 18.96
    ratio_low = 0.9784 at 110 C 1.71 V
    ratio_high = 1.0316 at -20 C 1.71 V
    ramp_1us_settle_us = 3.72  (ib_ota 10 uA, ib_dac 0.684 uA)
    ramp_100us_settle_us = 0  (ib_ota 10 uA, ib_dac 0.684 uA)
    result = pass
    exit status 0

trim_dac at fast_hot_slow_passives
----------------------------------

Made by::

    make crossings: python3 benches/blocks/trim_dac_measure.py --corner fast_hot_slow_passives

::

    corner = fast_hot_slow_passives
    code  out V   outp nA   outn nA
       0   1.20     0.219   560.486
       0   1.51     0.239   560.511
      31   1.20   275.906   284.799
      31   1.51   275.928   284.821
      32   1.20   284.799   275.906
      32   1.51   284.821   275.928
      63   1.20   560.486     0.219
      63   1.51   560.511     0.239
    iu_na = 8.9
    linearity_pct = 0.04303
    compliance_pct = 0.007973
    zero_code = 31.5
    ib_ua = 0.6842
    block_ua = 1.582
    result = pass
    exit status 0

ota (ac bench) at fast_hot_slow_passives
----------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml ac --corner fast_hot_slow_passives --out build/crossings/ac_fast_hot_slow_passives

::

    ac fast_hot_slow_passives: gain_error_pct=0.075092, bw_mhz=1.453
    row gain_error, met on the schematic: 0.075092 % (at most 1.5) at fast_hot_slow_passives
    row bandwidth, met on the schematic: 1.45297 MHz (at least 1) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/ac_fast_hot_slow_passives/spec
    exit status 0

clkgen at slow_cold_fast_passives
---------------------------------

Made by::

    make crossings: python3 benches/blocks/clkgen_measure.py --corner slow_cold_fast_passives

::

    run = slow_cold_fast_passives
    ph_gap_min_ns = 1.44
    ph_gap_max_ns = 1.44
    po_overlap_min_ns = 1.44
    po_overlap_max_ns = 1.441
    centre_offset_ns = 0.005615
    clk_duty_pct = 50
    duty_error_pct = 0.04371
    skew_ns = 0.1056
    edge_ns = 0.2354
    idd_ua = 14.27
    held_high_min_v = 1.89
    held_low_max_v = 2.502e-09
    vdd_v = 1.89
    periods = 4
    result = pass
    exit status 0

bias at slow_cold_fast_passives
-------------------------------

Made by::

    make crossings: python3 benches/blocks/bias_measure.py --corner slow_cold_fast_passives

::

    corner = slow_cold_fast_passives
     temp   vdd  ib_ota uA  ib_dac uA   Iu nA  gm1 uS  idd uA  ratio
      -20  1.71     10.520      1.024  12.120   641.0   43.14  0.990
      -20  1.80     10.657      1.030  12.196   646.6   43.67  0.987
      -20  1.89     10.789      1.036  12.267   652.0   44.19  0.985
        0  1.71     11.161      1.020  12.119   637.3   45.08  0.995
        0  1.80     11.296      1.026  12.193   642.5   45.60  0.994
        0  1.89     11.426      1.032  12.264   647.4   46.11  0.992
       27  1.71     12.022      1.016  12.120   633.7   47.69  1.001
       27  1.80     12.154      1.022  12.193   638.3   48.20  1.000
       27  1.89     12.283      1.027  12.265   642.8   48.70  0.999
       50  1.71     12.744      1.013  12.123   630.7   49.88  1.006
       50  1.80     12.875      1.019  12.199   635.0   50.38  1.006
       50  1.89     13.002      1.025  12.276   639.1   50.88  1.005
       80  1.71     13.661      1.010  12.142   626.2   52.67  1.015
       80  1.80     13.791      1.018  12.234   630.1   53.16  1.016
       80  1.89     13.916      1.026  12.335   633.9   53.65  1.019
      110  1.71     14.546      1.015  12.247   620.5   55.36  1.033
      110  1.80     14.674      1.027  12.396   624.1   55.85  1.040
      110  1.89     14.797      1.042  12.575   627.5   56.33  1.049
    at 27 C 1.8 V: ib_ota_ua = 12.15, ib_dac_ua = 1.022, idd_ua = 48.2, iu_over_gm1_uv = 19.1
    at -20 C 1.89 V: ib_ota_ua = 10.79, ib_dac_ua = 1.036, idd_ua = 44.19, iu_over_gm1_uv = 18.82
    ratio_low = 0.9850 at -20 C 1.89 V
    ratio_high = 1.0490 at 110 C 1.89 V
    ramp_1us_settle_us = 2.98  (ib_ota 10.8 uA, ib_dac 1.04 uA)
    ramp_100us_settle_us = 0  (ib_ota 10.8 uA, ib_dac 1.04 uA)
    result = pass
    exit status 0

trim_dac at slow_cold_fast_passives
-----------------------------------

Made by::

    make crossings: python3 benches/blocks/trim_dac_measure.py --corner slow_cold_fast_passives

::

    corner = slow_cold_fast_passives
    code  out V   outp nA   outn nA
       0   1.20     0.076   772.721
       0   1.69     0.106   772.760
      31   1.20   380.266   392.530
      31   1.69   380.301   392.565
      32   1.20   392.530   380.266
      32   1.69   392.565   380.301
      63   1.20   772.721     0.076
      63   1.69   772.760     0.106
    iu_na = 12.27
    linearity_pct = 0.01427
    compliance_pct = 0.009203
    zero_code = 31.5
    ib_ua = 1.036
    block_ua = 1.809
    result = pass
    exit status 0

ota (ac bench) at slow_cold_fast_passives
-----------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml ac --corner slow_cold_fast_passives --out build/crossings/ac_slow_cold_fast_passives

::

    ac slow_cold_fast_passives: gain_error_pct=0.10849, bw_mhz=2.3409
    row gain_error, met on the schematic: 0.108487 % (at most 1.5) at slow_cold_fast_passives
    row bandwidth, met on the schematic: 2.34086 MHz (at least 1) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/ac_slow_cold_fast_passives/spec
    exit status 0

sine bench at fast_hot_slow_passives
------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml sine --corner fast_hot_slow_passives --out build/crossings/sine_fast_hot_slow_passives

::

    sine fast_hot_slow_passives: bw_mhz=1.2801, gain_dc_vv=20.01, gain_1mhz_vv=16.03, gain_1mhz_db=-1.9217
    row running_bandwidth, met on the schematic: 1.28011 MHz (at least 1) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/sine_fast_hot_slow_passives/spec
    exit status 0

loop bench at fast_hot_slow_passives
------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml loop --corner fast_hot_slow_passives --out build/crossings/loop_fast_hot_slow_passives

::

    loop fast_hot_slow_passives: pm_dm_deg=81.944, fc_dm_mhz=2.5901, loop_gain_dm_db=83.33, loop_gain_dm_swing_db=81.136, pm_cm_deg=70.879, fc_cm_mhz=2.9025, loop_gain_cm_db=45.968, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 81.9444 deg (at least 55) at fast_hot_slow_passives
    row cmfb_phase_margin, met on the schematic: 70.879 deg (at least 55) at fast_hot_slow_passives
    row loop_gain_swing, met on the schematic: 81.1364 dB (at least 80) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/loop_fast_hot_slow_passives/spec
    exit status 0

trim bench at fast_hot_slow_passives, 8 samples
-----------------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml trim --corner fast_hot_slow_passives --samples 8 --out build/crossings/trim_fast_hot_slow_passives

::

    trim fast_hot_slow_passives mismatch: offset_uv=2.7103..33.606(sigma 10.3), offset_untrimmed_uv=4.3575..991.61(sigma 353), ripple_mvpp=0.35903..2.6527(sigma 0.806), offset_duty_uv=3.7291..41.412(sigma 10.5), dac_range_uv=1503.5..1598.7(sigma 34.2), dac_step_uv=47.729..50.753(sigma 1.09), code=24..52(sigma 9.32), dnl_worst_steps=0.07908..0.4636(sigma 0.139), code_margin=11..31(sigma 7.21), transients=5
    row offset, met on the schematic: 33.6064 uV (at most 150) at fast_hot_slow_passives sample 3; 8 values from 2.7103 to 33.606
    row offset_untrimmed, measured on the schematic: 386.602 uV (no limit) at fast_hot_slow_passives sample 1; 8 values from 4.3575 to 991.61
    row ripple, met on the schematic: 2.65273 mV (at most 10) at fast_hot_slow_passives sample 1; 8 values from 0.35903 to 2.6527
    row offset_duty, met on the schematic: 41.4119 uV (at most 150) at fast_hot_slow_passives sample 3; 8 values from 3.7291 to 41.412
    row dac_range, met on the schematic: 1503.46 uV (at least 1000) at fast_hot_slow_passives sample 3; 8 values from 1503.5 to 1598.7
    row trim_code_margin, met on the schematic: 11 codes (at least 1) at fast_hot_slow_passives sample 8; 8 values from 11 to 31
    Not a sign-off. Schematic of ota, bias, trim_dac, clkgen; runs in build/crossings/trim_fast_hot_slow_passives/spec
    exit status 0

sine bench at slow_cold_fast_passives
-------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml sine --corner slow_cold_fast_passives --out build/crossings/sine_slow_cold_fast_passives

::

    sine slow_cold_fast_passives: bw_mhz=2.1611, gain_dc_vv=19.976, gain_1mhz_vv=18.393, gain_1mhz_db=-0.72761
    row running_bandwidth, met on the schematic: 2.16109 MHz (at least 1) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/sine_slow_cold_fast_passives/spec
    exit status 0

loop bench at slow_cold_fast_passives
-------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml loop --corner slow_cold_fast_passives --out build/crossings/loop_slow_cold_fast_passives

::

    loop slow_cold_fast_passives: pm_dm_deg=80.234, fc_dm_mhz=4.308, loop_gain_dm_db=85.835, loop_gain_dm_swing_db=85.088, pm_cm_deg=65.363, fc_cm_mhz=5.2268, loop_gain_cm_db=35.614, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 80.2339 deg (at least 55) at slow_cold_fast_passives
    row cmfb_phase_margin, met on the schematic: 65.363 deg (at least 55) at slow_cold_fast_passives
    row loop_gain_swing, met on the schematic: 85.0882 dB (at least 80) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac, ota; runs in build/crossings/loop_slow_cold_fast_passives/spec
    exit status 0

trim bench at slow_cold_fast_passives, 8 samples
------------------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml trim --corner slow_cold_fast_passives --samples 8 --out build/crossings/trim_slow_cold_fast_passives

::

    trim slow_cold_fast_passives mismatch: offset_uv=5.8115..61.876(sigma 19.8), offset_untrimmed_uv=49.609..943.05(sigma 314), ripple_mvpp=1.1883..8.4192(sigma 2.57), offset_duty_uv=17.29..68.465(sigma 18.8), dac_range_uv=1517.8..1621.7(sigma 39.6), dac_step_uv=48.184..51.483(sigma 1.26), code=25..51(sigma 8.48), dnl_worst_steps=0.078507..0.48259(sigma 0.143), code_margin=12..31(sigma 6.84), transients=5
    row offset, met on the schematic: 61.8761 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 5.8115 to 61.876
    row offset_untrimmed, measured on the schematic: 322.174 uV (no limit) at slow_cold_fast_passives sample 1; 8 values from 49.609 to 943.05
    row ripple, met on the schematic: 8.41923 mV (at most 10) at slow_cold_fast_passives sample 1; 8 values from 1.1883 to 8.4192
    row offset_duty, met on the schematic: 68.4651 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 17.29 to 68.465
    row dac_range, met on the schematic: 1517.78 uV (at least 1000) at slow_cold_fast_passives sample 3; 8 values from 1517.8 to 1621.7
    row trim_code_margin, met on the schematic: 12 codes (at least 1) at slow_cold_fast_passives sample 8; 8 values from 12 to 31
    Not a sign-off. Schematic of ota, bias, trim_dac, clkgen; runs in build/crossings/trim_slow_cold_fast_passives/spec
    exit status 0

trim bench at typical, vdd=1.89 vcm=0.8, 8 samples
--------------------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.89 --at vcm=0.8 --samples 8 --out build/crossings/trim_vdd_high_cm_low

::

    trim typical vcm=0.8 vdd=1.89 mismatch: offset_uv=1.8844..17.983(sigma 6.53), offset_untrimmed_uv=39.838..1000.1(sigma 337), ripple_mvpp=0.6205..4.7569(sigma 1.46), offset_duty_uv=7.8971..29.122(sigma 7.33), dac_range_uv=1530.3..1640(sigma 39.8), dac_step_uv=48.582..52.063(sigma 1.26), code=24..52(sigma 9.17), dnl_worst_steps=0.078769..0.46192(sigma 0.138), code_margin=11..31(sigma 7.07), transients=5
    row offset, met on the schematic: 17.9827 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 7; 8 values from 1.8844 to 17.983
    row offset_untrimmed, measured on the schematic: 379.809 uV (no limit) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 39.838 to 1000.1
    row ripple, met on the schematic: 4.75688 mV (at most 10) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 0.6205 to 4.7569
    row offset_duty, met on the schematic: 29.1222 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 7.8971 to 29.122
    row dac_range, met on the schematic: 1530.34 uV (at least 1000) at typical vcm=0.8 vdd=1.89 sample 3; 8 values from 1530.3 to 1640
    row trim_code_margin, met on the schematic: 11 codes (at least 1) at typical vcm=0.8 vdd=1.89 sample 8; 8 values from 11 to 31
    Not a sign-off. Schematic of ota, bias, trim_dac, clkgen; runs in build/crossings/trim_vdd_high_cm_low/spec
    exit status 0

trim bench at typical, vdd=1.71 vcm=1.0, 8 samples
--------------------------------------------------

Made by::

    make crossings: signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.71 --at vcm=1.0 --samples 8 --out build/crossings/trim_vdd_low_cm_high

::

    trim typical vcm=1.0 vdd=1.71 mismatch: offset_uv=4.168..43.459(sigma 13.6), offset_untrimmed_uv=0.487..935.94(sigma 340), ripple_mvpp=0.6712..4.7594(sigma 1.46), offset_duty_uv=11.158..51.317(sigma 12.7), dac_range_uv=1492.6..1599.7(sigma 38.9), dac_step_uv=47.384..50.784(sigma 1.24), code=24..52(sigma 9.17), dnl_worst_steps=0.078769..0.46192(sigma 0.138), code_margin=11..31(sigma 7.07), transients=5
    row offset, met on the schematic: 43.4591 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 3; 8 values from 4.168 to 43.459
    row offset_untrimmed, measured on the schematic: 369.658 uV (no limit) at typical vcm=1.0 vdd=1.71 sample 1; 8 values from 0.487 to 935.94
    row ripple, met on the schematic: 4.7594 mV (at most 10) at typical vcm=1.0 vdd=1.71 sample 1; 8 values from 0.6712 to 4.7594
    row offset_duty, met on the schematic: 51.3168 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 3; 8 values from 11.158 to 51.317
    row dac_range, met on the schematic: 1492.59 uV (at least 1000) at typical vcm=1.0 vdd=1.71 sample 3; 8 values from 1492.6 to 1599.7
    row trim_code_margin, met on the schematic: 11 codes (at least 1) at typical vcm=1.0 vdd=1.71 sample 8; 8 values from 11 to 31
    Not a sign-off. Schematic of ota, bias, trim_dac, clkgen; runs in build/crossings/trim_vdd_low_cm_high/spec
    exit status 0

