# Comparator offset set by the latch, not the input pair

The first cmp_sa measured 3.2 mV of offset sigma (cmp_offset_mismatch.sp at tt, 11 of 12 samples, the twelfth outside the ramp), three times the 1 mV that the flag thresholds allow. A copy of that bench without mismatch, with a one-sigma threshold shift on one device at a time, gave the share of each pair at the input: 3.3 mV from the latch PMOS M3 and M4 (2 um by 0.13 um), 1.9 mV from the latch NMOS M5 and M6, 1.6 mV from the input pair (8 um by 0.5 um) and less than 0.4 mV from the resets, inverters and SR latch, 4.2 mV in all. The input pair integrates with the tail switch fully on, at about 0.5 V of overdrive, so it gains only about 2 before the latch PMOS turn on and their mismatch reaches the input nearly undivided.

Enlarging the pair does not fit the budget. Every decision fills the channel of the pair from VIN and empties it into the reset switches, so current and kickback grow with its area. With 13.5 um2 in each input device, which the pair alone needs for 0.85 mV, cmp_clocked_tt gave 18 to 22 uA per comparator and 55 to 72 mV of kickback on the 1 pF bench tap.

A static PMOS preamplifier now drives a smaller StrongARM. Its pair (24 um by 1.25 um, n-well on its own tail) works in weak inversion from 3 uA set by an rppd tail resistor, and rppd loads put its outputs near 0.28 V, so the gain is about 8.5 at tt and the pair stays saturated at fast_hot. The StrongARM offset is divided by that gain, and the preamplifier's static channel draws no charge per decision. The preamplifier settles with a time constant of about 11 ns, which delays a ramping tap by well under a clock period at the slopes of the flags bench.

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| offset sigma, 20 samples | 0.61 mV (1.97 mV at VOUT through thi) | | | cmp_offset_mismatch.sp |
| decision at 1 mV, slower edge | 566 ps | 918 ps | 417 ps | cmp_clocked_*.sp |
| current per comparator | 9.4 uA | 7.4 uA | 12.5 uA | cmp_clocked_*.sp |
| tap disturbance, 44 kOhm and 1 pF | 2.5 mV | 1.9 mV | 3.8 mV | cmp_clocked_*.sp |
| input capacitance, one input | 128 fF | 115 fF | 149 fF | cmp_clocked_*.sp |
| trip error against a slow reference ramp | 0.07 mV | | | cmp_trip_tt.sp |

The tap disturbance was 23 mV in cmp_clocked_tt.sp before the change.
