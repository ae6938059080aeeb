Model of both loops
===================

``ermquietrail/model.py`` is a discrete-time model of the regulator, integrated with a fixed
0.1 ns step. Its parameters are fitted at each corner to block simulations of the drawn core's
extracted netlist and of the schematic netlists of the other blocks, by ``ermquietrail/characterise.py``.
The controller is ``ermquietrail/controller.py``, the same rules that the logic bench holds the RTL
to (``doc/logic.rst``), with S0, SMAX, D, R, W and P read from ``rtl/ldo_ctrl.sv``.

Equations
---------

With ``e`` the error at the OTA input (REF less the FB tap), delayed by ``t_d``:

.. list-table::
   :header-rows: 1

   * - Node
     - Equation
   * - OTA output x
     - ``Cx dx/dt = Gm (e(t - t_d) - e_s(x)) - (x - v_c)/R1``, with x held inside its static range
   * - R-C branch
     - ``R1 C1 dv_c/dt = x - v_c``
   * - pass current
     - ``tau_b(I) dI/dt = F(x, VOUT) - I``
   * - VOUT
     - ``C_out dVOUT/dt = I + n I_unit(VOUT) - I_load - G_ladder VOUT``
   * - each ladder tap
     - ``v_tap = k_hf VOUT + s``, ``ds/dt = w_p ((k_dc - k_hf) VOUT - s)``
   * - each comparator
     - input lag ``tau_c``, sampled at the rising clock edge against REF plus its offset and a noise draw
   * - controller
     - ``Controller.clock`` at each falling edge; the new code reaches the array ``t_u`` later

``e_s(x)`` is the input error that holds x in a dc sweep, so it carries the OTA's output
resistance and its clamp. ``F`` is the pass current against x from the same sweep, at VOUT of
0.9 and 0.84 V and linear in VOUT between them. The delay ``t_d`` stands for the excess phase of
the folded cascode above the crossover. Offsets of the OTA and of each comparator are given
referred to VOUT.

Characterisation
----------------

``benches/model/blocks.sp``, ``switching.sp`` and a deck written for the branch capacitor run in
the bench's folder with the corner's models.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - ``Gm``, ``Cx``, ``R1``, ``t_d``
     - ac of the core, loop closed through the ladder at dc and opened at FB, at 0.05 to 3 mA;
       ``-Gm exp(-s t_d)/(G0 + sCx + sC1/(1 + sR1C1))`` is fitted from 1 kHz to 300 MHz
   * - ``C1``
     - ac of the extracted core's cap_cmim instances on the branch node
   * - ``F``, ``e_s``
     - dc sweep of FB from 0.27 to 0.33 V with VOUT forced
   * - ``tau_b``
     - phase of pass current over x from 10 to 200 MHz, at each load
   * - ladder taps, ``G_ladder``
     - ac of the ladder alone; loop operating point
   * - ``C_out``
     - ac of the output bank with the ladder at 1 MHz
   * - ``I_unit``, ``t_u``
     - dc sweep of one enabled unit with its replica bias; one unit switched on
   * - ``tau_c``, comparator noise
     - .noise of the comparator preamplifier with its clock low, gain and total output noise
   * - comparator delay
     - transient of the comparator at 1 mV overdrive

Comparison with the transistors
-------------------------------

The ``model`` bench of ``signoff/hybrid_ldo.toml`` runs the characterisation, the model's 0.2 to
2 mA step and the same step of the whole regulator in ngspice (drawn core extracted, controller
co-simulated), with a 1 ns edge on a rising clock edge, 500 ns after the start. Droop is measured
against the mean VOUT of the 50 ns before the step. The figures below are from
``make model-map`` on commit c497227, which runs the bench at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model droop
     - Transistor droop
     - Error
     - Speed ratio
   * - tt
     - 49.7 mV
     - 52.7 mV
     - 5.8 %
     - 1489
   * - slow_cold
     - 56.9 mV
     - 59.6 mV
     - 4.4 %
     - 2719
   * - fast_hot
     - 49.7 mV
     - 52.5 mV
     - 5.5 %
     - 1569

The sign-off run of commit 0acbae6 (``.ci/run`` in a clean clone) gave the same droops and errors
at each corner, with speed ratios of 2090, 2663 and 1623 at tt, slow_cold and fast_hot.

The speed ratio is the time of the transistor run (one ngspice thread) over the model's time for the
same 592 ns, each measured once in that run. The model runs 592 ns in 24 to 39 ms, about 40 to 65 ms per
simulated microsecond. The model's droop is low at every corner, because its pass current
follows x slightly sooner than the transistors' during the first 10 ns.

