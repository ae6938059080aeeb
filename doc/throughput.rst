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
co-simulated controller brings in. Raising it back with ``xtrtol=7`` was the largest single gain.
With the gear method it let runs stop with a timestep too small, and so did gear without it; with the
trapezoidal method every such run finished and agreed with gear
(``doc/notes/sim-timestep-too-small.md``). Two runs still stopped with reltol=1e-3, so the
configuration runs with ``method=trap``, ``reltol=5e-4``, ``rshunt=1e12`` and ``xtrtol=7``. The small-signal and DC benches, which use the analog blocks alone, tighten
``reltol`` to 1e-4 in their own fixture. Every bench uses a print step of 1 ns, since a smaller print
step caps ngspice's time step as well.

With gear and reltol=1e-3 the whole regulator ran at about 1.2 CPU minutes per microsecond while it sat
at a settled code (the ripple window) and at 1.6 to 1.9 while loads step or the array moves, so
every transient starts from an operating point and ends where its figure is decided.

Bench lengths
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Length of one run
     - Start and end
   * - ripple
     - 2.40 us
     - the code-zero operating point at 1 mA; the window opens after the reset and five time
       constants of the OTA's R-C branch (397 ns) and lasts 2 us
   * - release, code 28
     - 3.95, 3.55 and 3.05 us at slow_cold, tt and fast_hot
     - VOUT starts at the frozen-code operating point and the force settles for 400 ns; the run
       ends at least one unit step after the 300 ns window that follows the release to zero
   * - release, code 40, and code 28 in the mismatch samples
     - 1.65 and 1.15 us
     - the same start; the run ends 2.0 or 0.7 us after the release, once the high-flag phase and the
       analog loop's take-over are over. Only code 28 at the three corners runs down to zero, for
       the code_max window
   * - step
     - 2.96 us
     - four up steps from the settled 0.2 mA state 502.5 ns apart, each with its down step 100 ns
       later, and a 700 ns dwell at 2 mA that ends in the settled down step
   * - step_short
     - 1.06 us
     - two up steps with their down steps 200 ns apart, then the low trip ramp (350 ns)
   * - function
     - 1.5 us
     - 0.2, 2 and 0.2 mA, each read over its last 100 ns, 500 ns after its edge; the post refuses a
       window in which the code is not zero or VOUT still moves by 1 mV
   * - startup
     - 2.5 us
     - the VIN ramp of 1 us; start-ups of up to 1.4 us after VIN reaches 90 % are resolved, a slower
       one fails the row
   * - flags
     - 1.12 us
     - two 350 ns ramps outward from inside the band, with the halving and the hold between them
   * - dcerr
     - 2 x 120 ns
     - each load from its operating point, averaged over six clock periods after 60 ns

CPU budget
----------

The measured column is user plus system time of ``signoff sim -j 1`` for one bench at one corner on
this 8-core machine, while other simulations shared it, so a figure can be 15 % off. The decks are
those of the commits named; the estimate multiplies each run by the number of runs that the rows ask
for. The plan's budget is for all corners and samples.

.. list-table::
   :header-rows: 1

   * - Runs
     - Plan
     - Measured
     - Estimate, all runs
   * - function and step, three corners
     - 27
     - function 157 s and step 291 s at tt (0b0918a)
     - 22.4
   * - step_short, five samples at tt and five at slow_cold
     - 20
     - 1251 s for the ten samples, two at a time (6a0efbe)
     - 20.9
   * - ripple windows, three corners and five samples
     - 15
     - 187 s at tt (d4c20c8)
     - 24.9
   * - release, three corners and two codes, and five samples
     - 10
     - code 28 to zero 425 s at slow_cold (69235ab) and about 400 s at tt, code 40 180 s at tt
       (2cf90d1); code 28 in the five mismatch samples 133 to 150 s each (ca917ed)
     - 41
   * - dcerr, 30 runs
     - 12
     - 52 s for two samples at tt and 1.1 V (a8a7563)
     - 13
   * - startup, stability, iq, noise, psrr, readback, flags
     - 29
     - startup 187 s (0b0918a), stability 121 s (a8a7563), noise and psrr 47 s together
       (2cf90d1), flags 123 s (6a0efbe), all at tt; iq and readback as in the run of 0acbae6
     - 31
   * - model bench
     - 10
     - 314 s in the run of 0acbae6, not changed here
     - 5
   * - build, flow, tests, faults, drawn blocks
     - 15
     - not measured here
     - 15
   * - total
     - 150
     -
     - 174

The estimate misses the 150 CPU minutes by about 24, through the ripple windows and the release.
The ripple's 2 us window at 1 mA is the specification's, at eight runs. The release runs its code 28
down to zero at each corner, which takes 11 clock periods a unit for about 25 units, 3.5 us on its
own, so that the highest code after the release has ended can be shown; the plan's 1.5 us of release
does not reach code zero. The longest single run is the release of code 28 at slow_cold, 7.1 CPU
minutes. The whole ``.ci/run`` was not run, so its time is not measured here.

