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
     - N = max(20, ceil(length / 50 um)) L-sections per line, the N of the model's ladder factor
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

The deck template is ivex/decks/ladder.cir. Each length is one circuit file, and one ngspice process per victim, aggressor and corner loads them in turn with ``source`` and loops over input slews and polarities (ivex/decks/ladder.sp and ladder.point). Loading a circuit costs about 0.3 s. Placing every length in one circuit would cost more, because every transient also solves the idle copies. Each point is cached by content, carries the point-count limit, and stops at the drive time plus 1 ns for the pre-driver plus five times the slower of the aggressor's settling time constant and the victim's tau2 in the model. At that time the victim's far end must be back within 1 % of VDD of its quiet level, or the point fails and names its deck. On the fit and check points below, the largest residue was 7e-7 of VDD with ten time constants, so five are enough.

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
out0       fall  -0.0 / 0.0   +13.1 / 8.4   +14.9 / 8.9   -12.1 / 4.7   +18.4 / 9.4   -12.7 / 7.4  -9.6 / 7.2   -20.0 / 8.4   +11.0 / 7.0
out0       rise  -0.0 / 0.0   +17.6 / 8.4   +22.1 / 10.8  -21.4 / 10.0  +41.3 / 20.6  -15.0 / 6.8  +12.7 / 6.5  -26.3 / 10.8  +29.9 / 10.1
out1       fall  -0.0 / 0.0   +11.6 / 8.2   +14.4 / 8.5   -26.0 / 4.8   +21.4 / 9.6   -17.1 / 7.8  -11.5 / 7.3  -30.6 / 9.6   +12.6 / 7.2
out1       rise  -0.0 / 0.0   +17.8 / 10.1  +24.1 / 10.6  -30.1 / 12.6  +39.8 / 19.8  -21.1 / 9.9  +15.7 / 2.9  -34.1 / 13.9  +26.1 / 10.9
out2       fall  -0.0 / 0.0   +12.7 / 7.7   +14.8 / 8.8   -13.8 / 4.6   +17.5 / 9.4   -12.9 / 6.8  -9.9 / 6.6   -19.7 / 8.0   +10.4 / 6.6
out2       rise  -0.0 / 0.0   +17.0 / 9.8   +22.6 / 10.3  -20.5 / 10.4  +45.7 / 18.1  -15.5 / 9.0  +15.7 / 4.2  -25.1 / 10.8  +34.9 / 9.9
out3       fall  -0.0 / 0.0   +10.8 / 4.7   +12.3 / 7.1   -11.7 / 5.7   +14.9 / 8.6   -9.4 / 6.5   -7.0 / 3.4   -16.8 / 9.5   -6.9 / 2.2
out3       rise  -0.1 / 0.0   +13.8 / 7.2   +18.6 / 6.5   -14.6 / 9.5   +25.9 / 9.1   +12.0 / 7.3  +15.6 / 4.0  -19.3 / 8.0   +20.2 / 1.4
=========  ====  ===========  ============  ============  ============  ============  ===========  ===========  ============  ============

A point passes when the model is within max(0.15 Vmax, 0.02 VDD) of the ladder, so the measures were ranked by the worst of |model - ladder| / max(0.15 Vmax, 0.02 VDD) over the 192 fit points:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Measure
     - Worst normalised error
     - Fit points that miss
   * - 20 to 80 % over 0.6
     - 0.952
     - 0
   * - 30 to 70 % over 0.4
     - 1.049
     - 6
   * - 10 to 90 % over 0.8
     - 2.007
     - 41
   * - VDD over the peak slope
     - 2.330
     - 28

The 20 to 80 % time over 0.6 holds every fit point and has the smallest worst error, so it stays the one named Tr function (``tr_measure``, with ``ADOPTED`` in ivex/xtalk/transition.py). Its worst fit point is victim out2, aggressor out1, 100 um, 1.0 ns, falling, at -16.8 %, which the 2 points of VDD cover.

We read three things from the table:

- The recorded waveform gives the transistor ladder's Vmax to 0.06 %, so the aggressor's driver acts only through its near-end waveform, and the question is only how to turn that waveform into one ramp.
- An ideal ramp of the 20 to 80 % Tr puts more noise on the victim than the real edge, up to 18 % and by a median of 5 to 10 % per aggressor port and edge. The model is low against that ramp by its own lumping error (below), and the two errors largely cancel. The 30 to 70 % ramp is steeper still and leaves the model up to 15.7 % high.
- The hint of design-review finding 16 holds on this netlist: its case at the nearest fit point (victim out0, aggressor out1, 100 um, 0.05 ns, rising) is 0.0752 of VDD on the transistor ladder, and the model is -21.1 % with 20 to 80 %, -10.6 % with 30 to 70 %, -34.1 % with 10 to 90 % and +1.3 % with the peak slope. It passes with 20 to 80 % by the 2 points of VDD. tests/test_xtalk_reference.py runs this point first and holds these figures.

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
     - 1.086
     - 11
   * - pre-driver in place
     - 1.114
     - 17

