CI time on two cores
====================

We time CI by running ``bash .ci/run`` on a clean clone of main (commit ``1130bd1``) with an empty HOME and an empty environment apart from PATH and the PDK variables, pinned to two cores with ``taskset -c 0,1``. The test command writes each step's time to ``build/steps.txt``. The set-up line is the rest of the wall-clock time, which goes to the virtual environment and the pip install.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - set-up (virtual environment, pip install)
     - 34
   * - pytest
     - 37
   * - ``ivex sweep macro/macro.yaml --corner tt`` from an empty cache
     - 118
   * - ``ivex emit --liberty --corner tt``
     - 2
   * - ``signoff run signoff/ivex_drv4.toml``
     - 19
   * - whole run
     - 212

The run ended with exit status 0 and SIGNOFF PASS. The clone lay outside the project's folder, so signoff found no lock to compare there and marked that check N/A.

The tt sweep ran 34 ngspice processes and 1802 transients. Besides the coarse run and the max_capacitance search, it ran three rounds of grid and probe decks and the check points (doc/ecsm.rst). Refinement took the grid from 392 to 1324 points. The signoff step holds the bench ``ecsm``, which found every check point in the cache and ran only the playback decks (spec, 3 s), and the two planted faults (faults, 14 s). The fault ``rv_saturation`` runs the device hand checks of tests/test_device_checks.py in the fault's copy, which simulate the device data afresh. pytest now holds the device data (one ngspice process of about 1 s, run by three test modules) and the wire data (seven Magic runs of about half a second each).

The commit ``0b16e5a`` ran the same sweep and took 329 s, with 203 s for the sweep, 47 s for pytest, 52 s for the set-up and 24 s for signoff. Its commit before (``79cc063``) took 294 s, with 177 s for the sweep, 39 s for pytest and 23 s for signoff. The 26 s between those two sweeps was not traced. The sweep of ``1130bd1`` took 85 s less than that of ``0b16e5a``. Commit ``818196f`` measures each grid point once instead of in every refinement round, which saves Python time only, and the rest of the difference was not traced. Before the ECSM build (commit ``cec6431``) the sweep took 78 s and the whole run 205 s.

The previous measurement (commit ``b14c05c``) took 1902 s, of which 1801 s was the 30-minute time-out of signoff's logic check. That check now finishes in 4 s (doc/logic.rst).

The sweep time moves with the netlist. On the same two cores, from an empty cache, the sweep of commit ``e2261fa`` took 92 s and 105 s in two runs. At commit ``d50ee36``, with the diffusion geometry on one device per finger, it took 121 s and 127 s, and a grid deck run alone in ngspice took 7 to 9 % longer than without the geometry, the time-point limit and the kit's init file (out3, 47.5 s against 44.5 s; out0, 21.6 s against 19.8 s). The rest of that difference was not traced. At ``cec6431`` the parallel output fingers are one device with ``nf`` set, so port 3 has two output devices in place of eight, and the sweep took 78 s. That change was not timed apart. pytest grew from 6 s to 45 s, of which about 35 s was the SIGTERM test with its two one-port sweeps. That test now stops its second sweep in the grid as well, because a whole one-port sweep with refinement took 48 s on one core, and the test took 23 to 25 s on two free cores.
