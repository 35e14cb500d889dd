Trim yield with the CMFB sinks on the folding nodes
===================================================

Written by records/write.py from the command logs of the runs made by::

    signoff sim signoff/thumbtrim.toml trim --corner CORNER --samples 24 -j 3 --out build/yield/CORNER

The runs used the circuits of commit d67641a, with the ota extracted, which were not adopted (doc/failures.rst).

slow_cold
---------

24 of 24 samples gave figures, worst offset_uv 63.58 (0 over 150), worst offset_duty_uv 94.68 (0 over 150), worst ripple_mvpp 6.258 (0 over 10), codes 24 to 44 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      36   276.4               7.448     13.41          0.8802      1877         59.58       0.4658          5
2      35   173.6               38.58     78.83          6.258       1890         59.99       0.196           5
3      30   44.64               29.39     30.15          0.2117      1749         55.51       0.3762          5
4      32   43.48               14.57     17.78          0.4849      1790         56.81       0.07911         5
5      31   25.3                16.62     32.47          2.49        1782         56.56       0.414           5
6      25   438.7               63.58     88.95          4.026       1814         57.59       0.1573          5
7      34   120                 22.67     45.95          4.175       1829         58.07       0.1993          5
8      29   142.9               6.064     12.3           0.9289      1778         56.44       0.349           5
9      38   378.4               11.75     32.45          3.065       1895         60.15       0.01722         5
10     25   349.8               30.27     31.71          0.2107      1891         60.03       0.5381          5
11     32   67.34               33.93     40.94          1.058       1874         59.5        0.105           5
12     24   484.7               34.84     47             2.103       1886         59.89       0.09343         5
13     36   249.2               25.39     30.9           0.8226      1972         62.6        0.1665          5
14     40   430.8               38.93     54.25          2.324       1783         56.6        0.2303          5
15     40   443.4               56.6      94.68          5.728       1872         59.41       0.1775          5
16     39   468.1               15.42     16.71          0.206       1901         60.36       0.08065         5
17     27   267.5               10.69     32.34          3.299       1841         58.45       0.4552          5
18     36   199.1               37.67     38.95          0.1161      1662         52.75       0.1109          5
19     34   99.01               37.12     49.53          1.937       1772         56.26       0.3492          5
20     44   582.2               48.43     51.8           0.5857      1607         51.02       0.2312          5
21     31   67.07               37.77     38.16          0.05531     1857         58.96       0.2772          5
22     27   303                 57.2      67.65          1.586       1742         55.31       0.07502         5
23     33   61.21               21.89     36.04          2.181       1771         56.21       0.2658          5
24     36   261.6               0.5618    3.627          0.5313      1722         54.68       0.4107          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

slow_cold_high_cm
-----------------

24 of 24 samples gave figures, worst offset_uv 71.14 (0 over 150), worst offset_duty_uv 78.09 (0 over 150), worst ripple_mvpp 6.489 (0 over 10), codes 24 to 44 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      36   289.9               19.02     27.72          0.9052      1790         56.84       0.4658          5
2      35   166.8               35.56     78.09          6.489       1802         57.2        0.196           5
3      30   51.18               19.46     19.95          0.1264      1669         52.97       0.3762          5
4      32   8.029               19.6      23.24          0.53        1707         54.2        0.07911         5
5      31   25.44               14.53     30.98          2.507       1699         53.92       0.414           5
6      25   325.6               32.05     58.79          4.114       1730         54.91       0.1573          5
7      34   111.6               24.5      53.26          4.266       1744         55.38       0.1993          5
8      29   105.6               24.97     31.11          0.9138      1697         53.86       0.349           5
9      38   388.9               16.27     38.29          3.166       1809         57.44       0.01722         5
10     25   344.9               17.44     19.15          0.2373      1803         57.23       0.5381          5
11     32   56.22               24.33     31.78          1.109       1788         56.77       0.105           5
12     24   409.1               20.13     34.52          2.073       1800         57.15       0.09343         5
13     36   223.7               38.45     44.89          1.008       1883         59.76       0.1665          5
14     40   437.6               10.68     26.46          2.339       1701         54.01       0.2303          5
15     40   477.9               0.756     40.73          5.808       1785         56.67       0.1775          5
16     39   441.7               9.725     10.84          0.1724      1815         57.61       0.08065         5
17     27   265.1               19.95     43.43          3.498       1758         55.8        0.4552          5
18     36   212.9               12.95     14.68          0.1895      1586         50.33       0.1109          5
19     34   98.8                31.08     43.76          2.015       1691         53.67       0.3492          5
20     44   672.3               71.14     74.87          0.6629      1532         48.63       0.2312          5
21     31   55.99               28.03     28.75          0.09186     1772         56.25       0.2772          5
22     27   235.8               1.291     12.45          1.658       1663         52.78       0.07502         5
23     33   79.54               0.2319    15.25          2.22        1690         53.64       0.2658          5
24     36   234.9               14.88     18.63          0.6478      1641         52.1        0.4107          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

fast_hot
--------

24 of 24 samples gave figures, worst offset_uv 39.69 (0 over 150), worst offset_duty_uv 57.35 (0 over 150), worst ripple_mvpp 16.09 (4 over 10), codes 25 to 42 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      35   237.6               30.55     36.05          2.271       1765         56.02       0.4611          5
2      34   168.7               21.44     57.35          16.09       1795         56.99       0.1941          5
3      30   54.25               20.08     20.43          0.2526      1685         53.51       0.3723          5
4      32   15.34               12.4      15.48          1.342       1730         54.91       0.0783          5
5      31   20.1                16.18     29.95          6.018       1726         54.8        0.4098          5
6      27   236.9               9.458     31.58          10.07       1744         55.37       0.1558          5
7      33   87.49               7.439     33.69          10.68       1747         55.47       0.1974          5
8      30   68.46               9.209     13.91          2.094       1723         54.69       0.3455          5
9      37   335.4               20.84     38.69          7.744       1800         57.14       0.01702         5
10     27   255.6               9.17      10.59          0.6216      1794         56.94       0.5329          5
11     32   44.58               14.05     21.66          2.89        1778         56.46       0.1039          5
12     25   331.8               36.6      47.76          4.835       1795         56.97       0.09249         5
13     36   216.6               39.69     47.46          2.989       1825         57.92       0.1649          5
14     39   376                 29.1      43.58          5.787       1719         54.57       0.2279          5
15     38   360.2               6.176     38.37          14.23       1795         56.98       0.1757          5
16     38   364.6               1.912     3.287          0.6349      1788         56.77       0.07985         5
17     28   201.2               7.614     27.45          8.822       1753         55.65       0.4505          5
18     35   177.2               4.512     5.888          0.6248      1640         52.08       0.1098          5
19     34   106.8               27.37     38.26          4.955       1728         54.85       0.3456          5
20     42   514.4               19.3      22.37          1.499       1613         51.21       0.2288          5
21     31   52.38               24.39     25.5           0.4594      1770         56.18       0.2744          5
22     27   208.3               30.29     39.51          4.095       1685         53.49       0.07428         5
23     33   75.56               4.401     16.47          5.446       1695         53.82       0.2632          5
24     35   196.5               1.593     4.915          1.668       1702         54.02       0.4067          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

