Controller logic verification
=============================

The controller RTL (``rtl/ldo_ctrl.sv``) is checked against a reference model of its rules in
Python and against closed forms of the rule, by a seeded random and directed bench in Icarus
Verilog, and by a reset test that runs the RTL, the synthesised and the routed netlist. The
directed Icarus testbench ``tests/ctrl/ldo_ctrl_tb.sv`` (``tests/test_ctrl_rtl.py``) checks the
known sequences one by one, the unit steps after a hold among them.

Reference model
---------------

``ermquietrail/controller.py`` holds the rules as the class ``Controller``, written from the rule
table of ``doc/ldo_ctrl.md`` rather than from the RTL's next-state logic. Its state is the code, the
next step size, the wait counter, the hold and release timer, the climbing bit and the pace
counter, and one call of ``clock`` is one falling edge of CLK. The discrete-time model of the
regulator uses the same class.

.. list-table::
   :header-rows: 1

   * - Name
     - Function
   * - ``Controller(s0, smax, d, r, w, p)``
     - model with the given parameters, in reset
   * - ``Controller(..., halve_after_hold=True)``
     - the earlier rule, in which every high flag halves the code, kept for the model's comparison
       of the two rules (``doc/model.rst``)
   * - ``Controller.from_params(params)``
     - model from a dict with every name of S0, SMAX, D, R, W and P
   * - ``Controller.from_rtl()``
     - model with the parameter defaults of ``rtl/ldo_ctrl.sv``
   * - ``ctrl_params(path)``
     - the defaults of S0, SMAX, D, R, W and P as a dict
   * - ``reset()``
     - code, state and registered flags to zero
   * - ``clock(flag_lo, flag_hi, override, code_in)``
     - applies one falling edge and returns the code
   * - ``code``, ``flag_lo``, ``flag_hi``
     - the values on COUNT, FLAG_LO and FLAG_HI
   * - ``en``, ``settled``
     - the thermometer code, and whether the gated clock may stop

``ctrl_params`` raises an error for any line of the parameter list that it cannot read, and for a
missing parameter, and ``from_params`` for a missing value. SMAX / S0 must be a power of two, as the
RTL's shift register assumes. The reset synchroniser is not part of the class, because the regulator
model has no use for it. The random bench adds it.

The bench does not take its parameters from the RTL. It builds the model from the values pinned in
``ermquietrail/logic.py`` (S0 = 4, SMAX = 16, D = 8, R = 11, W = 1, P = 5), and every RTL default
that differs from its pinned value counts as one failure, so a changed default cannot carry the
model along with it.

Random bench
------------

``python3 -m ermquietrail.logic`` writes one stimulus file for each seed and one for the directed
sequences below, runs ``tests/ctrl/ldo_ctrl_replay_tb.sv`` with the RTL in Icarus
(``iverilog -g2012``) once for each file, and replays the same stimulus through the model. Files
are placed in ``$SIGNOFF_DIR``, or in ``build/logic`` when the bench is run by hand.

The stimulus is a sequence of runs, drawn with Python's ``random.Random(seed)`` for seeds 11, 23,
37 and 41, 5000 cycles each:

.. list-table::
   :header-rows: 1

   * - Run
     - Length in cycles
     - Inputs
   * - quiet
     - 1 to 12, 8 to 80 or 100 to 800
     - no flag, so the code is held and released
   * - low flag
     - 1 to 14
     - FLAG_LO_IN
   * - high flag
     - 1 to 8, or 10 to 60
     - FLAG_HI_IN
   * - chatter
     - 2 to 8 runs of 1 to 3
     - either flag or none, as at a threshold
   * - both flags
     - 1 to 3
     - FLAG_LO_IN and FLAG_HI_IN
   * - override
     - 1 to 40
     - OVERRIDE with a fixed or changing CODE_IN (0 to 64, 65 to 127, and the edge values), flags at random
   * - reset
     - 1 to 4
     - RST_N low, other inputs at random

Every sequence starts with RST_N low for 1 to 4 cycles. Outside an override run, CODE_IN carries a
random value in about a third of the runs, which must have no effect. Each stimulus line is applied
1 ns after the rising edge of CLK (10 ns period), when the comparators have decided, and the outputs
are written 1 ns before the next rising edge. Before the first line every input is unknown.

The replay releases the model from reset on the third falling edge after RST_N rises, as the
two-stage synchroniser does, and compares these outputs in every cycle:

.. list-table::
   :header-rows: 1

   * - Output
     - Expected
   * - COUNT
     - the model's code
   * - EN
     - the thermometer code of the model's code
   * - FLAG_LO, FLAG_HI
     - the model's registered flags
   * - gated clock (``dut.gated_clk``)
     - no pulse while the model is settled with OVERRIDE and both flags low, one pulse otherwise

An output with an X or Z bit counts as a mismatch.

Directed sequences
------------------

