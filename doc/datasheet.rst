ermquietrail hybrid LDO
=======================

Description
-----------

The hybrid LDO supplies 0.9 V at 0.2 to 2 mA to a digital domain from a 1.1 to 1.32 V rail, on
IHP SG13G2 with sg13_lv devices only, over -20 to 85 C. Two loops share one output node and a
200 pF cap_cmim bank and are separated by voltage error. An analog loop (folded-cascode OTA,
shunt-feedback buffer and a 140 um pass PMOS) regulates alone while VOUT lies between 0.84 and
0.96 V. Outside that band one of two clocked comparators sets a flag, and a 100 MHz controller
steps a 64-unit PMOS array until VOUT returns; back inside the band the controller holds the
code for 8 cycles and releases one unit every 11 cycles. Specified load steps stay inside the
band, so in normal operation the array moves only when it is forced or when an event outside the
specification drives VOUT out of the band.

Block diagram
-------------

::

   VIN ──┬────────────────┬──────────────────────────────────┬──────────┐
         │           ┌────┴────┐                        ┌────┴────┐     │
   VREF ─┤           │  bias   ├──► array_bias ─ VLOW ─►│ 64-unit │◄── EN[63:0]
   0.3 V │           └──┬───┬──┘                        │  array  │     │
         │   ┌──────────┴───┴── ldo_core (drawn) ──┐    └────┬────┘     │
         ├─RC┼─► OTA ──► shunt-feedback ──► pass   ┼─────────┴──► VOUT ─┴─ 200 pF
         │   │   ▲ fb    buffer             PMOS   │              │
         │   └───┼─────────────────────────────────┘              │
         │       └───── fb divider ◄───────────────────────────────┤
         │      ┌────── threshold ladder ◄─────────────────────────┘
         │      │ tlo            │ thi
         ├─RC─► cmp_lo           cmp_hi
         │        │ FLAG_LO_IN      │ FLAG_HI_IN
   CLK ──┴─► clk_buf ─────► ldo_ctrl ─► EN[63:0], COUNT[6:0], FLAG_LO, FLAG_HI
                            ▲ OVERRIDE, CODE_IN[6:0], RST_N

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - 1.1 to 1.32 V, also the controller's supply
   * - VSS
     - supply
     - ground
   * - VOUT
     - output
     - 0.9 V, 0.2 to 2 mA
   * - VREF
     - input
     - 0.3 V reference, from a source of about 10 kOhm
   * - CLK
     - input
     - 100 MHz controller and comparator clock
   * - RST_N
     - input
     - asynchronous reset, active low, released synchronously
   * - OVERRIDE
     - input
     - loads CODE_IN into the array code every cycle
   * - CODE_IN[6:0]
     - input
     - forced code, 0 to 64; 65 to 127 are clamped to 64
   * - COUNT[6:0]
     - output
     - array code in use
   * - FLAG_LO, FLAG_HI
     - output
     - registered comparator flags, VOUT below 0.84 V and above 0.96 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VIN
     - 1.1 to 1.32 V
   * - load current
     - 0.2 to 2 mA, edges of 1 ns or slower
   * - junction temperature
     - -20 to 85 C
   * - VREF
     - 0.3 V through about 10 kOhm
   * - CLK
     - 100 MHz through 50 Ohm, 100 ps edges
   * - RST_N
     - held low for the first two clock cycles and until VIN has reached 90 %

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, -20 C, worst-case resistors and
capacitors), slow_hot (ss, 1.1 V, 85 C, worst-case resistors and capacitors) and fast_hot (ff,
1.32 V, 85 C, best-case resistors and capacitors). The DC error rows also run at the other end of
the VIN range, and the PSRR rows run at 1.1 V at every corner.

Operation
---------

At reset the code is zero and the analog loop alone holds VOUT. The comparators decide on the
rising edge of CLK and the controller acts on the falling edge. While the low flag is set the code
rises by 4, 8 and then 16 units a cycle, with one cycle of wait after each step. While the high
flag is set after such step-ups the code is halved every cycle. A high flag that follows a hold
(a code released from OVERRIDE, or a code whose release has begun) steps the code down one unit
every 5 cycles instead, because a halving from a held code drops more current than the analog
loop, recovering from its clamp, can take over. With both flags clear the code is held for 8
cycles and then released one unit every 11 cycles. With OVERRIDE asserted the code loads
min(CODE_IN, 64) every cycle, and on its release the controller continues from the forced code
with its hold and release. Every controller register except the two flag registers is
clock-gated while OVERRIDE is low, both flags are clear and the code is zero.

Forced codes
------------

OVERRIDE is a test mode. A forced code above the load is not a regulating state: the units carry
more than the load, the pass device cuts off, the OTA rests on its clamp and VOUT rises until the
units' own VSD limits them. The release bench starts from these held states at 1 mA, with VOUT at
the frozen-code operating point tabled in ``benches/release.sp``:

