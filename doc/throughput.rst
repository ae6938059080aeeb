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

Wall time of each run in the sign-off run that ``.ci/run`` made on 2026-12-23 in a fresh clone of
commit 0acbae6, with the drawn core's extraction in every bench (``signoff run
signoff/hybrid_ldo.toml``, 8 runs at a time, one ngspice thread each, so wall time is close to CPU
time), taken from each run folder's first and last file times. The runs add up to 207 minutes; the
three planted faults took 110 s more, and ``signoff run signoff/ldo_core.toml`` about 15 s. The whole
``.ci/run`` took 32.9 minutes: 2.5 minutes for the build (the OpenROAD flow of the controller is the
longest part, 147 s on two cores), 1 minute for the Python tests, 27.5 minutes for the regulator's
benches and 2 minutes for the faults. The run before it, of commit e6f8cfe with the same benches,
took 27.7 minutes, 23 minutes of them for the benches (its verdict was SIGNOFF FAIL, because the flags
bench gave no figure under two of the planted faults, which the commits after it mended), so the same work spreads over the 8 cores
with a few minutes of variation from run to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - ripple (5.7 us: forced code 28, release at 11 periods a unit, 2 us window)
     - 8
     - 583 s
     - 4426 s
   * - dcerr (2 x 200 ns, 0.5 ns step ceiling)
     - 30
     - 65 s
     - 1633 s
   * - step (4.4 us)
     - 3
     - 480 s
     - 1315 s
   * - function (4 us)
     - 3
     - 430 s
     - 1190 s
   * - startup (4 us)
     - 3
     - 364 s
     - 1052 s
   * - stability (6 ac runs, each with its check)
     - 3
     - 272 s
     - 773 s
   * - iq (500 ns, routed controller as kit cells)
     - 1
     - 550 s
     - 550 s
   * - step_short (1.1 us, five mismatch samples)
     - 5
     - 102 s
     - 496 s
   * - model (block characterisation and a 592 ns step)
     - 3
     - 113 s
     - 314 s
   * - readback (1.4 us)
     - 1
     - 145 s
     - 145 s
   * - flow (OpenROAD, two cores)
     - 1
     - 139 s
     - 139 s
   * - flags (1.2 us)
     - 1
     - 125 s
     - 125 s
   * - noise
     - 3
     - 42 s
     - 121 s
   * - psrr
     - 3
     - 43 s
     - 119 s
   * - logic and reset (Icarus)
     - 2
     - 1 s
     - 1 s

The saturation bench was added after that run. It runs two operating points a corner and took
2 to 3 s of CPU time a corner under ``signoff sim``, the core's extraction included.

The 30-minute aim is missed by 2.9 minutes in the run of 0acbae6 and met in the run of e6f8cfe. The
ripple runs, which need 5.7 us for the release at one unit every 11 periods, take the most time in
all; the iq run is the longest single run that does not overlap a mismatch set.
