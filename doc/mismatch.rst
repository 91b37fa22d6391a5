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
channel       tt         held_ratio            0.98    0.00772  0.9569          1.003           0.9617  0.9926   0.95 to 1.05  inside
channel       tt         rest_v (V)            0.3405  0.00695  0.3196          0.3613          0.3291  0.3586   at least 0.2  inside
channel       tt         full_scale_top_v (V)  0.576   0.00696  0.5551          0.5969          0.5646  0.596    at most 1     inside
channel       tt         shaper_gain           1.491   0.0118   1.455           1.526           1.464   1.513    none          no limit
channel       slow_cold  rest_v (V)            0.3565  0.00701  0.3355          0.3776          0.3445  0.3741   at least 0.2  inside
channel       slow_cold  full_scale_top_v (V)  0.5691  0.00695  0.5483          0.5899          0.5587  0.588    at most 1     inside
mismatch      tt         step_1k_mv (mV)       1.916   0.0376   1.803           2.028           1.832   1.987    at least 0    inside
mismatch      tt         step_100k_mv (mV)     239.3   2.03     233.2           245.3           234.9   242.6    none          no limit
mismatch      slow_cold  step_1k_mv (mV)       1.77    0.0308   1.677           1.862           1.697   1.833    at least 0    inside
mismatch      slow_cold  step_100k_mv (mV)     218.3   2.23     211.6           225             213.7   222      none          no limit
peaking_ends  slow       tp_short_us (us)      1.449   0.00751  1.427           1.472           1.434   1.468    at most 1.5   inside
peaking_ends  fast_hot   tp_long_us (us)       31.79   0.627    29.91           33.67           30.46   33.01    at least 30   outside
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
1       0.98291     0.33768  0.5739            1.4974
2       0.99131     0.34158  0.57981           1.5085
3       0.9768      0.34182  0.57657           1.4853
4       0.98237     0.33532  0.57141           1.4953
5       0.98602     0.33462  0.57159           1.4982
6       0.99084     0.33304  0.57116           1.5061
7       0.97756     0.33987  0.57481           1.488
8       0.97398     0.33692  0.57099           1.4793
9       0.96173     0.35281  0.58394           1.4645
10      0.97109     0.33505  0.56843           1.4778
11      0.97472     0.3444   0.57865           1.4808
12      0.97306     0.33072  0.56457           1.4806
13      0.98264     0.34263  0.57878           1.4919
14      0.99264     0.32906  0.56762           1.5129
15      0.97889     0.34722  0.58247           1.4898
16      0.98578     0.33749  0.5744            1.5004
17      0.98066     0.341    0.57668           1.4905
18      0.97155     0.33519  0.56868           1.4799
19      0.9783      0.34423  0.57934           1.4879
20      0.98135     0.33738  0.57322           1.4902
21      0.97029     0.33548  0.56867           1.4745
22      0.99205     0.34864  0.58706           1.5103
23      0.9878      0.35861  0.59601           1.5032
24      0.98288     0.33303  0.56925           1.4948
25      0.98325     0.35042  0.58672           1.4948
26      0.98054     0.33559  0.57124           1.493
27      0.97239     0.34828  0.58197           1.4786
28      0.98547     0.33529  0.57213           1.4986
29      0.98563     0.34462  0.58149           1.4955
30      0.96679     0.34554  0.57788           1.4715
======  ==========  =======  ================  ===========

channel at slow_cold
--------------------

The table below lists every sample of the channel bench at slow_cold.

======  =======  ================
Sample  rest_v   full_scale_top_v
======  =======  ================
1       0.35423  0.56815
2       0.35928  0.57398
3       0.35712  0.56882
4       0.35142  0.56494
5       0.35085  0.56436
6       0.34876  0.56452
7       0.35689  0.56762
8       0.35359  0.56403
9       0.36901  0.57588
10      0.35012  0.56056
11      0.36034  0.57139
12      0.34743  0.5587
13      0.35928  0.57272
14      0.34454  0.56187
15      0.36226  0.5741
16      0.35332  0.56688
17      0.35623  0.56944
18      0.35189  0.56204
19      0.36072  0.5736
20      0.35328  0.566
21      0.35096  0.56081
22      0.36593  0.58137
23      0.37413  0.58799
24      0.34953  0.5629
25      0.36704  0.58099
26      0.35146  0.56412
27      0.36363  0.5748
28      0.35028  0.56426
29      0.36142  0.57537
30      0.36098  0.57044
======  =======  ================

mismatch at tt
--------------

The table below lists every sample of the mismatch bench at tt.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       1.9304      240.77
2       1.8568      242.17
3       1.9064      238.54
4       1.9673      239.36
5       1.9104      240.02
6       1.9873      241.61
7       1.8318      237.69
8       1.9048      237.53
9       1.8559      234.91
10      1.9091      236.82
11      1.934       237.52
12      1.9215      237.07
13      1.9485      239.18
14      1.9762      242.36
15      1.9218      239.69
16      1.9168      240.74
17      1.9517      240.13
18      1.9245      237.18
19      1.8675      239.57
20      1.9264      240.97
21      1.8797      237.35
22      1.8739      242.62
23      1.8814      242.11
24      1.9583      239.17
25      1.9472      240.46
26      1.9585      238.25
27      1.9165      237.5
28      1.9072      239.85
29      1.8998      240.92
30      1.894       235.8
======  ==========  ============

mismatch at slow_cold
---------------------

The table below lists every sample of the mismatch bench at slow_cold.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       1.7876      220.24
2       1.7256      221.18
3       1.7681      217.49
4       1.8019      218.37
5       1.7625      218.85
6       1.8334      220.66
7       1.6974      216.39
8       1.7492      216.28
9       1.7057      213.68
10      1.7513      215.43
11      1.7816      216.22
12      1.751       215.79
13      1.7894      218.18
14      1.8222      221.97
15      1.7665      219.04
16      1.7649      219.83
17      1.7998      219.41
18      1.7683      216.19
19      1.7368      218.65
20      1.7716      220.38
21      1.7361      216.45
22      1.7572      221.79
23      1.7689      221.44
24      1.798       217.99
25      1.8014      219.91
26      1.7951      217.15
27      1.7939      216.25
28      1.7698      218.8
29      1.7668      220.18
30      1.7642      214.67
======  ==========  ============

peaking_ends at slow
--------------------

The table below lists every sample of the peaking_ends bench at slow.

======  ===========
Sample  tp_short_us
======  ===========
1       1.4553
2       1.4439
3       1.4586
4       1.4507
5       1.4488
6       1.4485
7       1.4432
8       1.4422
9       1.4458
10      1.446
11      1.4458
12      1.4371
13      1.4547
14      1.4548
15      1.4685
16      1.4473
17      1.4519
18      1.4445
19      1.4495
20      1.4433
21      1.4462
22      1.4595
23      1.4563
24      1.4455
25      1.4545
26      1.4547
27      1.4391
28      1.4465
29      1.4602
30      1.4336
======  ===========

peaking_ends at fast_hot
------------------------

The table below lists every sample of the peaking_ends bench at fast_hot.

======  ==========
Sample  tp_long_us
======  ==========
1       31.841
2       32.313
3       32.337
4       32.441
5       32.893
6       32.195
7       32.279
8       31.528
9       30.849
10      31.812
11      32.06
12      31.775
13      32.031
14      32.289
15      31.592
16      31.793
17      31.335
18      31.669
19      31.311
20      30.553
21      31.023
22      32.188
23      31.453
24      32.199
25      31.088
26      33.006
27      30.461
28      32.361
29      31.837
30      31.203
======  ==========
