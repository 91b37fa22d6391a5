.. ---------------------------------------------------------------------------
.. mismatch.rst  channel under mismatch, written by scripts/mismatch.py
.. ---------------------------------------------------------------------------

Mismatch record
===============

The mismatch bench was run on the schematic with 30 fixed-seed samples at each corner below (`make mismatch`). Each sample releases the detector, takes a 1,000-electron event at code 8, resets, and takes a 100,000-electron event. The rest level is the held output after release, before the first event.

tt
--

The table below lists every sample at tt.

======  ============  ==============  ===========  ===========
Sample  1k e- (mV)    100k e- (mV)    Rest (V)     Shaper (V)
======  ============  ==============  ===========  ===========
1       2.094         243.60          0.2797       0.5940
2       2.045         241.83          0.2911       0.6000
3       1.981         237.75          0.2924       0.6024
4       2.024         245.76          0.2954       0.6015
5       2.035         240.96          0.2877       0.6009
6       2.031         243.97          0.2978       0.6016
7       2.032         243.57          0.2836       0.5968
8       2.091         246.50          0.2865       0.5992
9       2.153         255.50          0.2967       0.6026
10      2.002         241.85          0.2822       0.5969
11      2.198         254.36          0.2854       0.5999
12      2.001         233.13          0.2801       0.5938
13      1.993         240.65          0.2915       0.6034
14      2.019         240.74          0.2895       0.5974
15      2.007         240.76          0.2894       0.5978
16      2.068         248.33          0.2921       0.5974
17      1.924         236.88          0.3011       0.6069
18      2.026         243.14          0.2912       0.5985
19      2.086         248.68          0.2884       0.5934
20      2.025         239.86          0.2822       0.5975
21      2.021         241.66          0.2987       0.6069
22      2.141         248.68          0.2776       0.5945
23      2.034         239.96          0.2862       0.5930
24      2.023         242.43          0.2889       0.6006
25      2.042         243.35          0.2880       0.6015
26      1.989         241.79          0.2852       0.5900
27      2.035         243.41          0.2932       0.5983
28      2.009         240.26          0.2801       0.5993
29      1.995         244.15          0.2800       0.5932
30      2.058         245.52          0.2927       0.5990


Over the samples the 1,000-electron step spans 1.924 to 2.198 mV, the 100,000-electron step 233.1 to 255.5 mV, and the released rest level 23.5 mV.

slow_cold
---------

The table below lists every sample at slow_cold.

======  ============  ==============  ===========  ===========
Sample  1k e- (mV)    100k e- (mV)    Rest (V)     Shaper (V)
======  ============  ==============  ===========  ===========
1       1.984         221.05          0.2592       0.6410
2       1.927         218.66          0.2708       0.6480
3       1.874         213.65          0.2734       0.6505
4       1.933         222.84          0.2757       0.6488
5       1.921         217.59          0.2677       0.6481
6       1.922         220.02          0.2784       0.6496
7       1.936         220.53          0.2631       0.6438
8       1.982         223.88          0.2663       0.6466
9       2.040         232.50          0.2775       0.6506
10      1.910         218.58          0.2630       0.6451
11      2.053         232.11          0.2650       0.6471
12      1.869         209.06          0.2601       0.6411
13      1.897         217.14          0.2728       0.6521
14      1.905         217.29          0.2695       0.6445
15      1.906         217.68          0.2694       0.6449
16      1.987         225.21          0.2722       0.6447
17      1.817         213.22          0.2829       0.6551
18      1.928         220.26          0.2716       0.6456
19      1.993         225.94          0.2678       0.6401
20      1.909         216.90          0.2614       0.6442
21      1.902         217.74          0.2796       0.6551
22      2.017         226.09          0.2567       0.6411
23      1.924         216.41          0.2658       0.6401
24      1.913         218.83          0.2700       0.6490
25      1.948         219.31          0.2685       0.6495
26      1.917         218.47          0.2648       0.6363
27      1.927         220.38          0.2732       0.6451
28      1.899         216.65          0.2602       0.6467
29      1.947         221.13          0.2595       0.6398
30      1.951         221.96          0.2723       0.6457


Over the samples the 1,000-electron step spans 1.817 to 2.053 mV, the 100,000-electron step 209.1 to 232.5 mV, and the released rest level 26.2 mV.
