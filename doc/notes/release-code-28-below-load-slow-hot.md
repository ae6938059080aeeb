# Release at slow_hot: code 28 does not exceed the 1 mA load

The release bench forces code 28 on the assumption that it carries more than 1 mA at every corner.
At slow_hot the unit carries 34.7 uA (noise bench's operating point check with `--at code=28`,
commit f25eea3, extracted core), so 28 units give 0.97 mA against the load and the ladder's
1.01 mA. The frozen-code operating point is 0.898 V with the pass device still carrying about
40 uA, so the analog loop never lets go of VOUT. Code 40 holds 0.967 V there, above the high
threshold, as at the other corners.

Released, code 28 at slow_hot draws no high flag and steps down one unit every 11 cycles from the
hold. VOUT creeps down towards the analog loop's 0.8949 V and first passes it in a released unit's
dip 1.2 us after the release, so the run lasts 1.6 us after the release there, and its dip is a
fraction of a millivolt (0.09 mV with 1.4 us, `signoff sim signoff/hybrid_ldo.toml release --corner
slow_hot --at code=28`, commit 1119618 with the slow_hot held levels). The rows release_dip and
release_low_flags therefore judge little at slow_hot with code 28, and code 40 carries the case
there. A forced code chosen from the unit current at each corner (32 or more at slow_hot)
would restore the intent; it has not been simulated.
