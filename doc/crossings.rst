Crossings
=========

The block benches' corners pair slow transistors with 1.1 V, -20 C and wcs passives, and fast
transistors with 1.32 V, 85 C and bcs passives. The specification's ranges also allow the other
pairings, so each block's shortest bench is run at four crossings as well, and at the two that turn
the temperature around (see the last section):

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rppd, cap_cmim
     - Temperature
     - VIN
   * - ``slow_cold_1v32``
     - ss
     - wcs
     - -20 C
     - 1.32 V
   * - ``fast_hot_1v1``
     - ff
     - bcs
     - 85 C
     - 1.1 V
   * - ``slow_passives_bcs``
     - ss
     - bcs
     - -20 C
     - 1.1 V
   * - ``fast_passives_wcs``
     - ff
     - wcs
     - 85 C
     - 1.32 V

``make crossings`` writes each deck from the block's tt deck with ``scripts/corner_deck.py``, which
replaces the model sections, ``.temp`` and the supply parameter, and runs it once. Decks and logs are
placed in ``build/crossings``. ``make crossings CROSSINGS="tt slow_cold fast_hot"`` runs the same
benches at the sign-off corners, with the same decks that ``make blocks`` writes for slow_cold and
fast_hot. The benches are:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - bias, ota_fc, buf_sf, pass_pmos
     - ``buf_sf_tt`` (the analog loop closed, with ladder, cap_out and the VREF filter)
   * - ladder
     - ``ladder_ac``
   * - cmp_sa, clk_buf
     - ``cmp_clocked_tt``
   * - array_unit, array_bias
     - ``array_unit_tt``

Every bench here simulates the schematic netlists with their estimated wire loads, the core included;
the drawn core's extraction is judged in the regulator's benches. The figures come from the design as it stands, with the OTA's mid-band resistor at 25 kOhm and the
comparator's preamplifier. Every figure below comes from one run of ``make crossings`` (the four crossings) and one of
``make crossings CROSSINGS="tt slow_cold fast_hot"`` (the first three columns), each named by its
bench and column. Figures outside their budget, or where a block stops working, are marked (miss).

Buffer and analog loop
----------------------

The gate pole is the frequency at which ``|v(gate)/v(ota)|``, taken inside the loop opened at fb,
falls 3 dB below its 1 kHz value. PSRR is taken at 1.1 V in every column, so it does not change with
the supply of the crossing. The gate reach holds VOUT with a source and drives the OTA input 50 mV
past the reference. The floor is taken at VSD = 0.2 V, the top with VOUT at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - ``buf_sf`` figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_1v32
     - fast_hot_1v1
     - slow_passives_bcs
     - fast_passives_wcs
   * - VOUT at 0.2 / 2 mA (V)
     - 0.901 / 0.899
     - 0.898 / 0.894
     - 0.905 / 0.902
     - 0.901 / 0.899
     - 0.901 / 0.897
     - 0.897 / 0.893
     - 0.905 / 0.902
   * - Gate at 2 mA (V)
     - 0.520
     - 0.314
     - 0.753
     - 0.566
     - 0.499
     - 0.314
     - 0.753
   * - Gate below VIN at 0.2 mA (mV)
     - 471
     - 579
     - 351
     - 564
     - 365
     - 579
     - 351
   * - Gate floor, pass current at VSD = 0.2 V (V, mA)
     - 0.265, 5.11
     - 0.187, 3.69
     - 0.397, 6.46
     - 0.256, 5.74
     - 0.314, 4.52
     - 0.195, 3.58
     - 0.384, 6.64
   * - Gate top below VIN, pass current (mV, uA)
     - 1.7, 0.002
     - 0.4, 0.000
     - 8.6, 0.197
     - 0.7, 0.000
     - 6.3, 0.154
     - 0.3, 0.000
     - 6.5, 0.188
   * - Crossover at 0.2 / 1 / 2 mA (MHz)
     - 18.1 / 27.7 / 32.1
     - 13.4 / 20.3 / 20.3
     - 20.6 / 33.5 / 39.5
     - 16.8 / 26.5 / 32.3
     - 18.3 / 26.7 / 27.3
     - 17.6 / 25.0 / 23.8
     - 16.5 / 27.4 / 33.1
   * - Phase margin at 0.2 / 1 / 2 mA (deg)
     - 71.0 / 66.6 / 65.1
     - 73.2 / 72.3 / 77.7
     - 70.3 / 62.3 / 59.3
     - 71.7 / 66.6 / 63.2
     - 71.1 / 68.9 / 73.4
     - 71.5 / 71.4 / 77.8
     - 72.0 / 64.4 / 60.7
   * - Gate pole at 0.2 / 1 / 2 mA (MHz)
     - 356 / 799 / 1125
     - 405 / 866 / 1244
     - 298 / 750 / 1091
     - 392 / 846 / 1177
     - 316 / 776 / 1139
     - 411 / 870 / 1254
     - 304 / 751 / 1090
   * - Gate pole over crossover at 0.2 / 1 / 2 mA
     - 19.7 / 28.9 / 35.0
     - 30.2 / 42.6 / 61.2
     - 14.5 / 22.4 / 27.6
     - 23.4 / 31.9 / 36.4
     - 17.3 / 29.1 / 41.7
     - 23.3 / 34.8 / 52.8
     - 18.4 / 27.4 / 32.9
   * - PSRR at 10 kHz, 1 mA, 1.1 V (dB)
     - 33.9
     - 31.1
     - 33.3
     - 31.1
     - 33.3
     - 30.8
     - 35.3

