# Forced code 28 near the load in the tt mismatch samples after the bias change

With the bias that holds the loop's crossover flat (commit 16a425f) the bias unit current at tt fell from 4.96 to 4.21 uA, and the array's reference, VIN minus VBP across the array_bias rppd, fell with the bias diode's VSG: an array unit carried 38.7 uA at tt instead of 39.9 uA. Code 28 then carried 1.08 mA against the 1.01 mA of the load and the ladder, and in two of the five tt mismatch samples of the release bench VOUT was still falling 2.95 and 4.53 mV per 100 ns at the end of the 400 ns hold, so the post refused both runs (`signoff sim signoff/hybrid_ldo.toml release`, extracted core).

Fix: the reference resistor went from 450 um to 420 um of rppd, which gives 41.1 uA a unit at tt, 39.2 at slow_cold and 41.5 at fast_hot (the noise bench's operating point check with code 28). All five samples then hold within 1.9 mV. At slow_hot the unit stays at 35.0 uA, because the drivers' low level sits 13 mV above ground there, the end of the replica's range (`doc/crossings.rst`), so code 28 is below the load at that corner and its release dips 0.3 mV.
