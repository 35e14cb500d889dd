Crossings
=========

Each block's shortest bench once at the crossings of the specification's ranges that no
locked corner covers, the ac, running-sine and trim benches with the passives against the
transistors (the sine and loop benches in both gain modes, and the trim bench with its 50 V/V
final run), and the trimmed offset at the opposite pairings of supply and common mode at
the typical process and temperature. The ota is simulated from its extracted netlist, as its
layout key in signoff/thumbtrim.toml asks, and the other blocks from their schematics. Each
section gives the command and what it printed, with its exit status. The crossing corners are
defined in records/crossings.corners.toml. The runs used commit 6e8227a's circuits and benches, with the ota extracted.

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
      -20  1.71      7.511      0.740   8.759   495.3   34.65  1.005
      -20  1.80      7.612      0.744   8.813   499.9   35.08  1.002
      -20  1.89      7.709      0.749   8.864   504.3   35.50  0.999
        0  1.71      7.971      0.736   8.744   494.8   36.01  1.004
        0  1.80      8.069      0.740   8.796   499.1   36.43  1.001
        0  1.89      8.165      0.745   8.847   503.2   36.84  0.999
       27  1.71      8.588      0.731   8.725   494.8   37.84  1.002
       27  1.80      8.685      0.736   8.777   498.7   38.25  1.000
       27  1.89      8.779      0.740   8.828   502.4   38.65  0.998
       50  1.71      9.106      0.728   8.710   494.5   39.38  1.001
       50  1.80      9.202      0.732   8.764   498.1   39.78  1.000
       50  1.89      9.295      0.737   8.818   501.5   40.18  0.999
       80  1.71      9.763      0.724   8.700   493.2   41.34  1.002
       80  1.80      9.858      0.729   8.764   496.5   41.74  1.003
       80  1.89      9.949      0.735   8.834   499.6   42.14  1.005
      110  1.71     10.396      0.725   8.746   490.6   43.25  1.013
      110  1.80     10.489      0.734   8.851   493.6   43.66  1.019
      110  1.89     10.579      0.744   8.979   496.4   44.08  1.028
    at 27 C 1.8 V: ib_ota_ua = 8.685, ib_dac_ua = 0.7357, idd_ua = 38.25, iu_over_gm1_uv = 17.6
    at -20 C 1.71 V: ib_ota_ua = 7.511, ib_dac_ua = 0.7401, idd_ua = 34.65, iu_over_gm1_uv = 17.69
    ratio_low = 0.9984 at 27 C 1.89 V
    ratio_high = 1.0276 at 110 C 1.89 V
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
       dac code  out V      p nA      n nA
    offset    0   1.20     0.007   551.815
    offset    0   1.51     0.009   551.819
    offset   31   1.20   271.526   280.295
    offset   31   1.51   271.529   280.298
    offset   32   1.20   280.295   271.526
    offset   32   1.51   280.298   271.529
    offset   63   1.20   551.815     0.007
    offset   63   1.51   551.819     0.009
    ripple    0   1.20     0.007  3067.580
    ripple    0   1.51     0.009  3067.600
    ripple   31   1.20  1509.400  1558.190
    ripple   31   1.51  1509.400  1558.200
    ripple   32   1.20  1558.190  1509.400
    ripple   32   1.51  1558.200  1509.400
    ripple   63   1.20  3067.580     0.007
    ripple   63   1.51  3067.600     0.009
    offset_iu_na = 8.759
    offset_linearity_pct = 0.002476
    offset_compliance_pct = 0.001105
    offset_zero_code = 31.5
    ripple_iu_na = 48.69
    ripple_linearity_pct = 0.003576
    ripple_compliance_pct = 0.000652
    ripple_zero_code = 31.5
    ripple_ratio = 5.559
    ib_ua = 0.7401
    offset_block_ua = 1.292
    ibr_ua = 3.689
    ripple_block_ua = 6.756
    result = pass
    exit status 0

ota (ac bench) at slow_cold
---------------------------

Made by::

    signoff sim build/crossings/crossings.toml ac --corner slow_cold --out build/crossings/ac_slow_cold