Quiescent bench from the operating point
----------------------------------------

The quiescent bench of commit c7d4c74 starts from the operating point, with the clock low and the
controller held in reset, and runs 62 ns. The reset is released after two clock periods, the reset
synchroniser lets go two falling edges later, and the supply current is averaged over the two whole
periods from 42 to 62 ns; the post refuses a run whose operating point ngspice found by a
transient, or whose code, flags or VOUT are not those of the idle regulator. The operating point is
the larger part of the run: 54 CPU-seconds with ngspice's default sparse solver and 38 s with KLU,
which also runs the transient about 1.5 times as fast and gives the same current to five digits.
The bench before it averaged 250 to 500 ns of a 500 ns run. Both decks simulate the extracted core,
the other blocks' schematics and the routed controller as kit cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - 500 ns bench (f25eea3)
     - 62 ns bench (6903af1)
   * - tt
     - 235.963 uA, 686 s
     - 236.008 uA, 90 s
   * - slow_cold
     - not run
     - 177.586 uA, 87 s
   * - slow_hot
     - not run
     - 231.784 uA, 79 s
   * - fast_hot
     - not run
     - 322.108 uA, 81 s

Each time is the user time of ``signoff sim -j 1 signoff/hybrid_ldo.toml iq --corner C``, the core's
extraction included, while other simulations shared the machine. At tt the two benches differ by
0.045 uA (0.02 %). Commit c7d4c74 only starts the operating point with gmin stepping, which every
corner had used anyway: ``signoff sim -j 2 signoff/hybrid_ldo.toml iq`` then gave the same four
figures to the last digit printed in 261 CPU-seconds for the four corners (65 to 67 s of ngspice
each) and 2.3 minutes of wall time.

``make budget`` at commit bad6de5 took 827 CPU-seconds and 13.8 minutes, one run at a time: the
four iq runs, and the four budget decks with a zero-volt source in each block's supply (66, 99, 78
and 317 s at tt, slow_cold, slow_hot and fast_hot). The budget deck at fast_hot takes 612 time points
against the iq run's 378 over the same 62 ns. The budget decks start from the operating point that
the iq run printed, because with their sources in place gmin and source stepping both failed at tt.

Bench CPU times of commit 2443b40
---------------------------------

The whole ``.ci/run`` of commit 2443b40 in a fresh clone with an empty HOME took 22.1 minutes of wall
time and 134.2 CPU-minutes of user time (1.7 minutes of system time) on 8 cores, measured with
``/usr/bin/time -v``; its verdicts were SIGNOFF OPEN for hybrid_ldo and SIGNOFF PASS for ldo_core.
Both meet the budget of 150 CPU-minutes and the 30-minute wall aim. The benches ran with
``method=trap``, ``reltol=5e-4``, ``rshunt=1e12`` and ``xtrtol=7``. The table gives each run's time
from its folder's first and last file times (8 runs at a time, one ngspice thread each); the runs add
up to 128 minutes. The run before it, of commit 15326c9 with reltol=1e-3, took 17.9 minutes and 110
CPU-minutes but had two runs stop with a timestep too small, and the run of 664492f, with gear and no
xtrtol, took 30.4 minutes and 199 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - release
     - 11
     - 284 s (slow_cold_code_28)
     - 1745 s
   * - ripple
     - 8
     - 179 s (tt)
     - 1272 s
   * - dcerr
     - 30
     - 37 s (fast_hot_vdd_1.32_sample_1)
     - 928 s
   * - step_short
     - 10
     - 66 s (slow_cold_sample_4)
     - 620 s
   * - step
     - 3
     - 216 s (slow_cold)
     - 616 s
   * - iq
     - 1
     - 600 s (tt)
     - 600 s
   * - startup
     - 3
     - 153 s (fast_hot)
     - 426 s
   * - stability
     - 3
     - 143 s (slow_cold)
     - 425 s
   * - function
     - 3
     - 111 s (slow_cold)
     - 311 s
   * - model
     - 3
     - 97 s (slow_cold)
     - 264 s
   * - flow
     - 1
     - 191 s (tt)
     - 191 s
   * - readback
     - 1
     - 99 s (tt)
     - 99 s
   * - flags
     - 1
     - 70 s (tt)
     - 70 s
   * - noise
     - 3
     - 25 s (slow_cold)
     - 68 s
   * - psrr
     - 3
     - 22 s (tt_vdd_1.1)
     - 63 s
   * - saturation
     - 3
     - 1 s (tt)
     - 3 s
   * - logic
     - 1
     - 1 s (tt)
     - 1 s
   * - reset
     - 1
     - 0 s (tt)
     - 0 s


Bench CPU times of commit 0acbae6
---------------------------------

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
