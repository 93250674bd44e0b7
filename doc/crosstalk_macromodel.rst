Tr macromodel
=============

The crosstalk model needs the aggressor's transition time Tr, the full time of a ramp with the slope of the aggressor's near-end edge between 20 and 80 % of VDD. ``ivex xtalk`` takes it from the timing macromodel of the Berkeley crosstalk paper (Transistor-level Model section), which sums three terms:

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Term
     - Expression
     - Inputs
   * - tr1
     - 0.5 Rsat Cout, equation (5), with Rsat = VDD / Idsat
     - Idsat of the switching output device (pfet rising, nfet falling) and the port's output capacitance with its gates held at a rail, the mean of held low and held high, from ``ivex device``
   * - tr2
     - ki t_in, equation (6)
     - t_in, the ramp time of the output stage's own input
   * - tr3
     - 1.2 lambda CL [(Vt - 0.1 VDD) / Idsat + (VDD - Vt) / (2 Idsat) ln((19 VDD - 20 Vt) / VDD)], equation (7)
     - Vt and Idsat of the switching device from ``ivex device``, and CL, the aggressor's load of the model inputs (outer line ground C, coupling C and the receiver)
   * - lambda
     - 1 - Rint / (Rint + k Rdev), equation (8)
     - Rint, the aggressor's line resistance, and Rdev, the switching device's resistance at the origin

Each port is a two-stage buffer, and the paper's driver is the stage that meets the line, so t_in is the ramp at the output stage's input, the pre-driver's output (design-review finding 33). The sweep records that node (``xdut.mid``, the one gate net of the output devices) in every arc transient and stores its 20 to 80 % time over 0.6 as the table ``stage_in_ns`` per port and output edge, over the port's input slews and loads. The macromodel reads it by bilinear interpolation at the aggressor's input slew and at lambda CL, and a point off the sweep's grid stops. The scale of Rdev is taken up by k, so only the product k Rdev matters.

The fit
-------

ki and k are fitted per aggressor port, edge and corner with ``scipy.optimize.least_squares`` (Levenberg-Marquardt from ki = 0.15 and k = 3) on the relative error of Tr. The data are the adopted Tr measure of the aggressor's near end in the transistor ladders of the ``fit`` lengths and input slews of macro/macro.yaml, 100, 500, 2000 and 6000 um at 0.05 and 1.0 ns, eight points per port and edge. The ladder of an aggressor port is that of the first pair in the ``sample`` of macro/macro.yaml that names it. A fit with no more points than its two parameters, one that does not converge, and one that leaves ki below 0 or k at or below 0 stop with the port and edge. ``ivex xtalk --fit`` prints every point and writes build/xtalk/CORNER/macromodel.json, which ``ivex xtalk`` reads and refuses once the sweep or the device data differ from those it was fitted on.

The tables below are the residuals printed by ``ivex xtalk --fit`` at tt on met2, sweep run 45e6b698a2cb, device run d3ae55d84b2d, and the fit ladders d1cb871e3097 (victim out0, aggressor out1), b8f402d4040f (out0, out3), c5d2e72268e6 (out2, out0) and 8d2ac28cbe6d (out0, out2).

