# Quiescent current above 250 uA at fast_hot

The row quiescent_corners holds the specification's 250 uA at all four corners. The quiescent bench
of commit c7d4c74 (extracted core, the other blocks' schematics, the routed controller as kit cells)
gives 236.0, 177.6, 231.8 and 322.1 uA at tt, slow_cold, slow_hot and fast_hot, so fast_hot misses
by 72 uA. The budget by block (`make budget`, `doc/current_budget.rst`) shows where the 86 uA between
tt and fast_hot go (`make budget` at commit bad6de5).

| Block | tt (uA) | fast_hot (uA) | Increase (uA) |
|---|---|---|---|
| OTA tail, folded branches, cascode bias | 102.9 | 148.7 | 45.8 |
| buffer standing current and clamp | 56.3 | 75.8 | 19.5 |
| bias | 10.5 | 15.7 | 5.2 |
| controller | 19.5 | 25.6 | 6.1 |
| comparators and clk_buf | 23.4 | 29.4 | 6.0 |
| the rest (VOUT loads, array_bias, buffer's shunt loop) | 23.6 | 27.0 | 3.4 |

The OTA tail grows 1.53 times, as the constant-gm unit current does, and the OTA with the buffer's
standing current and clamp and the bias block make 70.5 uA of the 86 uA. The fix is a bias that
holds the loop's transconductance flat over the corners, so that those blocks run at their tt
currents at fast_hot. By this budget that alone leaves 251.6 uA at fast_hot, so a few more uA must
come out of the controller's leakage (2.8 uA at the operating point against 0.1 uA at tt) or the
buffer's standing current as well. The circuits are not changed here, and the row is pending.
