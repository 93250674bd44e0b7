CI time on two cores
====================

We time CI by running ``bash .ci/run`` on a clean clone of main (commit ``b14c05c``) with an empty HOME, pinned to two cores with ``taskset -c 0,1``. The test command writes each step's time to ``build/steps.txt``. The set-up line is the rest of the wall-clock time, which goes to the virtual environment and the pip install.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - set-up (virtual environment, pip install)
     - 38
   * - pytest
     - 6
   * - ``ivex sweep macro/macro.yaml --corner tt`` from an empty cache
     - 56
   * - ``ivex emit --liberty --corner tt``
     - 1
   * - ``signoff run signoff/ivex_drv4.toml``
     - 1801
   * - whole run
     - 1902

The run ended with exit status 0 after 31 min 42 s of wall-clock time and 1920 s of user CPU time.

The tt sweep ran 16 ngspice processes and 520 transients. There is one process per port for each stage (coarse run, two max_capacitance runs, grid). The transients were 392 grid points, 120 coarse points and 8 max_capacitance points. The other 8 max_capacitance points fell on the grid's last load and came from the cache.

Nearly all of the sign-off time is the logic check's 30-minute time-out. Its ngspice run stalls on this macro under signoff's own simulator settings and stands on signoff/pending as a tool row. Without the stall, sign-off took under a minute (liberty, arcs and rebuilt together).