The buffer meets its range and its gate pole budget (above 4 times the crossover) in every column.
The gate pole is at least 14.5 times the crossover, and the loop's crossover at 0.2 mA stays above
13 MHz. PSRR holds the 30 dB limit everywhere but falls short of the 40 dB aim in every column, and
the smallest margin (30.8 dB) is at ``slow_passives_bcs``.

Ladder
------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - ``ladder_ac`` figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_1v32
     - fast_hot_1v1
     - slow_passives_bcs
     - fast_passives_wcs
   * - fb/VOUT at 160 MHz against 10 Hz (dB)
     - -0.13
     - 0.12
     - -0.34
     - 0.12
     - -0.34
     - -0.04
     - -0.14
   * - Phase at 160 MHz (deg)
     - 0.50
     - 0.47
     - 0.53
     - 0.47
     - 0.53
     - 0.55
     - 0.46
   * - Most negative phase to 160 MHz (deg)
     - -0.65
     - 0.00
     - -1.33
     - 0.00
     - -1.33
     - -0.33
     - -0.67

The bench has no supply, so the two supply crossings repeat slow_cold and fast_hot. fb/VOUT stays
within 1 dB and 5 degrees to 160 MHz in every column.

Comparator and clock buffer
---------------------------

The decision is taken at 1 mV overdrive on the first clock edge, and the latch outputs at 299 ns show
whether the decision still holds after thirty cycles of kickback (comparator A must read high,
B low).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - ``cmp_clocked`` figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_1v32
     - fast_hot_1v1
     - slow_passives_bcs
     - fast_passives_wcs
   * - Decision, rise / fall (ps)
     - 498 / 566
     - 812 / 918
     - 370 / 417
     - 476 / 541
     - 486 / 553
     - 814 / 920
     - 375 / 422
   * - Clock buffer delay (ps)
     - 92
     - 127
     - 71
     - 91
     - 90
     - 127
     - 71
   * - Current per comparator (uA)
     - 9.4
     - 7.4
     - 12.5
     - 9.6
     - 9.6
     - 7.8
     - 11.7
   * - Kickback on tap / reference (mV)
     - 2.5 / 2.6
     - 1.9 / 2.0
     - 3.8 / 4.0
     - 2.4 / 2.5
     - 2.7 / 2.8
     - 2.4 / 2.5
     - 3.1 / 3.2
   * - A / B at 299 ns
     - high / low
     - high / low
     - high / low
     - high / low
     - high / low
     - high / low
     - high / low

