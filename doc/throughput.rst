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
co-simulated controller brings in. Raising it back with ``xtrtol=7`` was the largest single gain,
but it let one mismatch sample stop with a timestep too small (``doc/notes/sim-timestep-too-small.md``),
so the configuration keeps ngspice's default there and runs with ``method=gear``, ``reltol=1e-3``
and ``rshunt=1e12``. The small-signal and DC benches, which use the analog blocks alone, tighten
``reltol`` to 1e-4 in their own fixture. Every bench uses a print step of 1 ns, since a smaller print
step caps ngspice's time step as well.

With these settings the whole regulator runs at about 1.2 to 1.5 CPU minutes per microsecond, so
the longest transients (step, 4.4 us, and start-up, 6 us) stay inside the 10 CPU minutes allowed
for one transistor run. The ripple bench starts with a forced code, waits 2 us for the release and
measures for 2 us more.

Bench CPU times
---------------

Wall time of each run in the sign-off run that ``.ci/run`` made on 2026-12-22 in a fresh clone of
commit 678be9e, with the drawn core's extraction in every bench (``signoff run
signoff/hybrid_ldo.toml``, 8 runs at a time, one ngspice thread each, so wall time is close to CPU
time), taken from each run folder's deck and log times. The whole ``.ci/run`` took 31.3 minutes and
219 CPU minutes; ``signoff run signoff/ldo_core.toml`` took about 10 seconds of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - ripple (5.7 us: forced code 28, release at 11 periods a unit, 2 us window)
     - 8
     - 545 s
     - 4170 s
   * - dcerr (2 x 300 ns, 0.5 ns step ceiling)
     - 30
     - 101 s
     - 2471 s
   * - startup (6 us)
     - 3
     - 640 s
     - 1814 s
   * - step (4.4 us)
     - 3
     - 465 s
     - 1214 s
   * - function (4 us)
     - 3
     - 406 s
     - 1095 s
   * - stability (6 ac runs, each with its check)
     - 3
     - 307 s
     - 838 s
   * - step_short (1.1 us, five mismatch samples)
     - 5
     - 120 s
     - 579 s
   * - iq (controller as kit cells)
     - 1
     - 389 s
     - 389 s
   * - readback (1.4 us)
     - 1
     - 148 s
     - 148 s
   * - psrr
     - 3
     - 56 s
     - 150 s
   * - flags (1.2 us)
     - 1
     - 121 s
     - 121 s
   * - noise
     - 3
     - 43 s
     - 115 s

The whole run is 1.3 minutes over the 30-minute aim. The start-up runs are the longest single
transients, at up to 640 s under a full machine against the 10 CPU minutes allowed for one run, and
the ripple runs, which need 5.7 us for the release at one unit every 11 periods, take the most time
in all.