::

    ac slow_cold: gain_error_pct=0.074654, bw_mhz=1.3855
    ac slow_cold g50=1: gain_error_pct=0.039748, bw_mhz=1.7526
    row gain_error, met on the schematic: 0.074654 % (at most 1.5) at slow_cold
    row bandwidth, met on the schematic: 1.38552 MHz (at least 1) at slow_cold
    row gain_error_g50, met on the schematic: 0.0397479 % (at most 1.5) at slow_cold g50=1
    row bandwidth_g50, met on the schematic: 1.75263 MHz (at least 1) at slow_cold g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/ac_slow_cold/spec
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
      -20  1.71     10.134      0.975  12.860   608.9   46.02  1.016
      -20  1.80     10.266      0.981  12.939   614.3   46.58  1.013
      -20  1.89     10.393      0.986  13.014   619.5   47.12  1.010
        0  1.71     10.748      0.969  12.743   606.9   47.85  1.010
        0  1.80     10.878      0.975  12.820   611.9   48.39  1.007
        0  1.89     11.004      0.980  12.893   616.8   48.93  1.005
       27  1.71     11.574      0.963  12.607   605.3   50.32  1.002
       27  1.80     11.701      0.968  12.682   609.8   50.85  1.000
       27  1.89     11.825      0.974  12.756   614.2   51.37  0.999
       50  1.71     12.266      0.958  12.508   603.8   52.40  0.996
       50  1.80     12.393      0.964  12.585   608.0   52.92  0.995
       50  1.89     12.515      0.970  12.661   612.0   53.44  0.995
       80  1.71     13.147      0.954  12.408   601.1   55.05  0.993
       80  1.80     13.271      0.960  12.495   604.9   55.57  0.993
       80  1.89     13.392      0.967  12.590   608.6   56.08  0.995
      110  1.71     13.996      0.955  12.389   597.0   57.64  0.998
      110  1.80     14.119      0.965  12.525   600.6   58.17  1.003
      110  1.89     14.238      0.977  12.687   603.9   58.70  1.010
    at 27 C 1.8 V: ib_ota_ua = 11.7, ib_dac_ua = 0.9684, idd_ua = 50.85, iu_over_gm1_uv = 20.8
    at 110 C 1.71 V: ib_ota_ua = 14, ib_dac_ua = 0.9545, idd_ua = 57.64, iu_over_gm1_uv = 20.75
    ratio_low = 0.9925 at 80 C 1.71 V
    ratio_high = 1.0155 at -20 C 1.71 V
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
       dac code  out V      p nA      n nA
    offset    0   1.20     0.103   780.417
    offset    0   1.51     0.104   780.423
    offset   31   1.20   384.093   396.427
    offset   31   1.51   384.097   396.431
    offset   32   1.20   396.427   384.093
    offset   32   1.51   396.431   384.097
    offset   63   1.20   780.417     0.103
    offset   63   1.51   780.423     0.104
    ripple    0   1.20     0.103  4314.790
    ripple    0   1.51     0.104  4314.800
    ripple   31   1.20  2123.270  2191.620
    ripple   31   1.51  2123.280  2191.630
    ripple   32   1.20  2191.620  2123.270
    ripple   32   1.51  2191.630  2123.280
    ripple   63   1.20  4314.790     0.103
    ripple   63   1.51  4314.800     0.104
    offset_iu_na = 12.39
    offset_linearity_pct = 0.01367
    offset_compliance_pct = 0.001041
    offset_zero_code = 31.5
    ripple_iu_na = 68.49
    ripple_linearity_pct = 0.003562
    ripple_compliance_pct = 0.000471
    ripple_zero_code = 31.5
    ripple_ratio = 5.528
    ib_ua = 0.9545
    offset_block_ua = 2.409
    ibr_ua = 4.761
    ripple_block_ua = 9.076
    result = pass
    exit status 0

ota (ac bench) at fast_hot_low_supply
-------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml ac --corner fast_hot_low_supply --out build/crossings/ac_fast_hot_low_supply

::

    ac fast_hot_low_supply: gain_error_pct=0.045232, bw_mhz=2.0074
    ac fast_hot_low_supply g50=1: gain_error_pct=0.074752, bw_mhz=2.5412
    row gain_error, met on the schematic: 0.045232 % (at most 1.5) at fast_hot_low_supply
    row bandwidth, met on the schematic: 2.00744 MHz (at least 1) at fast_hot_low_supply
    row gain_error_g50, met on the schematic: 0.074752 % (at most 1.5) at fast_hot_low_supply g50=1
    row bandwidth_g50, met on the schematic: 2.54122 MHz (at least 1) at fast_hot_low_supply g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/ac_fast_hot_low_supply/spec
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
      -20  1.71      7.260      0.708   9.350   468.3   33.16  1.032
      -20  1.80      7.357      0.712   9.407   472.7   33.58  1.028
      -20  1.89      7.451      0.716   9.461   477.0   34.00  1.025
        0  1.71      7.702      0.703   9.245   469.0   34.46  1.018
        0  1.80      7.797      0.707   9.301   473.1   34.87  1.016
        0  1.89      7.890      0.711   9.354   477.1   35.28  1.013
       27  1.71      8.296      0.696   9.121   470.4   36.21  1.002
       27  1.80      8.390      0.700   9.176   474.1   36.61  1.000
       27  1.89      8.481      0.704   9.229   477.7   37.01  0.998
       50  1.71      8.795      0.691   9.029   471.1   37.69  0.990
       50  1.80      8.888      0.695   9.084   474.5   38.08  0.989
       50  1.89      8.978      0.700   9.139   477.9   38.48  0.988
       80  1.71      9.428      0.686   8.928   471.0   39.57  0.979
       80  1.80      9.519      0.691   8.991   474.1   39.96  0.980
       80  1.89      9.608      0.696   9.057   477.2   40.35  0.981
      110  1.71     10.037      0.684   8.886   469.5   41.39  0.978
      110  1.80     10.127      0.691   8.981   472.3   41.79  0.982
      110  1.89     10.215      0.700   9.097   475.1   42.20  0.989
    at 27 C 1.8 V: ib_ota_ua = 8.39, ib_dac_ua = 0.7002, idd_ua = 36.61, iu_over_gm1_uv = 19.35
    at 110 C 1.71 V: ib_ota_ua = 10.04, ib_dac_ua = 0.6842, idd_ua = 41.39, iu_over_gm1_uv = 18.93
    ratio_low = 0.9780 at 110 C 1.71 V
    ratio_high = 1.0316 at -20 C 1.71 V
    ramp_1us_settle_us = 3.71  (ib_ota 10 uA, ib_dac 0.684 uA)
    ramp_100us_settle_us = 0  (ib_ota 10 uA, ib_dac 0.684 uA)
    result = pass
    exit status 0

