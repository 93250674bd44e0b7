Characterisation of ivex_drv4
=============================

Each port of ``ivex_drv4`` is a non-inverting two-stage buffer. The pre-driver is a quarter of the output stage, and both stages use the port's device flavour.

.. list-table::
   :header-rows: 1

   * - Port
     - nfet
     - pfet
     - L n / p (um)
     - Output stage Wn / Wp (um)
     - Pre-driver Wn / Wp (um)
   * - out0
     - nfet_01v8
     - pfet_01v8
     - 0.15 / 0.15
     - 4 / 2 x 4
     - 1 / 2
   * - out1
     - nfet_01v8_lvt
     - pfet_01v8_lvt
     - 0.15 / 0.35
     - 4 / 2 x 4
     - 1 / 2
   * - out2
     - nfet_01v8
     - pfet_01v8_hvt
     - 0.15 / 0.15
     - 4 / 2 x 4
     - 1 / 2
   * - out3
     - nfet_g5v0d10v5
     - pfet_g5v0d10v5
     - 0.5 / 0.5
     - 4 x 4 / 4 x 8
     - 4 / 8

Each finger is its own device, as in the kit's cell netlists, so every device sits in one model bin. Every device carries the diffusion areas and perimeters that the kit's schematic symbols give one finger, ``ad = as = 0.29 W`` and ``pd = ps = 2 (W + 0.29)``. Without them the body network of the thick-oxide nfet has no junction capacitance, and signoff's logic deck stalled on it (doc/logic.rst). The thick-oxide port has four fingers per side because at 1.8 V its devices carry about a fifth of the thin-oxide current per micron (0.105 against 0.50 mA/um for the nfet at Vgs = Vds = 1.8 V, tt). It remains the weakest port.

Method
------

We take the thresholds, units, operating conditions and the slew index from the header and the first cell_rise table of the kit's sky130_fd_sc_hd Liberty file of the same corner, and write them unchanged. At tt the slew index holds seven points from 0.01 to 1.5 ns. The input is a straight ramp whose 20 to 80 % time equals the grid slew, so its full swing takes the slew over 0.6.

The model header lists the combined library's section for the corner as includes. ngspice 45 reads that in about 0.3 s, against 7.7 s for the same section through ``.lib``.

Every deck runs in the simulator mode that the kit's ngspice init file sets (``ngbehavior=hsa`` and ``ng_nomodcheck``). IVEX copies the init file's ``set`` lines into ``.spiceinit`` beside each deck, where ngspice reads them in place of the user's own, and fails a run whose log does not report the kit's compatibility mode. The init lines are part of every cache key. No device of the macro uses ``nf``, and the mode moved nothing: the delay, slew and dip tables of run ``05d7c50b9f8e`` (with the mode) are identical to those of run ``4cb9dcf11303`` (the same netlist without it).

A sweep runs three stages, each as one ngspice process per port:

- A coarse run at three input slews (first, middle and last of the index) and five loads from 0.5 fF to 5 pF, with a loose time step. It gives the expected delay and output slew of every point.
- A search for max_capacitance. This is the load at which the slower edge's output slew reaches the header's default_max_transition (1.5 ns) at the largest input slew. It starts from the coarse run and corrects the load by the local slope until the slew is within 0.2 % of 1.5 ns, for five runs at most. It is taken at tt until the slow corner is chosen.
- The grid: every slew of the index by seven loads, geometric from 0.5 fF to max_capacitance, both edges.

Every point's maximum time step is a fiftieth of the faster of its input slew and its expected output slew, with reltol 1e-4. Its stop time covers the ramp, one and a half times the expected delay and six expected output slews. A run whose raw file ends before the stop time, a point with a missing crossing, and crossings out of order stop the sweep with the deck's path.

Each transient may take at most four times its stop time over its maximum step in time points (``stop after`` in the control loop). Healthy runs at tt take 1.000 to 1.037 times that ratio, so the limit only ends a transient whose step has collapsed. Such a run quits, fails the sweep with its deck and log, and leaves the points before it cached.

The fast edges dip the wrong way through the output stage's gate-drain capacitance before they move. Before that dip, the input's feedthrough can carry the output a little in its direction of travel (the glitch). On port 3 at 10 ps and 0.5 fF (the records of tests/cases/feedthrough/generate.py) the glitch reaches 3.2 % of the swing on the fall, so the first crossing of the 1 % level lies 4.5 ps before the input's 50 % point, while the main transition passes 1 % at 352 ps. We therefore time a fraction below one half at its last crossing before the output's first 50 % crossing, and a fraction above one half at its first crossing after it. Delay and slew use the same rule, so they equal the differences of the waveform times at their thresholds. Dip, overshoot and glitch are recorded and do not stop the sweep.

Input capacitance is the charge drawn from the input source over the whole run, over VDD, per edge, at the smallest slew and load. The Liberty's ``capacitance`` is the mean of the two edges.

Results at tt
-------------

These figures come from the sweep of run ``05d7c50b9f8e`` (``ivex sweep macro/macro.yaml --corner tt``), which ran 16 ngspice processes and 520 transients. Of these, 392 are grid points, 120 are coarse points and 8 are max_capacitance runs that are not grid points.

.. list-table::
   :header-rows: 1

   * - Port
     - max_capacitance (pF)
     - Input capacitance rise / fall (fF)
     - Delay range rise / fall (ns)
     - Worst dip (mV)
     - Worst glitch rise / fall (mV)
   * - out0
     - 1.5216
     - 3.783 / 3.780
     - 0.060 to 1.303 / 0.072 to 1.121
     - 93
     - 7.4 / 14.4
   * - out1
     - 1.3854
     - 6.128 / 6.118
     - 0.067 to 1.260 / 0.119 to 1.027
     - 93
     - 10.8 / 22.6
   * - out2
     - 1.1747
     - 3.640 / 3.638
     - 0.064 to 1.319 / 0.090 to 1.160
     - 93
     - 7.7 / 16.2
   * - out3
     - 1.1389
     - 17.997 / 17.987
     - 0.329 to 2.015 / 0.441 to 1.944
     - 175
     - 36.3 / 56.8

No overshoot was seen. The glitch exceeds 1 % of the swing (18 mV) on the falls of out1 and out3 and on the rise of out3, so their 1 % times come from the new rule. The diffusion geometry added about 7 ps to the smallest delays (out0 rise at 0.01 ns and 0.5 fF moved from 52.5 to 59.9 ps) and lowered max_capacitance by 0.2 to 1.1 %. The input capacitance of in0 agrees with ngspice's own integral of the input current at the fourth slew (0.122 ns) to better than 2 % (tests/test_sweep.py).

With this library, ``signoff run signoff/ivex_drv4.toml`` ended in SIGNOFF PASS at tt with its lock, rebuilt, liberty, arcs and logic checks passed and no index point added. The arcs check compared 36 items: input capacitance, and delay and slew at one grid point and one point between grid points per arc and edge. The largest difference between points was 3.7 % (out2 rise delay, 240.4 ps in the table against 249.5 ps in ngspice at 1.075 ns and 15.44 fF), against the specification's 5 %.