out0 fall, XN2 (sky130_fd_pr__nfet_01v8): ki 0.17034, k 4.5136

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9060  121.2      2.8       20.6      16.3      39.7     41.3          -3.82
100          1          0.9060  440.8      2.8       75.1      16.3      94.2     87.3          +7.88
500          0.05       0.6584  109.2      2.8       18.6      47.4      68.8     69.9          -1.58
500          1          0.6584  431.1      2.8       73.4      47.4      123.6    126.2         -2.02
2000         0.05       0.3252  105.8      2.8       18.0      89.3      110.1    115.9         -5.03
2000         1          0.3252  414.1      2.8       70.5      89.3      162.6    174.0         -6.56
6000         0.05       0.1384  104.6      2.8       17.8      112.8     133.4    122.8         +8.61
6000         1          0.1384  406.8      2.8       69.3      112.8     184.8    190.5         -3.00
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out0 rise, XP2 (sky130_fd_pr__pfet_01v8): ki 0.22399, k 6.5064

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9683  70.7       3.7       15.8      22.6      42.2     49.7          -15.20
100          1          0.9683  348.4      3.7       78.0      22.6      104.4    96.3          +8.43
500          0.05       0.8594  69.5       3.7       15.6      80.3      99.6     124.6         -20.02
500          1          0.8594  332.5      3.7       74.5      80.3      158.5    160.5         -1.22
2000         0.05       0.6044  69.2       3.7       15.5      215.4     234.6    269.2         -12.83
2000         1          0.6044  327.9      3.7       73.4      215.4     292.6    292.6         +0.00
6000         0.05       0.3374  69.0       3.7       15.5      356.9     376.1    374.0         +0.55
6000         1          0.3374  326.5      3.7       73.1      356.9     433.7    395.5         +9.66
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out1 fall, XN2 (sky130_fd_pr__nfet_01v8_lvt): ki 0.16153, k 4.6894

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9051  221.8      2.8       35.8      14.9      53.5     53.8          -0.59
100          1          0.9051  491.6      2.8       79.4      14.9      97.0     91.5          +6.05
500          0.05       0.6560  213.8      2.8       34.5      43.2      80.5     84.1          -4.31
500          1          0.6560  492.5      2.8       79.6      43.2      125.5    128.1         -2.02
2000         0.05       0.3229  206.7      2.8       33.4      81.0      117.2    122.8         -4.58
2000         1          0.3229  481.2      2.8       77.7      81.0      161.5    169.5         -4.71
6000         0.05       0.1371  204.7      2.8       33.1      102.1     137.9    129.5         +6.49
6000         1          0.1371  474.3      2.8       76.6      102.1     181.5    181.8         -0.20
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out1 rise, XP2 (sky130_fd_pr__pfet_01v8_lvt): ki 0.18202, k 6.081

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9725  94.6       4.6       17.2      28.3      50.2     63.9          -21.52
100          1          0.9725  464.9      4.6       84.6      28.3      117.6    103.9         +13.12
500          0.05       0.8760  92.5       4.6       16.8      102.1     123.6    151.3         -18.31
500          1          0.8760  423.7      4.6       77.1      102.1     183.9    198.7         -7.46
2000         0.05       0.6385  91.8       4.6       16.7      283.9     305.2    336.9         -9.41
2000         1          0.6385  417.6      4.6       76.0      283.9     364.5    375.9         -3.04
6000         0.05       0.3706  91.6       4.6       16.7      488.8     510.1    497.0         +2.64
6000         1          0.3706  415.9      4.6       75.7      488.8     569.1    530.4         +7.31
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out2 fall, XN2 (sky130_fd_pr__nfet_01v8): ki 0.1729, k 4.6803

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9090  154.3      2.9       26.7      16.4      45.9     46.8          -1.92
100          1          0.9090  432.4      2.9       74.8      16.4      94.0     89.1          +5.53
500          0.05       0.6665  134.9      2.9       23.3      48.0      74.2     78.1          -4.92
500          1          0.6665  420.1      2.9       72.6      48.0      123.5    125.2         -1.29
2000         0.05       0.3332  129.6      2.9       22.4      91.5      116.8    124.7         -6.34
2000         1          0.3332  399.8      2.9       69.1      91.5      163.5    170.5         -4.09
6000         0.05       0.1428  128.5      2.9       22.2      116.3     141.5    132.7         +6.57
6000         1          0.1428  394.9      2.9       68.3      116.3     187.5    185.7         +1.00
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out2 rise, XP2 (sky130_fd_pr__pfet_01v8_hvt): ki 0.20838, k 7.1555

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9751  65.6       5.3       13.7      29.9      48.9     59.2          -17.48
100          1          0.9751  343.9      5.3       71.7      29.9      106.9    99.5          +7.43
500          0.05       0.8868  65.0       5.3       13.5      108.8     127.6    160.8         -20.65
500          1          0.8868  329.9      5.3       68.7      108.8     182.8    182.5         +0.17
2000         0.05       0.6621  64.7       5.3       13.5      309.6     328.4    378.2         -13.17
2000         1          0.6621  325.4      5.3       67.8      309.6     382.7    388.4         -1.47
6000         0.05       0.3951  64.7       5.3       13.5      548.1     566.9    561.5         +0.97
6000         1          0.3951  324.5      5.3       67.6      548.1     621.1    570.1         +8.94
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out3 fall, XN2 (sky130_fd_pr__nfet_g5v0d10v5): ki 0.18252, k 10.505

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9659  763.5      12.7      139.4     19.9      172.0    170.5         +0.85
100          1          0.9659  860.1      12.7      157.0     19.9      189.6    171.5         +10.56
500          0.05       0.8500  739.8      12.7      135.0     70.1      217.8    240.0         -9.25
500          1          0.8500  836.8      12.7      152.7     70.1      235.5    241.2         -2.35
2000         0.05       0.5862  604.7      12.7      110.4     184.3     307.4    346.2         -11.20
2000         1          0.5862  704.1      12.7      128.5     184.3     325.5    347.1         -6.21
6000         0.05       0.3207  577.3      12.7      105.4     299.3     417.3    410.4         +1.68
6000         1          0.3207  677.1      12.7      123.6     299.3     435.5    411.3         +5.89
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

