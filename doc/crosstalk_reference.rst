Crosstalk reference
===================

The reference for the crosstalk model is ngspice on three distributed RC lines with the transistor drivers. The victim line v lies between two aggressor lines a and b. The victim port's subcircuit from the macro netlist holds v at its near end, and two instances of the aggressor port's subcircuit drive a and b from one ideal input ramp. A sky130_fd_sc_hd__inv_2 from the kit's cell netlist sits at each far end. Vmax is the peak excursion of the victim's far end from its quiet level, over VDD, towards the aggressor's end level.

The ladder
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Value
   * - Sections
     - N = max(100, ceil(length / 50 um)) L-sections per line, the N of the model's ladder factor
   * - Section
     - series R, then ground C at the downstream node, and coupling C from that node to the same node of each neighbouring line
   * - Line figures
     - R, ground C of the middle and of the outer lines, and coupling C per um, from ``ivex wire``, times the length over N
   * - Victim
     - the victim port, input held at 0 V against a rising aggressor and at VDD against a falling one (each port is non-inverting)
   * - Aggressors
     - two instances of the aggressor port on one input source, a straight ramp of the given 20 to 80 % input slew, as in the sweep
   * - Receivers
     - one sky130_fd_sc_hd__inv_2 at each far end
   * - Saved
     - the victim's far end and the aggressor's near end (a0)

The deck template is ivex/decks/ladder.cir. Each length is one circuit file, and one ngspice process per victim, aggressor and corner loads them in turn with ``source`` and loops over input slews and polarities (ivex/decks/ladder.sp and ladder.point). Loading a circuit costs about 0.3 s. Placing every length in one circuit would cost more, because every transient also solves the idle copies. Each point is cached by content and carries the point-count limit.

Section count
-------------

An L-section ladder approaches the distributed line as 1/N, so its distance from a ladder of 4N sections, V(N) / V(4N) - 1, is a coefficient over N. We ran the transistor ladder of four port pairs (victim out2 with aggressor out3, out0 with out1, out3 with out0 and out1 with out2) at 25 and 100 sections, on met2 at its pitch from 100 to 4000 um at 0.05 and 0.5 ns input and on met3 at its pitch from 500 to 10000 um at 0.05 ns, both polarities. Victim out2 with aggressor out3 also ran at 20, 40, 80, 160 and 320 sections from 100 to 10000 um on met2, where the coefficient at 1000 um rising came to 0.354, 0.359 and 0.362 at N = 20, 40 and 80, so it hardly depends on N. scripts/section_study.py prints these tables.

Worst coefficient N (V(N) / V(4N) - 1) over the four pairs and both polarities, from the 25 and 100 section runs:

===========  =============  ============  =============
Length (um)  met2, 0.05 ns  met2, 0.5 ns  met3, 0.05 ns
===========  =============  ============  =============
100          +0.136         +0.136
200          +0.222         +0.221
400          +0.310         +0.311
500                                       +0.107
647          +0.347         +0.347
1000         +0.356         +0.355        +0.169
1500         +0.293         +0.295
2000         +0.222         +0.223        +0.237
4000         -0.116         -0.113        +0.286
6000                                      +0.266
10000                                     +0.187
===========  =============  ============  =============

Every worst case but the two at 4000 um on met2 (victim out3, aggressor out0, falling) is victim out2 with the weak thick-oxide aggressor out3, rising. The coefficient peaks where the line's resistance is near the drivers', about 1000 um on met2 and 4000 um on met3, at 0.356, so 72 sections hold 0.5 % at every length. The rule is N = max(100, ceil(length / 50 um)), which holds about 0.36 % at the worst length. The ss and ff corners have not been run. Above 5000 um, where the floor ends, the coefficient falls with length. Finding 48's case (victim out2, aggressor out3, 647 um, 0.257 ns, rising) reads 0.176963 at 20 sections against 0.174295 at 60 (+1.53 %), and 0.173757 at 100 against 0.173150 at 400 (+0.35 %), in runs ``69cff75748d0``, ``a3ca06b7538d``, ``5c27c97f354b`` and ``c5dc359594dd``.

The model's ladder factor (N+1)/2N takes the same N, so it is 0.505 up to 5000 um.

Ladder runs of the section study, at 25 and 100 sections:

=========  =========  ==========================  ==========================  ==========================
Victim     Aggressor  met2, 0.05 ns               met2, 0.5 ns                met3, 0.05 ns
=========  =========  ==========================  ==========================  ==========================
out0       out1       b7fd208be9bf 915e1fb6320c   3877c5e67a54 3706bc490aa7   5e11e620db02 d98b6a1412d9
out3       out0       d9220c7abb7b 1d862a78ea36   b5dadf461091 7974a400301f   293377d4c386 67de0c32b532
out1       out2       c17319aad43a 3e37a91fc625   bcb522d337fd 6429606e38dd   fd8989bbb4be 9cb01e80de8d
out2       out3       0404941981e1 6ab5ec8c0d1a   2e232d954505 98e583becc85   59b1a172dc57 f351f4d63a4d
=========  =========  ==========================  ==========================  ==========================