trim_dac at fast_hot_slow_passives
----------------------------------

Made by::

    python3 benches/blocks/trim_dac_measure.py --corner fast_hot_slow_passives

::

    corner = fast_hot_slow_passives
       dac code  out V      p nA      n nA
    offset    0   1.20     0.103   559.701
    offset    0   1.51     0.104   559.706
    offset   31   1.20   275.484   284.320
    offset   31   1.51   275.487   284.324
    offset   32   1.20   284.320   275.484
    offset   32   1.51   284.324   275.487
    offset   63   1.20   559.701     0.103
    offset   63   1.51   559.706     0.104
    ripple    0   1.20     0.103  3094.830
    ripple    0   1.51     0.104  3094.840
    ripple   31   1.20  1522.960  1571.970
    ripple   31   1.51  1522.960  1571.980
    ripple   32   1.20  1571.970  1522.960
    ripple   32   1.51  1571.980  1522.960
    ripple   63   1.20  3094.830     0.103
    ripple   63   1.51  3094.840     0.104
    offset_iu_na = 8.886
    offset_linearity_pct = 0.01897
    offset_compliance_pct = 0.001407
    offset_zero_code = 31.5
    ripple_iu_na = 49.13
    ripple_linearity_pct = 0.003903
    ripple_compliance_pct = 0.0006361
    ripple_zero_code = 31.5
    ripple_ratio = 5.529
    ib_ua = 0.6842
    offset_block_ua = 1.918
    ibr_ua = 3.413
    ripple_block_ua = 6.508
    result = pass
    exit status 0

ota (ac bench) at fast_hot_slow_passives
----------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml ac --corner fast_hot_slow_passives --out build/crossings/ac_fast_hot_slow_passives

::

    ac fast_hot_slow_passives: gain_error_pct=0.097344, bw_mhz=1.3301
    ac fast_hot_slow_passives g50=1: gain_error_pct=0.076954, bw_mhz=1.708
    row gain_error, met on the schematic: 0.0973437 % (at most 1.5) at fast_hot_slow_passives
    row bandwidth, met on the schematic: 1.33011 MHz (at least 1) at fast_hot_slow_passives
    row gain_error_g50, met on the schematic: 0.0769538 % (at most 1.5) at fast_hot_slow_passives g50=1
    row bandwidth_g50, met on the schematic: 1.70799 MHz (at least 1) at fast_hot_slow_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/ac_fast_hot_slow_passives/spec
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
      -20  1.71     10.520      1.024  12.122   641.0   48.24  0.990
      -20  1.80     10.657      1.030  12.197   646.6   48.80  0.988
      -20  1.89     10.789      1.036  12.268   652.0   49.36  0.985
        0  1.71     11.161      1.020  12.120   637.3   50.16  0.996
        0  1.80     11.296      1.026  12.194   642.5   50.72  0.994
        0  1.89     11.426      1.032  12.264   647.4   51.26  0.992
       27  1.71     12.022      1.016  12.120   633.7   52.75  1.001
       27  1.80     12.154      1.022  12.194   638.3   53.29  1.000
       27  1.89     12.283      1.027  12.265   642.8   53.83  0.999
       50  1.71     12.744      1.013  12.123   630.7   54.93  1.006
       50  1.80     12.875      1.019  12.199   635.0   55.47  1.006
       50  1.89     13.002      1.025  12.275   639.1   55.99  1.005
       80  1.71     13.661      1.010  12.142   626.2   57.71  1.015
       80  1.80     13.791      1.018  12.233   630.1   58.24  1.016
       80  1.89     13.916      1.026  12.333   633.9   58.77  1.019
      110  1.71     14.546      1.015  12.242   620.5   60.42  1.033
      110  1.80     14.674      1.027  12.391   624.1   60.97  1.039
      110  1.89     14.797      1.042  12.569   627.5   61.53  1.049
    at 27 C 1.8 V: ib_ota_ua = 12.15, ib_dac_ua = 1.022, idd_ua = 53.29, iu_over_gm1_uv = 19.1
    at -20 C 1.89 V: ib_ota_ua = 10.79, ib_dac_ua = 1.036, idd_ua = 49.36, iu_over_gm1_uv = 18.82
    ratio_low = 0.9850 at -20 C 1.89 V
    ratio_high = 1.0485 at 110 C 1.89 V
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
       dac code  out V      p nA      n nA
    offset    0   1.20     0.007   772.873
    offset    0   1.69     0.010   772.882
    offset   31   1.20   380.298   392.582
    offset   31   1.69   380.304   392.588
    offset   32   1.20   392.582   380.298
    offset   32   1.69   392.588   380.304
    offset   63   1.20   772.873     0.007
    offset   63   1.69   772.882     0.010
    ripple    0   1.20     0.007  4301.840
    ripple    0   1.69     0.010  4301.870
    ripple   31   1.20  2116.710  2185.130
    ripple   31   1.69  2116.730  2185.150
    ripple   32   1.20  2185.130  2116.710
    ripple   32   1.69  2185.150  2116.730
    ripple   63   1.20  4301.840     0.007
    ripple   63   1.69  4301.870     0.010
    offset_iu_na = 12.27
    offset_linearity_pct = 0.002899
    offset_compliance_pct = 0.001578
    offset_zero_code = 31.5
    ripple_iu_na = 68.28
    ripple_linearity_pct = 0.003739
    ripple_compliance_pct = 0.0009449
    ripple_zero_code = 31.5
    ripple_ratio = 5.566
    ib_ua = 1.036
    offset_block_ua = 1.809
    ibr_ua = 5.166
    ripple_block_ua = 9.468
    result = pass
    exit status 0