out3 rise, XP2 (sky130_fd_pr__pfet_g5v0d10v5): ki 0.24243, k 8.2549

===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
Length (um)  Slew (ns)  lambda  t_in (ps)  tr1 (ps)  tr2 (ps)  tr3 (ps)  Tr (ps)  ngspice (ps)  Residual (%)
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============
100          0.05       0.9762  357.6      20.1      86.7      30.3      137.1    154.4         -11.18
100          1          0.9762  633.8      20.1      153.7     30.3      204.1    175.4         +16.38
500          0.05       0.8912  334.5      20.1      81.1      110.8     212.0    262.4         -19.20
500          1          0.8912  593.0      20.1      143.8     110.8     274.7    277.0         -0.85
2000         0.05       0.6719  327.6      20.1      79.4      318.6     418.1    492.3         -15.07
2000         1          0.6719  580.3      20.1      140.7     318.6     479.3    501.9         -4.49
6000         0.05       0.4056  326.3      20.1      79.1      570.8     669.9    663.3         +1.01
6000         1          0.4056  577.4      20.1      140.0     570.8     730.8    670.8         +8.95
===========  =========  ======  =========  ========  ========  ========  =======  ============  ============

The falling edges fit within 11.2 %. The rising edges of every port are 9 to 22 % short for the fast input at 100 to 2000 um and 7 to 16 % long for the slow input at 100 um, because the measured Tr moves far less with the input slew than ki t_in does. On out3 rising, t_in goes from 358 to 634 ps between the two input slews at 100 um while Tr moves from 154 to 175 ps, and at 1000 um Tr is 374 ps at both check slews. The fit cannot give tr2 the small slope that the data show and also the intercept that tr1 lacks: 0.5 Rsat Cout is 20 ps for out3 rising, and tr3 is 30 ps at 100 um, against 154 ps measured.

Tr against the ladder at an unseen point
----------------------------------------

The macromodel's Tr against the measured Tr of one check run per aggressor port and edge, the fit pair at 1000 um and 0.1 ns input (bench ``xtalk``, check ladders f17283a3dd55, 49fadf8b3df4, a1e77c499428 and 6808e0048268):

==========  ====  ===============  ================  ==========
Aggressor   Edge  Macromodel (ps)  Ladder (ps)       Difference
==========  ====  ===============  ================  ==========
out0        rise  159.4            193.0             -17.4 %
out0        fall  91.4             91.4              0.0 %
out1        rise  200.6            238.6             -15.9 %
out1        fall  99.3             102.7             -3.3 %
out2        rise  211.7            262.2             -19.3 %
out2        fall  95.9             99.8              -3.9 %
out3        rise  293.7            373.8             -21.4 %
out3        fall  248.7            293.3             -15.2 %
==========  ====  ===============  ================  ==========

tests/test_macromodel.py holds tr1, tr3 and lambda at one point each to values worked by hand, and the fit to ki and k recovered from synthetic data to 1e-6.

The ramp class at the check points
----------------------------------

The bench ``xtalk`` runs the sample of macro/macro.yaml at the ``check`` lengths and input slews (200, 1000 and 4000 um at 0.1 and 0.5 ns), both polarities, on met2 at its pitch: every victim against aggressor ports out1 and out3 (design-review finding 10), and victim out2 against aggressor out0 and victim out0 against aggressor out2 (finding 14). A point passes when the model is within max(0.15 Vmax, 0.02 VDD) of the transistor ladder, and it is judged by 15 % where 0.15 times the ladder's Vmax is at least 0.02 VDD and by 2 points of VDD elsewhere (finding 39). With the paper's form at tt (the fit above and check ladders f17283a3dd55, b3c4012c4b9c, 07a0d4214481, 49fadf8b3df4, 8f4ad472ce54, 1a8f54ec1e31, a1e77c499428 and 6808e0048268):