The runs of victim out2 and aggressor out3 at 20, 40, 80, 160 and 320 sections are ``3c9e1455c85a``, ``a51694b7d0cd``, ``123cdef29bd7``, ``bec7b51e2784`` and ``e7f1e99c7c39``.

Stop time
---------

A point stops at its drive time plus 1 ns for the pre-driver plus five times the slowest time constant of a bounding network. That network is the ladder's own linear circuit with each driver replaced by VDD / Idsat of its switching or holding device, each port's larger output capacitance at its near end and each receiver's input capacitance at its far end. Lines a and b are folded into one, because the victim answers only to their common mode. VDD / Idsat lies above a device's V / I at every drain voltage up to VDD, and a larger resistance or capacitance never makes an RC network faster, so no time constant of the ladder near its quiet levels exceeds the bound. The maximum step is the faster of the input ramp and VDD / Idsat of the aggressor's switching device into its line, receiver and output capacitance, over 50.

The bound uses the line figures and the device data alone. A change of the model's lumping or a planted fault in the model's inputs therefore moves no reference key: tests/test_reference_keys.py applies the patches ``rv_saturation``, ``ladder_factor`` and ``chi`` to copies of the package and finds every key of the transistor ladders and of the aggressor's Tr runs unchanged, for two port pairs at the check lengths and slews. The stop time used to hold the model's tau2, so the Rv fault moved the keys of 234 of the 320 tt ladders (design-review finding 51).

At the stop time the victim's far end must be back within 1 % of VDD of its quiet level, or the point fails and names its deck. Over the fit and check points below the largest residue was 0.0014 and 0.0006 of VDD.

``ivex xtalk`` prints this reference as its ngspice column, with the run that made it, at the length and the ``--slew`` given.

Fit and check points
--------------------

macro/macro.yaml lists the points, and ``ivex`` refuses two sets that share a length or an input slew. Every choice below is made on the fit points and frozen in the code, and the check points are only reported.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Set
     - Lengths (um)
     - Input slews (ns)
   * - fit
     - 100, 500, 2000, 6000
     - 0.05, 1.0
   * - check
     - 200, 1000, 4000
     - 0.1, 0.5

All figures below are at tt, on met2 at its pitch, for all 12 ordered pairs of ports, with device run ``d3ae55d84b2d`` and met2 run ``6f383033b9ce``. The tables were printed by scripts/xtalk_study.py, whose output also lists the id of every ladder run.

Tr-measure study
----------------

Design-review finding 16 showed a point where the model with the 20 to 80 % Tr is 21 % low, because the near-end edge is steeper near its middle than its 20 to 80 % average. At every fit point we ran the transistor ladder, then the same ladder with both aggressor near ends driven by the recorded near-end waveform, and then by an ideal ramp of each candidate measure of that waveform. The analytic model was evaluated with each candidate's Tr. The candidates are the 20 to 80 % time over 0.6, the 30 to 70 % time over 0.4, the 10 to 90 % time over 0.8, and VDD over the peak slope.

Relative error against the transistor ladder, worst and median (%), over the 24 fit points of each aggressor port and edge:

=========  ====  ===========  ============  ============  ============  ============  ===========  ===========  ============  ============
Aggressor  Edge  Recorded     Ladder 20-80  Ladder 30-70  Ladder 10-90  Ladder peak   Model 20-80  Model 30-70  Model 10-90   Model peak
=========  ====  ===========  ============  ============  ============  ============  ===========  ===========  ============  ============
out0       fall  -0.0 / 0.0   +13.1 / 8.4   +14.9 / 9.0   -12.1 / 4.7   +18.6 / 9.6   -12.4 / 7.3  -9.4 / 7.4   -19.8 / 8.3   +11.4 / 7.1
out0       rise  -0.0 / 0.0   +17.6 / 8.4   +22.2 / 10.5  -21.5 / 10.0  +41.1 / 20.4  -14.4 / 6.4  +13.1 / 6.8  -25.8 / 10.5  +31.0 / 10.5
out1       fall  -0.0 / 0.0   +11.6 / 8.3   +14.3 / 8.5   -26.1 / 4.8   +21.6 / 9.6   -16.9 / 7.7  -11.2 / 7.3  -30.4 / 9.6   +13.0 / 7.2
out1       rise  -0.0 / 0.0   +17.7 / 10.1  +24.2 / 10.6  -30.1 / 12.7  +39.5 / 19.5  -20.6 / 9.7  +16.2 / 3.4  -33.7 / 13.2  +27.2 / 12.0
out2       fall  -0.0 / 0.0   +12.7 / 7.7   +14.8 / 8.9   -13.8 / 4.6   +17.6 / 9.5   -12.6 / 6.8  -9.7 / 6.6   -19.5 / 8.0   +10.8 / 6.7
out2       rise  -0.0 / 0.0   +16.9 / 9.8   +22.7 / 10.3  -20.5 / 10.5  +45.4 / 17.9  -14.9 / 8.8  +16.2 / 5.5  -24.6 / 10.4  +36.2 / 11.0
out3       fall  -0.0 / 0.0   +10.8 / 4.7   +12.4 / 7.0   -11.7 / 5.6   +14.9 / 8.5   -9.1 / 6.2   -7.0 / 2.9   -16.2 / 9.2   -6.9 / 2.0
out3       rise  -0.1 / 0.0   +13.8 / 7.2   +18.7 / 6.5   -14.6 / 9.5   +26.1 / 9.0   +12.6 / 5.7  +16.2 / 2.7  -17.7 / 7.7   +20.9 / 1.8
=========  ====  ===========  ============  ============  ============  ============  ===========  ===========  ============  ============

A point passes when the model is within max(0.15 Vmax, 0.02 VDD) of the ladder, so the measures were ranked by the worst of |model - ladder| / max(0.15 Vmax, 0.02 VDD) over the 192 fit points:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Measure
     - Worst normalised error
     - Fit points that miss
   * - 20 to 80 % over 0.6
     - 0.938
     - 0
   * - 30 to 70 % over 0.4
     - 1.079
     - 10
   * - 10 to 90 % over 0.8
     - 1.939
     - 39
   * - VDD over the peak slope
     - 2.412
     - 32

The 20 to 80 % time over 0.6 holds every fit point and has the smallest worst error, so it stays the one named Tr function (``tr_measure``, with ``ADOPTED`` in ivex/xtalk/transition.py). Its worst fit point is victim out2, aggressor out1, 100 um, 1.0 ns, falling, at -16.6 %, which the 2 points of VDD cover.

We read three things from the table:

- The recorded waveform gives the transistor ladder's Vmax to 0.06 %, so the aggressor's driver acts only through its near-end waveform, and the question is only how to turn that waveform into one ramp.
- An ideal ramp of the 20 to 80 % Tr puts more noise on the victim than the real edge, up to 18 % and by a median of 5 to 10 % per aggressor port and edge. The model is low against that ramp by its own lumping error (below), and the two errors largely cancel. The 30 to 70 % ramp is steeper still and leaves the model up to 16.2 % high.
- The hint of design-review finding 16 holds on this netlist: its case at the nearest fit point (victim out0, aggressor out1, 100 um, 0.05 ns, rising) is 0.0747 of VDD on the transistor ladder, and the model is -20.6 % with 20 to 80 %, -10.0 % with 30 to 70 %, -33.7 % with 10 to 90 % and +1.9 % with the peak slope. It passes with 20 to 80 % by the 2 points of VDD. tests/test_xtalk_reference.py runs this point first and holds these figures.

Candidates for chi were not compared.

Victim output capacitance
-------------------------

``ivex device`` gives each port's output capacitance twice, with the output-stage gates held by a source and with the pre-driver in place (doc/crosstalk_inputs.rst). The choice between them was made on the fit points: the model with each, on the adopted Tr, against the ladder with the transistor victim driven by an ideal ramp of that Tr. That ladder holds the real victim driver, so it judges how the model stands for it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Victim Cout
     - Worst normalised error
     - Fit points that miss
   * - gates held
     - 1.094
     - 11
   * - pre-driver in place
     - 1.112
     - 17

The gates-held figure is kept (``COUT`` in ivex/xtalk/inputs.py). Neither holds every fit point against the ramp-driven ladder: the worst is victim out2, aggressor out0, 2000 um, 0.05 ns, falling, where the model gives 0.560 of VDD against 0.670, -16.4 %. Against the transistor ladder at that point the model is -9.0 %, because the real edge puts less noise on the victim than the ramp does.

Known-Tr study
--------------

The known-Tr study judges the lumping alone, as the paper's Fig. 3 does. At each point the adopted Tr is measured on the transistor ladder's aggressor near end, and both the model and ngspice see an ideal ramp of that Tr at the near ends. The ngspice circuit is the same N-section ladder with the victim driver replaced by its driver resistance with its gates-held output capacitance at v0, and each receiver by its input capacitance. The circuit is linear, and only the ladder factor, alpha and the weighting of the output capacitance stand between it and the model.

