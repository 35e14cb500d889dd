Trim yield
==========

Written by records/write.py from the command logs of the runs made by::

    signoff sim signoff/thumbtrim.toml trim --corner CORNER --samples 24 -j 4 --out build/yield/CORNER

The runs used commit 6e8227a's circuits and benches, with the ota extracted.

slow_cold
---------

24 of 24 samples gave figures, worst offset_uv 89.63 (0 over 150), worst offset_duty_uv 90.54 (0 over 150), worst ripple_mvpp 0.2802 (0 over 10), worst offset_g50_uv 80.7 (0 over 150), worst offset_duty_g50_model_uv 81.87 (0 over 150), worst ripple_g50_mvpp 0.5317 (0 over 10), codes 23 to 41 (0 at an end of the range), ripple codes 17 to 49 (0 at an end of the range).

====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
sample code ripple_code offset_untrimmed_uv offset_uv offset_duty_uv chopped_untrimmed_uv chopped_residual_uv ripple_mvpp dac_range_uv ripple_dac_step_uv dnl_worst_steps offset_g50_uv offset_duty_g50_model_uv ripple_g50_mvpp transients
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
1      24   44          469.3               11.89     13.48          2633                 181.7               0.2767      1890         224.9              0.2184          7.86          9.344                    0.517           6
2      34   42          180.2               3.063     3.546          2373                 70.85               0.1481      2027         227.9              0.2347          4.813         5.392                    0.2661          6
3      38   35          372                 11.8      11.81          703.3                4.751               0.08886     1746         224.8              0.1414          8.804         8.843                    0.1529          6
4      35   38          190                 0.4295    0.8774         1415                 47.3                0.1313      1804         226.9              0.414           0.1451        0.5323                   0.2335          6
5      41   35          545.6               30.85     33.41          599.4                98.6                0.1826      1897         223                0.3121          20.62         21.43                    0.3415          6
6      32   30          28.7                57.07     57.54          524                  57.28               0.0923      1840         214.5              0.1043          45.24         45.71                    0.1782          6
7      30   49          85.58               8.378     9.2            3734                 90.61               0.1633      1861         215.6              0.1417          11.83         12.57                    0.3039          6
8      29   32          94                  35.55     36.36          32.26                29.52               0.1188      1776         228                0.4003          28.96         29.2                     0.2044          6
9      31   45          33.36               3.45      4.805          3118                 198.1               0.2802      1942         235.4              0.1599          0.586         2.206                    0.5127          6
10     33   32          69.43               32.18     33.88          75.93                167.5               0.2456      2102         230.8              0.09233         28.56         29.93                    0.4555          6
11     28   28          197.4               24.07     24.9           966.9                100.3               0.1499      1929         229.6              0.1636          22.93         23.75                    0.2887          6
12     30   31          76.42               24.04     24.8           165.8                93.01               0.1468      1913         220.6              0.2879          20.4          21.16                    0.2822          6
13     34   19          119.4               28.04     29.54          2926                 178.8               0.2561      1913         224.2              0.07024         32.59         34.06                    0.4968          6
14     24   34          435.3               11.52     11.68          498.1                23.38               0.0959      1772         221.4              0.2479          12.35         12.54                    0.1755          6
15     41   25          506.7               46.1      47.22          1438                 159.1               0.2543      1805         215.8              0.1327          37.17         38.47                    0.5317          6
16     29   35          149                 10.31     11.09          739.7                80.89               0.09914     1856         214.1              0.1578          5.167         5.83                     0.1947          6
17     32   32          57.89               17.05     17.97          94.81                92.32               0.1647      1856         222.2              0.4619          20.29         21.04                    0.3051          6
18     41   40          503.9               1.951     2.51           1840                 59.88               0.1491      1682         224.8              0.3288          4.056         4.545                    0.2684          6
19     23   41          485                 7.864     7.885          2094                 3.756               0.1032      1745         221.4              0.1877          5.384         5.415                    0.1867          6
20     30   28          83.69               5.273     5.68           844.8                43.89               0.1269      1619         212.6              0.4068          3.213         3.572                    0.2306          6
21     37   17          234.1               89.63     90.54          3511                 143.9               0.1685      1958         231.6              0.385           80.7          81.87                    0.3254          6
22     29   27          181.3               33        33.33          1127                 41.87               0.12        1795         217.9              0.205           33.54         33.89                    0.2221          6
23     28   22          219.1               18.5      19.81          2095                 152.5               0.1969      1748         218.9              0.2805          19.96         21.2                     0.3832          6
24     25   33          412.9               61.5      61.8           235.5                39.26               0.1034      1677         202                0.08672         57.98         58.3                     0.1943          6
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========

