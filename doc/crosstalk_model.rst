Crosstalk model
===============

IVEX screens the noise that two switching aggressor lines couple onto a quiet victim line between them, with the analytic model of the Berkeley crosstalk paper. The victim is held by the output device of a macro port at the near end, and every line ends in a sky130_fd_sc_hd__inv_2. The model's inputs come from IVEX's own device and wire data (doc/crosstalk_inputs.rst). The ngspice reference on a three-line ladder with the transistor drivers, and the studies that settled the Tr measure and the victim's output capacitance, are in doc/crosstalk_reference.rst. The Tr macromodel is not built yet and stands on signoff/pending.

The circuit
-----------

The paper's Fig. 1 circuit has the aggressor as a ramp from 0 to VDD in Tr behind Ra into a node with ground capacitance Ca, coupled by Cc to the victim node, which has ground capacitance Cv and is held by Rv. Both aggressors of the three-line system switch together, so they act as one aggressor with Ra/2, 2 Ca and 2 Cc. Two polarities are screened:

- a rising aggressor against a victim held low by its output nfet,
- a falling aggressor against a victim held high by its output pfet.

The figure is the peak excursion of the victim from its quiet level, over VDD.

The time constants are those of the paper's Appendix, with a = Ra Rv (Cv Cc + Cv Ca + Cc Ca) and b = Ra (Ca + Cc) + Rv (Cv + Cc). We take tau0 as the square root of (Ra (Ca + Cc) - Rv (Cv + Cc))^2 + 4 Ra Rv Cc^2, which equals b^2 - 4a, and tau2 as (b + tau0)/2, which equals (A3) because tau1 tau2 = a. Both forms avoid the loss of b - tau0 when Ra is small. The victim voltage is equation (1) during the ramp and (2) after it. The peak, equation (3), is evaluated as

    Vmax = (Rv Cc VDD / Tr) (1 - e^(-Tr/tau2))^(tau2/tau0) / (1 - e^(-Tr/tau1))^(tau1/tau0)

in logarithms. This is (3) with the exponentials of Tr/tau divided out, so it can't overflow at any Tr/tau1. Its peak lies at Tr + (tau1 tau2/tau0) ln((1 - e^(-Tr/tau1)) / (1 - e^(-Tr/tau2))), after the ramp. Cc = 0 gives zero noise, Ra = 0 is the limit tau1 = 0, and a step is the limit Tr = 0.

Lumping of the lines
--------------------

The lines are distributed, and the lumped circuit needs two corrections from the paper's Model Derivation section:

- Each line's ground capacitance is scaled by the ladder factor (N+1)/2N, the Elmore weight of N L-sections, with N = max(100, ceil(length / 50 um)), the section count of the ngspice reference.
- The coupling capacitance is scaled by alpha = (1 - chi) e^(-Tr/tau0) + chi, equation (4), with chi = (Rdrv + Rline/2) / (Rdrv + Rline) of the victim. That chi is 1 for a device-dominated line and 0.5 for a resistive one, the two values that the paper gives. tau0 for alpha comes from the circuit with the scaled ground capacitances and the unscaled Cc, and the time constants of the peak are then taken again with alpha Cc.

Model inputs
------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Input
     - Value and source
   * - Rdrv
     - resistance at the origin of the victim's output device that holds it (``ivex device``), the nfet for a rising aggressor and the pfet for a falling one
   * - Rv
     - Rdrv plus the victim line's resistance (``ivex wire``)
   * - Ra
     - the aggressor line's resistance. The aggressor driver's resistance is part of Tr, because the ramp sits at its output pin.
   * - Cv
     - the middle line's ground capacitance times the ladder factor, plus the receiver's input capacitance, plus the victim driver's output capacitance (held low or high) times Rdrv / Rv. The driver's capacitance sits upstream of the line and sees only the driver's resistance.
   * - Ca
     - one outer line's ground capacitance times the ladder factor, plus the receiver's input capacitance. The aggressor driver's output capacitance sits behind the ramp and counts only in Tr.
   * - Cc
     - the coupling capacitance from the victim to one outer line, times alpha
   * - CL
     - the aggressor's load, one outer line's ground and coupling capacitance plus the receiver. It is the only CL that IVEX uses.

The lines take the layer's width at the spacing given, by default its pitch.

Aggressor transition time
-------------------------