.. list-table:: Fitted parameters, from the block simulations of the same runs (extracted core, other blocks schematic)
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - OTA Gm
     - 376 uS
     - 320 uS
     - 431 uS
   * - R1, C1
     - 26.8 kOhm, 3.01 pF
     - 29.2 kOhm, 3.31 pF
     - 24.7 kOhm, 2.71 pF
   * - pass current over x, 0.2 and 2 mA
     - 7.7, 13.6 mS
     - 6.7, 10.5 mS
     - 8.3, 14.8 mS
   * - unit current at 0.9 V
     - 40.1 uA
     - 36.4 uA
     - 44.2 uA
   * - comparator delay at 1 mV, preamplifier lag
     - 0.50 ns, 5.2 ns
     - 0.80 ns, 5.7 ns
     - 0.38 ns, 3.3 ns
   * - output capacitance
     - 202 pF
     - 222 pF
     - 182 pF

The comparator noise, 1.5 to 1.8 mV rms referred to VOUT, is an estimate: ngspice has no periodic
noise analysis, so the preamplifier's output noise from .noise is referred to its input by its
low-frequency gain, which overstates what the latch integrates.

Maps
----

``make model-map`` (outside CI) runs the model bench at each corner and then
``ermquietrail/modelmap.py`` and ``ermquietrail/modelrelease.py`` on the fitted parameters, which
write ``doc/model_map.png`` and the tables in ``build/model/map.txt`` and
``build/model/release.txt``. The map below is ``ermquietrail/modelmap.py`` on commit 0e968cd with
the parameters of the model bench runs above, as ``make model-map`` runs it. It took 56 s on four
processes for 6065 us of model time.

Release of a forced code. Code 28 is forced for 200 ns at a constant load of 0.2, 1 or 2 mA and
then released, for R from 2 to 16 and 12 offset cases (OTA at -3, 0 and +3 sigma of 1.2 mV, with
each comparator at 0 or 3 sigma of 2.0 mV towards the middle of the band), over 8 us, with the
controller's unit steps under a high flag after a hold. No case limit-cycles: at every corner,
load and R the code is zero and still over the last 2 us. At slow_cold and 0.2 mA, 2 of the 12
cases leave zero once more at R = 2 and 1 at R = 3, where the release is faster than the unit
steps, and none does at R of 4 or more. With R = 11 the closest approach to the low threshold
over the offset cases is 10 mV at tt and 20 mV at fast_hot for 0.2 mA, 18 mV at tt and 19 mV at
fast_hot for 1 mA, 11 mV at slow_cold for 0.2 mA, and 43 mV or more at 2 mA. With the earlier
rule, under which the high flag halved the forced code, the same map gave -7 mV at tt and -4 mV
at fast_hot for 1 mA and 2 mV at slow_cold for 0.2 mA, and 3 of the 12 cases at slow_cold and
0.2 mA left zero once more at every R (``make model-map`` on commit c497227). R = 11 costs 3.3 us
to release 28 units at 2 mA and gives no cycle in the map. A shorter R would release sooner
without a cycle in the model, but the transistors' recovery, not the model, sets the dip of each
released unit (see below).

Droop against step size. Without the array the droop crosses 60 mV at a step of about 2.1 mA from
0.2 mA at tt and fast_hot and about 1.9 mA at slow_cold, so the specified 1.8 mA step keeps 3 mV
of margin at slow_cold and 10 mV at tt. With the array the droop is the same within 1 mV up to
a 4 mA step, because the array acts 5.5 to 15.5 ns after the crossing, after the minimum. This
confirms the band-edge design: the array cannot reduce the droop of a fast step, only recover
from it.

Release of a held forced code
-----------------------------

A forced code above the load cuts the pass device off and puts the OTA on the end of its range,
and VOUT settles where the array alone carries the load, above the high threshold in all but one
case below. ``ermquietrail/modelrelease.py`` forces a code for 1 us
at a constant 1 mA, long enough for VOUT to settle under it, and then releases it, once with the
controller's rule (a high flag after a hold removes one unit every P = 5 samples) and once with the
earlier rule, in which every high flag halves the code. The codes are 28 and 1.5 times the number
of units that carry 1 mA at 0.9 V (37, 41 and 34 at tt, slow_cold and fast_hot). The dip is taken
below the mean VOUT of the last 500 ns of the 8 us run, the low flags are the clock samples after
the release at which the low comparator is set, and the margin is the lowest VOUT less the low
threshold, all at zero offsets. VOUT moved by less than 0.1 mV over the last 100 ns of each hold.