slow_cold_high_cm
-----------------

24 of 24 samples gave figures, worst offset_uv 54.78 (0 over 150), worst offset_duty_uv 55.63 (0 over 150), worst ripple_mvpp 0.2631 (0 over 10), worst offset_g50_uv 60.32 (0 over 150), worst offset_duty_g50_model_uv 61.11 (0 over 150), worst ripple_g50_mvpp 0.4933 (0 over 10), codes 23 to 41 (0 at an end of the range), ripple codes 17 to 49 (0 at an end of the range).

====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
sample code ripple_code offset_untrimmed_uv offset_uv offset_duty_uv chopped_untrimmed_uv chopped_residual_uv ripple_mvpp dac_range_uv ripple_dac_step_uv dnl_worst_steps offset_g50_uv offset_duty_g50_model_uv ripple_g50_mvpp transients
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
1      24   44          470.9               35.43     36.13          2633                 71.34               0.1565      1802         224.9              0.2184          30.69         31.27                    0.2863          6
2      34   42          189.6               20.55     21.19          2373                 73.49               0.1511      1935         227.9              0.2347          26.86         27.46                    0.2948          6
3      38   35          323.3               20.26     20.71          703.3                43.55               0.1243      1665         224.8              0.1414          12.63         12.99                    0.2214          6
4      35   38          192.9               11.25     11.87          1415                 71.08               0.09313     1720         226.9              0.414           15.66         16.24                    0.184           6
5      41   35          581.7               31.54     33             599.4                99.37               0.1875      1811         223                0.3121          44.02         44.84                    0.359           6
6      32   30          58.52               31.48     31.53          524                  10.27               0.09261     1754         214.5              0.1043          33.45         33.53                    0.168           6
7      30   49          115.2               25.51     26.56          3734                 61.85               0.06865     1776         215.6              0.1417          14.75         15.26                    0.1388          6
8      29   32          116.9               6.66      5.942          32.26                131.9               0.2131      1694         228                0.4003          1.625         2.701                    0.3919          6
9      31   45          34.57               0.5463    0.7876         3118                 19.77               0.1314      1854         235.4              0.1599          0.2746        0.4363                   0.2334          6
10     33   32          84.03               12.99     13.76          75.93                77.92               0.1463      2007         230.8              0.09233         22.92         23.55                    0.2644          6
11     28   28          205.7               5.646     6.02           966.9                59.77               0.1111      1841         229.6              0.1636          11.93         12.41                    0.2283          6
12     30   31          122.7               26.84     27.91          165.8                94.36               0.1538      1825         220.6              0.2879          8.233         9.005                    0.3026          6
13     34   19          103.6               37        37.57          2926                 66.96               0.1625      1824         224.2              0.07024         33.47         34.01                    0.3044          6
14     24   34          380.1               23.99     24.59          498.1                69.15               0.111       1690         221.4              0.2479          22.88         23.45                    0.2102          6
15     41   25          516.5               10.39     11.4           1438                 112.7               0.1836      1721         215.8              0.1327          17.98         18.9                     0.356           6
16     29   35          132.8               0.5864    1.059          739.7                54.46               0.06134     1770         214.1              0.1578          1.134         1.58                     0.1194          6
17     32   32          44.01               5.046     6.618          94.81                163.2               0.2631      1771         222.2              0.4619          16.3          17.63                    0.4933          6
18     41   40          537.2               54.78     55.63          1840                 97.28               0.1925      1604         224.8              0.3288          60.32         61.11                    0.3783          6
19     23   41          469.8               15.06     16.1           2094                 116.5               0.1745      1663         221.4              0.1877          6.952         7.901                    0.3528          6
20     30   28          109                 24.26     24.56          844.8                28.75               0.1121      1543         212.6              0.4068          26.11         26.35                    0.2011          6
21     37   17          308.8               0.2784    0.9054         3511                 72.14               0.1017      1869         231.6              0.385           24.93         25.52                    0.1946          6
22     29   27          143.7               2.178     2.351          1127                 13.16               0.11        1713         217.9              0.205           6.576         6.683                    0.1913          6
23     28   22          217.1               25.84     26.7           2095                 95.67               0.1295      1667         218.9              0.2805          37.43         38.21                    0.2489          6
24     25   33          285                 49.65     49.93          235.5                35.81               0.1014      1597         202                0.08672         55.18         55.47                    0.1799          6
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========