Until the Tr macromodel of the paper's Transistor-level Model section lands, ``ivex xtalk`` measures Tr in one ngspice run of the aggressor port, or takes it from ``--tr``. The port is driven by an ideal input ramp of the given 20 to 80 % slew (0.1 ns by default) and drives one line of N L-sections that holds the line's resistance and CL less the receiver, with a sky130_fd_sc_hd__inv_2 at the far end. Tr is the near end's 20 to 80 % time over 0.6, the duration of a full-swing ramp of the same slope. This measure is the function ``tr_measure`` in ivex/xtalk/transition.py. The Tr-measure study of doc/crosstalk_reference.rst compared it with three other measures on the fit points and kept it.

The near end of a long resistive line does not move as a ramp. At 4000 um, port 1's rising edge, which its weaker pfet drives, takes 653 ps by this measure, and its falling edge takes 163 ps. On the fit points an ideal ramp of the 20 to 80 % Tr puts up to 18 % more noise on the victim than the real edge (doc/crosstalk_reference.rst).

tests/cases/transition_meas.sp rebuilds the same line from the per-micron wire data and times the near end with ngspice's own ``meas``. For port 1 at 1000 um and 0.1 ns input it gives 277.951 ps rising and 138.158 ps falling, the same as ``tr_measure`` on the cached run, against a bound of 1 %.

Hand check at 4000 um
---------------------

This point is victim port 0 and aggressor port 1 on met2 at its pitch, 4000 um long, at tt, with Tr given as 500 ps. It is worked by hand from the figures in doc/crosstalk_inputs.rst (device run ``248ca313b3b2``, met2 run ``6f383033b9ce``), and tests/test_xtalk_inputs.py holds the assembled Ca, Cv, chi and alpha of both polarities to 0.5 % of the results. The planted faults ``ladder_factor`` and ``chi`` make that test fail on Ca and Cv, and on chi and alpha.

.. list-table:: Figures used
   :header-rows: 1

   * - Figure
     - Value
   * - met2 R
     - 0.125 ohm/sq over 0.14 um, 0.89286 ohm/um
   * - met2 ground C, middle and outer lines
     - 7.865 and 42.94 aF/um
   * - met2 coupling C
     - 80.64 aF/um
   * - out0 XN2 and XP2 resistance at the origin
     - 190.63 and 419.34 ohm
   * - out0 output capacitance, held low and held high
     - 5.974 and 6.455 fF
   * - inv_2 input capacitance
     - 4.113 fF

The line gives N = max(100, 4000/50) = 100 sections and a ladder factor of 101/200 = 0.505. Its resistance is 0.89286 x 4000 = 3571.43 ohm, and its capacitances are 31.460 fF to ground for the middle line, 171.760 fF for an outer line and 322.56 fF of coupling.

The rising aggressor meets the victim held low by XN2:

- Rv = 190.63 + 3571.43 = 3762.06 ohm.
- chi = (190.63 + 1785.71) / 3762.06 = 1976.34 / 3762.06 = 0.52534.
- Cv = 31.460 x 0.505 + 4.113 + 5.974 x 190.63 / 3762.06 = 15.887 + 4.113 + 0.303 = 20.303 fF.
- Ca = 171.760 x 0.505 + 4.113 = 86.739 + 4.113 = 90.852 fF.
- The equivalent aggressor has Ra/2 = 1785.71 ohm, 2 Ca = 181.704 fF and, for alpha, 2 Cc = 645.12 fF.
- a = 1785.71 x 3762.06 x (20.303 x 645.12 + 20.303 x 181.704 + 645.12 x 181.704) fF^2 = 6.7180e6 x 134007.6e-30 = 9.0026e-19 s^2.
- b = 1785.71 x 826.824 fF + 3762.06 x 665.423 fF = 1.47647 + 2.50336 = 3.97983 ns.
- tau0 = sqrt(15.8391 - 3.6010) ns = 3.49829 ns, so Tr/tau0 = 0.14293 and e^(-Tr/tau0) = 0.86682.
- alpha = 0.47466 x 0.86682 + 0.52534 = 0.93678.

The falling aggressor meets the victim held high by XP2:

- Rv = 419.34 + 3571.43 = 3990.77 ohm.
- chi = (419.34 + 1785.71) / 3990.77 = 2205.05 / 3990.77 = 0.55254.
- Cv = 15.887 + 4.113 + 6.455 x 419.34 / 3990.77 = 15.887 + 4.113 + 0.678 = 20.679 fF.
- Ca = 90.852 fF, as for the rising edge.
- a = 1785.71 x 3990.77 x (20.679 x 645.12 + 20.679 x 181.704 + 645.12 x 181.704) fF^2 = 7.1264e6 x 134318.2e-30 = 9.5720e-19 s^2.
- b = 1.47647 + 3990.77 x 665.799 fF = 1.47647 + 2.65705 = 4.13352 ns.
- tau0 = sqrt(17.0860 - 3.8288) ns = 3.64104 ns, so Tr/tau0 = 0.13732 and e^(-Tr/tau0) = 0.87169.
- alpha = 0.44746 x 0.87169 + 0.55254 = 0.94259.

