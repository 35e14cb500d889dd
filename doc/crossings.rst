Crossings
=========

Each block's shortest bench once at the crossings of the specification's ranges that no
locked corner covers, the ac, running-sine and trim benches with the passives against the
transistors, and the trimmed offset at the opposite pairings of supply and common mode at
the typical process and temperature. The ota is simulated from its extracted netlist, as its
layout key in signoff/thumbtrim.toml asks, and the other blocks from their schematics. Each
section gives the command and what it printed, with its exit status. The crossing corners are
defined in records/crossings.corners.toml. The runs used the circuits of commit 9283d91, with the ota extracted.

Written by records/crossings.py from the runs' output.

clkgen at slow_cold
-------------------

Made by::

    python3 benches/blocks/clkgen_measure.py --corner slow_cold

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

    python3 benches/blocks/bias_measure.py --corner slow_cold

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

    python3 benches/blocks/trim_dac_measure.py --corner slow_cold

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

    signoff sim build/crossings/crossings.toml ac --corner slow_cold --out build/crossings/ac_slow_cold

::

    ac slow_cold: gain_error_pct=0.040878, bw_mhz=1.3858
    row gain_error, met on the schematic: 0.0408776 % (at most 1.5) at slow_cold
    row bandwidth, met on the schematic: 1.38575 MHz (at least 1) at slow_cold
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/ac_slow_cold/spec
    exit status 0

clkgen at fast_hot_low_supply
-----------------------------

Made by::

    python3 benches/blocks/clkgen_measure.py --corner fast_hot_low_supply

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

    python3 benches/blocks/bias_measure.py --corner fast_hot_low_supply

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

    python3 benches/blocks/trim_dac_measure.py --corner fast_hot_low_supply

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

    signoff sim build/crossings/crossings.toml ac --corner fast_hot_low_supply --out build/crossings/ac_fast_hot_low_supply

::

    ac fast_hot_low_supply: gain_error_pct=0.063405, bw_mhz=1.9981
    row gain_error, met on the schematic: 0.0634053 % (at most 1.5) at fast_hot_low_supply
    row bandwidth, met on the schematic: 1.99809 MHz (at least 1) at fast_hot_low_supply
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/ac_fast_hot_low_supply/spec
    exit status 0

clkgen at fast_hot_slow_passives
--------------------------------

Made by::

    python3 benches/blocks/clkgen_measure.py --corner fast_hot_slow_passives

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

    python3 benches/blocks/bias_measure.py --corner fast_hot_slow_passives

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

    python3 benches/blocks/trim_dac_measure.py --corner fast_hot_slow_passives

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

    signoff sim build/crossings/crossings.toml ac --corner fast_hot_slow_passives --out build/crossings/ac_fast_hot_slow_passives

::

    ac fast_hot_slow_passives: gain_error_pct=0.077266, bw_mhz=1.3313
    row gain_error, met on the schematic: 0.0772662 % (at most 1.5) at fast_hot_slow_passives
    row bandwidth, met on the schematic: 1.3313 MHz (at least 1) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/ac_fast_hot_slow_passives/spec
    exit status 0

clkgen at slow_cold_fast_passives
---------------------------------

Made by::

    python3 benches/blocks/clkgen_measure.py --corner slow_cold_fast_passives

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

    python3 benches/blocks/bias_measure.py --corner slow_cold_fast_passives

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

    python3 benches/blocks/trim_dac_measure.py --corner slow_cold_fast_passives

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

    signoff sim build/crossings/crossings.toml ac --corner slow_cold_fast_passives --out build/crossings/ac_slow_cold_fast_passives

::

    ac slow_cold_fast_passives: gain_error_pct=0.10781, bw_mhz=2.1244
    row gain_error, met on the schematic: 0.107806 % (at most 1.5) at slow_cold_fast_passives
    row bandwidth, met on the schematic: 2.12444 MHz (at least 1) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/ac_slow_cold_fast_passives/spec
    exit status 0

sine bench at fast_hot_slow_passives
------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner fast_hot_slow_passives --out build/crossings/sine_fast_hot_slow_passives

::

    sine fast_hot_slow_passives: bw_mhz=1.137, gain_dc_vv=20.012, gain_1mhz_vv=15.192, gain_1mhz_db=-2.3882
    row running_bandwidth, met on the schematic: 1.13703 MHz (at least 1) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/sine_fast_hot_slow_passives/spec
    exit status 0

loop bench at fast_hot_slow_passives
------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner fast_hot_slow_passives --out build/crossings/loop_fast_hot_slow_passives

::

    loop fast_hot_slow_passives: pm_dm_deg=89.434, fc_dm_mhz=2.439, loop_gain_dm_db=86.643, loop_gain_dm_swing_db=84.319, pm_cm_deg=66.779, fc_cm_mhz=4.6428, loop_gain_cm_db=49.067, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 89.4336 deg (at least 55) at fast_hot_slow_passives
    row cmfb_phase_margin, met on the schematic: 66.779 deg (at least 55) at fast_hot_slow_passives
    row loop_gain_swing, met on the schematic: 84.3191 dB (at least 80) at fast_hot_slow_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/loop_fast_hot_slow_passives/spec
    exit status 0