fast_hot
--------

24 of 24 samples gave figures, worst offset_uv 43.78 (0 over 150), worst offset_duty_uv 44.12 (0 over 150), worst ripple_mvpp 0.6259 (0 over 10), worst offset_g50_uv 47.77 (0 over 150), worst offset_duty_g50_model_uv 48.08 (0 over 150), worst ripple_g50_mvpp 1.261 (0 over 10), codes 25 to 40 (0 at an end of the range), ripple codes 19 to 47 (0 at an end of the range).

====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
sample code ripple_code offset_untrimmed_uv offset_uv offset_duty_uv chopped_untrimmed_uv chopped_residual_uv ripple_mvpp dac_range_uv ripple_dac_step_uv dnl_worst_steps offset_g50_uv offset_duty_g50_model_uv ripple_g50_mvpp transients
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========
1      25   42          365.3               6.174     7.147          2546                 123.8               0.3224      1776         251.6              0.2123          10.76         11.68                    0.6457          6
2      34   41          150.4               7.478     8.618          2350                 152.6               0.5487      1865         254.2              0.2285          3.132         4.271                    1.127           6
3      37   35          296.3               3.403     4.02           655.5                79.55               0.3448      1684         251.4              0.143           7.599         8.192                    0.6746          6
4      35   38          172.4               14        14.06          1432                 16.86               0.159       1735         254                0.4137          10.59         10.72                    0.2927          6
5      39   34          436.2               13.93     14.6           576.8                86.08               0.2544      1786         249.5              0.3121          23.96         24.6                     0.4911          6
6      31   30          10.86               38.01     38.2           582.5                30.07               0.2233      1755         241                0.1063          40.98         41.2                     0.4416          6
7      30   47          90.04               2.86      3.555          3644                 106.1               0.2976      1761         241.8              0.1433          4.529         5.321                    0.6121          6
8      30   32          72.48               2.547     3.848          68.53                71.33               0.3445      1721         255.4              0.4002          4.762         5.294                    0.6522          6
9      31   44          3.614               28.75     29.79          3132                 145.3               0.5425      1822         262.3              0.1543          28.9          29.98                    1.116           6
10     33   32          72.62               18.85     19.33          11.26                65.57               0.1981      1904         257                0.09003         24.04         24.53                    0.4098          6
11     29   28          135.3               11.24     12.07          1000                 60.72               0.2313      1807         256.3              0.1579          0.7049        1.158                    0.4635          6
12     31   31          69.6                34.45     35.45          162.2                131.3               0.4693      1812         247.1              0.281           23.18         24.16                    0.9579          6
13     34   21          127.8               11.68     13.11          2903                 164.1               0.6259      1793         250.9              0.07145         8.781         10.01                    1.211           6
14     26   34          284.1               12.24     11.85          494.4                35.63               0.1636      1709         248.4              0.2485          12.57         12.83                    0.2754          6
15     39   26          441.6               24.64     24.9           1413                 57.85               0.2696      1757         242.7              0.1292          22.88         23.32                    0.5451          6
16     29   35          110.4               23.73     25.27          655.2                69.66               0.3209      1761         240.6              0.1589          24.79         25.31                    0.6344          6
17     32   31          32.64               2.484     3.499          133.7                81.55               0.2127      1761         248.7              0.4603          5.177         5.784                    0.4278          6
18     40   39          416.8               29.45     31.01          1840                 161.3               0.6121      1650         251.6              0.3224          24.44         25.64                    1.261           6
19     25   40          357.4               0.9346    1.674          2051                 108.9               0.3959      1712         248.5              0.1818          5.408         6.219                    0.8324          6
20     31   29          51.41               17.67     18.56          788.1                96.86               0.4204      1619         239.2              0.3986          18.91         19.63                    0.8322          6
21     36   19          228.1               22.27     22.92          3412                 93.92               0.4035      1825         258.2              0.3851          4.753         5.455                    0.7832          6
22     29   27          103.4               36.09     36.79          1130                 95.06               0.3638      1711         244.3              0.2041          33.95         34.65                    0.7357          6
23     29   24          146.5               7.232     7.728          2011                 61.14               0.2918      1682         245.4              0.2737          14.4          14.86                    0.5707          6
24     26   33          252.1               43.78     44.12          190.4                41.25               0.2485      1674         228.7              0.08888         47.77         48.08                    0.4803          6
====== ==== =========== =================== ========= ============== ==================== =================== =========== ============ ================== =============== ============= ======================== =============== ==========

