ECSM waveforms
==============

Every timing arc of the macro Liberty carries the output voltage waveform of each grid point. It sits in the transition table of its edge as an ``ecsm_waveform`` group. The group's ``index_1`` holds the swing fractions 0.01, 0.05, 0.1, 0.2 to 0.9 in steps of 0.1, 0.95 and 0.99, and its ``values`` hold the times in ns from the input's 50 % crossing to the output's crossing of each fraction. A fraction is the share of the swing travelled, so it reads the same on both edges. The groups are numbered in row-major order of (slew, load), so group ``n`` belongs to slew ``n // loads`` and load ``n % loads`` of the table's own index. The fractions hold the delay and slew thresholds, so delay and slew follow from the waveform exactly.

OpenSTA and Yosys read the groups without a warning and time with the NLDM tables alone. We checked that OpenSTA's delay and slew for an out0 path are unchanged when a group with times of 9 to 10 ns is placed inside rise_transition. IVEX reads the groups back with liberty-parser, and ``ivex ecsm`` and the bench ``ecsm`` take waveforms, indices and edges from the written Liberty only.

Interpolation
-------------

``ivex ecsm PORT --slew S --load L`` interpolates each fraction's time by monotone cubic (PCHIP) in log slew, then in log load. An index of two points is linear in log. The interpolated times must be strictly increasing, and a point outside the grid is an error that names the grid. S and L are 1-based grid positions, as ``--grid`` prints them, or values with a unit (``0.12ns``, ``120ps``, ``35ff``, ``0.035pf``).

Linear interpolation of the times is too coarse for the bound. At port 2, 0.5 fF and tt it is off by 9 ps at the middle of the 0.65 to 1.5 ns interval, where the output moves 31 mV/ps.

Check points and probes
-----------------------