ota (ac bench) at slow_cold_fast_passives
-----------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml ac --corner slow_cold_fast_passives --out build/crossings/ac_slow_cold_fast_passives

::

    ac slow_cold_fast_passives: gain_error_pct=0.096518, bw_mhz=2.1317
    ac slow_cold_fast_passives g50=1: gain_error_pct=0.10979, bw_mhz=2.6823
    row gain_error, met on the schematic: 0.0965184 % (at most 1.5) at slow_cold_fast_passives
    row bandwidth, met on the schematic: 2.13165 MHz (at least 1) at slow_cold_fast_passives
    row gain_error_g50, met on the schematic: 0.10979 % (at most 1.5) at slow_cold_fast_passives g50=1
    row bandwidth_g50, met on the schematic: 2.68228 MHz (at least 1) at slow_cold_fast_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/ac_slow_cold_fast_passives/spec
    exit status 0

sine bench at fast_hot_slow_passives
------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner fast_hot_slow_passives --out build/crossings/sine_fast_hot_slow_passives

::

    sine fast_hot_slow_passives: bw_mhz=1.1097, gain_dc_vv=20.014, gain_1mhz_vv=15.006, gain_1mhz_db=-2.4954
    sine fast_hot_slow_passives g50=1: bw_mhz=1.2732, gain_dc_vv=49.984, gain_1mhz_vv=40.84, gain_1mhz_db=-1.7576
    row running_bandwidth, met on the schematic: 1.10971 MHz (at least 1) at fast_hot_slow_passives
    row running_bandwidth_g50, met on the schematic: 1.27315 MHz (at least 1) at fast_hot_slow_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/sine_fast_hot_slow_passives/spec
    exit status 0

sine bench at fast_hot_slow_passives, 50 V/V
--------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner fast_hot_slow_passives --at g50=1 --out build/crossings/sine_fast_hot_slow_passives_g50

::

    sine fast_hot_slow_passives g50=1.0: bw_mhz=1.2732, gain_dc_vv=49.984, gain_1mhz_vv=40.84, gain_1mhz_db=-1.7576
    row running_bandwidth, met on the schematic: 1.27315 MHz (at least 1) at fast_hot_slow_passives g50=1.0
    row running_bandwidth_g50, met on the schematic: 1.27315 MHz (at least 1) at fast_hot_slow_passives g50=1.0
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/sine_fast_hot_slow_passives_g50/spec
    exit status 0

loop bench at fast_hot_slow_passives
------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner fast_hot_slow_passives --out build/crossings/loop_fast_hot_slow_passives

::

    loop fast_hot_slow_passives: pm_dm_deg=88.313, fc_dm_mhz=2.386, pm_dm_rest_deg=88.313, pm_cm_deg=72.79, fc_cm_mhz=3.2807, pm_cm_rest_deg=73.656, loop_gain_dm_db=90.969, loop_gain_dm_swing_db=88.272, loop_gain_cm_db=49.096, phase_dc_cm_deg=-180
    loop fast_hot_slow_passives g50=1: pm_dm_deg=69.603, fc_dm_mhz=1.6769, pm_dm_rest_deg=69.603, pm_cm_deg=73.232, fc_cm_mhz=3.2811, pm_cm_rest_deg=74.135, loop_gain_dm_db=84.172, loop_gain_dm_swing_db=81.245, loop_gain_cm_db=56.916, phase_dc_cm_deg=-179.99
    row phase_margin, met on the schematic: 88.3131 deg (at least 55) at fast_hot_slow_passives
    row cmfb_phase_margin, met on the schematic: 72.7896 deg (at least 55) at fast_hot_slow_passives
    row loop_gain_swing, met on the schematic: 88.2725 dB (at least 80) at fast_hot_slow_passives
    row phase_margin_g50, met on the schematic: 69.6029 deg (at least 55) at fast_hot_slow_passives g50=1
    row cmfb_phase_margin_g50, met on the schematic: 73.2322 deg (at least 55) at fast_hot_slow_passives g50=1
    row loop_gain_swing_g50, met on the schematic: 81.2452 dB (at least 80) at fast_hot_slow_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/loop_fast_hot_slow_passives/spec
    exit status 0

loop bench at fast_hot_slow_passives, 50 V/V
--------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner fast_hot_slow_passives --at g50=1 --out build/crossings/loop_fast_hot_slow_passives_g50

::

    loop fast_hot_slow_passives g50=1.0: pm_dm_deg=69.603, fc_dm_mhz=1.6769, pm_dm_rest_deg=69.603, pm_cm_deg=73.232, fc_cm_mhz=3.2811, pm_cm_rest_deg=74.135, loop_gain_dm_db=84.172, loop_gain_dm_swing_db=81.245, loop_gain_cm_db=56.916, phase_dc_cm_deg=-179.99
    row phase_margin, met on the schematic: 69.6029 deg (at least 55) at fast_hot_slow_passives g50=1.0
    row cmfb_phase_margin, met on the schematic: 73.2322 deg (at least 55) at fast_hot_slow_passives g50=1.0
    row loop_gain_swing, met on the schematic: 81.2452 dB (at least 80) at fast_hot_slow_passives g50=1.0
    row phase_margin_g50, met on the schematic: 69.6029 deg (at least 55) at fast_hot_slow_passives g50=1.0
    row cmfb_phase_margin_g50, met on the schematic: 73.2322 deg (at least 55) at fast_hot_slow_passives g50=1.0
    row loop_gain_swing_g50, met on the schematic: 81.2452 dB (at least 80) at fast_hot_slow_passives g50=1.0
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/loop_fast_hot_slow_passives_g50/spec
    exit status 0

