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

The output stage of each port is one device with several fingers (``nf = 2`` for the thin-oxide pfets, ``nf = 4`` for both thick-oxide devices), and ``w`` is the width of all fingers together, as the kit's simulator mode reads it. The model bin is checked with the width of one finger. Every device carries the diffusion areas and perimeters that the kit's schematic symbols give its fingers, with ``int((nf + 1) / 2)`` drains and ``int((nf + 2) / 2)`` sources of ``W / nf`` by 0.29 um. Without them the body network of the thick-oxide nfet has no junction capacitance, and signoff's logic deck stalled on it (doc/logic.rst). The thick-oxide port has four fingers per side because at 1.8 V its devices carry about a fifth of the thin-oxide current per micron (0.105 against 0.50 mA/um for the nfet at Vgs = Vds = 1.8 V, tt). It remains the weakest port.

Method
------

We take the thresholds, units, operating conditions and the slew index from the header and the first cell_rise table of the kit's sky130_fd_sc_hd Liberty file of the same corner, and write them unchanged. At tt the slew index holds seven points from 0.01 to 1.5 ns. The input is a straight ramp whose 20 to 80 % time equals the grid slew, so its full swing takes the slew over 0.6.

The model header lists the combined library's section for the corner as includes. ngspice 45 reads that in about 0.3 s, against 7.7 s for the same section through ``.lib``.

Every deck runs in the simulator mode that the kit's ngspice init file sets (``ngbehavior=hsa`` and ``ng_nomodcheck``). IVEX copies the init file's ``set`` lines into ``.spiceinit`` beside each deck, where ngspice reads them in place of the user's own, and fails a run whose log does not report the kit's compatibility mode. The init lines are part of every cache key. The mode matters here because the output stages use ``nf``. Without it the same netlist gave max_capacitance 2.9, 2.7, 2.1 and 0.7 % higher on out0 to out3 (run ``fd2e18643f14`` without the mode against run ``5d7bdad8f5b9`` with it), and the same input capacitances.

A sweep runs three stages, each as one ngspice process per port:

- A coarse run at three input slews (first, middle and last of the index) and five loads from 0.5 fF to 5 pF, with a loose time step. It gives the expected delay and output slew of every point.
- A search for max_capacitance. This is the load at which the slower edge's output slew reaches the header's default_max_transition (1.5 ns) at the largest input slew. It starts from the coarse run and corrects the load by the local slope until the slew is within 0.2 % of 1.5 ns, for five runs at most. It is taken at tt until the slow corner is chosen.
- The grid: every slew of the index by seven loads, geometric from 0.5 fF to max_capacitance, both edges.
- Refinement and check points. Probes around the ECSM check points add grid slews and loads where the interpolated waveform misses 20 mV, and the check points are simulated for the bench ``ecsm`` (doc/ecsm.rst).

Every point's maximum time step is a fiftieth of the faster of its input slew and its expected output slew, with reltol 1e-4. Its stop time covers the ramp, one and a half times the expected delay and six expected output slews. A run whose raw file ends before the stop time, a point with a missing crossing, and crossings out of order stop the sweep with the deck's path.

One ngspice error is set aside. In the kit's hsa mode ngspice 45 can place the last time point but one a few ulps short of the stop time and then fail the remaining step of about 1e-24 s with "Timestep too small". Port 3 falling at 1.5 ns and 3.46 fF with a stop time of 4.936 ns does this, alone in its deck as well as after other points, and the same point passes with a stop time 1e-17 s longer or without the kit's mode. Every sample up to the stop time is written, so the runner files such a point when the reported time lies within 1e-3 of the point's stop time, the step is at most 1e-9 of it, and the raw file ends at the stop time within 1e-6. Any other error still stops the sweep.

Each transient may take at most four times its stop time over its maximum step in time points (``stop after`` in the control loop). Healthy runs at tt take 1.000 to 1.037 times that ratio, so the limit only ends a transient whose step has collapsed. Such a run quits, fails the sweep with its deck and log, and leaves the points before it cached.

