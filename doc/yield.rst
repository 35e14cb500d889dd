Trim yield
==========

Written by records/write.py from the command logs of the runs made by::

    signoff sim signoff/thumbtrim.toml trim --corner CORNER --samples 24 -j 4 --out build/yield/CORNER

The runs used the circuits and trim bench of commit 77b2440, with the ota's extracted netlist and the bias, trim DAC, clock generator and passives schematic.

slow_cold
---------

24 of 24 samples gave figures, worst offset_uv 92.71 (0 over 150), worst offset_duty_uv 100.6 (0 over 150), worst ripple_mvpp 3.578 (0 over 10), codes 10 to 63 (1 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      30   72.25               30.07     34.67          0.742       1805         57.3        0.4658          5
2      22   616.9               29.9      39.92          1.568       1945         61.74       0.1944          5
3      28   155.1               30.09     34.29          0.6496      1729         54.88       0.3762          5
4      17   922.9               92.71     100.6          1.44        1794         56.96       0.07914         5
5      43   601.9               51.21     56.92          0.9162      1774         56.33       0.4117          5
6      10   1245                20.46     22.3           0.2773      1797         57.05       0.1573          5
7      44   766.5               47.92     70.17          3.499       1834         58.23       0.1993          5
8      17   814.4               0.5499    6.729          0.9504      1759         55.84       0.3493          5
9      37   377.3               28.09     45.69          2.521       1998         63.41       0.01715         5
10     38   446.2               27.74     34.3           0.9177      2083         66.12       0.5381          5
11     32   6.702               26.3      34.98          1.339       1855         58.87       0.105           5
12     30   88.34               0.5987    5.131          0.709       1835         58.26       0.0939          5
13     21   584.9               21.76     41.32          3.229       1837         58.31       0.166           5
14     40   485.3               2.336     12.31          1.507       1833         58.2        0.2335          5
15     37   272.5               27.29     49.11          3.578       1768         56.12       0.177           5
16     25   424.2               35.19     41.25          1.383       1904         60.44       0.08065         5
17     46   807.5               14.82     33.62          2.981       1820         57.77       0.4546          5
18     47   718.9               63.92     65.72          0.261       1595         50.64       0.1109          5
19     54   1249                4.552     12.08          1.218       1736         55.11       0.3472          5
20     20   610                 11.61     22.4           1.688       1659         52.65       0.2312          5
21     49   952.3               43.28     48.24          0.8006      1814         57.58       0.2771          5
22     39   401                 6.82      15.13          1.288       1716         54.47       0.07501         5
23     24   408.7               2.356     8.966          1.013       1752         55.62       0.2658          5
24     63   1821                47.45     50.03          0.108       1774         56.31       0.4107          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

slow_cold_high_cm
-----------------

24 of 24 samples gave figures, worst offset_uv 146 (0 over 150), worst offset_duty_uv 153.9 (1 over 150), worst ripple_mvpp 3.755 (0 over 10), codes 10 to 63 (1 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      30   18.13               79.5      93.76          0.8123      1722         54.67       0.4658          5
2      22   565.6               5.362     15.47          1.688       1856         58.92       0.1944          5
3      28   168                 8.804     14.22          0.7006      1650         52.38       0.3762          5
4      17   774.9               17.39     27.02          1.483       1712         54.36       0.07914         5
5      43   643.8               20.81     27.15          0.9958      1693         53.74       0.4117          5
6      10   1053                114.1     114.4          0.2396      1714         54.41       0.1573          5
7      44   675                 10.88     32.24          3.651       1751         55.58       0.1993          5
8      17   716.7               61.09     67.48          0.9693      1679         53.29       0.3493          5
9      37   311.5               21.97     40.86          2.649       1908         60.56       0.01715         5
10     38   361.7               37.96     44.69          0.9285      1988         63.13       0.5381          5
11     32   36.98               5.473     14.87          1.415       1770         56.2        0.105           5
12     30   31.96               51.79     57.16          0.8225      1752         55.62       0.0939          5
13     21   542.8               35.82     56.67          3.352       1752         55.62       0.166           5
14     40   445.9               15.18     25.5           1.522       1750         55.56       0.2335          5
15     37   312                 25.99     49.58          3.755       1686         53.53       0.177           5
16     25   323.5               47.75     56.97          1.407       1817         57.68       0.08065         5
17     46   760.8               23.91     44.13          3.131       1737         55.14       0.4546          5
18     47   743.8               2.385     4.401          0.2421      1521         48.27       0.1109          5
19     54   1041                146       153.9          1.268       1656         52.56       0.3472          5
20     20   573.2               2.383     15.29          1.781       1582         50.23       0.2312          5
21     49   914.8               34.72     40.72          0.9173      1730         54.91       0.2771          5
22     39   383.5               5.878     14.82          1.356       1638         51.99       0.07501         5
23     24   367.1               25.05     31.85          1.006       1672         53.07       0.2658          5
24     63   1731                39.06     41.54          0.08945     1692         53.7        0.4107          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

fast_hot
--------

24 of 24 samples gave figures, worst offset_uv 62.34 (0 over 150), worst offset_duty_uv 70.35 (0 over 150), worst ripple_mvpp 9.411 (0 over 10), codes 14 to 58 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      30   96.84               4.381     6.934          2.156       1721         54.65       0.4611          5
2      24   434.8               3.579     12.92          4.442       1826         57.97       0.1924          5
3      29   114.4               12.26     16.11          1.731       1675         53.18       0.3723          5
4      19   626                 62.34     70.35          3.673       1734         55.03       0.07833         5
5      40   499.2               29.66     35.35          2.603       1722         54.66       0.4076          5
6      14   941.1               25.25     25.96          0.403       1735         55.07       0.1558          5
7      42   576.3               1.857     26.68          9.106       1744         55.36       0.1974          5
8      19   651                 29.14     34.26          2.311       1712         54.35       0.3459          5
9      37   307.9               16.23     28.66          7.069       1855         58.87       0.01698         5
10     37   345.9               27.35     32.37          2.216       1892         60.05       0.5383          5
11     32   43.45               13.1      21.36          3.658       1768         56.13       0.1039          5
12     30   96.05               11.65     16.83          2.039       1767         56.11       0.09315         5
13     23   485.9               17.44     34.76          8.146       1752         55.61       0.1647          5
14     38   393.9               37.79     43.29          3.541       1746         55.43       0.2279          5
15     36   262.8               19.8      39.99          9.411       1739         55.21       0.1752          5
16     26   321.8               8.618     15.85          3.269       1791         56.85       0.07985         5
17     44   696.1               14.96     32.08          7.753       1741         55.28       0.4499          5
18     44   613.9               22.23     23.36          0.5569      1602         50.85       0.1098          5
19     50   985                 23.25     25.4           3.145       1707         54.2        0.3456          5
20     22   471.8               19.81     28.54          3.948       1642         52.13       0.2288          5
21     45   744.1               11.29     15.54          2.431       1746         55.43       0.2744          5
22     38   319.6               22.93     30.63          3.458       1669         52.97       0.07426         5
23     25   341.8               2.575     8.887          2.353       1684         53.46       0.2632          5
24     58   1442                15.13     15.32          0.2502      1730         54.92       0.4011          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