.. list-table::
   :header-rows: 1

   * - Forced code
     - slow_cold
     - slow_hot
     - tt
     - fast_hot
   * - 28
     - 0.930 V
     - 0.903 V
     - 1.050 V
     - 1.182 V
   * - 40
     - 0.989 V
     - 0.967 V
     - 1.106 V
     - 1.239 V

At slow_hot a unit carries 35.0 uA, so code 28 (0.98 mA) lies just below the 1 mA load, the pass
device still carries about 30 uA and the analog loop holds VOUT. These levels come from the noise
bench's operating point check with the code forced (commit aa81bf6, extracted core).

A digital load on VOUT must tolerate these levels while a code above its current is forced, or the
forced code must be chosen below the load's unit count (about 25 units at 1 mA).

Results
-------

Every row of the specification, with its limit and the worst figure over the corners and mismatch
samples that it names. The analog rows simulate the whole regulator with the drawn core (OTA,
buffer and pass device) from its extracted layout, capacitance only, and every other block from
its schematic netlist with estimated wire loads; the controller is co-simulated in Icarus, except
in the quiescent bench, which simulates the routed controller's netlist as kit cells. The model row
compares the Python model with the transistors at each corner (``doc/model.rst``). The logic rows
run the RTL and the synthesised netlist in Icarus (``doc/logic.rst``), and the flow rows come from
the kit's OpenROAD flow (``doc/flow.rst``).

.. include:: datasheet_results.rst

Rows that are not met are listed with their reasons in ``signoff/pending``.

Figures at the four corners
---------------------------

