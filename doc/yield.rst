Trim yield
==========

Written by records/write.py from the command logs of the runs made by::

    make yield (signoff sim signoff/thumbtrim.toml trim --corner CORNER --samples 24 --out build/yield/CORNER)

slow_cold
---------

24 of 24 samples gave figures, worst offset_uv 78.57 (0 over 150), worst offset_duty_uv 89.24 (0 over 150), worst ripple_mvpp 5.509 (0 over 10), codes 24 to 54 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      24   362.6               28.77     45.27          3.02        1584         50.29       0.5198          5
2      30   81.57               3.471     10.29          1.478       1609         51.08       0.2128          5
3      40   437.9               39.02     44.68          1.576       1505         47.79       0.3562          5
4      46   688                 28.73     30.66          0.3884      1550         49.19       0.06248         5
5      34   128                 10.85     13.73          0.569       1582         50.21       0.4538          5
6      30   96.64               18.12     28.51          1.457       1619         51.4        0.1571          5
7      32   31.91               11.26     22.15          2.283       1526         48.44       0.2453          5
8      54   1016                52.58     65.3           2.604       1505         47.77       0.3145          5
9      44   612.3               17.69     29.02          2.275       1588         50.41       0.0393          5
10     30   104.6               44.03     44.71          0.1646      1653         52.49       0.5442          5
11     25   347.2               17.07     44.55          5.509       1582         50.21       0.1129          5
12     33   97.11               17.24     23.32          1.177       1667         52.91       0.123           5
13     24   373.5               0.5889    1.404          0.2854      1592         50.54       0.2152          5
14     45   605.7               27.7      32.58          1.029       1500         47.61       0.2765          5
15     29   135.1               19.62     21.03          0.3225      1466         46.52       0.168           5
16     39   304.2               78.57     89.24          2.21        1610         51.1        0.08573         5
17     39   400.5               33.94     44.57          2.361       1564         49.64       0.4825          5
18     26   219.3               23.51     24.85          0.2212      1391         44.15       0.1111          5
19     30   79.7                11.34     15.22          0.8336      1488         47.23       0.3753          5
20     25   284                 17.11     23.71          1.51        1331         42.25       0.2101          5
21     30   80.13               8.105     10.44          0.5461      1569         49.82       0.326           5
22     34   135.4               14.4      28.85          2.856       1532         48.64       0.07458         5
23     37   238.8               7.572     18.17          2.362       1439         45.69       0.2923          5
24     28   208.9               36.86     43.42          1.466       1477         46.9        0.4529          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

slow_cold_high_cm
-----------------

24 of 24 samples gave figures, worst offset_uv 106.5 (0 over 150), worst offset_duty_uv 107.4 (0 over 150), worst ripple_mvpp 5.748 (0 over 10), codes 24 to 54 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      24   395                 18.29     34             3.129       1524         48.4        0.5198          5
2      30   71.17               3.811     10.86          1.553       1548         49.16       0.2128          5
3      40   391                 7.197     15.54          1.61        1449         46.01       0.3562          5
4      46   747.1               56.68     58.83          0.4199      1492         47.38       0.06248         5
5      34   101                 32.51     35.69          0.5943      1523         48.33       0.4538          5
6      30   73.7                1.537     9.198          1.531       1559         49.49       0.1571          5
7      32   8.624               28.67     40.05          2.367       1468         46.61       0.2453          5
8      54   959.8               68.65     83.79          2.73        1450         46.04       0.3145          5
9      44   606.2               0.1174    13.6           2.372       1529         48.53       0.0393          5
10     30   48.16               106.5     107.4          0.2176      1593         50.57       0.5442          5
11     25   306.8               11.12     39.67          5.748       1523         48.34       0.1129          5
12     33   53.55               23.21     29.7           1.225       1605         50.97       0.123           5
13     24   377                 16.9      17.18          0.3192      1532         48.65       0.2152          5
14     45   609.4               0.005563  5.109          1.098       1444         45.83       0.2765          5
15     29   87.03               24        25.31          0.3073      1409         44.74       0.168           5
16     39   376                 7.682     19.78          2.273       1550         49.2        0.08573         5
17     39   344.1               8.56      21.02          2.447       1504         47.75       0.4825          5
18     26   202.8               30.94     32.1           0.2282      1338         42.47       0.1111          5
19     30   125.1               59.75     64.21          0.911       1434         45.53       0.3753          5
20     25   234.1               22.69     29.86          1.601       1279         40.61       0.2101          5
21     30   92.41               22.84     25.42          0.5397      1509         47.91       0.326           5
22     34   138.3               21.48     33.89          2.979       1474         46.81       0.07458         5
23     37   257.6               20.85     36.22          2.53        1385         43.95       0.2923          5
24     28   171.8               6.755     13.82          1.563       1421         45.12       0.4529          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

fast_hot
--------

24 of 24 samples gave figures, worst offset_uv 47.72 (0 over 150), worst offset_duty_uv 59.65 (0 over 150), worst ripple_mvpp 13.82 (1 over 10), codes 25 to 50 (0 at an end of the range).

====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
sample code offset_untrimmed_uv offset_uv offset_duty_uv ripple_mvpp dac_range_uv dac_step_uv dnl_worst_steps transients
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========
1      25   329.7               14.88     27.78          7.431       1625         51.57       0.4593          5
2      30   91.44               11.56     18.28          3.738       1658         52.63       0.1924          5
3      39   329.4               41.88     49.06          3.966       1567         49.74       0.3742          5
4      44   612.9               26.17     28.06          1.068       1609         51.09       0.07835         5
5      33   104.2               20.26     23.09          1.536       1632         51.81       0.4088          5
6      30   53.27               26.3      33.16          3.865       1656         52.58       0.1557          5
7      32   19.72               3.322     13.05          5.583       1595         50.64       0.1971          5
8      50   889.8               36.68     48.57          6.655       1589         50.45       0.346           5
9      42   532.7               14.14     25.03          5.728       1642         52.12       0.01699         5
10     29   109.9               14.97     15.7           0.5668      1678         53.26       0.5386          5
11     26   263.9               21.79     56.39          13.82       1635         51.9        0.1039          5
12     33   84.38               3.625     9.075          2.992       1692         53.7        0.09391         5
13     25   335.6               1.854     3.291          0.8289      1633         51.85       0.1652          5
14     43   538.4               28.97     33.41          2.544       1571         49.87       0.2294          5
15     29   87.71               36.89     37.87          0.6386      1578         50.1        0.1755          5
16     38   334.6               2.93      12.5           5.428       1647         52.29       0.07932         5
17     38   282.1               47.72     59.65          5.971       1616         51.3        0.4501          5
18     27   199.7               14.13     15.04          0.5235      1499         47.6        0.1097          5
19     31   45.01               21.95     26.02          2.357       1587         50.37       0.345           5
20     27   223.9               19.38     25.44          3.683       1464         46.48       0.2286          5
21     31   33.18               7.472     9.515          1.205       1626         51.61       0.2746          5
22     33   85.25               9.213     22.41          7.231       1581         50.19       0.07427         5
23     35   191.4               22.92     32.83          5.895       1521         48.3        0.2627          5
24     28   175.5               5.404     11.86          3.674       1580         50.16       0.4057          5
====== ==== =================== ========= ============== =========== ============ =========== =============== ==========

