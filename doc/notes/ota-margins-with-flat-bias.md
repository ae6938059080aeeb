# OTA saturation margins with the flatter bias

With the bias of `bias-loop-gm-spread.md` the unit current moved from 3.37 to 4.05 uA at slow_cold
and from 7.55 to 4.83 uA at fast_hot, and the saturation row (at least 30 mV) lost two OTA devices
(saturation bench, schematic core, commit 16a425f against f25eea3):

| Corner | Device | Margin before (mV) | Margin after (mV) |
|---|---|---|---|
| slow_cold | xm6, cascode on the mirror side, 2 mA | 48.6 | 18.1 |
| fast_hot | xm5, folding sink on the output side, 0.2 mA | 42.3 | 27.7 |
| slow_hot | xm6, 2 mA | -4.3 | -3.6 |

At slow_cold and 1.1 V the larger folding current widens the mirror's VSG, which lowers node x and
squeezes xm6 from above. At fast_hot the smaller unit current lowers the replica's cascode gate
vcn, and the folding nodes with it, which squeezes the sinks. The slow_hot miss was there before
the bias changed. More bias current at fast_hot would cost the quiescent row (about 30 uA of
quiescent current for each uA of unit current there), so the fix belongs in the OTA.

In the bias_loop block bench (schematic core, new bias), a 14u/1.2u mirror (xm8, xm9) with a 6u/0.5u
cascode replica (xm11) gives 37.5 mV on xm6 at slow_cold, 41.9 mV on xm5 at fast_hot and 21.0 mV on
xm6 at slow_hot, while the fast_hot margin at 2 mA falls from 63.3 to 61.5 degrees and the
crossovers move by less than 2 %. The wider mirror moves its pole and its noise and PSRR, which the
OTA's own benches must check.

The OTA was changed afterwards: the fold's mirror moved to the NMOS sinks and the mirror-side cascode is gone (`psrr-gate-against-vin.md`). With this bias the saturation row then gives 114.9, 69.4, 39.8 and 33.1 mV at tt, slow_cold, slow_hot and fast_hot (clean-clone run of commit aa81bf6, schematic core), so the resizing proposed here was not needed.
