# Array unit current spread over the corners

With its gate pulled to ground, an array unit carried 41.0 uA at slow_cold, 67.3 uA at tt and 106.0 uA
at fast_hot (array_unit benches, VOUT at 0.9 V), 2.6 times from the slowest corner to the fastest. The
drop across the unit grows from 0.2 V to 0.42 V with the supply, and the fast devices add to it. A fixed
raise of the driver's low level would widen the spread, because it takes a larger share of the slow
unit's gate drive than of the fast one's.

The driver's NMOS now pulls the gate to VLOW, which array_bias sets so that a replica of the unit
carries a reference current. The replica is three 0.2u/0.2u PMOS in series, which carry about a tenth of
a unit's current at the same drop. A cascode whose gate is shifted down from VOUT by a matched PMOS
holds the replica's drain at VOUT, and an NMOS follower in weak inversion drives VLOW from the cascode's
drain, where the reference sink sits.

The reference is not a copy of the bias block's current. The constant-gm block drew 7.2 uA at slow_cold,
10.5 uA at tt and 15.7 uA at fast_hot (array_bias benches), so a plain mirror would have spread the
units by 2.2 times. The gate drive of its PMOS (VIN minus VBP) stays between 0.583 and 0.595 V at the
three corners in the same benches, so array_bias holds it across a 234 kOhm rppd with a PMOS-input
amplifier and mirrors the resulting 2.5 uA into the replica, the level shift and the follower. The unit
current then follows the rppd sheet resistance, which is 10% off at its wcs and bcs corners.

| Corner | Unit, gate to ground | Unit, gate to VLOW | VLOW | array_bias supply |
|---|---|---|---|---|
| slow_cold | 41.0 uA | 36.3 uA | 0.058 V | 9.2 uA |
| tt | 67.3 uA | 39.9 uA | 0.255 V | 11.1 uA |
| fast_hot | 106.0 uA | 44.1 uA | 0.455 V | 12.9 uA |

The figures come from the array_unit benches, and the supply column counts the cell's VIN and VOUT
currents together. The spread is now 1.21 times. Slow_cold is the low corner because a unit with full
drive gives only 41 uA there, so VLOW sits near ground and the follower's sink leaves saturation. The
ripple bench's forced code of 28 now carries about 1.02 mA at slow_cold, just above its 1 mA load.

VLOW holds the switched gate charge on a 3 pF cap_cmim. When 16 units switch on in one clock edge with
48 already on, VLOW rises by 22.7 mV at slow_cold, 24.7 mV at tt and 27.6 mV at fast_hot, is back within
3.3 mV after 100 ns, and the array current is at 93.9% to 96.1% of its final value 20 ns after the edge.
Turning the 16 units off dips VLOW by at most 4.2 mV (array_bias benches). The replica loop has a
cap_cmim at its dominant node (control), because without it the follower's output and the cascode's
drain form two close poles and VLOW rang after each switching edge. The reference loop has one at nref
for the same reason.

The gate now falls to VLOW rather than to ground, so the driver's NMOS has less overdrive. Between VLOW
and VIN the gate falls in 276 to 384 ps and rises in 376 to 447 ps, and the unit current turns on in 239
to 395 ps and off in 136 to 174 ps (array_unit benches). The off state is unchanged, with 64 units
leaking 46 nA at fast_hot.

The readback post judges the array gates with the logic window of the count pins, where a gate is on
only below 20% of the supply. The on gates sit at 0.18 to 0.28 V at tt, so the post stops with "a logic
node sits at 0.250 V" (readback, tt). The off gates stay within 1 mV of VIN, and with the on level set
at half the supply every forced code of that run reads back and the release is bumpless.
