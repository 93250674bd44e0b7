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

Each finger is its own device, as in the kit's cell netlists, so every device sits in one model bin. The thick-oxide port has four fingers per side because at 1.8 V its devices carry about a fifth of the thin-oxide current per micron (0.105 against 0.50 mA/um for the nfet at Vgs = Vds = 1.8 V, tt). It remains the weakest port.

Method
------

We take the thresholds, units, operating conditions and the slew index from the header and the first cell_rise table of the kit's sky130_fd_sc_hd Liberty file of the same corner, and write them unchanged. At tt the slew index holds seven points from 0.01 to 1.5 ns. The input is a straight ramp whose 20 to 80 % time equals the grid slew, so its full swing takes the slew over 0.6.

The model header lists the combined library's section for the corner as includes. ngspice 45 reads that in about 0.3 s, against 7.7 s for the same section through ``.lib``.

A sweep runs three stages, each as one ngspice process per port:

- A coarse run at three input slews (first, middle and last of the index) and five loads from 0.5 fF to 5 pF, with a loose time step. It gives the expected delay and output slew of every point.
- A search for max_capacitance. This is the load at which the slower edge's output slew reaches the header's default_max_transition (1.5 ns) at the largest input slew. It starts from the coarse run and corrects the load by the local slope until the slew is within 0.2 % of 1.5 ns, for five runs at most. It is taken at tt until the slow corner is chosen.
- The grid: every slew of the index by seven loads, geometric from 0.5 fF to max_capacitance, both edges.

Every point's maximum time step is a fiftieth of the faster of its input slew and its expected output slew, with reltol 1e-4. Its stop time covers the ramp, one and a half times the expected delay and six expected output slews. A run whose raw file ends before the stop time, a point with a missing crossing, and crossings out of order stop the sweep with the deck's path.

The output is judged by the first crossing of each fraction of the swing. The fast edges dip the wrong way through the output stage's gate-drain capacitance before they move. The dip is recorded and does not stop the sweep.

Input capacitance is the charge drawn from the input source over the whole run, over VDD, per edge, at the smallest slew and load. The Liberty's ``capacitance`` is the mean of the two edges.

Results at tt
-------------

These figures come from the sweep of run ``cad51aa93c3f`` (``ivex sweep macro/macro.yaml --corner tt``), which ran 16 ngspice processes and 520 transients. Of these, 392 are grid points, 120 are coarse points and 8 are max_capacitance runs that are not grid points.

.. list-table::
   :header-rows: 1

   * - Port
     - max_capacitance (pF)
     - Input capacitance rise / fall (fF)
     - Delay range rise / fall (ns)
     - Worst dip (mV)
   * - out0
     - 1.5248
     - 3.783 / 3.776
     - 0.053 to 1.293 / 0.064 to 1.109
     - 102
   * - out1
     - 1.3884
     - 6.127 / 6.107
     - 0.059 to 1.254 / 0.111 to 1.019
     - 97
   * - out2
     - 1.1779
     - 3.640 / 3.635
     - 0.056 to 1.307 / 0.081 to 1.146
     - 103
   * - out3
     - 1.1516
     - 17.995 / 17.979
     - 0.291 to 1.994 / 0.400 to 1.921
     - 205

No overshoot was seen. The input capacitance of in0 agrees with ngspice's own integral of the input current at the fourth slew (0.122 ns) to better than 2 % (tests/test_sweep.py).

In the timed CI run of doc/timing.rst, ``signoff run signoff/ivex_drv4.toml`` passed its liberty, arcs and rebuilt checks on this library with no index point added. The arcs check compared 36 items: input capacitance, and delay and slew at one grid point and one point between grid points per arc and edge. The largest difference between points was 4.0 % (out2 rise delay, 225.6 ps in the table against 234.9 ps in ngspice at 1.075 ns and 15.46 fF), against the specification's 5 %. Its logic check did not finish (see signoff/pending).