The tables are the model's, from ``make model-release`` on commit 0e968cd, with the parameters
that the model bench fitted at each corner on the same characterisation
(``signoff sim signoff/hybrid_ldo.toml model --corner CORNER``, drawn core extracted, other blocks
schematic, droop errors of 5.8, 4.4 and 5.5 % at tt, slow_cold and fast_hot). The 48 runs took 13 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Held VOUT
     - Dip, halving
     - Low flags, halving
     - Dip, unit steps
     - Low flags, unit steps
   * - tt
     - 28
     - 1.042 V
     - 68.4 mV
     - 3
     - 32.0 mV
     - 0
   * - tt
     - 37
     - 1.099 V
     - 70.5 mV
     - 3
     - 31.8 mV
     - 0
   * - slow_cold
     - 28
     - 0.908 V
     - 16.3 mV
     - 0
     - 16.3 mV
     - 0
   * - slow_cold
     - 41
     - 0.993 V
     - 71.9 mV
     - 4
     - 22.7 mV
     - 0
   * - fast_hot
     - 28
     - 1.197 V
     - 65.1 mV
     - 2
     - 34.0 mV
     - 0
   * - fast_hot
     - 34
     - 1.225 V
     - 62.8 mV
     - 2
     - 34.0 mV
     - 0

With halving, VOUT passes through the low threshold in every case that starts above the high
threshold (its lowest point lies 16 mV below it at slow_cold, code 41, and within 0.1 mV above
it at fast_hot, code 34), and the low flag steps the array up again. With unit steps the lowest
VOUT stays 28 to 33 mV above the low threshold and no low flag is set, so the two loops no longer
fight in the model. At slow_cold, code 28 carries less than the load's 1 mA at 0.9 V, VOUT stays
inside the band, no high flag is set and both rules give the same release. The unit steps reach
code zero 0.5 to 1.8 us later than the halving.

The remaining dip of 23 to 34 mV is above the 25 mV that the release is designed for at tt and
fast_hot. It comes after the high flag has cleared. VOUT can only fall while the array carries less than the load, so when it
crosses 0.96 V the code is already below the load (23 units against 25 at tt, 18 against 23 at
fast_hot, code 28), and the pass device starts from cut-off with the OTA output on its clamp. It
carries no current for 155 ns after the crossing at tt and 45 ns at fast_hot, and VOUT falls
meanwhile. A slower pace shrinks the dip only slowly, as the same run at other values of P shows
(dip in mV, code 28, no low flag in any case):

.. list-table::
   :header-rows: 1

   * - Corner
     - P = 2
     - P = 3
     - P = 5
     - P = 8
     - P = 12
     - P = 20
   * - tt
     - 42.5
     - 39.4
     - 32.0
     - 29.0
     - 28.8
     - 25.6
   * - fast_hot
     - 44.6
     - 39.9
     - 34.0
     - 31.8
     - 28.7
     - 24.7

At slow_cold the dip is 16.3 mV (code 28) and 22.7 to 22.8 mV (code 41) at every pace. P = 20
would release 28 units under the high flag in 5.6 us, so the controller keeps P = 5, about the
array's settling time, and the rest of the dip is left to the analog loop and the level of the
buffer's clamp. The model's OTA also returns along its static curve rather than through the
clamp's recovery, so its release dips are larger than the transistors' (see below), and the
tables weigh the two rules against each other rather than predict the transistor figure.

Where the model and the transistors disagree
--------------------------------------------

The release dip. The ripple bench of commit 678be9e forced code 28 at 1 mA and released it 150 ns
later, as the map does; the release bench now releases the code from its settled forced state. The
dip below the settled VOUT in the sign-off run of commit 678be9e, under the earlier rule in which the
high flag halved the code, was 26.8, 1.6 and 52.5 mV at tt, slow_cold and fast_hot; the model gave
58, 12 and 59 mV. With unit steps the model gives 31, 12 and 33 mV (the map above, R = 11, zero
offsets). The release drives the OTA to the end of
its range and cuts the pass device off, and the model's OTA is a small-signal one that returns along
its static curve, so it does not follow the transistors' recovery from the clamp. The map's
release figures are therefore a coarse guide, and the transistor release bench, with its
release_dip and release_low_flags rows, is what holds the release to the specification.

The step droop agrees within 6 % at every corner. The model and the transistors share the
small-signal loop there, and the largest difference comes from the first 10 ns of the buffer's
response, which the model treats as a first-order lag.
