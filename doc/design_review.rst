Design review
=============

The plan was reviewed before circuit design by reviewers who were given only the specification and the
plan, and who worked concrete failing cases through it by hand. A second review of the plan added
cases 13 to 15. Each row gives the case, its severity, what the design does about it and the bench or
run that covers it. A row whose cover is not built yet says so. Every figure in the table comes from
schematic simulation on 2026-12-22: the block benches named in ``benches/blocks``, or the sign-off
run that ``.ci/run`` made in a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase margin measured at a frozen code of 32 finds no crossover at most loads, because 32 units
       carry more than the load, the pass device cuts off and VOUT leaves regulation.
     - serious
     - Margin is taken at code 0 and at the release-start code, where the pass device carries about
       0.15 mA. Every frozen-code bench checks its operating point first (VOUT within 30 mV, pass
       current at least 0.1 mA, both flags clear) and voids the run when it does not hold.
     - ``stability``, ``noise`` and ``psrr`` benches through ``benches/common/opcheck.spice``;
       ``tests/test_opcheck.py`` runs the noise bench at fast_hot, 0.2 mA, code 32 and expects the
       check to void the run.
   * - 2
     - The fb tap (44 kOhm Thevenin) with the OTA and comparator input capacitance puts a pole near the
       unity-gain frequency.
     - serious
     - The fb divider and the threshold ladder are separate strings, each with a cap_cmim across
       every section in proportion to its conductance. Keeping the comparators off the fb string
       also keeps their kickback off the OTA input (see ``doc/notes/ladder-kickback-on-fb.md``).
     - ``ladder_ac`` block bench at tt: fb/VOUT within 0.47 dB and 2.4 degrees up to 160 MHz with
       the OTA and comparator input pairs on the taps. ``stability`` bench with the whole analog part
       on the ladder. The other corners are not run yet.
   * - 3
     - A buffer built on a PMOS follower cannot pull the pass gate below about 0.6 V, so at slow_cold,
       1.1 V and 2 mA the pass device starves.
     - serious
     - The buffer's output device is an NMOS that pulls the gate towards ground, and the OTA inputs are
       swapped to keep the loop negative.
     - ``saturation`` bench (schematic core): gate at 0.361 V at slow_cold, 1.1 V and 2 mA, with the
       buffer's output device 96.4 mV from its edge; ``function`` and ``dcerr`` rows at slow_cold (-6.1
       and -7.4 mV at worst, run of commit 2443b40). The
       buffer is a shunt-feedback stage (row 17) whose PMOS diode is mirrored 1:56 to the pass
       device.
   * - 4
     - Droop depends on where the load step falls in the clock period, and one phase never finds the
       worst case.
     - serious
     - The step bench steps the load at four phases 2.5 ns apart and reports the worst.
     - ``step`` bench; the ``model`` bench compares the model with one transistor step at the same
       phase at each corner (``doc/model.rst``). The model's droop against phase is not mapped.
   * - 5
     - Release took longer than the step and function benches, and a load leaving while the array is
       still on was never measured.
     - serious
     - R was first 4, and is now 11 after the second round (row 21). Overshoot is taken after a down step 100 ns after each up step and after a long dwell at
       2 mA, and the worse is reported. A forced code is released in a bench of its own.
     - ``step`` and ``release`` benches. Bench run times are in ``doc/throughput.rst``.
   * - 6
     - Releasing units one at a time can walk a settled VOUT into a threshold with worst-case offsets.
     - serious
     - Release budget of 10 mV per corner; the unit current spread may be limited by the driver.
     - ``make model-map`` over plus and minus three sigma of OTA and comparator offset at each corner:
       no limit cycle for R from 2 to 16 (``doc/model.rst``, where the model's release dips are also
       shown to disagree with the transistors'). The step run at fast_hot with VREF shifted is not built.
   * - 7
     - With the code register clock-gated at zero, OVERRIDE could not load it, and a bypass multiplexer
       would drop a forced code on release. Comparator latches could be sampled before they resolve.
     - serious
     - OVERRIDE opens the clock gate and loads the register every cycle; on release the controller
       holds and then releases from the forced code. RST_N is held low for two cycles in every
       transient and until VIN reaches 90% at start-up.
     - ``readback`` bench (a forced code of 8 released into hold and release); the directed bench in
       ``tests/ctrl``; the ``logic`` bench and the ``reset`` test with OVERRIDE high (``doc/logic.rst``).
   * - 8
     - Read-back of codes 65 and 127 cannot be exact, because the clamp makes them read 64.
     - minor
     - The expected read-back is min(code, 64).
     - ``readback`` bench; ``tests/test_measure.py`` (65 expected as 64).
   * - 9
     - The unity-gain window bounded neither droop nor overshoot, and at fast_hot the array could hunt
       between the thresholds.
     - serious
     - The mid-band VOUT change is to be bounded, the controller waits W samples after each step, and
       the unit spread may be limited.
     - ``step`` bench at every corner (droop 44.4 to 51.8 mV, overshoot 41.9 to 50.7 mV, run of commit 2443b40). The mid-band change is not measured on its own yet. The model's map finds no limit
       cycle at any corner (``doc/model.rst``).
   * - 10
     - Bench lengths had no measured simulator throughput behind them.
     - serious
     - Throughput was measured on the whole regulator at tt before bench lengths were set.
     - ``doc/throughput.rst``.
   * - 11
     - Ungated flip-flops in the controller cost half its current budget.
     - minor
     - Every register but the two flag registers is clock-gated while settled.
     - ``iq`` bench with the controller as kit cells.
   * - 12
     - A pass gate held against ground caps PSRR at 10 kHz near 30 dB.
     - minor
     - The buffer's load is a PMOS diode from VIN, so the pass gate follows VIN at low frequency.
     - ``psrr`` bench at 1.1 V.
   * - 13
     - The ripple run starts settled with code zero, so it cannot see a limit cycle after a
       disturbance at fast_hot, where a code above the load halves and steps again.
     - serious
     - The release bench holds code 28, above a 1 mA load at every corner but slow_hot (where it
       carries 0.97 mA), until VOUT has settled under it, and releases it. At tt the run goes on
       until 300 ns after the code has come back to zero, and the highest code in those 300 ns is a
       row of the project's own (``ripple_code``, at most 0, tt only).
     - ``release`` bench at every corner, to zero at tt; ``ripple`` bench from the code-zero
       operating point at every corner and with mismatch.
   * - 14
     - The droop, overshoot and PSRR rows bind the extracted core, but no bench puts the extraction
       into the whole regulator.
     - serious
     - Once ldo_core is drawn, its extracted netlist replaces the schematic in hybrid_ldo through the
       configuration's layout key, so that ``step`` and ``psrr`` simulate it at every corner.
     - ldo_core is drawn (``layout/ldo_core.tcl``) and listed with its layout in
       ``signoff/hybrid_ldo.toml``, so every bench of the regulator but the saturation bench
       simulates its extraction; the step bench at tt printed its rows as extracted.
   * - 15
     - The OTA's bandwidth window and the floor of the mid-band change contradict each other, because
       the pass device's gm grows with load.
     - serious
     - The design keeps the 13 MHz floor as the aim and reports the spread measured over 0.1 to 2 mA.
       The 80 mV floor on the mid-band change is not used as a limit.
     - ``stability`` bench at tt: crossover at 10.3, 27.3 and 36.6 MHz at 0.2, 1 and 2 mA, phase
       margin 71.9, 61.8 and 55.7 degrees. The 13 MHz floor is not met at 0.2 mA. It stays an aim
       rather than a limit, because the binding rows it serves (droop, phase margin) are met at tt.

Second round
------------

After the first whole regulator was simulated at every corner, the plan was revised and reviewed again
by a reviewer who had no part in the revision and who was given the specification, the revised plan and
the measured figures. Rows 16 to 23 are that round's cases, in the order of the plan's own table. Figures
named "design deck" come from a deck of the analog loop alone that is not kept in the repository; the
others name their bench and corner. Block benches (``benches/blocks``) and design decks simulate the
schematic netlists; a regulator figure says "extracted core" where the drawn core was simulated and
"schematic core" where it was not.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The noise row is missed: 95.4 uVrms at fast_hot and 85.0 at tt, led by the OTA's flicker noise,
       with the fb divider and the VREF filter adding about 40 uVrms between them.
     - serious
     - Input pair 60u/1.2u, longer sinks, a wider mirror, the fb divider at 23 kOhm and the VREF filter at
       5 kOhm with 20 pF (``doc/notes/noise-shares-and-fixes.md``).
     - ``noise`` bench, which now prints each block's share: 58.4 uVrms at tt and 61.3 at fast_hot with
       the extracted core (``signoff sim``, one corner each).
   * - 17
     - The buffer is a common-source stage with a diode load, not a shunt-feedback buffer.
     - serious
     - A shunt loop (M3 to M7) senses the pass gate and returns current to it; the input device carries
       the returned current too, plus a standing current, so its gm rises with the loop
       (``doc/notes/buffer-shunt-loop.md``).
     - ``buf_sf`` block benches (``make blocks``) and ``make crossings``: gate pole 14.5 to 61 times the crossover at
       0.2, 1 and 2 mA at every corner and crossing, gate reaching 0.187 V at slow_cold and within
       8.6 mV of VIN at fast_hot.
   * - 18
     - Comparator offset reaches VOUT multiplied by the tap ratio, 8.7 mV sigma at VOUT, and in a
       mismatch sample the low flag fired after the droop's minimum and the loops fought.
     - serious
     - A static preamplifier before the StrongARM divides the latch's offset: 0.61 mV input sigma, 2.0 mV
       at VOUT (``doc/notes/cmp-offset-latch-gain.md``). A specified step must stay inside the band
       (row 20).
     - ``step_short`` bench, five fixed-seed samples at tt, rows ``step_short_low_flags`` and
       ``step_low_flags``.
   * - 19
     - A shunt loop on the inverting buffer cuts the loop gain by the factor that it lowers the output
       resistance.
     - serious
     - The input device carries the shunt loop's current as well, and the mid-band gain was re-set with
       the OTA's R-C branch.
     - ``buf_sf`` bench: crossover at 0.2 mA 18.1 MHz at tt against 10.3 before; ``psrr`` with the
       extracted core 31.2 dB at slow_cold (33.2 dB worst before); ``stability`` at fast_hot with the
       extracted core 50.9 degrees.
   * - 20
     - The array arrives after the droop's minimum and the controller cannot tell a falling VOUT from a
       recovering one, so a specified step must stay inside the band, which needs about 40 mV of droop.
     - serious
     - Light-load loop transconductance raised (crossover at 0.2 mA doubled); any low flag in a
       specified event counts as a failure.
     - ``step`` bench with the extracted core: 52.8, 59.9 and 52.6 mV at tt, slow_cold and fast_hot,
       no low flag; ``step_short`` at tt, five samples: 52.7 to 56.5 mV, no low flag. The 40 mV aim is
       not reached (``doc/notes/band-edge-droop.md``).
   * - 21
     - Release starts near 0.1 mA of pass current, where the crossover is about 10 MHz, and released codes
       dipped VOUT 24 and 45 mV at slow_cold.
     - serious
     - A clamp holds the OTA output near the level at which the buffer's input device stops, and the
       release is paced at one unit every 11 clock periods.
     - ``ripple`` bench of the time, which released code 28 150 ns after forcing it: release dip
       24.0 mV at tt (24.5 to 44.0 mV over five mismatch samples, schematic core) and 1.6 mV at
       slow_cold (1.6 to 9.4 mV over five samples, extracted core), no low flag. The release bench
       now releases the code from its settled forced state (rows ``release_dip``,
       ``release_low_flags`` and their mismatch forms, ``doc/notes/release-halving-from-held-code.md``).
   * - 22
     - No single overload level works at every corner, and a sustained overload makes the array cycle.
     - serious
     - Overload is beyond the specification and needs a release floor; it is not built.
     - None; listed for the overload mode.
   * - 23
     - Raising the driver's low level widens the unit current spread instead of narrowing it.
     - serious
     - The drivers' low level comes from a replica unit fed from a reference current set by VIN minus
       VBP across an rppd resistor (``array_bias``).
     - ``array_unit`` block benches (``make blocks``): 36.3, 39.9 and 44.1 uA at slow_cold, tt and fast_hot against
       41.0, 67.3 and 106.0 uA before.

Third round
-----------

The regulator with every specified row met but one was reviewed again: the leaf netlists, the
layout script and its GDS, the benches, the controller and the model were read, and short runs were
made in a clean clone. The plan was then revised for work beyond the specification and broken by
hand by a reviewer who had no part in the revision. Rows 24 to 33 are the cases of that round that
the present design answers; the overload and clock modes and the model's clocked half are not
built yet. Figures name their run: ``CI`` is the sign-off run that ``.ci/run`` made in a clean
clone of the commit that the README's results table names (extracted core, capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The pass device's VIN ran on a 0.3 um trunk 154 um long and VOUT on a 0.3 um strap, each
       through one via2, about 50 and 17 Ohm; with the core's wire resistance extracted, the DC error
       at slow_cold, 1.1 V and 2 mA was -93.7 mV.
     - serious
     - Every net of the layout script has a width class; VIN and VOUT of the pass device are buses
       on metal3 to metal5 with via arrays and TopMetal1 pins, sized for 4.5 mA at the kit's
       current-density limits (``doc/ldo_core_layout.md``).
     - Row ``load_regulation`` of ``signoff/ldo_core.toml`` on the RC extraction of the core alone:
       -3.2, -5.1 and -3.0 mV at tt, slow_cold and fast_hot (run of commit 2443b40). ``python3 -m ermquietrail.pathres``: 0.575 Ohm from the VIN port to the
       pass sources and 0.596 Ohm from the drains to VOUT (28 fingers).
   * - 25
     - The VIN well and the input pair's well lay 1.2 um apart, and the kit's deck, which joins wells
       through the tail device's channel, reported nothing.
     - serious
     - 2.0 um with a VSS tap strip between; the layout script checks the spacing of wells on
       different nets and stops on a violation.
     - The script's own check (``make layout``); DRC of ``signoff/ldo_core.toml``.
   * - 26
     - Released after a long hold, a forced code halved 28, 14, 7 in about 60 ns while the OTA sat on
       its clamp, and VOUT dipped 119 mV at fast_hot and 79 mV at tt, through the low threshold.
     - serious
     - A high flag that follows a hold steps the code down one unit every 5 cycles; halving stays
       for a high flag after step-ups. The buffer clamp holds the OTA's R-C branch 0.15 V below its
       no-load level instead of 0.37 V (``doc/notes/buffer-clamp-level.md``).
     - ``release`` bench from the held state, codes 28 and 40 at every corner and five samples of
       code 28 at tt: no low flag anywhere; dips 13.0 to 40.8 mV at the corners and 25.6 to 29.1 mV in
       the samples (run of commit 2443b40), rows release_dip and release_dip_mismatch listed as misses
       (``doc/notes/release-paced-step-down.md``).
   * - 27
     - The droop at slow_cold was 59.9 mV, and five slow_cold mismatch samples drooped 60.3 to 65.0 mV,
       each below 0.84 V and unflagged only by the comparator's lag.
     - serious
     - Loop transconductance raised at every corner within 50 degrees of margin at fast_hot: a
       shorter OTA mirror, a faster fold, a wider pass device, a replica cascode bias and a 22.5 kOhm
       mid-band resistor (``doc/notes/droop-band-40mv.md``).
     - ``step`` bench: 44.4, 46.6 and 51.8 mV at fast_hot, tt and slow_cold (run of commit 2443b40), row
       droop_band listed as a miss. ``step_short`` at tt and slow_cold, five samples each, with each
       sample's own margin to its low trip level: no low flag, margins 8.3 to 25.9 mV, droop at most
       53.9 mV at slow_cold.
   * - 28
     - The OTA's output cascode was 60 mV into triode at fast_hot and 0.2 mA, the folding sinks 10 to
       23 mV from the edge at slow_cold, and PSRR was 31.2 dB.
     - serious
     - Cascode gate from a sink replica under a cascode replica at a fifth of the cascode density, and a 10u/1.2u mirror for the fold's headroom at slow_cold
       (``doc/notes/ota-cascode-bias-replica.md``).
     - ``saturation`` bench (schematic core): smallest margin 42.3 mV at fast_hot, 48.6 mV at
       slow_cold after the fold's headroom fix (``doc/notes/ota-fold-headroom-slow-cold.md``);
       ``psrr``: 31.5 dB at slow_cold and 1.1 V, the 36 dB aim not reached (run of commit 2443b40).
   * - 29
     - The buffer's shunt loop returns about one M2 current, which halves the current gain to the
       pass device while the gate pole lies far above the crossover.
     - serious
     - Kept at unit return after both a smaller and a larger return were simulated; the loop gain
       comes from the pass device's 1:56 ratio instead (``doc/notes/buffer-shunt-loop.md``).
     - ``stability`` and ``step`` benches: 50.6 degrees at fast_hot, droop 44.4 to 51.8 mV
       (run of commit 2443b40).
   * - 30
     - A swapped comparator was caught only because its flag had flipped before the flags bench's
       ramp started.
     - minor
     - Every ramp starts inside the band and runs outward; a flag set inside the band is an error of
       its own.
     - ``flags`` bench, row ``flag_inband``; the swapped-comparator fault fails on it.
   * - 31
     - The work beyond the specification broke the CPU budget: the run of the built specification took
       248 CPU-minutes.
     - serious
     - The ripple window starts from the code-zero operating point, the release is a run of its own
       from the held state, and transients end where their figure is decided. Every bench runs with
       the trapezoidal method, reltol=5e-4 and the XSPICE truncation tolerance of 7, which finished
       the runs that gear stopped with a timestep too small
       (``doc/notes/sim-timestep-too-small.md``).
     - ``doc/throughput.rst``: the whole ``.ci/run`` of 2443b40 took 22.1 minutes of wall time and
       134 CPU-minutes of user time on 8 cores.
   * - 32
     - A droop of 48 mV is not three sigma from the threshold once the threshold, the settled VOUT
       and the droop's own spread are added.
     - serious
     - Droop at most 40 mV at every corner, and each mismatch sample judged by its own margin.
     - Rows ``droop_band`` and ``step_margin``; see row 27.
   * - 33
     - One halving from a held code lands far below the load (code 7 above 1 mA at fast_hot halves to 3).
     - serious
     - See row 26.
     - ``release`` bench, codes 28 and 40 (one to two times the load's unit count).

Fourth round
------------

The regulator was run at the crossings of the specified ranges that the three corners never pair,
split by block with operating points, loop breaks and ``.noise`` of the sign-off decks, and the
revised plan was read by a reviewer who had no part in it. Rows 34 to 44 are the cases of that
round and those found while answering them. Figures name their run as in the third round; ``deck``
is a design deck built from the sign-off psrr deck, with the loop opened at fb.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - At ss, wcs passives, 85 C and 1.1 V the built design missed PSRR (28.7 dB against 30) and
       came within a few per cent of the noise, droop and quiescent limits.
     - serious
     - A fourth locked corner, slow_hot. Every row runs there, and the step's mismatch samples run at
       tt and slow_hot.
     - Every row at four corners in CI; rows ``step_short_*`` and ``step_margin`` at tt and slow_hot.
   * - 35
     - The pass gate moved against VIN (-0.34 V/V at slow_hot): the OTA output copied its PMOS
       mirror's diode node, which follows VIN, and the inverting buffer turned it round.
     - serious
     - The fold's mirror is the NMOS sinks, so the output copies a node referred to VSS; the top of
       each folded branch is a source from VBP, the x-side source's drain is set at the output
       side's level by 12.5 kOhm, and a 0.3-unit source balances the sinks
       (``doc/notes/psrr-gate-against-vin.md``).
     - Rows ``psrr`` and ``psrr_aim`` (36 dB, every corner, 1.1 V) and ``gate_follow`` (slow_hot);
       row ``offset`` of ``ldo_core`` for the balance. CI: 48.2 to 51.9 dB, the gate following VIN by
       0.83 to 1.02 V/V.
   * - 36
     - The constant-gm bias followed the rppd corner the wrong way, so the loop's crossover spread
       1.6 times over the corners at one load and fast_hot drew 322 uA.
     - serious
     - A narrow NMOS diode at high density against a weak-inversion NMOS over rppd
       (``doc/notes/bias-loop-gm-spread.md``).
     - ``stability`` bench (crossover per load in its log); ``startup`` bench and the ``bias_start``
       block bench at every corner. CI: 21.3 to 25.3 MHz at 0.2 mA, start-up within 0.14 us.
   * - 37
     - The droop's budget by the crossover formula overstated it; by the fitted transconductance
       slow_hot needed 1.39 times today's.
     - serious
     - The flat bias and a 100u/0.8u input pair (``doc/notes/droop-band-40mv.md``, fourth attempt).
     - Rows ``droop_band`` (listed) and ``step_margin`` at tt and slow_hot. CI: 39.5 to 51.9 mV, the
       slow_hot samples 11.1 mV or more from their own trip levels.
   * - 38
     - Output noise of 76.2 uVrms at slow_hot, nearly all the OTA's flicker noise (PMOS mirror 40 %,
       input pair 36 %).
     - moderate
     - The PMOS mirror left the signal path, the pair's area rose from 72 to 80 um2 a side.
     - Rows ``noise`` and ``noise_aim`` (70 uVrms, every corner). CI: 54.3 to 65.7 uVrms.
   * - 39
     - Quiescent current was held at tt only, and its bench took 600 CPU-seconds.
     - serious
     - The quiescent bench starts from the operating point and averages two clock periods; a row
       holds the specification's 250 uA at every corner; ``make budget`` splits the current by block
       (``doc/current_budget.rst``).
     - Rows ``quiescent`` and ``quiescent_corners``; ``tests/test_budget.py``. CI: 214.7 uA at tt,
       199.4 to 247.3 uA over the corners.
   * - 40
     - The release post took dips from runs whose window closed before VOUT came down (-22.6 to
       -86.0 mV at fast_hot, seed 7), and the held VOUT of slow_hot was slow_cold's.
     - serious
     - The post refuses a run that ends before VOUT has passed below its settled value and turned
       back; each corner starts from its own frozen-code level; code 28 runs to zero at tt only.
     - ``tests/test_post.py``; ``release`` bench (``doc/notes/release-window-before-take-over.md``).
   * - 41
     - ``make``, a new user's first command, exited non-zero on rows that are listed misses.
     - minor
     - It prints every row with its figure and fails only on a miss that is not listed.
     - ``tests/test_typical.py``.
   * - 42
     - With the fold mirror, the diode sat 70 to 100 mV above the output sink's drain, which put
       +10 to +16 mV of systematic error on VOUT (deck).
     - serious
     - A 1.2u/2u source from VBP into the diode; a low-voltage cascode on the diode side was tried and
       has no headroom at slow_hot.
     - Row ``offset`` of ``ldo_core``; rows ``dc_error`` and ``function``.
   * - 43
     - The pass device is in triode at 2 mA and the 0.2 V dropout at the slow corners, where its own
       gain and PSRR at 2 mA fall.
     - moderate
     - Not fixed: twice the width costs 3 degrees of phase margin at fast_hot and still leaves
       slow_hot in triode (``doc/notes/pass-device-triode-at-dropout.md``).
     - Row ``pass_saturation``, listed in ``signoff/pending``.
   * - 44
     - Four corners at the three-corner bench lengths would take about 180 CPU-minutes.
     - serious
     - dcerr's runs at the project's tolerance, the start-up ended at 1.8 us, the release of code 28
       to zero at tt only, and the quiescent bench from the operating point.
     - ``doc/throughput.rst``: the whole ``.ci/run`` of aa81bf6 took 20.5 minutes and 130.0
       CPU-minutes.