=========  ====  =============  ======  ===================================================
Aggressor  Edge  Judged points  Misses  Worst
=========  ====  =============  ======  ===================================================
out0       rise  6              0       +14.77 %, victim out2, 1000 um, 0.1 ns
out0       fall  6              0       -12.67 %, victim out2, 200 um, 0.5 ns
out1       rise  18             0       +12.99 %, victim out2, 1000 um, 0.1 ns
out1       fall  18             0       -14.13 %, victim out2, 200 um, 0.5 ns
out2       rise  6              1       +17.83 %, victim out0, 1000 um, 0.1 ns
out2       fall  6              0       -11.95 %, victim out0, 200 um, 0.5 ns
out3       rise  18             6       +28.03 %, victim out1, 1000 um, 0.1 ns
out3       fall  18             0       +10.70 %, victim out0, 1000 um, 0.1 ns
=========  ====  =============  ======  ===================================================

The worst relative error is +28.03 % and the worst error of the points judged in points of VDD is -1.42 points (victim out2, aggressor out0, rising, 200 um, 0.5 ns). Seven of 96 points miss, every one rising at 1000 um, where the macromodel's Tr is 17 to 22 % short and the model on the measured Tr is already 5 to 7 % high. The falling points that come closest to the bound (-14.13 % at 200 um and 0.5 ns) carry the lumping error of design-review finding 46: the model on the measured Tr is -11.7 % there. The rows ``xtalk_ramp_rel`` and ``xtalk_ramp_abs`` must pass when they land, so they are not in the configuration yet, and signoff/pending holds the gate as ``plan:xtalk:gate`` and the four fit points that the paper's form misses as ``xtalk:fit:tt_met2_paper_form``.

Forms ranked on the fit points
------------------------------

scripts/tr_form_study.py fits candidate forms exactly as ``ivex xtalk --fit`` fits the paper's, on the same ladders, and ranks them by the worst normalised Vmax error over the 64 fit points (the model against the transistor ladder, over max(0.15 Vmax, 0.02 VDD)). The candidates change one thing each within the paper's equations: residuals weighted by the sensitivity of the point's normalised Vmax error to Tr (the paper notes that Vmax is far more sensitive to Tr on short lines), the shielding written as (1 + (Rint / (k Rdev))^n)^(-1/n), which is equation (8) at n = 1 and which the paper calls empirical and open to fitting per technology, and tr1 on the output capacitance with the pre-driver in place. The study ran at tt on met2 on the ladders named above and sweep run 45e6b698a2cb.

==============  ===========  ========  ===========================
Weights         Shielding n  tr1 Cout  Worst over the 64 fit points
==============  ===========  ========  ===========================
none (paper)    1 (paper)    held      1.115
none            1            port      1.055
none            2            held      0.881
none            2            port      0.856
none            3            held      0.832
none            3            port      0.818
sensitivity     1            held      0.970
sensitivity     1            port      0.940
sensitivity     2            held      0.947
sensitivity     2            port      0.916
sensitivity     3            held      0.943
sensitivity     3            port      0.912
==============  ===========  ========  ===========================

The paper's form misses four fit points (victim out0 against out3 rising at 500 um and 2000 um, 0.05 ns, +16.7 and +16.2 %; out0 against out1 and out2 against out0 falling at 100 um, 1 ns, -21.6 and -18.7 %, 2.1 points of VDD each). The form that ranks first, unweighted with n = 3 and the pre-driver's Cout, holds every fit point (0.818) and then misses 3 of the 96 check points, out3 rising at 1000 um and 0.1 ns against victims out0, out1 and out2 (+15.0, +16.2 and +15.0 %). No form is adopted yet. Every candidate still misses check points, and the fit-point errors that rank them hold the lumping error of finding 46 as well as the Tr error, so the ranking is to be repeated once the lumping study on met2 and met3 has frozen its choice.