The figures below come from the sign-off run of commit aa81bf6 (``.ci/run`` in a clean clone,
extracted core, the other blocks' schematics). PSRR, the gate's tracking and the injection are taken
at 10 kHz, 1 mA and VIN = 1.1 V at every corner; the tracking is the in-phase share of VIN ripple at
the pass gate and the injection the gain from VIN to VOUT, both with the loop opened at fb. Noise
is the ``.noise`` estimate from 10 Hz to 100 kHz at 1 mA with the array code frozen at 0. The
crossover and the phase margin are those of the loop opened at fb with code 0, and the phase
margin is the least over 0.2, 1 and 2 mA and the release-start codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - PSRR (dB)
     - 48.7
     - 48.7
     - 51.9
     - 48.2
   * - Gate tracking of VIN (V/V)
     - 0.83
     - 0.85
     - 1.02
     - 0.86
   * - Open-loop injection (dB)
     - +6.7
     - +6.4
     - -1.2
     - +5.6
   * - Output noise (uVrms)
     - 58.2
     - 54.3
     - 65.7
     - 62.2
   * - Crossover at 0.2 / 1 / 2 mA (MHz)
     - 23.7 / 35.6 / 42.7
     - 25.3 / 36.3 / 39.6
     - 21.3 / 28.3 / 27.6
     - 21.9 / 34.0 / 41.4
   * - Least phase margin (degrees)
     - 51.3
     - 56.6
     - 61.2
     - 50.8
   * - Droop and overshoot of the specified step (mV)
     - 45.1 / 41.5
     - 39.5 / 37.3
     - 47.2 / 46.4
     - 51.9 / 48.0
   * - Quiescent current, clock running (uA)
     - 214.7
     - 199.4
     - 238.2
     - 247.3
   * - Settled error in the function sequence (mV)
     - -0.5 to +1.2
     - -1.2 to +1.0
     - -1.0 to +3.1
     - +0.7 to +3.1
   * - DC error, both supplies, five samples (mV)
     - -6.0 to +4.1
     - -6.1 to +3.7
     - -5.7 to +5.5
     - -5.1 to +6.0
   * - Ripple at 1 mA (uVpp)
     - 12.0
     - 9.1
     - 8.3
     - 61.5
   * - Recovery within 15 mV (ns)
     - 71.6
     - 73.9
     - 96.7
     - 67.5
   * - Start-up after VIN reaches 90 % (us)
     - 0
     - 0
     - 0.10
     - 0.14
   * - Release dip, codes 28 / 40 (mV)
     - 25.2 / 26.3
     - 12.2 / 12.3
     - 0.3 / 9.9
     - 33.9 / 35.2
   * - Model against transistor droop (%)
     - 6.5
     - 5.8
     - 4.7
     - 6.2

The crossover at 0.2 mA, where the specified step starts, stays within 1.19 times over the corners
because the bias holds the loop's transconductance (``doc/notes/bias-loop-gm-spread.md``); at 2 mA
slow_hot lags, since the pass device runs into triode at the dropout there. The step's mismatch
samples drooped 44.8 to 47.4 mV at tt and 47.5 to 49.3 mV at slow_hot, and their lowest VOUT kept
13.1 to 26.1 mV (tt) and 11.1 to 25.3 mV (slow_hot) above their own low trip levels (rows
``step_short_droop`` and ``step_margin``). A start-up of 0 us had settled before VIN reached 90 %.
The release dip is measured from the held forced code at 1 mA; code 28 lies below the load at
slow_hot (see Forced codes).

Saturation margin
-----------------

The saturation bench (``python3 -m ermquietrail.saturation``) closes the analog loop as the
regulator does, takes its operating point at 0.2 and 2 mA, and reads VDS, Vdsat and their
difference for every MOS device of ota_fc, buf_sf, pass_pmos and bias from the PSP model. It
simulates the core's schematic netlist without wire loads, the netlist that LVS holds the layout
to, because signoff renumbers the devices of an extracted netlist and the probes need their
schematic names. At DC the capacitance-only extraction has the same operating point. The bias
block and the ladder come from the sign-off netlist. Diode-connected devices, the bias block and
the buffer's input clamp (buf_sf xm11, off while the OTA output lies above its level) with the
bias source of its replica stack (buf_sf xm9) are printed but not judged. The pass device at 2 mA is reported apart as the dropout margin, because at
slow_cold its VSD is the 0.2 V dropout.

The row ``saturation`` requires at least 30 mV at every corner, and the row ``pass_saturation``
holds the pass device's own margin at 2 mA at zero or more. The figures below come from the
sign-off run of commit aa81bf6 (``.ci/run`` in a clean clone, schematic core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest margin
     - Pass device at 2 mA
   * - tt
     - 114.9 mV
     - 72.9 mV
   * - slow_cold
     - 69.4 mV
     - -13.6 mV
   * - slow_hot
     - 39.8 mV
     - -55.4 mV
   * - fast_hot
     - 33.1 mV
     - 173.9 mV

At 1.1 V and 2 mA the pass device runs at the 0.2 V dropout and sits in triode at both slow
corners; the row is listed in ``signoff/pending`` (``doc/notes/pass-device-triode-at-dropout.md``).

Quiescent current by block
--------------------------

``make budget`` runs the quiescent bench at each corner and then simulates a copy of each run's
sign-off deck (``python3 -m ermquietrail.budget``) in which every block draws its VIN current
through a zero-volt source of its own. Whole blocks are found by their cells, and the parts of the
core and of the comparators by the roles of their devices: the OTA's tail at the input pair's
common source, its cascode bias at the cascode's gate, and its folded branches as the sources on
the fold nodes (through the x side's resistor too) and on the cascode's drain; the buffer's standing current as the VBP-gated device on the pass gate, its clamp as the
NMOS follower from VIN with its bias, and the diode and shunt loop as the other devices on or around
the pass gate; the comparator's preamplifier at its input pair's common source, its clock inverter
on CLK, and its latch as the rest. The script stops when a role finds no device, when a device that
draws from VIN fits no role, and when the blocks from VIN do not add up to the supply's current
within 1 %. The pass device's row is the current that the blocks on VOUT draw, of which the ladder
and array_bias are also shown. The first table is the mean over the quiescent bench's two clock
periods, and the second the operating point from which it starts, with the clock low and the
controller in reset. Both come from ``make budget`` on commit aa81bf6 with the role finder of commit c7454df (extracted core, the other
blocks' schematics, the routed controller as kit cells).

.. include:: current_budget.rst

Area
----

The drawn core, ldo_core, measures 9,107 um2 (``signoff run signoff/ldo_core.toml`` in the run of aa81bf6, DRC clean,
LVS match). The rest of the regulator is not drawn. Its largest part is the 200 pF output bank, which at the
kit's 1.5 fF/um2 of cap_cmim needs about 0.134 mm2; that is an estimate from the schematic's
capacitor sizes, not a drawn figure.

Curves
------

The PNGs in ``doc/plots`` are drawn by ``scripts/datasheet_plots.py`` (``make plots``) from the
run folders of the sign-off run that the results table names. Their footers name the folder.

.. figure:: plots/step.png

   Load steps at each corner: 0.2 to 2 mA and back, 1 ns edges.

.. figure:: plots/ripple.png

   Ripple window at 1 mA, from the code-zero operating point.

.. figure:: plots/release.png

   Release of a forced code of 28 held at 1 mA until VOUT settled: VOUT against the analog loop's
   own settled VOUT, and the code, at each corner.

.. figure:: plots/noise.png

   Output noise spectrum, .noise estimate at 1 mA with the array code frozen at 0.

.. figure:: plots/loop_gain_tt.png

   Loop gain and phase at 0.2 and 2 mA, code 0, tt. The curves at slow_cold, slow_hot and fast_hot
   are in ``plots/loop_gain_slow_cold.png``, ``plots/loop_gain_slow_hot.png`` and
   ``plots/loop_gain_fast_hot.png``. The 0.2 mA curve shows a
   second loop through VREF below 1 MHz (``doc/notes/loop-gain-second-path-through-vref.md``).

.. figure:: plots/psrr.png

   PSRR against frequency at 1 mA, code 0, VIN 1.1 V.

.. figure:: plots/startup.png

   Start-up from a 1 us VIN ramp, 4.5 kOhm load.

.. figure:: model_map.png

   Model map (``make model-map``, ``doc/model.rst``): the release of a forced code over R, load
   and offsets, and droop against step size with and without the array.

.. figure:: ldo_core_layout.png

   Layout of ldo_core (``doc/ldo_core_layout.md``).
