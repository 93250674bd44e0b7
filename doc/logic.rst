Sign-off logic check on ivex_drv4
=================================

signoff's logic check drives the macro netlist through 72 input steps and
checks that each output settles at the rail that its Liberty function gives.
It runs the deck in the kit's simulator mode (ngbehavior=hsa) with gear
integration, reltol 1e-3 and chgtol 1e-16, and takes the time of each step
from the Liberty (2.1357 ns with the tt library of this build). It now passes
at tt with no ``step_ns`` set and no row on signoff/pending.

The stall and its cause
-----------------------

With the netlist as it was before this change, the deck stalled at tt after
the in3 edge that ends at 118.969 ns. The accepted step fell to about 1e-18 s
and stayed there without reaching ngspice's floor, so nothing was printed and
only the 30-minute time-out ended the run. The node that swung from point to
point was the body-network node of port 3's pre-driver nfet XN1.

The devices of the netlist gave no diffusion areas or perimeters, so the
kit's model took ``ad = as = pd = ps = 0``. The thick-oxide models use the
BSIM4 body resistance network (``rbodymod = 1``), whose inner nodes then carry
no junction capacitance and are held only by 50 ohm resistors and ``gbmin``.
We gave every device of the macro the diffusion geometry that the kit's own
schematic symbols compute for ``nf`` fingers of total width ``W``, with 0.29 um
of diffusion beside the gate:

- ``ad = int((nf + 1) / 2) 0.29 W / nf`` and ``pd = 2 int((nf + 1) / 2) (W / nf + 0.29)``
- ``as = int((nf + 2) / 2) 0.29 W / nf`` and ``ps = 2 int((nf + 2) / 2) (W / nf + 0.29)``

The parallel output fingers became one device each with ``nf`` set, so the
shared drains are counted once.

This is a real property of the drawn devices and eases nothing. It moves the
tables a little, because the output stage now drives its own junction
capacitance (doc/characterisation.rst). ``macro.load`` refuses a device
without ``ad``, ``as``, ``pd`` and ``ps``.

Runs
----

Every run below used signoff 1.6c and ngspice 45 on the tt library built from
this netlist, with ``signoff run CONFIG --only logic``. CONFIG was a copy of
signoff/ivex_drv4.toml that set only ``step_ns`` in ``[library]``, kept outside
the project.

.. list-table::
   :header-rows: 1

   * - step_ns
     - Result
     - Wall time (s)
   * - default (2.1357)
     - 4 of 4 items passed
     - 4
   * - 2.1347 and 2.1367
     - 4 of 4 items passed, each
     - 4, 4
   * - 2.0147, 2.0157 and 2.0167
     - 4 of 4 items passed, each
     - 4, 4, 4
   * - 1.0 to 4.0 in steps of 0.15 (20 values), 1.5, 2.5 and 3.0
     - 4 of 4 items passed, each
     - 3 to 5

A run that passes at one step does not prove that a trap is gone, because the
trap is narrow. With the old netlist, explicit steps of 1.5, 2.0147, 2.0157,
2.0167, 2.2394, 2.5 and 3.0 ns all passed as well. We therefore took
signoff's deck of the stalled run and scaled every time in it (the input
corners, the stop time and the step) by 40 factors from 0.990 to 1.0095 in
steps of 0.0005, and ran each copy in ngspice 45 with signoff's init file and
a 60 s limit:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Finished
     - Stalled (60 s limit)
     - Time of a finished run (s)
   * - without diffusion geometry
     - 29 of 40
     - 11 of 40
     - 3.3 to 4.1
   * - with diffusion geometry
     - 40 of 40
     - none
     - 2.5 to 5.8

IVEX builds only tt today, so tt is the only corner run. The slow and fast
corners get the same runs when they are built.