With the ladder factor at 1, Ca becomes 175.9 fF and Cv 35.9 fF, about twice the values above. With chi fixed at 1, alpha becomes 1, 6 to 7 % above them.

Checks of the formulas
----------------------

tests/test_xtalk_model.py holds the formulas to the cases below, and tests/test_xtalk_lumped.py holds them to ngspice.

- A ramp much slower than tau2 gives Rv Cc VDD / Tr within 0.1 % at Tr = 1000 tau2. On the 4000 um circuit the difference is 0.059 % at 7.5 tau2 and 0.161 % at 6.5 tau2, so the test passes at the first and fails at the second (design-review finding 19).
- With Ra = Rv, Ca = Cv and a step, (3) gives Sakurai's closed form for two equal coupled lines, which the paper's Model Derivation section names as its special case. At R = 1 kohm, C = 60 fF and Cc = 20 fF the hand value is 0.167313 V at VDD = 1.8 V.
- The peak and its time equal the maximum of (2) found on a grid of 2000 points refined by golden-section search, to 1e-9 in value and 1e-6 in time, at four ramp times, with Ra above Rv and below it, and at Tr = 1e4 tau1.
- Cc = 0 gives zero, and Ra = 0 gives the limit of a small Ra.
- ngspice on the paper's Fig. 1 circuit (ivex/decks/lumped.sp, an ideal ramp, a maximum step of Tr/2000) agrees with (3) and with (1) and (2) at three times during the ramp and three after it. The point is victim port 0 and aggressor port 1 at 1000 um of met2 at tt with alpha = 1 and Tr = 150 ps. The peak is 0.857060 V rising and 0.931547 V falling in both. The worst difference at the peak and the six times is 5e-8 of the peak, against a bound of 0.5 %, and the cache's float32 vectors limit it.

Results at tt
-------------

The table gives ``ivex xtalk`` for every ordered pair of ports on met2 at its pitch, at 200, 1000 and 4000 um, with Tr measured at 0.1 ns input. Rising is a rising aggressor against a victim held low, and falling a falling aggressor against a victim held high. These are model figures only. The ngspice ladder is in doc/crosstalk_reference.rst, and the gate that judges the model against it waits on the Tr macromodel (``plan:xtalk:gate`` on signoff/pending).

.. Generated by scripts/xtalk_table.py (met2, tt, 0.1 ns input); data runs devices 248ca313b3b2, wire met2 6f383033b9ce.