trim bench at fast_hot_slow_passives, 8 samples
-----------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner fast_hot_slow_passives --samples 8 --out build/crossings/trim_fast_hot_slow_passives

::

    trim fast_hot_slow_passives mismatch: offset_uv=0.63763..77.174(sigma 23.6), offset_untrimmed_uv=50.738..529.08(sigma 166), ripple_mvpp=0.047251..0.17941(sigma 0.0434), offset_duty_uv=1.3999..76.906(sigma 23.2), offset_g50_uv=6.0988..76.23(sigma 22.6), offset_g50_signed_uv=-76.23..15.62(sigma 27.8), ripple_g50_mvpp=0.082796..0.35673(sigma 0.087), offset_duty_g50_model_uv=6.5804..76.476(sigma 22.5), dac_range_uv=1634..1836.4(sigma 59.6), dac_step_uv=51.873..58.299(sigma 1.89), dac_step_trim_uv=53.968..61.989(sigma 2.42), model_residual_uv=-18.738..29.015(sigma 18.7), offset_signed_uv=-77.174..27.261(sigma 31.4), untrimmed_trim_uv=-527.86..441.87(sigma 305), drift_uv=-62.257..26.266(sigma 26.7), scale=1.3323..1.3354(sigma 0.000933), code=24..41(sigma 5.39), dnl_worst_steps=0.10775..0.4185(sigma 0.121), code_margin=22..31(sigma 3.2), ripple_code=30..49(sigma 6.32), ripple_code_margin=14..31(sigma 5.85), chopped_untrimmed_uv=26.496..3718.2(sigma 1.28e+03), chopped_untrimmed_signed_uv=-3718.2..524.36(sigma 1.45e+03), chopped_model_uv=-107.53..99.973(sigma 63.5), chopped_trim_uv=-40.594..93.266(sigma 48.7), chopped_drift_uv=-169.94..54.689(sigma 89), chopped_drift_pct=1.4166..14.077(sigma 4.07), ripple_code_model=30..48(sigma 6.08), chopped_residual_uv=8.9834..171.59(sigma 51.8), chopped_residual_signed_uv=-171.59..71.293(sigma 90.9) and 3 more
    row offset, met on the schematic: 77.1739 uV (at most 150) at fast_hot_slow_passives sample 6; 8 values from 0.63763 to 77.174
    row offset_untrimmed, measured on the schematic: 411.19 uV (no limit) at fast_hot_slow_passives sample 1; 8 values from 50.738 to 529.08
    row ripple, met on the schematic: 0.179409 mV (at most 10) at fast_hot_slow_passives sample 2; 8 values from 0.047251 to 0.17941
    row offset_duty, met on the schematic: 76.9057 uV (at most 150) at fast_hot_slow_passives sample 6; 8 values from 1.3999 to 76.906
    row dac_range, met on the schematic: 1634.01 uV (at least 1000) at fast_hot_slow_passives sample 3; 8 values from 1634 to 1836.4
    row trim_code_margin, met on the schematic: 22 codes (at least 1) at fast_hot_slow_passives sample 5; 8 values from 22 to 31
    row ripple_code_margin, met on the schematic: 14 codes (at least 1) at fast_hot_slow_passives sample 7; 8 values from 14 to 31
    row ripple_dac_range, met on the schematic: 7072.96 uV (at least 6000) at fast_hot_slow_passives sample 6; 8 values from 7073 to 7534
    row ripple_dac_step, missed on the schematic: 239.174 uV (at most 200) at fast_hot_slow_passives sample 8; 8 values from 224.54 to 239.17, 8 outside
    row offset_g50, met on the schematic: 76.2304 uV (at most 150) at fast_hot_slow_passives sample 6; 8 values from 6.0988 to 76.23
    row offset_duty_g50, met on the schematic: 76.4764 uV (at most 150) at fast_hot_slow_passives sample 6; 8 values from 6.5804 to 76.476
    row ripple_g50, met on the schematic: 0.356729 mV (at most 10) at fast_hot_slow_passives sample 2; 8 values from 0.082796 to 0.35673
    Not a sign-off. Schematic of bias, trim_dac, clkgen, gain_select; runs in build/crossings/trim_fast_hot_slow_passives/spec
    exit status 1

sine bench at slow_cold_fast_passives
-------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner slow_cold_fast_passives --out build/crossings/sine_slow_cold_fast_passives

::

    sine slow_cold_fast_passives: bw_mhz=1.8927, gain_dc_vv=19.985, gain_1mhz_vv=17.988, gain_1mhz_db=-0.92099
    sine slow_cold_fast_passives g50=1: bw_mhz=2.1873, gain_dc_vv=49.947, gain_1mhz_vv=46.954, gain_1mhz_db=-0.54602
    row running_bandwidth, met on the schematic: 1.89267 MHz (at least 1) at slow_cold_fast_passives
    row running_bandwidth_g50, met on the schematic: 2.18734 MHz (at least 1) at slow_cold_fast_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/sine_slow_cold_fast_passives/spec
    exit status 0