These figures are from the comparator with its static preamplifier (``doc/notes/cmp-offset-latch-gain.md``),
run again with ``make crossings`` and ``make crossings CROSSINGS="tt slow_cold fast_hot"`` after it
replaced the first cut. The decision stays under its 1 ns budget in every column, slowest at
``slow_passives_bcs`` (0.92 ns), and both comparators read correctly at the end of every run. The first
cut missed the budget at slow_cold and ``slow_passives_bcs`` (1.25 ns), read wrongly at fast_hot and
kicked the tap by 15 to 36 mV.

PMOS array unit
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - ``array_unit`` figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_1v32
     - fast_hot_1v1
     - slow_passives_bcs
     - fast_passives_wcs
   * - Unit on-current at VSD = 0.2 V (uA)
     - 39.9
     - 36.3
     - 44.1
     - 41.6
     - 40.0
     - 40.9
     - 33.9
   * - Driver low level (V)
     - 0.255
     - 0.058
     - 0.455
     - 0.353
     - 0.112
     - 0.000 (miss)
     - 0.532
   * - Replica current (uA)
     - 11.1
     - 9.2
     - 12.9
     - 10.2
     - 11.9
     - 9.7
     - 9.8
   * - Leakage of 64 units (nA)
     - 0.57
     - 0.003
     - 45.9
     - 0.004
     - 42.7
     - 0.003
     - 45.9
   * - Gate fall / rise (ps)
     - 318 / 392
     - 276 / 447
     - 384 / 376
     - 333 / 307
     - 322 / 493
     - 254 / 462
     - 433 / 369
   * - Drain current on / off (ps)
     - 303 / 138
     - 239 / 174
     - 395 / 136
     - 298 / 94
     - 308 / 217
     - 218 / 191
     - 448 / 128

The unit stays between 34 and 44 uA in every column, so the spread is 1.3 to 1 rather than the
2.5 to 1 of full gate drive. At ``slow_passives_bcs`` the replica pulls the driver's low level to
ground, which is the end of its range, so the unit runs at full gate drive there and the replica no
longer sets its current. slow_cold is already within 60 mV of that limit. ``fast_passives_wcs`` gives
the lowest unit current (33.9 uA) and the slowest turn-on (448 ps).

Slow transistors hot and fast transistors cold
----------------------------------------------

Two more crossings turn the temperature of each transistor corner around. ``slow_hot`` is the
fourth sign-off corner, which the regulator's benches visit but the block benches did not, and
``fast_cold`` keeps the fast corner's passives and supply at -20 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rppd, cap_cmim
     - Temperature
     - VIN
   * - ``slow_hot``
     - ss
     - wcs
     - 85 C
     - 1.1 V
   * - ``fast_cold``
     - ff
     - bcs
     - -20 C
     - 1.32 V

