.. written by scripts/datasheet_table.py from report.json of the sign-off run of commit aa81bf6 (.ci/run in a clean clone, 2026-12-24); do not edit

.. list-table:: Results of the sign-off run of commit aa81bf6 (.ci/run in a clean clone, 2026-12-24)
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - function_tt
     - within ±30 mV
     - 1.25 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - function
     - within ±30 mV
     - 3.115 mV
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - droop
     - at most 180 mV
     - 51.9 mV
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - overshoot
     - at most 180 mV
     - 48.02 mV
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - ripple
     - at most 3 mVpp
     - 0.06154 mVpp
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - ripple_mismatch
     - at most 3 mVpp
     - 0.01225 mVpp
     - tt sample 5
     - extracted core, other blocks schematic
     - pass
   * - noise
     - at most 80 uVrms
     - 65.69 uVrms
     - slow_hot
     - extracted core, other blocks schematic
     - pass
   * - dc_error
     - within ±30 mV
     - -6.077 mV
     - slow_cold vdd=1.1 sample 1
     - extracted core, other blocks schematic
     - pass
   * - psrr
     - at least 30 dB
     - 48.18 dB
     - fast_hot vdd=1.1
     - extracted core, other blocks schematic
     - pass
   * - phase_margin
     - at least 45 deg
     - 50.76 deg
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - quiescent
     - at most 250 uA
     - 214.7 uA
     - tt
     - extracted core, other blocks schematic
     - pass
   * - startup
     - at most 5 us
     - 0.1364 us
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
     - -2.373 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - flag_high
     - within ±10 mV
     - 4.261 mV
     - tt
     - extracted core, other blocks schematic
     - pass
   * - model_droop
     - at most 20 %
     - 6.516 %
     - tt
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
     - 51.9 mV
     - 
     - extracted core, other blocks schematic
     - met, stretch
   * - recovery
     - at most 300 ns
     - 96.66 ns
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
     - 27 changes
     - tt code=40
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
     - 35.22 mV
     - fast_hot code=40
     - extracted core, other blocks schematic
     - fail, pending
   * - release_dip_mismatch
     - at most 25 mV
     - 29.44 mV
     - tt code=28 to_zero=0 sample 1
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
     - 51.9 mV
     - fast_hot
     - extracted core, other blocks schematic
     - fail, pending
   * - step_short_droop
     - at most 180 mV
     - 49.27 mV
     - slow_hot sample 1
     - extracted core, other blocks schematic
     - pass
   * - step_short_overshoot
     - at most 180 mV
     - 31.66 mV
     - tt sample 1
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
     - 11.13 mV
     - slow_hot sample 4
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
   * - psrr_aim
     - at least 36 dB
     - 48.18 dB
     - fast_hot vdd=1.1
     - extracted core, other blocks schematic
     - pass
   * - noise_aim
     - at most 70 uVrms
     - 65.69 uVrms
     - slow_hot
     - extracted core, other blocks schematic
     - pass
   * - phase_margin_aim
     - at least 50 deg
     - 50.76 deg
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - gate_follow
     - at least 0.65 V/V
     - 1.021 V/V
     - slow_hot vdd=1.1
     - extracted core, other blocks schematic
     - pass
   * - quiescent_corners
     - at most 250 uA
     - 247.3 uA
     - fast_hot
     - extracted core, other blocks schematic
     - pass
   * - saturation
     - at least 30 mV
     - 33.13 mV
     - fast_hot
     - schematic core and blocks
     - pass
   * - pass_saturation
     - at least 0 mV
     - -55.39 mV
     - slow_hot
     - schematic core and blocks
     - fail, pending
