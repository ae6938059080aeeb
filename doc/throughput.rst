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
configuration runs with ``method=trap``, ``reltol=5e-4``, ``rshunt=1e12`` and ``xtrtol=7``. The small-signal benches, which use the analog blocks alone, tighten
``reltol`` to 1e-4 in their own fixture; the DC error bench sets it back to 5e-4, which moves its
figures by at most 0.3 uV. Every bench uses a print step of 1 ns, since a smaller print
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
     - the code-zero operating point at 1 mA; the window opens after the reset and 375 ns, by which
       the OTA's reference filter has let go of the charge that the comparators' first decisions put
       on it (``doc/notes/ripple-window-reference-filter.md``), and lasts 2 us
   * - release, code 28 at tt
     - 3.55 us
     - VOUT starts at the corner's own frozen-code operating point and the force settles for 400 ns;
       the run ends at least one unit step after the 300 ns window that follows the release to zero
   * - release, every other run
     - 2.15 us for code 40; 1.15, 2.05 and 1.45 us for code 28 at slow_cold, slow_hot and fast_hot;
       1.15 us for code 28 in the tt mismatch samples
     - the same start; the run ends 1.7, 0.7, 1.6, 1.0 or 0.7 us after the release, once VOUT has
       passed its lowest point (0.32 to 1.42 us after the release) and come back, which the post
       checks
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
     - 1.8 us
     - the VIN ramp of 1 us; start-ups of up to 0.7 us after VIN reaches 90 % are resolved, a slower
       one fails the row
   * - flags
     - 1.12 us
     - two 350 ns ramps outward from inside the band, with the halving and the hold between them
   * - dcerr
     - 2 x 50 ns
     - each load from its operating point at ``reltol=5e-4``, averaged over three clock periods
       after 20 ns; no figure where VOUT moves by 0.1 mV across them or a flag is set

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

Bench CPU times for four corners
--------------------------------

The fourth corner, slow_hot, adds a run to every row. The transient benches were shortened at their
starts and ends to keep the regulator's CI within 150 CPU-minutes. The table gives user plus system
time of ``signoff sim`` for each run, one ngspice thread, on the 8-core machine while other
simulations shared it, so a figure can be 15 % off. Every figure comes from the extracted core with
the other blocks as schematics. The figures moved by at most 2.1 ns (startup at fast_hot) and
0.3 uV (dcerr), and the release figures are those of the run of 2443b40 wherever that run had read
a whole dip.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Before (commit f25eea3)
     - After
     - Figure before and after
   * - dcerr, slow_hot, 1.1 V, samples 1 and 2
     - 38.3 s a run
     - 14.8 s a run (2df4dc1)
     - -3.437 and -8.548 mV, -2.609 and -8.084 mV, the same within 0.3 uV
   * - dcerr, slow_cold, 1.32 V, five samples
     -
     - 16.1 s a run (2df4dc1)
     - -2.097 to 1.382 mV, with no step ceiling
   * - startup, slow_cold
     - 146.7 s
     - 121.8 s (9f734bd)
     - 0 us and 0 us
   * - startup, fast_hot
     - 153.5 s
     - 123.5 s (9f734bd)
     - 0.1330 and 0.1309 us
   * - ripple, tt and slow_hot
     - 157.5 and 137.4 s
     - not changed
     - 0.01200 and 0.00814 mVpp
   * - release, code 28, fast_hot
     - 102 s a run for 0.7 us after the release, which closed before the take-over (1119618)
     - 90.3 s for 1.0 us (db3ffc8)
     - no figure (refused), then 40.82 mV
   * - release, code 28, slow_cold and slow_hot
     -
     - 82.4 and 102.7 s for 0.7 and 1.6 us (db3ffc8)
     - 13.01 and 0.24 mV
   * - release, code 40 at each corner, 2.0 us after the release
     - 160 to 166 s (1119618 with the slow_hot held levels)
     - 143.7 s at slow_cold for 1.7 us (db3ffc8)
     - 31.41, 16.13, 11.84 and 40.66 mV at tt, slow_cold, slow_hot and fast_hot; 16.13 mV at
       slow_cold with 1.7 us
   * - release, code 28, tt, nominal and five samples, 0.7 us
     -
     - 480 s for the six runs (db3ffc8)
     - 28.31 mV, and 25.61 to 29.08 mV over the samples, as in the run of 2443b40

The startup run costs about 68 CPU-s/us during the VIN ramp and only 36 after it, so cutting its end
further saves little. The dcerr bench keeps two operating points: a single run that steps the load
from 0.2 to 2 mA (or back) needed about 500 ns after the step before VOUT settled within 0.1 mV,
since the OTA's R-C branch recovers with a time constant of about 100 ns (hand-run copies of the
slow_hot deck of f25eea3), which costs more than the two operating points and their short windows.

.. list-table::
   :header-rows: 1

   * - Runs, four corners
     - Budget, CPU-minutes
     - Estimate from the runs above
   * - release: code 28 to zero at tt, code 28 at three corners, code 40 at four, five tt samples
     - 24
     - 25
   * - ripple: four corners and five tt samples
     - 22
     - 23
   * - dcerr: 40 runs
     - 8
     - 10.3
   * - startup: four corners
     - about 6
     - 8.2

The same runs at four corners with the decks of f25eea3, scaled from the run of 2443b40, would take
about 36, 24, 21 and 9.5 CPU-minutes, 90 in all against about 67 now. The release and dcerr
estimates miss their budgets by 1 and 2.3 CPU-minutes, and startup by about 2.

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

Whole run at four corners
-------------------------

The whole ``.ci/run`` of commit aa81bf6, in a fresh clone with an empty HOME and four sign-off
corners, took 20.5 minutes of wall time and 130.0 CPU-minutes (7732 s of user and 65 s of system
time, ``/usr/bin/time -v``) on 8 cores, against the budget of 150 CPU-minutes and the 30-minute wall
aim. Its verdicts were SIGNOFF OPEN for hybrid_ldo, with every failure listed, and SIGNOFF PASS for
ldo_core. The run folders' file times add up to more than twice the measured CPU time in this run,
so they do not give each bench's CPU time, and no table by bench is given for it.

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
