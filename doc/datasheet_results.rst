.. written by scripts/datasheet_table.py from report.json of the sign-off run of commit 2443b40 (.ci/run in a clean clone, 2026-12-23); do not edit

.. list-table:: Results of the sign-off run of commit 2443b40 (.ci/run in a clean clone, 2026-12-23)
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - function_tt
     - within ±30 mV
     - -1.709 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - function
     - within ±30 mV
     - -6.115 mV
     - slow_cold
     - extracted core, other blocks schematic
     - pass
   * - droop
     - at most 180 mV
     - 51.78 mV
     - slow_cold
     - extracted core, other blocks schematic
     - pass
   * - overshoot
     - at most 180 mV
     - 50.73 mV
     - slow_cold
     - extracted core, other blocks schematic
     - pass
   * - ripple
     - at most 3 mVpp
     - 0.0634 mVpp
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - ripple_mismatch
     - at most 3 mVpp
     - 0.01222 mVpp
     - tt sample 3
     - extracted core, other blocks schematic
     - pass
   * - noise
     - at most 80 uVrms
     - 70.45 uVrms
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - dc_error
     - within ±30 mV
     - -7.407 mV
     - slow_cold vdd=1.1 sample 4
     - extracted core, other blocks schematic
     - pass
   * - psrr
     - at least 30 dB
     - 31.53 dB
     - slow_cold vdd=1.1
     - extracted core, other blocks schematic
     - pass
   * - phase_margin
     - at least 45 deg
     - 50.56 deg
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - quiescent
     - at most 250 uA
     - 236 uA
     - tt
     - extracted core, other blocks schematic
     - pass
   * - startup
     - at most 5 us
     - 0.133 us
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - readback
     - at most 0 codes
     - 0 codes
     - tt
     - extracted core, other blocks schematic
     - pass
   * - flag_low
     - within ±10 mV
     - -2.703 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - flag_high
     - within ±10 mV
     - 4.259 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - model_droop
     - at most 20 %
     - 6.267 %
     - fast_hot
     - model against transistors
     - pass
   * - logic_bench
     - at most 0 checks
     - 0 checks
     - tt
     - RTL in Icarus
     - pass
   * - logic_reset
     - at most 0 outputs
     - 0 outputs
     - tt
     - RTL and netlist in Icarus
     - pass
   * - setup_slack_slow
     - at least 0 ns
     - 0.1525 ns
     - tt
     - routed netlist (OpenROAD)
     - pass
   * - setup_slack_fast
     - at least 0 ns
     - 1.696 ns
     - tt
     - routed netlist (OpenROAD)
     - pass
   * - hold_slack_slow
     - at least 0 ns
     - 0.4046 ns
     - tt
     - routed netlist (OpenROAD)
     - pass
   * - hold_slack_fast
     - at least 0 ns
     - 0.1345 ns
     - tt
     - routed netlist (OpenROAD)
     - pass
   * - route_violations
     - at most 0 violations
     - 0 violations
     - tt
     - routed netlist (OpenROAD)
     - pass
   * - droop_stretch
     - at most 120 mV
     - 51.78 mV
     - 
     - extracted core, other blocks schematic
     - met, stretch
   * - recovery
     - at most 300 ns
     - 112.2 ns
     - 
     - extracted core, other blocks schematic
     - met, stretch
   * - array_acts_tt
     - at least 1 changes
     - 0 changes
     - tt
     - extracted core, other blocks schematic
     - fail, pending
   * - release_acts_tt
     - at least 1 changes
     - 28 changes
     - tt code=28
     - extracted core, other blocks schematic
     - pass
   * - ripple_code
     - at most 0 units
     - 0 units
     - tt code=28
     - extracted core, other blocks schematic
     - pass
   * - release_low_flags
     - at most 0 flags
     - 0 flags
     - tt code=28
     - extracted core, other blocks schematic
     - pass
   * - release_low_flags_mismatch
     - at most 0 flags
     - 0 flags
     - tt code=28 to_zero=0 sample 1
     - extracted core, other blocks schematic
     - pass
   * - release_dip
     - at most 25 mV
     - 40.82 mV
     - fast_hot code=28
     - extracted core, other blocks schematic
     - fail, pending
   * - release_dip_mismatch
     - at most 25 mV
     - 29.08 mV
     - tt code=28 to_zero=0 sample 4
     - extracted core, other blocks schematic
     - fail, pending
   * - step_low_flags
     - at most 0 flags
     - 0 flags
     - tt
     - extracted core, other blocks schematic
     - pass
   * - droop_band
     - at most 40 mV
     - 51.78 mV
     - slow_cold
     - extracted core, other blocks schematic
     - fail, pending
   * - step_short_droop
     - at most 180 mV
     - 53.88 mV
     - slow_cold sample 5
     - extracted core, other blocks schematic
     - pass
   * - step_short_overshoot
     - at most 180 mV
     - 32.06 mV
     - tt sample 5
     - extracted core, other blocks schematic
     - pass
   * - step_short_low_flags
     - at most 0 flags
     - 0 flags
     - tt sample 1
     - extracted core, other blocks schematic
     - pass
   * - step_margin
     - at least 0 mV
     - 8.33 mV
     - slow_cold sample 1
     - extracted core, other blocks schematic
     - pass
   * - flag_steps
     - at most 0 codes
     - 0 codes
     - tt
     - extracted core, other blocks schematic
     - pass
   * - flag_inband
     - at most 0 flags
     - 0 flags
     - tt
     - extracted core, other blocks schematic
     - pass
   * - saturation
     - at least 30 mV
     - 42.28 mV
     - fast_hot
     - schematic core and blocks
     - pass