trim bench at fast_hot_slow_passives, 8 samples
-----------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner fast_hot_slow_passives --samples 8 --out build/crossings/trim_fast_hot_slow_passives

::

    trim fast_hot_slow_passives mismatch: offset_uv=12.61..76.425(sigma 22.2), offset_untrimmed_uv=81.441..1014.9(sigma 308), ripple_mvpp=0.17713..3.1834(sigma 0.918), offset_duty_uv=27.12..82.483(sigma 19.8), dac_range_uv=1619.9..1782.8(sigma 46.6), dac_step_uv=51.426..56.598(sigma 1.48), dac_step_trim_uv=53.556..59.893(sigma 1.85), model_residual_uv=-25.259..26.67(sigma 18.6), offset_signed_uv=-76.425..12.61(sigma 27.4), untrimmed_trim_uv=-645.36..1111.1(sigma 638), drift_uv=-96.237..5.2542(sigma 34.3), scale=1.3158..1.3178(sigma 0.000791), code=12..43(sigma 11.2), dnl_worst_steps=0.079083..0.4642(sigma 0.139), code_margin=12..29(sigma 5.67), transients=5
    row offset, met on the schematic: 76.4249 uV (at most 150) at fast_hot_slow_passives sample 5; 8 values from 12.61 to 76.425
    row offset_untrimmed, measured on the schematic: 81.4405 uV (no limit) at fast_hot_slow_passives sample 1; 8 values from 81.441 to 1014.9
    row ripple, met on the schematic: 3.18342 mV (at most 10) at fast_hot_slow_passives sample 7; 8 values from 0.17713 to 3.1834
    row offset_duty, met on the schematic: 82.4826 uV (at most 150) at fast_hot_slow_passives sample 5; 8 values from 27.12 to 82.483
    row dac_range, met on the schematic: 1619.91 uV (at least 1000) at fast_hot_slow_passives sample 3; 8 values from 1619.9 to 1782.8
    row trim_code_margin, met on the schematic: 12 codes (at least 1) at fast_hot_slow_passives sample 6; 8 values from 12 to 29
    Not a sign-off. Schematic of bias, trim_dac, clkgen; runs in build/crossings/trim_fast_hot_slow_passives/spec
    exit status 0

sine bench at slow_cold_fast_passives
-------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner slow_cold_fast_passives --out build/crossings/sine_slow_cold_fast_passives

::

    sine slow_cold_fast_passives: bw_mhz=1.9099, gain_dc_vv=19.976, gain_1mhz_vv=18.011, gain_1mhz_db=-0.9098
    row running_bandwidth, met on the schematic: 1.90991 MHz (at least 1) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/sine_slow_cold_fast_passives/spec
    exit status 0

loop bench at slow_cold_fast_passives
-------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner slow_cold_fast_passives --out build/crossings/loop_slow_cold_fast_passives

::

    loop slow_cold_fast_passives: pm_dm_deg=86.278, fc_dm_mhz=3.7582, loop_gain_dm_db=87.017, loop_gain_dm_swing_db=86.216, pm_cm_deg=63.396, fc_cm_mhz=7.0316, loop_gain_cm_db=39.808, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 86.2777 deg (at least 55) at slow_cold_fast_passives
    row cmfb_phase_margin, met on the schematic: 63.3958 deg (at least 55) at slow_cold_fast_passives
    row loop_gain_swing, met on the schematic: 86.2164 dB (at least 80) at slow_cold_fast_passives
    Not a sign-off. Schematic of bias, clkgen, trim_dac; runs in build/crossings/loop_slow_cold_fast_passives/spec
    exit status 0

trim bench at slow_cold_fast_passives, 8 samples
------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner slow_cold_fast_passives --samples 8 --out build/crossings/trim_slow_cold_fast_passives

::

    trim slow_cold_fast_passives mismatch: offset_uv=1.7822..114.63(sigma 44.7), offset_untrimmed_uv=110.77..1151.8(sigma 351), ripple_mvpp=0.58607..9.8938(sigma 2.84), offset_duty_uv=6.1789..122.64(sigma 42), dac_range_uv=1722.6..1910.9(sigma 55), dac_step_uv=54.686..60.665(sigma 1.75), dac_step_trim_uv=53.113..58.322(sigma 1.49), model_residual_uv=-28.355..20.836(sigma 18.1), offset_signed_uv=-31.675..114.63(sigma 56.2), untrimmed_trim_uv=-647.31..1022.1(sigma 607), drift_uv=-29.625..129.74(sigma 58.8), scale=1.2554..1.2606(sigma 0.00173), code=13..43(sigma 10.8), dnl_worst_steps=0.07831..0.4598(sigma 0.137), code_margin=13..31(sigma 5.73), transients=5
    row offset, met on the schematic: 114.626 uV (at most 150) at slow_cold_fast_passives sample 4; 8 values from 1.7822 to 114.63
    row offset_untrimmed, measured on the schematic: 110.768 uV (no limit) at slow_cold_fast_passives sample 1; 8 values from 110.77 to 1151.8
    row ripple, met on the schematic: 9.89376 mV (at most 10) at slow_cold_fast_passives sample 7; 8 values from 0.58607 to 9.8938
    row offset_duty, met on the schematic: 122.638 uV (at most 150) at slow_cold_fast_passives sample 4; 8 values from 6.1789 to 122.64
    row dac_range, met on the schematic: 1722.6 uV (at least 1000) at slow_cold_fast_passives sample 3; 8 values from 1722.6 to 1910.9
    row trim_code_margin, met on the schematic: 13 codes (at least 1) at slow_cold_fast_passives sample 6; 8 values from 13 to 31
    Not a sign-off. Schematic of bias, trim_dac, clkgen; runs in build/crossings/trim_slow_cold_fast_passives/spec
    exit status 0

