.. ---------------------------------------------------------------------------
.. mismatch.rst  channel under mismatch, written by scripts/mismatch.py
.. ---------------------------------------------------------------------------

Mismatch record
===============

The benches below were run on the schematic with 30 fixed-seed mismatch samples (`make mismatch`, outside CI). The sign-off rows of the same names judge every sample; this record adds the mean, the sigma and the mean plus and minus three sigma against each limit.

1 Summary
---------

The table below gives the statistics of each figure.

============  =========  ====================  ======  =======  ==============  ==============  ======  =======  ============  ========
Bench         Corner     Figure                Mean    Sigma    Mean - 3 sigma  Mean + 3 sigma  Lowest  Highest  Limit         3 sigma
============  =========  ====================  ======  =======  ==============  ==============  ======  =======  ============  ========
channel       tt         held_ratio            0.9809  0.00796  0.957           1.005           0.9641  0.9969   0.95 to 1.05  inside
channel       tt         rest_v (V)            0.2894  0.00636  0.2703          0.3085          0.2792  0.3048   at least 0.2  inside
channel       tt         full_scale_top_v (V)  0.5252  0.00645  0.5058          0.5445          0.5157  0.5433   at most 1     inside
channel       tt         shaper_gain           1.493   0.0126   1.456           1.531           1.464   1.518    none          no limit
channel       slow_cold  rest_v (V)            0.2692  0.00679  0.2489          0.2896          0.2582  0.2863   at least 0.2  inside
channel       slow_cold  full_scale_top_v (V)  0.4822  0.00677  0.4618          0.5025          0.4724  0.5018   at most 1     inside
mismatch      tt         step_1k_mv (mV)       2.015   0.0395   1.897           2.134           1.929   2.106    at least 0    inside
mismatch      tt         step_100k_mv (mV)     239.9   1.93     234.2           245.7           235.8   244      none          no limit
mismatch      slow_cold  step_1k_mv (mV)       1.891   0.0306   1.8             1.983           1.804   1.939    at least 0    inside
mismatch      slow_cold  step_100k_mv (mV)     216.9   2.09     210.6           223.1           212.3   221      none          no limit
peaking_ends  slow       tp_short_us (us)      1.403   0.00734  1.381           1.425           1.392   1.423    at most 1.5   inside
peaking_ends  fast       tp_long_us (us)       34.32   0.418    33.06           35.57           33.54   35.08    at least 30   inside
============  =========  ====================  ======  =======  ==============  ==============  ======  =======  ============  ========

The figures mean the following.

- ``full_scale_top_v``: rest level plus the 100,000 e- step
- ``held_ratio``: held step for 20,000 e- at code 8 over G0 Q
- ``rest_v``: released rest level at out
- ``shaper_gain``: shaper peak over CSA step
- ``step_100k_mv``: held step for 100,000 e- at code 8
- ``step_1k_mv``: held step for 1,000 e- at code 8
- ``tp_long_us``: peaking time at code 1
- ``tp_short_us``: peaking time at code 63

2 Samples
---------

channel at tt
-------------

The table below lists every sample of the channel bench at tt.

======  ==========  =======  ================  ===========
Sample  held_ratio  rest_v   full_scale_top_v  shaper_gain
======  ==========  =======  ================  ===========
1       0.97724     0.29     0.52485           1.4893
2       0.98189     0.29624  0.53221           1.492
3       0.96412     0.30481  0.53652           1.4638
4       0.9783      0.28624  0.52135           1.4908
5       0.97508     0.28884  0.52317           1.4823
6       0.97258     0.29539  0.52913           1.4818
7       0.97325     0.28871  0.52261           1.4816
8       0.98173     0.28281  0.51875           1.4952
9       0.9862      0.28227  0.51928           1.5012
10      0.97141     0.29108  0.52453           1.4776
11      0.99178     0.28757  0.52592           1.5096
12      0.98916     0.28429  0.52201           1.5083
13      0.99476     0.30424  0.54331           1.5157
14      0.97892     0.28968  0.52494           1.4919
15      0.97494     0.29583  0.53013           1.4848
16      0.9969      0.28517  0.52475           1.5179
17      0.98472     0.29342  0.53007           1.4988
18      0.98176     0.28534  0.52128           1.4934
19      0.98484     0.27918  0.51586           1.4992
20      0.96413     0.28402  0.51573           1.4689
21      0.98801     0.28789  0.52534           1.504
22      0.98605     0.28643  0.52341           1.5017
23      0.98893     0.29853  0.53619           1.5057
24      0.98584     0.29366  0.53059           1.5018
25      0.97412     0.29189  0.526             1.4835
26      0.98091     0.29336  0.5291            1.4927
27      0.98113     0.28251  0.5183            1.4938
28      0.97962     0.28196  0.51739           1.493
29      0.98413     0.28772  0.52423           1.4987
30      0.97422     0.2838   0.51793           1.4828
======  ==========  =======  ================  ===========

