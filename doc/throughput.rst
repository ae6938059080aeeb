Simulator throughput
====================

Bench lengths follow from a measured throughput of the whole regulator at tt: every analog block as
transistors, the controller co-simulated in Icarus through d_cosim, 100 MHz clock, settled at 0.2 mA.
The measurement was a 200 ns transient of the function bench's netlist, one ngspice thread, on this
project's 8-core machine.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time for 200 ns
     - Time points
   * - ``reltol=1e-4``, print step 50 ps (which also caps the step)
     - 60 s
     - 7000
   * - ``reltol=1e-4``, print step 1 ns
     - 39 s
     - 4500
   * - as above, with ngspice's ``xtrtol=7``
     - 27 s
     - 2400
   * - ``reltol=1e-3``, ``xtrtol=7``, print step 1 ns
     - 12.7 s
     - 1170

ngspice lowers the truncation tolerance to 1 whenever XSPICE devices are present, which the
co-simulated controller brings in. Its bridges have explicit delays and edges, so the project sets
``xtrtol=7`` (the analog default) through the configuration's ``[spice]`` options, with
``method=gear`` and ``reltol=1e-3``. Every bench uses a print step of 1 ns, since a smaller print step
caps ngspice's time step as well.

At about 64 CPU seconds per microsecond of settled operation, the function bench (4 us) and the step
bench (4.4 us) each stay well inside the 10 CPU minutes allowed for one transistor run.

Bench CPU times
---------------

RUNTIMES