trim bench at typical, vdd=1.89 vcm=0.8, 8 samples
--------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.89 --at vcm=0.8 --samples 8 --out build/crossings/trim_vdd_high_cm_low

::

    trim typical vcm=0.8 vdd=1.89 mismatch: offset_uv=19.649..64.773(sigma 15.5), offset_untrimmed_uv=145.24..1148.9(sigma 340), ripple_mvpp=0.34904..5.6441(sigma 1.62), offset_duty_uv=25.297..70.352(sigma 14.3), dac_range_uv=1694..1882.4(sigma 54.8), dac_step_uv=53.778..59.758(sigma 1.74), dac_step_trim_uv=52.715..58.564(sigma 1.7), model_residual_uv=-16.288..28.103(sigma 14.6), offset_signed_uv=-33.21..64.773(sigma 30.7), untrimmed_trim_uv=-631.98..1057.5(sigma 616), drift_uv=-38.309..91.38(sigma 41.7), scale=1.2827..1.285(sigma 0.000739), code=12..43(sigma 11.3), dnl_worst_steps=0.078746..0.46233(sigma 0.138), code_margin=12..30(sigma 5.95), transients=5
    row offset, met on the schematic: 64.7733 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 8; 8 values from 19.649 to 64.773
    row offset_untrimmed, measured on the schematic: 145.244 uV (no limit) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 145.24 to 1148.9
    row ripple, met on the schematic: 5.64413 mV (at most 10) at typical vcm=0.8 vdd=1.89 sample 7; 8 values from 0.34904 to 5.6441
    row offset_duty, met on the schematic: 70.3523 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 8; 8 values from 25.297 to 70.352
    row dac_range, met on the schematic: 1694 uV (at least 1000) at typical vcm=0.8 vdd=1.89 sample 3; 8 values from 1694 to 1882.4
    row trim_code_margin, met on the schematic: 12 codes (at least 1) at typical vcm=0.8 vdd=1.89 sample 6; 8 values from 12 to 30
    Not a sign-off. Schematic of bias, trim_dac, clkgen; runs in build/crossings/trim_vdd_high_cm_low/spec
    exit status 0

trim bench at typical, vdd=1.71 vcm=1.0, 8 samples
--------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.71 --at vcm=1.0 --samples 8 --out build/crossings/trim_vdd_low_cm_high

::

    trim typical vcm=1.0 vdd=1.71 mismatch: offset_uv=5.7761..88.054(sigma 31.1), offset_untrimmed_uv=31.458..972.55(sigma 303), ripple_mvpp=0.35292..5.7739(sigma 1.66), offset_duty_uv=14.746..90.956(sigma 27.4), dac_range_uv=1640..1821.2(sigma 52.8), dac_step_uv=52.062..57.818(sigma 1.67), dac_step_trim_uv=52.715..58.564(sigma 1.7), model_residual_uv=-16.288..28.103(sigma 14.6), offset_signed_uv=-88.054..23.549(sigma 39.6), untrimmed_trim_uv=-631.98..1057.5(sigma 616), drift_uv=-84.958..9.5145(sigma 37.1), scale=1.2827..1.285(sigma 0.000739), code=12..43(sigma 11.3), dnl_worst_steps=0.078746..0.46233(sigma 0.138), code_margin=12..30(sigma 5.95), transients=5
    row offset, met on the schematic: 88.054 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 5.7761 to 88.054
    row offset_untrimmed, measured on the schematic: 31.4578 uV (no limit) at typical vcm=1.0 vdd=1.71 sample 1; 8 values from 31.458 to 972.55
    row ripple, met on the schematic: 5.77392 mV (at most 10) at typical vcm=1.0 vdd=1.71 sample 7; 8 values from 0.35292 to 5.7739
    row offset_duty, met on the schematic: 90.9558 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 14.746 to 90.956
    row dac_range, met on the schematic: 1639.95 uV (at least 1000) at typical vcm=1.0 vdd=1.71 sample 3; 8 values from 1640 to 1821.2
    row trim_code_margin, met on the schematic: 12 codes (at least 1) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 12 to 30
    Not a sign-off. Schematic of bias, trim_dac, clkgen; runs in build/crossings/trim_vdd_low_cm_high/spec
    exit status 0

