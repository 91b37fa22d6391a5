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
channel       tt         held_ratio            0.9797  0.00771  0.9566          1.003           0.9614  0.9925   0.95 to 1.05  inside
channel       tt         rest_v (V)            0.3404  0.00702  0.3193          0.3614          0.3291  0.3587   at least 0.2  inside
channel       tt         full_scale_top_v (V)  0.5758  0.007    0.5548          0.5968          0.5643  0.596    at most 1     inside
channel       tt         shaper_gain           1.49    0.0118   1.455           1.526           1.464   1.513    none          no limit
channel       slow_cold  rest_v (V)            0.3565  0.00703  0.3354          0.3776          0.3446  0.3742   at least 0.2  inside
channel       slow_cold  full_scale_top_v (V)  0.5684  0.00693  0.5476          0.5892          0.558   0.5873   at most 1     inside
mismatch      tt         step_1k_mv (mV)       1.924   0.0593   1.746           2.102           1.835   2.166    at least 0    inside
mismatch      tt         step_100k_mv (mV)     239.1   2        233.1           245.1           234.8   242.4    none          no limit
mismatch      slow_cold  step_1k_mv (mV)       1.762   0.0296   1.674           1.851           1.695   1.821    at least 0    inside
mismatch      slow_cold  step_100k_mv (mV)     216.9   2.14     210.5           223.3           212.3   220.6    none          no limit
peaking_ends  slow       tp_short_us (us)      1.416   0.00702  1.395           1.437           1.398   1.433    at most 1.5   inside
peaking_ends  fast       tp_long_us (us)       33.81   0.499    32.32           35.31           32.54   34.67    at least 30   inside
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
1       0.98257     0.33761  0.57375           1.4971
2       0.99137     0.34148  0.57974           1.5083
3       0.97609     0.3418   0.57638           1.4842
4       0.98199     0.33496  0.57096           1.4949
5       0.98572     0.33433  0.57123           1.4982
6       0.99043     0.33288  0.5709            1.5055
7       0.97793     0.33955  0.57457           1.4887
8       0.97361     0.3368   0.57078           1.479
9       0.96139     0.35272  0.58377           1.4643
10      0.97054     0.3349   0.56815           1.4771
11      0.97459     0.34425  0.57847           1.4807
12      0.97318     0.33041  0.56429           1.4809
13      0.98227     0.34243  0.5785            1.4914
14      0.99252     0.32909  0.56762           1.5126
15      0.97804     0.34735  0.5824            1.4888
16      0.98564     0.3375   0.57437           1.5004
17      0.97977     0.34114  0.5766            1.4893
18      0.97139     0.33516  0.56861           1.4795
19      0.97801     0.3441   0.57915           1.4876
20      0.98063     0.33767  0.57334           1.4891
21      0.96967     0.33547  0.56851           1.4739
22      0.99151     0.34861  0.58689           1.5096
23      0.98714     0.35873  0.59597           1.5023
24      0.9828      0.33273  0.56892           1.4948
25      0.98237     0.35041  0.5865            1.4938
26      0.98052     0.33515  0.57079           1.4934
27      0.97192     0.34834  0.58191           1.4777
28      0.98564     0.33509  0.57197           1.499
29      0.98498     0.34461  0.58132           1.4948
30      0.96687     0.34542  0.57778           1.4718
======  ==========  =======  ================  ===========

channel at slow_cold
--------------------

The table below lists every sample of the channel bench at slow_cold.

======  =======  ================
Sample  rest_v   full_scale_top_v
======  =======  ================
1       0.35409  0.56728
2       0.35927  0.57335
3       0.3571   0.56807
4       0.35121  0.56405
5       0.3507   0.56357
6       0.34864  0.56376
7       0.3568   0.56704
8       0.3536   0.5634
9       0.36889  0.57512
10      0.35004  0.55983
11      0.36029  0.57073
12      0.34732  0.558
13      0.35926  0.57199
14      0.34464  0.56133
15      0.36235  0.57334
16      0.35338  0.56632
17      0.35629  0.56867
18      0.35195  0.56148
19      0.36052  0.57271
20      0.35333  0.56525
21      0.35085  0.55998
22      0.3659   0.58067
23      0.37417  0.5873
24      0.34936  0.56214
25      0.36702  0.58012
26      0.35126  0.56335
27      0.36368  0.57417
28      0.35035  0.56381
29      0.36137  0.57459
30      0.36099  0.56992
======  =======  ================

mismatch at tt
--------------

The table below lists every sample of the mismatch bench at tt.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       1.9322      240.54
2       1.8614      241.98
3       1.9076      238.24
4       1.9676      239.16
5       1.9126      239.84
6       1.9879      241.4
7       1.8349      237.68
8       1.9038      237.37
9       1.8568      234.75
10      1.9053      236.6
11      1.936       237.4
12      1.9208      237
13      1.9575      239
14      1.9724      242.2
15      1.9249      239.35
16      1.9189      240.6
17      1.948       239.81
18      1.9177      237.02
19      1.8659      239.38
20      2.1661      240.76
21      1.8833      237.16
22      1.8792      242.37
23      1.8641      241.81
24      1.962       239.06
25      1.9416      240.16
26      1.9614      238.19
27      1.9184      237.25
28      1.9099      239.78
29      1.8998      240.66
30      1.8961      235.72
======  ==========  ============

mismatch at slow_cold
---------------------

The table below lists every sample of the mismatch bench at slow_cold.

======  ==========  ============
Sample  step_1k_mv  step_100k_mv
======  ==========  ============
1       1.7778      218.59
2       1.7193      219.97
3       1.7601      215.84
4       1.7938      217.1
5       1.756       217.7
6       1.8211      219.27
7       1.6953      215.41
8       1.7419      215.03
9       1.7004      212.31
10      1.741       214.13
11      1.774       215.03
12      1.7472      214.63
13      1.7844      216.72
14      1.812       220.64
15      1.7575      217.1
16      1.7577      218.59
17      1.7915      217.64
18      1.7596      214.88
19      1.7289      217.24
20      1.7649      218.59
21      1.7305      214.9
22      1.749       220.48
23      1.7632      219.86
24      1.7922      216.8
25      1.7932      217.92
26      1.7871      216.09
27      1.7879      214.83
28      1.7638      217.74
29      1.7603      218.47
30      1.7602      213.55
======  ==========  ============

peaking_ends at slow
--------------------

The table below lists every sample of the peaking_ends bench at slow.

======  ===========
Sample  tp_short_us
======  ===========
1       1.4169
2       1.4162
3       1.4212
4       1.42
5       1.4186
6       1.4152
7       1.4109
8       1.4129
9       1.411
10      1.4165
11      1.4124
12      1.4031
13      1.4207
14      1.421
15      1.4285
16      1.4146
17      1.4161
18      1.4129
19      1.4165
20      1.4125
21      1.4103
22      1.4333
23      1.4241
24      1.4157
25      1.4163
26      1.4224
27      1.4082
28      1.4114
29      1.4241
30      1.398
======  ===========

peaking_ends at fast
--------------------

The table below lists every sample of the peaking_ends bench at fast.

======  ==========
Sample  tp_long_us
======  ==========
1       34.496
2       34.173
3       34.667
4       34.142
5       34.481
6       33.841
7       33.523
8       33.523
9       32.736
10      33.8
11      34.039
12      33.509
13      33.635
14      34.153
15      34.127
16      33.979
17      33.605
18      33.871
19      33.596
20      33.425
21      33.312
22      34.393
23      34.401
24      33.996
25      33.345
26      34.052
27      32.54
28      33.761
29      34.118
30      33.188
======  ==========