channel at slow_cold
--------------------

The table below lists every sample of the channel bench at slow_cold.

======  =======  ================
Sample  rest_v   full_scale_top_v
======  =======  ================
1       0.26915  0.48124
2       0.27652  0.48935
3       0.28631  0.49443
4       0.26657  0.47884
5       0.26814  0.47954
6       0.27555  0.48612
7       0.26747  0.47849
8       0.26303  0.47614
9       0.26256  0.47679
10      0.27126  0.4815
11      0.26762  0.48325
12      0.26394  0.47918
13      0.28561  0.50176
14      0.26919  0.48164
15      0.27508  0.48647
16      0.26495  0.48232
17      0.27391  0.48765
18      0.26487  0.47819
19      0.25822  0.47243
20      0.26383  0.47242
21      0.26817  0.48288
22      0.26562  0.4799
23      0.27872  0.49365
24      0.274    0.48822
25      0.27255  0.48364
26      0.27205  0.48529
27      0.26164  0.47465
28      0.26147  0.4743
29      0.2663   0.4802
30      0.26284  0.47456
======  =======  ================

mismatch at tt
--------------

The table below lists every sample of the mismatch bench at tt.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       2.062       238.91
2       1.9789      239.46
3       1.929       236.29
4       1.9923      238.92
5       1.9683      238.76
6       1.93        238.99
7       2.024       238.03
8       2.0322      239.56
9       2.0536      240.85
10      2.0028      237.78
11      2.0225      242.65
12      2.0624      241.35
13      1.9806      244
14      1.9859      239.14
15      2.0031      239.34
16      2.0355      242.89
17      1.991       240.9
18      2.0094      239.61
19      2.1056      240.78
20      1.9992      235.83
21      2.0487      241.67
22      2.0369      241.55
23      2.0084      242.72
24      2.0049      241.94
25      2.0072      237.77
26      2.0539      239.93
27      2.0629      240.27
28      2.024       238.87
29      2.0556      240.91
30      1.9823      238.55
======  ==========  ============

mismatch at slow_cold
---------------------

The table below lists every sample of the mismatch bench at slow_cold.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       1.9073      215.71
2       1.8615      216.12
3       1.8044      212.91
4       1.883       215.7
5       1.8697      215.55
6       1.8347      215.58
7       1.8853      215.23
8       1.8992      216.37
9       1.9197      217.7
10      1.8639      214.32
11      1.9022      219.73
12      1.9289      218.51
13      1.8629      221.03
14      1.8815      216.19
15      1.8696      216.3
16      1.9382      220.42
17      1.8829      217.66
18      1.905       216.45
19      1.9387      217.94
20      1.8601      212.35
21      1.9227      218.74
22      1.9123      218.54
23      1.8939      219.82
24      1.8987      218.91
25      1.8755      214.34
26      1.9153      217.02
27      1.9199      217.11
28      1.9048      215.77
29      1.9212      218.25
30      1.8777      215.56
======  ==========  ============

peaking_ends at slow
--------------------

The table below lists every sample of the peaking_ends bench at slow.

======  ===========
Sample  tp_short_us
======  ===========
1       1.4021
2       1.3942
3       1.3932
4       1.4128
5       1.3938
6       1.3996
7       1.3968
8       1.4021
9       1.4048
10      1.4064
11      1.4153
12      1.3994
13      1.4011
14      1.3961
15      1.4129
16      1.4016
17      1.4084
18      1.3981
19      1.4055
20      1.3954
21      1.4085
22      1.4227
23      1.4097
24      1.4011
25      1.4005
26      1.4106
27      1.3984
28      1.399
29      1.4066
30      1.3919
======  ===========

peaking_ends at fast
--------------------

The table below lists every sample of the peaking_ends bench at fast.

======  ==========
Sample  tp_long_us
======  ==========
1       33.695
2       34.111
3       33.542
4       35.062
5       33.706
6       34.291
7       34.036
8       34.421
9       34.66
10      34.335
11      34.699
12      34.696
13      34.311
14      34.224
15      35.083
16      34.519
17      34.658
18      34.153
19      34.187
20      33.954
21      34.82
22      34.84
23      34.745
24      34.303
25      34.228
26      34.369
27      33.718
28      34.016
29      34.495
30      33.631
======  ==========
