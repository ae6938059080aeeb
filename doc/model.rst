Model of both loops
===================

``ermquietrail/model.py`` is a discrete-time model of the regulator, integrated with a fixed
0.1 ns step. Its parameters are fitted at each corner to block simulations of the drawn core's
extracted netlist and of the schematic netlists of the other blocks, by ``ermquietrail/characterise.py``.
The controller is ``ermquietrail/controller.py``, the same rules that the logic bench holds the RTL
to (``doc/logic.rst``), with S0, SMAX, D, R and W read from ``rtl/ldo_ctrl.sv``.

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
``ermquietrail/modelmap.py`` on the fitted parameters, which writes ``doc/model_map.png`` and the
tables in ``build/model/map.txt``. It took 58 s on four processes for 6065 us of model time.

Release of a forced code. Code 28 is forced for 200 ns at a constant load of 0.2, 1 or 2 mA and
then released, for R from 2 to 16 and 12 offset cases (OTA at -3, 0 and +3 sigma of 1.2 mV, with
each comparator at 0 or 3 sigma of 2.0 mV towards the middle of the band), over 8 us. No case
limit-cycles: at every corner, load and R the code is zero and still over the last 2 us. At
slow_cold and 0.2 mA, 3 of the 12 cases leave zero once more: the forced units lift VOUT far
above the band, the high flag halves the code to zero while the pass device is off, and the
undershoot that follows reaches the low threshold raised by 6 mV. This happens at every R, since
the release does not pace the halving. The closest approach to the low threshold is -7 mV at tt
and -4 mV at fast_hot for 1 mA, 2 mV at slow_cold for 0.2 mA, and 25 mV or more at 2 mA, where
the code is released one unit at a time. R = 11 costs 3.3 us to release 28 units at 2 mA and gives
no cycle in the map, so the map confirms the release pacing. A shorter R would release sooner
without a cycle in the model, but the transistors' recovery, not the model, sets the dip of each
released unit (see below).

Droop against step size. Without the array the droop crosses 60 mV at a step of about 2.1 mA from
0.2 mA at tt and fast_hot and about 1.9 mA at slow_cold, so the specified 1.8 mA step keeps 3 mV
of margin at slow_cold and 10 mV at tt. With the array the droop is the same within 1 mV up to
a 4 mA step, because the array acts 5.5 to 15.5 ns after the crossing, after the minimum. This
confirms the band-edge design: the array cannot reduce the droop of a fast step, only recover
from it.

Where the model and the transistors disagree
--------------------------------------------

The release dip. The ripple bench of commit 678be9e forced code 28 at 1 mA and released it 150 ns
later, as the map does; the release bench now releases the code from its settled forced state. The
dip below the settled VOUT in the sign-off run of commit 678be9e was 26.8, 1.6 and 52.5 mV at tt,
slow_cold and fast_hot; the model gives 58, 12 and 59 mV. The release drives the OTA to the end of
its range and cuts the pass device off, and the model's OTA is a small-signal one that returns along
its static curve, so it does not follow the transistors' recovery from the clamp. The map's
release figures are therefore a coarse guide, and the transistor release bench, with its
release_dip and release_low_flags rows, is what holds the release to the specification.

The step droop agrees within 6 % at every corner. The model and the transistors share the
small-signal loop there, and the largest difference comes from the first 10 ns of the buffer's
response, which the model treats as a first-order lag.
