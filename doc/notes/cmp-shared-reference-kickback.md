# Comparator kickback on a shared reference

Each evaluation edge turns on the PMOS input pair, and the channel charge pulls both inputs up by 15 to 36 mV across the corners on a 1 pF node. With the reference modelled as 10 kOhm and 1 pF shared by both comparators, the reference received twice the charge of a 44 kOhm, 1 pF ladder tap, and the comparator with +1 mV overdrive decided the wrong way on the first edge at tt (cmp_clocked_tt.sp, Q rose one cycle late). The reference filter in the benches was raised to 2 pF, so the common-mode step matches that of the tap and the differential error is below 1 mV at tt (cmp_trip_tt.sp). The reference filter of the regulator must be at least twice the tap capacitance for the same reason.

The match is not exact at fast_hot, where the step reaches 37 mV on the reference against 36 mV on the tap and the +1 mV comparator settles to the wrong decision after the first edge (the cmp_clocked bench at fast_hot). Kickback therefore still limits resolution near 1 mV at that corner.