.. list-table::
   :header-rows: 1

   * - Victim
     - Aggressor
     - Length (um)
     - Tr rise (ps)
     - Tr fall (ps)
     - Vmax/VDD rising
     - Vmax/VDD falling
     - Tr run
   * - out0
     - out1
     - 200
     - 84.2
     - 67.3
     - 0.1071
     - 0.2301
     - ``09a0357ad670``
   * - out0
     - out1
     - 1000
     - 278.0
     - 138.2
     - 0.3354
     - 0.5032
     - ``c56ff07fb5c0``
   * - out0
     - out1
     - 4000
     - 653.3
     - 162.7
     - 0.5189
     - 0.5469
     - ``2aed574f8f6a``
   * - out0
     - out2
     - 200
     - 84.0
     - 59.8
     - 0.1074
     - 0.2528
     - ``15aa9d78909c``
   * - out0
     - out2
     - 1000
     - 309.5
     - 144.1
     - 0.3125
     - 0.4987
     - ``17dbe9cb4913``
   * - out0
     - out2
     - 4000
     - 745.0
     - 176.0
     - 0.5148
     - 0.5466
     - ``3f5dd539b492``
   * - out0
     - out3
     - 200
     - 180.1
     - 187.2
     - 0.0501
     - 0.0876
     - ``7acbcaf062fa``
   * - out0
     - out3
     - 1000
     - 395.4
     - 321.6
     - 0.2591
     - 0.3665
     - ``fd6243ba984c``
   * - out0
     - out3
     - 4000
     - 827.9
     - 477.5
     - 0.5108
     - 0.5386
     - ``271573e06ab4``
   * - out1
     - out0
     - 200
     - 68.5
     - 55.3
     - 0.1271
     - 0.3018
     - ``cd925195de5c``
   * - out1
     - out0
     - 1000
     - 241.0
     - 139.1
     - 0.3619
     - 0.5187
     - ``03f56f41d919``
   * - out1
     - out0
     - 4000
     - 496.1
     - 169.3
     - 0.5246
     - 0.5517
     - ``e04f92b7e49b``
   * - out1
     - out2
     - 200
     - 84.0
     - 59.8
     - 0.1040
     - 0.2861
     - ``15aa9d78909c``
   * - out1
     - out2
     - 1000
     - 309.5
     - 144.1
     - 0.3098
     - 0.5150
     - ``17dbe9cb4913``
   * - out1
     - out2
     - 4000
     - 745.0
     - 176.0
     - 0.5143
     - 0.5515
     - ``3f5dd539b492``
   * - out1
     - out3
     - 200
     - 180.1
     - 187.2
     - 0.0485
     - 0.1046
     - ``7acbcaf062fa``
   * - out1
     - out3
     - 1000
     - 395.4
     - 321.6
     - 0.2563
     - 0.3887
     - ``fd6243ba984c``
   * - out1
     - out3
     - 4000
     - 827.9
     - 477.5
     - 0.5103
     - 0.5437
     - ``271573e06ab4``
   * - out2
     - out0
     - 200
     - 68.5
     - 55.3
     - 0.1312
     - 0.2944
     - ``cd925195de5c``
   * - out2
     - out0
     - 1000
     - 241.0
     - 139.1
     - 0.3644
     - 0.5150
     - ``03f56f41d919``
   * - out2
     - out0
     - 4000
     - 496.1
     - 169.3
     - 0.5251
     - 0.5503
     - ``e04f92b7e49b``
   * - out2
     - out1
     - 200
     - 84.2
     - 67.3
     - 0.1071
     - 0.2549
     - ``09a0357ad670``
   * - out2
     - out1
     - 1000
     - 278.0
     - 138.2
     - 0.3354
     - 0.5157
     - ``c56ff07fb5c0``
   * - out2
     - out1
     - 4000
     - 653.3
     - 162.7
     - 0.5189
     - 0.5505
     - ``2aed574f8f6a``
   * - out2
     - out3
     - 200
     - 180.1
     - 187.2
     - 0.0501
     - 0.0995
     - ``7acbcaf062fa``
   * - out2
     - out3
     - 1000
     - 395.4
     - 321.6
     - 0.2590
     - 0.3827
     - ``fd6243ba984c``
   * - out2
     - out3
     - 4000
     - 827.9
     - 477.5
     - 0.5108
     - 0.5423
     - ``271573e06ab4``
   * - out3
     - out0
     - 200
     - 68.5
     - 55.3
     - 0.1513
     - 0.2560
     - ``cd925195de5c``
   * - out3
     - out0
     - 1000
     - 241.0
     - 139.1
     - 0.3751
     - 0.4952
     - ``03f56f41d919``
   * - out3
     - out0
     - 4000
     - 496.1
     - 169.3
     - 0.5272
     - 0.5466
     - ``e04f92b7e49b``
   * - out3
     - out1
     - 200
     - 84.2
     - 67.3
     - 0.1250
     - 0.2247
     - ``09a0357ad670``
   * - out3
     - out1
     - 1000
     - 278.0
     - 138.2
     - 0.3472
     - 0.4958
     - ``c56ff07fb5c0``
   * - out3
     - out1
     - 4000
     - 653.3
     - 162.7
     - 0.5211
     - 0.5467
     - ``2aed574f8f6a``
   * - out3
     - out2
     - 200
     - 84.0
     - 59.8
     - 0.1253
     - 0.2434
     - ``15aa9d78909c``
   * - out3
     - out2
     - 1000
     - 309.5
     - 144.1
     - 0.3250
     - 0.4916
     - ``17dbe9cb4913``
   * - out3
     - out2
     - 4000
     - 745.0
     - 176.0
     - 0.5171
     - 0.5465
     - ``3f5dd539b492``

At 200 um, victim port 0 with aggressor port 1 rising gives 0.107 of VDD. Design-review finding 16 found 0.108 for the model with the same measure and 0.137 from a transistor ladder. The reference here gives 0.1309 at 0.1 ns input (``ivex xtalk``, ladder run ``986283c29d8e``), so the model is 18 % low at this check point.

The falling aggressor gives more noise than the rising one at every point. The victim is then held by its pfet, whose resistance at the origin is about twice the nfet's, and the aggressor's falling edge, which its nfet drives, is the faster one everywhere except port 3 at 200 um. At 4000 um every pair comes to between 0.51 and 0.56 of VDD. There the coupling capacitance is about ten times the victim's ground capacitance (80.6 against 7.9 aF/um on met2 at its pitch), so the victim follows its neighbours.