sine bench at slow_cold_fast_passives, 50 V/V
---------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml sine --corner slow_cold_fast_passives --at g50=1 --out build/crossings/sine_slow_cold_fast_passives_g50

::

    sine slow_cold_fast_passives g50=1.0: bw_mhz=2.1873, gain_dc_vv=49.947, gain_1mhz_vv=46.954, gain_1mhz_db=-0.54602
    row running_bandwidth, met on the schematic: 2.18734 MHz (at least 1) at slow_cold_fast_passives g50=1.0
    row running_bandwidth_g50, met on the schematic: 2.18734 MHz (at least 1) at slow_cold_fast_passives g50=1.0
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/sine_slow_cold_fast_passives_g50/spec
    exit status 0

loop bench at slow_cold_fast_passives
-------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner slow_cold_fast_passives --out build/crossings/loop_slow_cold_fast_passives

::

    loop slow_cold_fast_passives: pm_dm_deg=85.141, fc_dm_mhz=3.7043, pm_dm_rest_deg=85.154, pm_cm_deg=67.549, fc_cm_mhz=4.9756, pm_cm_rest_deg=67.807, loop_gain_dm_db=92.608, loop_gain_dm_swing_db=91.561, loop_gain_cm_db=39.827, phase_dc_cm_deg=-180
    loop slow_cold_fast_passives g50=1: pm_dm_deg=67.509, fc_dm_mhz=2.6591, pm_dm_rest_deg=67.509, pm_cm_deg=68.444, fc_cm_mhz=4.9582, pm_cm_rest_deg=68.72, loop_gain_dm_db=86.017, loop_gain_dm_swing_db=84.843, loop_gain_cm_db=47.276, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 85.1406 deg (at least 55) at slow_cold_fast_passives
    row cmfb_phase_margin, met on the schematic: 67.5493 deg (at least 55) at slow_cold_fast_passives
    row loop_gain_swing, met on the schematic: 91.5609 dB (at least 80) at slow_cold_fast_passives
    row phase_margin_g50, met on the schematic: 67.5092 deg (at least 55) at slow_cold_fast_passives g50=1
    row cmfb_phase_margin_g50, met on the schematic: 68.4438 deg (at least 55) at slow_cold_fast_passives g50=1
    row loop_gain_swing_g50, met on the schematic: 84.8433 dB (at least 80) at slow_cold_fast_passives g50=1
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/loop_slow_cold_fast_passives/spec
    exit status 0

loop bench at slow_cold_fast_passives, 50 V/V
---------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml loop --corner slow_cold_fast_passives --at g50=1 --out build/crossings/loop_slow_cold_fast_passives_g50

::

    loop slow_cold_fast_passives g50=1.0: pm_dm_deg=67.509, fc_dm_mhz=2.6591, pm_dm_rest_deg=67.509, pm_cm_deg=68.444, fc_cm_mhz=4.9582, pm_cm_rest_deg=68.72, loop_gain_dm_db=86.017, loop_gain_dm_swing_db=84.843, loop_gain_cm_db=47.276, phase_dc_cm_deg=-180
    row phase_margin, met on the schematic: 67.5092 deg (at least 55) at slow_cold_fast_passives g50=1.0
    row cmfb_phase_margin, met on the schematic: 68.4438 deg (at least 55) at slow_cold_fast_passives g50=1.0
    row loop_gain_swing, met on the schematic: 84.8433 dB (at least 80) at slow_cold_fast_passives g50=1.0
    row phase_margin_g50, met on the schematic: 67.5092 deg (at least 55) at slow_cold_fast_passives g50=1.0
    row cmfb_phase_margin_g50, met on the schematic: 68.4438 deg (at least 55) at slow_cold_fast_passives g50=1.0
    row loop_gain_swing_g50, met on the schematic: 84.8433 dB (at least 80) at slow_cold_fast_passives g50=1.0
    Not a sign-off. Schematic of bias, clkgen, trim_dac, gain_select; runs in build/crossings/loop_slow_cold_fast_passives_g50/spec
    exit status 0

trim bench at slow_cold_fast_passives, 8 samples
------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner slow_cold_fast_passives --samples 8 --out build/crossings/trim_slow_cold_fast_passives