The figures below come from one run of ``make crossings CROSSINGS="slow_hot fast_cold"`` at commit
88f9e8b (schematic netlists with estimated wire loads, 89 CPU-seconds for the eight runs). They are
kept apart from the tables above, which were run on an earlier design with the OTA's mid-band
resistor at 25 kOhm (22.5 kOhm at 88f9e8b).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - ``buf_sf`` figure
     - slow_hot
     - fast_cold
   * - VOUT at 0.2 / 2 mA (V)
     - 0.897 / 0.892
     - 0.904 / 0.902
   * - Gate at 2 mA (V)
     - 0.400
     - 0.744
   * - Gate below VIN at 0.2 mA (mV)
     - 488
     - 411
   * - Gate floor, pass current at VSD = 0.2 V (V, mA)
     - 0.252, 4.16
     - 0.327, 10.77
   * - Gate top below VIN, pass current (mV, uA)
     - 0.1, 0.003
     - 0.0, 0.002
   * - Crossover at 0.2 / 1 / 2 mA (MHz)
     - 15.7 / 21.7 / 21.4
     - 26.2 / 40.4 / 49.9
   * - Phase margin at 0.2 / 1 / 2 mA (deg)
     - 71.5 / 72.4 / 77.5
     - 66.2 / 61.6 / 57.5
   * - Gate pole at 0.2 / 1 / 2 mA (MHz)
     - 202 / 464 / 665
     - 225 / 500 / 711
   * - Gate pole over crossover at 0.2 / 1 / 2 mA
     - 12.9 / 21.4 / 31.1
     - 8.6 / 12.4 / 14.3
   * - PSRR at 10 kHz, 1 mA, 1.1 V (dB)
     - 28.7 (miss)
     - 34.1
   * - ``ladder_ac`` fb/VOUT at 160 MHz against 10 Hz (dB)
     - 0.01
     - -0.33
   * - ``ladder_ac`` phase at 160 MHz, most negative phase to 160 MHz (deg)
     - 0.47, -0.18
     - 0.53, -1.30
   * - ``cmp_clocked`` decision, rise / fall (ps)
     - 791 / 896
     - 322 / 367
   * - ``cmp_clocked`` clock buffer delay (ps)
     - 127
     - 69
   * - ``cmp_clocked`` current per comparator (uA)
     - 8.0
     - 11.5
   * - ``cmp_clocked`` kickback on tap / reference (mV)
     - 1.9 / 1.9
     - 3.4 / 3.6
   * - ``cmp_clocked`` A / B at 299 ns
     - high / low
     - high / low
   * - ``array_unit`` on-current at VSD = 0.2 V (uA)
     - 34.6
     - 41.5
   * - ``array_unit`` driver low level (V)
     - 0.013
     - 0.477
   * - ``array_unit`` replica current (uA)
     - 8.6
     - 11.5
   * - ``array_unit`` leakage of 64 units (nA)
     - 1.7
     - 0.34
   * - ``array_unit`` gate fall / rise (ps)
     - 368 / 605
     - 277 / 285
   * - ``array_unit`` drain current on / off (ps)
     - 334 / 264
     - 274 / 89

PSRR at slow_hot is 28.7 dB, below the specification's 30 dB, and it is the lowest of every
column (``doc/notes/psrr-slow-hot.md``). The buffer meets its range and its gate pole budget at
both crossings, with the smallest ratio (8.6) at ``fast_cold`` and 0.2 mA, and the crossover at
0.2 mA stays above 13 MHz. The ladder stays flat within 1 dB and 5 degrees, and both comparators
decide within 1 ns and read correctly at the end of the run. At slow_hot the array replica holds the
drivers' low level 13 mV above ground, close to the end of its range that ``slow_passives_bcs``
reaches, and the unit carries 34.6 uA.

After the fold mirror and the flat bias
---------------------------------------

The tables above come from the design before the OTA's mirror moved to the fold and before the bias
was made flat over the corners. make crossings was run once more on commit 5f7ac9c (all six
crossings, schematic netlists, 221 CPU-seconds). The buffer bench's PSRR at 1.1 V is 48.1 to 56.1 dB
at every crossing, where the slow_hot crossing gave 28.7 dB before, and the loop's crossover and
phase margin are:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Crossover at 0.2 / 1 / 2 mA (MHz)
     - Phase margin at 0.2 / 1 / 2 mA (degrees)
     - PSRR (dB)
   * - slow_cold_1v32
     - 28.8 / 43.4 / 52.9
     - 66.3 / 60.8 / 56.3
     - 48.4
   * - fast_hot_1v1
     - 18.1 / 27.7 / 32.2
     - 69.1 / 68.9 / 70.3
     - 48.2
   * - slow_passives_bcs
     - 31.8 / 44.9 / 47.4
     - 66.4 / 64.2 / 66.1
     - 56.1
   * - fast_passives_wcs
     - 14.7 / 24.5 / 31.3
     - 70.9 / 67.7 / 64.1
     - 48.1
   * - slow_hot
     - 20.3 / 27.9 / 27.5
     - 69.9 / 69.6 / 73.9
     - 50.6
   * - fast_cold
     - 21.1 / 35.2 / 45.4
     - 68.6 / 64.4 / 59.7
     - 50.0

The comparator decides in 0.90 ns at slow_hot and 0.92 ns at slow_passives_bcs, and the array unit
carries 29.6 to 42.5 uA over the crossings. Two cases stay as before: at slow_passives_bcs the
drivers' low level reaches ground (0.04 mV) and at slow_hot it sits 13 mV above it, the end of the
replica's range, so the unit runs at full gate drive there.