The fast edges dip the wrong way through the output stage's gate-drain capacitance before they move. Before that dip, the input's feedthrough can carry the output a little in its direction of travel (the glitch). On port 3 at 10 ps and 0.5 fF (the records of tests/cases/feedthrough/generate.py) the glitch reaches 3.6 % of the swing on the fall, so the first crossing of the 1 % level lies 5.6 ps before the input's 50 % point, while the main transition passes 1 % at 346 ps. We therefore time a fraction below one half at its last crossing before the output's first 50 % crossing, and a fraction above one half at its first crossing after it. Delay and slew use the same rule, so they equal the differences of the waveform times at their thresholds. Dip, overshoot and glitch are recorded and do not stop the sweep.

Input capacitance is the charge drawn from the input source over the whole run, over VDD, per edge, at the smallest slew and load. The Liberty's ``capacitance`` is the mean of the two edges.

Results at tt
-------------

These figures come from the sweep of run ``5d7bdad8f5b9`` (``ivex sweep macro/macro.yaml --corner tt``), which ran 16 ngspice processes and 520 transients. Of these, 392 are grid points, 120 are coarse points and 8 are max_capacitance runs that are not grid points. The refined sweep of run ``3377965c06df`` (doc/ecsm.rst) holds the same grid corners and gave the same figures in this table.

.. list-table::
   :header-rows: 1

   * - Port
     - max_capacitance (pF)
     - Input capacitance rise / fall (fF)
     - Delay range rise / fall (ns)
     - Worst dip (mV)
     - Worst glitch rise / fall (mV)
   * - out0
     - 1.5229
     - 3.783 / 3.779
     - 0.058 to 1.303 / 0.070 to 1.121
     - 95
     - 7.5 / 15.1
   * - out1
     - 1.3866
     - 6.128 / 6.114
     - 0.065 to 1.260 / 0.116 to 1.027
     - 94
     - 11.0 / 23.7
   * - out2
     - 1.1753
     - 3.640 / 3.637
     - 0.063 to 1.319 / 0.088 to 1.160
     - 95
     - 7.8 / 17.0
   * - out3
     - 1.1472
     - 17.996 / 17.980
     - 0.312 to 2.015 / 0.424 to 1.944
     - 187
     - 40.9 / 65.4

No overshoot was seen. The glitch exceeds 1 % of the swing (18 mV) on the falls of out1 and out3 and on the rise of out3, so their 1 % times come from the new rule, which moved the 1 % time at 21 of the 392 grid points (by up to 379 ps, out3 fall at 87 fF). Against the previous build (run ``cad51aa93c3f``, with no diffusion geometry and no simulator mode), the smallest delays grew by about 6 ps (out0 rise at 0.01 ns and 0.5 fF, 52.5 to 58.1 ps) and max_capacitance fell by 0.1 to 0.4 %. The input capacitance of in0 agrees with ngspice's own integral of the input current at the fourth slew (0.122 ns) to better than 2 % (tests/test_sweep.py).

With the library of run ``5d7bdad8f5b9``, ``signoff run signoff/ivex_drv4.toml`` ended in SIGNOFF PASS at tt with its lock, rebuilt, liberty, arcs and logic checks passed and no index point added. The arcs check compared 36 items: input capacitance, and delay and slew at one grid point and one point between grid points per arc and edge. The largest difference between points was 3.8 % (out2 rise delay, 238.3 ps in the table against 247.6 ps in ngspice at 1.075 ns and 15.44 fF), against the specification's 5 %.

On the refined library of run ``3377965c06df`` the same signoff run passed the same 36 arcs items. The largest difference between points fell to 1.2 % (out2 rise slew, 64.78 ps in the table against 65.57 ps in ngspice at 1.244 ns and 18.47 fF).