::

    trim slow_cold_fast_passives mismatch: offset_uv=6.4824..92.436(sigma 30.3), offset_untrimmed_uv=56.973..448(sigma 161), ripple_mvpp=0.21225..0.88578(sigma 0.253), offset_duty_uv=6.779..92.707(sigma 30.1), offset_g50_uv=8.6592..77.124(sigma 24), offset_g50_signed_uv=-17.198..77.124(sigma 30.5), ripple_g50_mvpp=0.43411..1.7207(sigma 0.501), offset_duty_g50_model_uv=9.5012..77.416(sigma 23.8), dac_range_uv=1732.3..1971.5(sigma 73.6), dac_step_uv=54.993..62.587(sigma 2.34), dac_step_trim_uv=53.398..59.92(sigma 1.98), model_residual_uv=-17.648..27.09(sigma 18.3), offset_signed_uv=-18.083..92.436(sigma 37.3), untrimmed_trim_uv=-458.21..402(sigma 266), drift_uv=-30.968..89.461(sigma 35.5), scale=1.2687..1.2721(sigma 0.00118), code=25..40(sigma 4.81), dnl_worst_steps=0.10294..0.40914(sigma 0.118), code_margin=23..31(sigma 2.92), ripple_code=30..48(sigma 6.16), ripple_code_margin=15..31(sigma 5.69), chopped_untrimmed_uv=80.945..3661.4(sigma 1.25e+03), chopped_untrimmed_signed_uv=-3661.4..583.72(sigma 1.45e+03), chopped_model_uv=-111.48..94.273(sigma 82), chopped_trim_uv=-94.112..84.506(sigma 60.8), chopped_drift_uv=-88.453..138.62(sigma 91.5), chopped_drift_pct=2.4493..36.094(sigma 11.1), ripple_code_model=29..48(sigma 6.35), chopped_residual_uv=7.5087..223.12(sigma 77.2), chopped_residual_signed_uv=-105.87..223.12(sigma 116) and 3 more
    row offset, met on the schematic: 92.4363 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 6.4824 to 92.436
    row offset_untrimmed, measured on the schematic: 410.729 uV (no limit) at slow_cold_fast_passives sample 1; 8 values from 56.973 to 448
    row ripple, met on the schematic: 0.885779 mV (at most 10) at slow_cold_fast_passives sample 2; 8 values from 0.21225 to 0.88578
    row offset_duty, met on the schematic: 92.7073 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 6.779 to 92.707
    row dac_range, met on the schematic: 1732.29 uV (at least 1000) at slow_cold_fast_passives sample 3; 8 values from 1732.3 to 1971.5
    row trim_code_margin, met on the schematic: 23 codes (at least 1) at slow_cold_fast_passives sample 5; 8 values from 23 to 31
    row ripple_code_margin, met on the schematic: 15 codes (at least 1) at slow_cold_fast_passives sample 7; 8 values from 15 to 31
    row ripple_dac_range, met on the schematic: 7299.61 uV (at least 6000) at slow_cold_fast_passives sample 6; 8 values from 7299.6 to 7719.5
    row ripple_dac_step, missed on the schematic: 245.064 uV (at most 200) at slow_cold_fast_passives sample 8; 8 values from 231.73 to 245.06, 8 outside
    row offset_g50, met on the schematic: 77.1238 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 8.6592 to 77.124
    row offset_duty_g50, met on the schematic: 77.4158 uV (at most 150) at slow_cold_fast_passives sample 6; 8 values from 9.5012 to 77.416
    row ripple_g50, met on the schematic: 1.72068 mV (at most 10) at slow_cold_fast_passives sample 2; 8 values from 0.43411 to 1.7207
    Not a sign-off. Schematic of bias, trim_dac, clkgen, gain_select; runs in build/crossings/trim_slow_cold_fast_passives/spec
    exit status 1

trim bench at typical, vdd=1.89 vcm=0.8, 8 samples
--------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.89 --at vcm=0.8 --samples 8 --out build/crossings/trim_vdd_high_cm_low

::

    trim typical vcm=0.8 vdd=1.89 mismatch: offset_uv=0.96211..17.986(sigma 5.64), offset_untrimmed_uv=43.224..487.75(sigma 169), ripple_mvpp=0.10745..0.296(sigma 0.072), offset_duty_uv=1.761..17.592(sigma 5.43), offset_g50_uv=0.25407..20.683(sigma 7.55), offset_g50_signed_uv=-20.683..17.455(sigma 11.6), ripple_g50_mvpp=0.1985..0.55728(sigma 0.138), offset_duty_g50_model_uv=1.1514..21.053(sigma 7.47), dac_range_uv=1709.4..1940.3(sigma 69.8), dac_step_uv=54.266..61.596(sigma 2.21), dac_step_trim_uv=53.169..60.386(sigma 2.19), model_residual_uv=-25.279..21.11(sigma 16.4), offset_signed_uv=-17.986..15.529(sigma 11.6), untrimmed_trim_uv=-495.81..421.07(sigma 287), drift_uv=-28.143..41.411(sigma 19.9), scale=1.2982..1.3017(sigma 0.00121), code=24..40(sigma 5.09), dnl_worst_steps=0.10536..0.41405(sigma 0.119), code_margin=23..31(sigma 3.07), ripple_code=30..48(sigma 6.08), ripple_code_margin=15..31(sigma 5.6), chopped_untrimmed_uv=47.386..3692.9(sigma 1.27e+03), chopped_untrimmed_signed_uv=-3692.9..550.53(sigma 1.45e+03), chopped_model_uv=-53.872..115.17(sigma 52.6), chopped_trim_uv=-75.744..107.21(sigma 52.6), chopped_drift_uv=-75.086..73.931(sigma 57.5), chopped_drift_pct=1.3111..31.232(sigma 10), ripple_code_model=30..48(sigma 6.08), chopped_residual_uv=9.9043..115.11(sigma 38.4), chopped_residual_signed_uv=-28.758..115.11(sigma 58.3) and 3 more
    row offset, met on the schematic: 17.9861 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 0.96211 to 17.986
    row offset_untrimmed, measured on the schematic: 423.815 uV (no limit) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 43.224 to 487.75
    row ripple, met on the schematic: 0.296 mV (at most 10) at typical vcm=0.8 vdd=1.89 sample 2; 8 values from 0.10745 to 0.296
    row offset_duty, met on the schematic: 17.5923 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 1.761 to 17.592
    row dac_range, met on the schematic: 1709.39 uV (at least 1000) at typical vcm=0.8 vdd=1.89 sample 3; 8 values from 1709.4 to 1940.3
    row trim_code_margin, met on the schematic: 23 codes (at least 1) at typical vcm=0.8 vdd=1.89 sample 5; 8 values from 23 to 31
    row ripple_code_margin, met on the schematic: 15 codes (at least 1) at typical vcm=0.8 vdd=1.89 sample 7; 8 values from 15 to 31
    row ripple_dac_range, met on the schematic: 7132.94 uV (at least 6000) at typical vcm=0.8 vdd=1.89 sample 6; 8 values from 7132.9 to 7573.1
    row ripple_dac_step, missed on the schematic: 240.417 uV (at most 200) at typical vcm=0.8 vdd=1.89 sample 8; 8 values from 226.44 to 240.42, 8 outside
    row offset_g50, met on the schematic: 20.6827 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 0.25407 to 20.683
    row offset_duty_g50, met on the schematic: 21.0532 uV (at most 150) at typical vcm=0.8 vdd=1.89 sample 1; 8 values from 1.1514 to 21.053
    row ripple_g50, met on the schematic: 0.557282 mV (at most 10) at typical vcm=0.8 vdd=1.89 sample 2; 8 values from 0.1985 to 0.55728
    Not a sign-off. Schematic of bias, trim_dac, clkgen, gain_select; runs in build/crossings/trim_vdd_high_cm_low/spec
    exit status 1

