# Release: runs that ended before the analog loop had taken over

The release bench read its dip as the analog loop's settled VOUT minus the lowest VOUT after the
release, over whatever window the run left. With to_zero=0 every run of code 28 ended 0.7 us after
the release, which suits tt. At fast_hot, code 28 holds VOUT at 1.197 V and the paced step-down
(one unit every 5 cycles under the high flag) had only reached code 14 by then. In the nominal run
and the five samples of `signoff sim signoff/hybrid_ldo.toml release --corner fast_hot --at code=28
--at to_zero=0 --samples 5 --seed 7` (commit 1119618, extracted core) VOUT was still 22.6 to 86.0 mV
above its settled value in five runs, and in the sixth (sample 70005) it had dipped 25.7 mV and was
still falling when the run ended. The earlier post took the negative dips as passes.

The full run shows why: with 1.6 us after the release at fast_hot, VOUT first passed its settled
value 723 ns after the release and was lowest 751 ns after it, 40.8 mV below.

Fix. The post refuses a run in which VOUT has not passed below its settled value, or has not come
back by half of its dip from its lowest point, when the run ends; all six runs above now fail with
that message. The deck ends each run that does not go to zero by its corner and code, from the
times at which VOUT was lowest (`benches/release.sp`).