The gates-held figure is kept (``COUT`` in ivex/xtalk/inputs.py). Neither holds every fit point against the ramp-driven ladder: the worst is victim out2, aggressor out0, 2000 um, 0.05 ns, falling, where the model gives 0.559 of VDD against 0.668, -16.3 %. Against the transistor ladder at that point the model is -9.0 %, because the real edge puts less noise on the victim than the ramp does.

Known-Tr study
--------------

The known-Tr study judges the lumping alone, as the paper's Fig. 3 does. At each point the adopted Tr is measured on the transistor ladder's aggressor near end, and both the model and ngspice see an ideal ramp of that Tr at the near ends. The ngspice circuit is the same N-section ladder with the victim driver replaced by its driver resistance with its gates-held output capacitance at v0, and each receiver by its input capacitance. The circuit is linear, and only the ladder factor, alpha and the weighting of the output capacitance stand between it and the model.

Relative error of the model against the linear ladder, worst and median (%):

=========  ====  ============  ============
Aggressor  Edge  Fit points    Check points
=========  ====  ============  ============
out0       fall  -14.0 / 9.0   -12.5 / 11.4
out0       rise  -8.8 / 4.3    -9.5 / 1.8
out1       fall  -13.8 / 8.4   -12.0 / 10.9
out1       rise  -8.8 / 3.1    -9.1 / 1.6
out2       fall  -13.9 / 8.6   -12.2 / 11.2
out2       rise  -8.7 / 2.8    -8.9 / 1.6
out3       fall  -10.8 / 5.3   -11.8 / 3.8
out3       rise  -8.1 / 1.8    -7.6 / 1.9
=========  ====  ============  ============

The worst fit point is -13.97 % (victim out1, aggressor out0, 2000 um, 0.05 ns, falling), and the worst check point -12.50 % (victim out3, aggressor out0, 1000 um, 0.1 ns, falling). The model is low at every point of both sets, and most for a falling aggressor, where the pfet's larger driver resistance puts more of the victim's line behind it. The bench ``xtalk`` runs the study over the check points of every pair and prints its worst magnitude as ``known_tr_err_pct``, a [[goal]] figure in signoff/ivex_drv4.toml without a bound.

Second simulations
------------------

- The transistor ladder with N sections against the same ladder with 4N, for victim out0 and aggressor out1 at 200 and 4000 um, 0.1 ns, both polarities, agrees within 1 % (tests/test_xtalk_reference.py).
- The reference's peak, read from the cached far-end record, agrees with ngspice's own ``meas`` of the maximum (rising) and the minimum (falling) of the same transient, at 200 um, to 1e-5 (the same test file).

On this machine the N and 4N ladders (runs ``84ee38316084`` and ``8af4b260349e``) give 0.13090 against 0.12976 at 200 um rising (+0.88 %), 0.25770 against 0.25687 falling (+0.32 %), and 0.50411 against 0.50378 and 0.59197 against 0.59266 at 4000 um (+0.06 % and -0.12 %).

Runs
----

Ladder runs of the studies, printed by scripts/xtalk_study.py. The ladder columns are the transistor ladders, recorded and ramps the Tr-measure study's driven ladders, and linear the known-Tr study's.

======  =========  ============  ============  ============  ============  ============  ============
Victim  Aggressor  Fit ladder    Recorded      Ramps         Fit linear    Check ladder  Check linear
======  =========  ============  ============  ============  ============  ============  ============
out0    out1       908a25c94f6f  bd563b5825a2  362d28aa809f  a431dde2fa27  5bb3ee6da9ff  5befe46ffa18
out0    out2       e888b3d28e26  9fc28e9dfdf1  aca7cf18e185  8bfef9e574f0  d32b76193eb4  9886d0e730b4
out0    out3       ddaa5a89ac1e  b8cda46808a6  db174e675a35  4c17fdc6bf34  69bf10ca9d12  9bb26b063dbb
out1    out0       8448e600040d  94f22da0dfd9  3388adadfd08  8946e88d7121  0ca705803de9  9a0fec775067
out1    out2       f4d8120d7d4c  0f369d253629  619c18f4bc22  ef8f907ac5f6  6537ba5e1b0c  ba7df6e0934c
out1    out3       0a2c2c3a044a  4bef75e4943c  96a51818c113  dd6f1c8d322f  9a34e915de9f  832b7cd24d54
out2    out0       3f18bce7e7bd  ba2d0ad6425c  cf22bf85ad0e  ec9fd01353ee  a3dfedebf029  111d7730c4ae
out2    out1       3b68f95c7800  ee90ebf1c019  25ca3e7c23b5  7d29c1c44a99  bba496199816  6d789439b44f
out2    out3       35562f7b5387  8dc187319ea9  a8cfdc24b896  c8d921ceeaac  326ee5d4c087  1269d931c55a
out3    out0       56f5cc65fbe9  11438d3805a2  f89a7dfdd76c  660b98bd9930  f144767f2658  2878f8417ad3
out3    out1       6461b1b4cc07  8df4eddd2e76  e4f16d82e1a4  89d6dbf912e8  2519b9b7e2e8  53a60c5585f0
out3    out2       e63b21ad2485  e898fcca37b9  49b07f6514c4  495d4530be68  026b54a07f2b  9c15f0b17808
======  =========  ============  ============  ============  ============  ============  ============