Each directed sequence starts with two cycles of reset and is replayed through the model like the
random ones. Its COUNT is also held to a closed form of the rule in every cycle, independent of
the model. For a high flag after a hold the code is ``max(c - 1 - n // P, 0)`` at the n-th sample
of the flag, from a held code c. For a high flag after step-ups the code is c halved once for every
W + 1 samples after the wait left by the last step-up.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Cycles
     - Expected COUNT under the high flag
   * - OVERRIDE with CODE_IN 28, 7 and 100 for 100 cycles, then FLAG_HI_IN until zero
     - 266, 161, 446
     - 27, 6 and 63 for five samples, then one unit less every five samples
   * - low flag for five samples (4, 4, 12, 12, 28), then FLAG_HI_IN
     - 21
     - 28, 14, 14, 7, 7, 3, 3, 1, 1, 0
   * - the same step-ups, six quiet samples inside the hold, then FLAG_HI_IN
     - 27
     - 14, 14, 7, 7, 3, 3, 1, 1, 0
   * - the same step-ups, D + 3 quiet samples (the first unit released at D + 1), then FLAG_HI_IN
     - 165
     - 26 for five samples, then one unit less every five samples
   * - the same step-ups and D + 1 quiet samples, then FLAG_HI_IN for one sample, two quiet samples
       and FLAG_HI_IN again
     - 32
     - 26, 26, 26, 26, 26, 25 (five samples after the first unit step, not at the flag's return)
   * - one step-up to 4, D + 1 quiet samples (released to 3), a step-up to 7, then FLAG_HI_IN
     - 21
     - 7, 3, 3, 1, 1, 0

``failures`` is the sum of the outputs that differ from the model, summed over cycles and files,
the directed cycles whose COUNT departs from its closed form, and the parameters that differ from
their pinned values. The first eight are printed. The bench exits non-zero, without printing
``failures``, when Icarus fails to compile or run, or when a response file is missing, short or
unreadable.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``logic_cycles`` (random)
     - 20000
   * - ``directed_cycles``
     - 1139
   * - ``directed_codes_checked``
     - 1139
   * - ``gate_closed_cycles`` (cycles in which the gate must stay closed)
     - 7210
   * - ``failures``
     - 0

The figures come from ``signoff sim signoff/hybrid_ldo.toml logic --corner tt``, which took about
1 s. On a scratch copy of the RTL with the previous rule (every high flag halves), the closed forms
fail 135, 30 and 315 codes in the three override sequences, 130 after the hold and 14 in the gap
sequence, and pass the three halving sequences. With the climbing bit never set they fail 12, 12
and 6 codes in the three halving sequences, and with the first release step leaving it set they
fail 130 and 14 codes in the two sequences after the hold.

Reset test
----------

``tests/ctrl/ldo_ctrl_reset_tb.sv`` resets the controller five times and watches the outputs
from the synchroniser's second falling edge after each release for 12 cycles. An output bit that
is X or Z at any sample in a window counts once for that window (73 bits: EN, COUNT, FLAG_LO,
FLAG_HI). During each window the flags toggle from a fixed LFSR.

.. list-table::
   :header-rows: 1

   * - Window
     - Reset
   * - start-up
     - every input and register unknown at time zero, RST_N low at 2 ns, the flags defined after 3 cycles and OVERRIDE and CODE_IN after 5, release after 8
   * - mid-run
     - asserted 2 ns after a falling edge with the code raised by a low flag and the flags toggling, released 3 cycles later
   * - override
     - OVERRIDE high with CODE_IN 100 and the code at 64, 2 cycles long, OVERRIDE kept high through the window
   * - short pulse
     - 2 ns low in the low phase of CLK, 20 cycles after OVERRIDE falls, with the code above zero
   * - unit steps
     - 2 cycles low, 7 samples after a forced 28 is released into a held high flag, with the code at 26
       and the pace counter running

``python3 -m ermquietrail.reset`` runs the bench on three views. The gate-level view is
``build/ctrl/ldo_ctrl_syn.v`` with the kit's cell models (``sg13g2_stdcell.v`` and ``sg13g2_udp.v``
under ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog``). Its ports are single bits, so the
script renames the netlist's module to ``ldo_ctrl_cells`` and places it under a generated
``ldo_ctrl`` with vector ports, and the bench binds either view unchanged. The bench command runs
``make -s build/ctrl/ldo_ctrl_syn.v`` first, so the netlist follows the RTL. The routed view is the
flow's ``build/flow/results/ihp-sg13g2/ldo_ctrl/base/6_final.v`` with the same cell models, which has
the RTL's vector ports and is bound as it is. It is not remade by the bench, so the test fails when
it is missing or older than the RTL (``make flow`` remakes it). Icarus warns
``sorry: ifnone with an edge-sensitive path is not supported`` for the cells' specify blocks, which
carry zero delays only, and the cell functions are not affected.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``unknown_outputs_rtl``
     - 0
   * - ``unknown_outputs_gate``
     - 0
   * - ``unknown_outputs_routed``
     - 0
   * - ``unknown_outputs`` (the sum)
     - 0

The figures come from ``signoff sim signoff/hybrid_ldo.toml reset --corner tt``, which took about
1 s. With one code register left out of the reset in a scratch copy, the RTL view reports 71 unknown
outputs in each of the first two windows, the synthesised netlist with one step-exponent
flip-flop's reset tied high reports 69 in the start-up window, and the routed netlist with the
reset of code bit 1 tied high reports 71 and 7 in the first two windows. The climbing bit and the
pace counter are reset, but leaving either out of the reset changes no output in any view, which
follows from the rule: at code zero both high-flag rules leave the code at zero, the code can only
rise by a step-up (which sets climbing) or by OVERRIDE (which clears both), and a stale pace count
runs out within P - 1 samples, while the first unit step can only follow a release step, at
least D + 1 samples after a step-up.

Planted fault
-------------

``tests/faults/logic_release_timer_short.patch`` loads the release timer with R - 2 instead of
R - 1, so a unit is released every 10 samples instead of every 11. Applied to a copy of the project,
it gives ``failures = 15850`` in the logic bench, the first at seed 11, cycle 63 (COUNT 14, model 15).