Check points are set per port from the first grid (the kit's seven slews and seven geometric loads), one third of the way through an interval in log slew and log load, in every one of its 36 cells. Each is simulated on both edges, so a port has 72. Check points never enter a table, and the bench refuses a sweep record in which a cell of the first grid holds no check point or more than one.

Refinement works on separate probes. Every round probes every cell of the current grid at five points in log: its midpoint and its four quarter points (1/4 and 3/4 on each axis). The waveform interpolated from the current tables is compared with the transistor run at each probe by the same measure as the playback check below, and a cell's error is the worst of its five probes over both edges.

- A cell whose worst probe is over 18.98 mV is split at its midpoint on one axis. The axis is the one whose own interpolation error is larger, measured at the midpoints of the cell's sides, where the other axis lies on the grid: the slew axis at the slew midpoint on the cell's two loads, the load axis at the load midpoint on its two slews. A tie goes to load.
- An index holds at most 15 points. When one round would add more, the points of the cells with the larger errors are added first.
- No grid value is placed within 1 % of a check point's slew or load. Midpoints of midpoints are dyadic positions and never fall on one third, and the sweep and the bench both fail if a check point lies within 1 % of a grid slew or grid load.
- Every round judges every cell of the current grid on the current tables. A split moves PCHIP's slopes in the neighbouring intervals too, so a cell that passed can fail in the next round although its own boundaries did not move (design-review finding 35). Transistor runs are cached by content, so an unchanged probe costs no simulation.
- The probe threshold is 20 mV times 243/256. A check point lies a third of the way through its current cell at every depth of refinement, because one third is 0.0101... in binary, and an error from a poor PCHIP end slope peaks there at 4/27 of the slope error times the interval, where a quarter point sees 9/64 (design-review finding 40).
- The rounds end when no index grows, so the last round has judged every cell of the final tables. The sweep records each cell's worst probe, and ``ivex emit`` refuses a record in which a cell of a port's final grid has none.
- A cell that still misses because its axis is full or because the split would come too close to a check point is recorded with its error, edge, axis and reason. Its edge is then withheld (below).

The midpoint alone is too weak a probe. In run ``a15b4524d7d6`` (midpoint probes at 20 mV, every cell probed) the bench found out1 and out2 over the bound at the check point of the first cell (0.0132 ns, 0.78 fF), with 24.9 and 27.4 mV, where the midpoints had read 17.0 and 19.1 mV. We then simulated the four quarter points of every one of the 381 cells of that run's final grids with scripts/probe_margin.py, apart from the check points. 13 cells had a quarter point over 20 mV (worst 27.4 mV, out2 falling at 0.0123 ns, 0.69 fF), and in cells near the bound the worst quarter point was up to 1.5 times the midpoint's error. An error that comes from a poor PCHIP slope at one end of an interval peaks a third of the way from that end, where the midpoint sees about 0.84 of it and a quarter point 0.95. The quarter points were chosen on this study of refinement data, and the check points were not used to pick them.

Withheld edges
--------------

A port and edge whose probe stays over 20 mV after refinement keeps its NLDM arc and loses its ``ecsm_waveform`` groups in the written Liberty, and ``ivex emit`` names it. It must stand on signoff/pending as ``ecsm:withheld:CORNER_PORT_EDGE`` (for example ``ecsm:withheld:tt_out0_rise``) with its measured error. The bench judges the written edges only, and it fails when the Liberty lacks an edge that the sweep did not withhold, or when a withheld edge has no such row. No edge is withheld at tt.

Playback check
--------------

The bench ``ecsm`` (``python -m ivex.cli bench ecsm`` in signoff/ivex_drv4.toml) runs at each corner with signoff's model header and netlist.

- The transistor run at each check point goes through the cache, so it finds the runs that ``ivex sweep`` made. The model header enters the cache key by its statements and the content of the files it includes, so signoff's header and IVEX's own give the same keys.
- The waveform interpolated from the Liberty is played back as a PWL source into the check point's load, in a deck with no device models. The source holds the start level from 0 s and then passes through the 13 points of the waveform, placed after the input's 50 % crossing of the transistor run.
- At each of the 13 model times, the transistor output is compared with the played-back voltage. Both are interpolated linearly between the runs' samples. A model time after the end of the transistor run sees its last sample, because the run stops six expected output slews after the expected delay.
- The bench prints ``out0_dv_mv`` to ``out3_dv_mv``, the worst difference over edges, check points and fractions. It also prints the place of each port's worst and every point over 20 mV by port, edge, slew and load. The spec rows ``ecsm_out0`` to ``ecsm_out3`` hold each to 20 mV.

Results at tt
-------------

The sweep of run ``7cb37503cac4`` started from an empty cache in the two-core CI run of doc/timing.rst. Run ``45e6b698a2cb`` adds the output stage's input to what every arc transient writes (doc/crosstalk_macromodel.rst), which changes every point's key but no simulation: it ran the same 9158 transients, and the Liberty written from it differs from the committed sample only in the run named on its first line. It ran 40 ngspice processes and 9158 transients. Of these, 8364 ran in the four rounds of grid points and probes, with the 288 check points in the first round, 658 at the side points of missed cells, and 136 in the coarse and max_capacitance runs. The run before, ``3377965c06df`` of commit ``a85df23``, probed 21 cells a port at their midpoints alone and ran 1802 transients, so probing every cell at five points costs about five times as many. The final grids hold 1272 points, against 1324 then. The refinement ran four rounds. In the first round 17 to 31 of the 36 cells of each port missed, by up to 83 mV.

.. list-table::
   :header-rows: 1

   * - Port
     - Grid (slews x loads)
     - Rounds until no cell missed
     - First round misses of 36, worst (mV)
     - Last round's worst probe (mV)
     - Check points
     - Bench worst (mV)
     - Worst at
   * - out0
     - 13 x 13
     - 4
     - 28, 73.3
     - 13.5
     - 72
     - 6.03
     - rise, 0.0702 ns, 0.78 fF, fraction 0.3
   * - out1
     - 15 x 11
     - 4
     - 29, 69.2
     - 16.5
     - 72
     - 12.22
     - rise, 0.0132 ns, 0.78 fF, fraction 0.6
   * - out2
     - 14 x 13
     - 4
     - 31, 65.9
     - 15.9
     - 72
     - 16.18
     - fall, 0.162 ns, 0.77 fF, fraction 0.5
   * - out3
     - 12 x 10
     - 4
     - 17, 83.0
     - 18.0
     - 72
     - 6.60
     - rise, 0.0132 ns, 0.77 fF, fraction 0.6

The slew index of out1 reached its limit of 15 points, and no cell missed after that. The bench figures are those of ``signoff run signoff/ivex_drv4.toml`` on this build, which ended in SIGNOFF PASS. With the planted fault tests/faults/ecsm_swap_hvt.patch, which writes port 2's falling waveforms under rise_transition and its rising ones under fall_transition, the same bench gave 1807 mV on out2 and signoff's faults check caught it on ``ecsm_out2``.

Run ``f59d653d2093`` came before the probe threshold of finding 40 and probed to 20 mV. It ended with out2 at 15 x 11 points and bench figures of 6.03, 12.22, 11.97 and 6.60 mV. The tighter threshold split one more out2 cell in the second round, and the rounds after it took another path, so out2's figure rose to 16.18 mV while staying inside the bound.

Random draws
------------

Off-grid points drawn at random and simulated with decks written apart from IVEX judge the method beyond its own check points.

- The draw on commit ``a85df23`` (35 points) found one miss. At out0 rising, 0.01885 ns, 19.14 fF, the transistor output lay 22.05 mV above the model at fraction 0.7, in out0's load gap from 7.25 to 27.6 fF, a cell that no probe or check point then covered. That point is kept in tests/cases/ecsm_draw with the model times of that Liberty. tests/test_ecsm_draw.py simulates it in its own deck and finds 22.04 mV against the old model and 0.37 mV against the committed sample of run ``f59d653d2093``.
- A draw on run ``f59d653d2093`` with the seed 20261220 took five points per port and edge, uniform in log slew and log load over each port's grid and at least 1 % from every grid value (40 points). The model came from ``ivex ecsm`` and the transistor run from a deck with the kit's combined tt models and init file, a maximum step of under a fiftieth of the faster of the input and output slews, and reltol 1e-4. No point was over 20 mV. The worst per port was 10.98 mV (out0 falling, 0.0246 ns, 1.23 pF, fraction 0.7), 10.06 mV (out1 falling, 0.0162 ns, 5.51 fF), 9.82 mV (out2 rising, 1.18 ns, 1.68 fF) and 9.84 mV (out3 rising, 0.433 ns, 15.2 fF). The worst point, run again with a step five times finer and reltol 1e-5, moved by 0.001 mV. The same 40 points judged against the Liberty of run ``7cb37503cac4`` gave the same worst figures for out0, out1 and out3, and 10.52 mV for out2 (rising, 1.18 ns, 1.68 fF). No point was over 20 mV. The draw's decks are not part of the project.

Second method
-------------

tests/test_ecsm_meas.py compares the 50 % time of the interpolated waveform at out0's first check point (0.0132 ns, 0.78 fF) with the delay that ngspice's own ``.meas`` gives there, within 1 ps. On the committed sample the waveform gave 59.687 ps rising and 71.728 ps falling, and ``.meas`` gave 59.695 and 71.735 ps. The two edges differ by 12 ps, so a swapped edge fails the test.