trim bench at typical, vdd=1.71 vcm=1.0, 8 samples
--------------------------------------------------

Made by::

    signoff sim build/crossings/crossings.toml trim --corner typical --at vdd=1.71 --at vcm=1.0 --samples 8 --out build/crossings/trim_vdd_low_cm_high

::

    trim typical vcm=1.0 vdd=1.71 mismatch: offset_uv=2.4998..74.044(sigma 22.9), offset_untrimmed_uv=47.294..508.01(sigma 165), ripple_mvpp=0.045946..0.31975(sigma 0.099), offset_duty_uv=2.9314..74.235(sigma 22.6), offset_g50_uv=1.4127..73.524(sigma 23.3), offset_g50_signed_uv=-73.524..36.038(sigma 35.4), ripple_g50_mvpp=0.079514..0.76889(sigma 0.21), offset_duty_g50_model_uv=1.8325..73.678(sigma 23.3), dac_range_uv=1651.9..1877.1(sigma 68.2), dac_step_uv=52.441..59.591(sigma 2.17), dac_step_trim_uv=53.169..60.386(sigma 2.19), model_residual_uv=-25.279..21.11(sigma 16.4), offset_signed_uv=-74.044..37.285(sigma 35.2), untrimmed_trim_uv=-495.81..421.07(sigma 287), drift_uv=-49.107..25.899(sigma 22.1), scale=1.2982..1.3017(sigma 0.00121), code=24..40(sigma 5.09), dnl_worst_steps=0.10536..0.41405(sigma 0.119), code_margin=23..31(sigma 3.07), ripple_code=30..48(sigma 6.08), ripple_code_margin=15..31(sigma 5.6), chopped_untrimmed_uv=47.386..3692.9(sigma 1.27e+03), chopped_untrimmed_signed_uv=-3692.9..550.53(sigma 1.45e+03), chopped_model_uv=-53.872..115.17(sigma 52.6), chopped_trim_uv=-75.744..107.21(sigma 52.6), chopped_drift_uv=-55.938..68.953(sigma 47.1), chopped_drift_pct=1.2411..28.68(sigma 9.27), ripple_code_model=30..48(sigma 6.08), chopped_residual_uv=14.757..120.64(sigma 45.2), chopped_residual_signed_uv=-120.64..118.79(sigma 84.3) and 3 more
    row offset, met on the schematic: 74.0436 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 2.4998 to 74.044
    row offset_untrimmed, measured on the schematic: 418.54 uV (no limit) at typical vcm=1.0 vdd=1.71 sample 1; 8 values from 47.294 to 508.01
    row ripple, met on the schematic: 0.31975 mV (at most 10) at typical vcm=1.0 vdd=1.71 sample 5; 8 values from 0.045946 to 0.31975
    row offset_duty, met on the schematic: 74.235 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 2.9314 to 74.235
    row dac_range, met on the schematic: 1651.88 uV (at least 1000) at typical vcm=1.0 vdd=1.71 sample 3; 8 values from 1651.9 to 1877.1
    row trim_code_margin, met on the schematic: 23 codes (at least 1) at typical vcm=1.0 vdd=1.71 sample 5; 8 values from 23 to 31
    row ripple_code_margin, met on the schematic: 15 codes (at least 1) at typical vcm=1.0 vdd=1.71 sample 7; 8 values from 15 to 31
    row ripple_dac_range, met on the schematic: 7132.94 uV (at least 6000) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 7132.9 to 7573.1
    row ripple_dac_step, missed on the schematic: 240.417 uV (at most 200) at typical vcm=1.0 vdd=1.71 sample 8; 8 values from 226.44 to 240.42, 8 outside
    row offset_g50, met on the schematic: 73.524 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 1.4127 to 73.524
    row offset_duty_g50, met on the schematic: 73.6783 uV (at most 150) at typical vcm=1.0 vdd=1.71 sample 6; 8 values from 1.8325 to 73.678
    row ripple_g50, met on the schematic: 0.768885 mV (at most 10) at typical vcm=1.0 vdd=1.71 sample 5; 8 values from 0.079514 to 0.76889
    Not a sign-off. Schematic of bias, trim_dac, clkgen, gain_select; runs in build/crossings/trim_vdd_low_cm_high/spec
    exit status 1

