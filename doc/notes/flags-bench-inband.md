# Flags bench: a swapped comparator passed by its ramp's start

With the high comparator's inputs swapped (`tests/faults/high_comparator_inputs_swapped.patch`) the
high flag is set below 0.96 V and clear above it. The flags bench caught this only because its high
ramp started 20 mV below the threshold with the flag already set, and it reported that distance as
the trip error; a ramp starting within 10 mV of the threshold would have passed the fault.

Fix. Each ramp now starts 20 mV inside the band and runs outward at 0.1 mV/ns to 15 mV beyond its
threshold (0.86 down to 0.825 V, and 0.94 up to 0.975 V), and every registered flag is compared with
VOUT at the clock edge that decided it and at the two edges before. A flag set while VOUT lay more
than 10 mV inside both thresholds at all three edges counts in `inband_flags`, which has a row of
its own (`flag_inband`, at most 0 at tt). A flag already set at a ramp's start, or still clear at its
end, gives VOUT there as a bound, 20 or 15 mV from the threshold.

Runs at tt (`signoff sim signoff/hybrid_ldo.toml flags --corner tt`, extracted core, commit 6a0efbe
and patched copies of it):

| Case | low trip | high trip | inband_flags | step_errors |
|---|---|---|---|---|
| as built | -1.86 mV | +4.28 mV | 0 | 3 |
| high comparator swapped | -1.86 mV | -20.0 mV (bound) | 46 | 4 |
| low tap one unit down | -11.59 mV | +4.18 mV | 0 | 8 |

The three step errors of the built design are the controller's halving of a code whose release has
begun (5 to 2 to 1 to 0), where the rule asks for one unit every 5 cycles; that rule is not in
`rtl/ldo_ctrl.sv` yet. The low trip is read on a falling ramp now, and lies 3.8 mV lower than the
rising ramp's +1.9 mV of commit 0acbae6, so the ladder fault's margin over the row fell from 6.6 to
1.6 mV.