Relative error of the model against the linear ladder, worst and median (%):

=========  ====  ============  ============
Aggressor  Edge  Fit points    Check points
=========  ====  ============  ============
out0       fall  -14.0 / 8.7   -12.3 / 11.2
out0       rise  -8.8 / 3.6    -9.4 / 0.9
out1       fall  -13.8 / 8.1   -12.0 / 10.6
out1       rise  -8.8 / 2.5    -9.1 / 1.8
out2       fall  -13.9 / 8.4   -12.2 / 10.9
out2       rise  -8.7 / 2.3    -8.9 / 2.7
out3       fall  -10.8 / 4.7   -11.8 / 2.8
out3       rise  -8.1 / 0.4    -7.6 / 4.2
=========  ====  ============  ============

The worst fit point is -14.00 % (victim out1, aggressor out0, 2000 um, 0.05 ns, falling), and the worst check point -12.31 % (victim out3, aggressor out0, 1000 um, 0.1 ns, falling). The model is low at every point of both sets, and most for a falling aggressor, where the pfet's larger driver resistance puts more of the victim's line behind it. The bench ``xtalk`` runs the study over the check points of every pair and prints its worst magnitude as ``known_tr_err_pct``, a [[goal]] figure in signoff/ivex_drv4.toml without a bound.

Second simulations
------------------

- The transistor ladder with N sections against the same ladder with 4N, for victim out2 and aggressor out3 at 0.1 ns, both polarities, agrees within 0.5 % at 100 um (the shortest length of the sets), 1000 um (the worst length of the section study) and 5000 um (the longest length on the floor of the rule), in tests/test_xtalk_reference.py.
- The reference's peak, read from the cached far-end record, agrees with ngspice's own ``meas`` of the maximum (rising) and the minimum (falling) of the same transient, at 100 um, to 1e-5 (the same test file).

On this machine the N and 4N ladders (runs ``7a475e93c399`` and ``96a55d70850c``) give:

===========  ====  =======  ========  =========
Length (um)  Edge  N        4N        Distance
===========  ====  =======  ========  =========
100          rise  0.02610  0.02606   +0.136 %
100          fall  0.05547  0.05544   +0.057 %
1000         rise  0.25613  0.25521   +0.363 %
1000         fall  0.41038  0.41006   +0.079 %
5000         rise  0.51814  0.51785   +0.056 %
5000         fall  0.58561  0.58603   -0.072 %
===========  ====  =======  ========  =========

Runs
----

Ladder runs of the studies, printed by scripts/xtalk_study.py. The ladder columns are the transistor ladders, recorded and ramps the Tr-measure study's driven ladders, and linear the known-Tr study's.

======  =========  ============  ============  ============  ============  ============  ============
Victim  Aggressor  Fit ladder    Recorded      Ramps         Fit linear    Check ladder  Check linear
======  =========  ============  ============  ============  ============  ============  ============
out0    out1       d1cb871e3097  58358946f019  3491b683de64  c83b5c48faf2  f17283a3dd55  b741859b5997
out0    out2       8d2ac28cbe6d  f0e245075ac9  f84511d4f8f3  1f65296fbbb6  6808e0048268  6d2f8e689294
out0    out3       b8f402d4040f  46c4a61421c3  5d8630d44f13  d85b2b04422b  49fadf8b3df4  c8a823cb8989
out1    out0       3ffb946a8dc6  02bf4c1240b9  ce8e0bd6e99c  23d60bce1e04  6c3f56d57827  8aba78bfee17
out1    out2       793a856bc2f4  e431fdd30293  f2aeabe7ef4e  f13a7e17c9f2  2b00f768b8f4  1c9c51466473
out1    out3       8f0d200f0285  64d366ec1164  dbfa66919396  f2cf6d6a80ee  8f4ad472ce54  005732718653
out2    out0       c5d2e72268e6  dd3454322650  af16482a128e  c7141ee36f0c  a1e77c499428  e0b65b5d5cfd
out2    out1       9a395b590a8a  f3b90ed71d7d  1b388c4210d9  065efda5f93d  b3c4012c4b9c  d69953ac1012
out2    out3       1b6c0dbbf41d  2ba612a32319  b7464e8ab8bc  1921ecc7c70d  1a8f54ec1e31  dcf5962064db
out3    out0       f61980c3986c  a35350d6114b  78045df277b3  f351638982c1  c961e4458aa7  5cc615045102
out3    out1       1b0bc5927cd8  9d92f0770701  de7333eced9c  34a2741cd4b6  07a0d4214481  a74552ffc0a2
out3    out2       79c5fe6d476f  da6e676a2f1e  4d9d7beaa1f1  916ce80af782  33d185cb2522  8283f8e761f4
======  =========  ============  ============  ============  ============  ============  ============
