# Release bench: reaching the held forced state

The release is judged from the state that a user's override leaves, a forced code held at 1 mA
until VOUT has settled. Three ways of reaching that state quickly were tried with code 28 at tt,
slow_cold and fast_hot, in copies of `benches/release.sp` run by hand (not kept):

- From the code-zero operating point, with the code loaded at the fifth falling clock edge, VOUT was
  still rising 650 ns later (0.995 V at tt against 1.041 V held, 1.14 V against 1.197 V at
  fast_hot). The units' excess current over the load is small, and the OTA must wind its R-C branch
  down to the clamp.
- A bench source that held VOUT at the frozen-code value for 250 ns and then let go left a dip of
  15 to 30 mV at tt and fast_hot, followed by a creep of 1 to 2 mV per 100 ns that had not ended
  450 ns after the source let go.
- An `.ic` on VOUT at the frozen-code operating point starts the OTA and the buffer on their clamp.
  VOUT then moves only while the units reach their current, which follows the drivers' replica
  level with a time constant of about 70 ns at tt. Released 400 ns after the code loads, VOUT had
  moved 0.14 mV over the last 100 ns at tt (`signoff sim signoff/hybrid_ldo.toml release --corner tt
  --at code=28`).

The deck takes the third way. The frozen-code values come from the noise bench's operating point
check at code 28 and 40 and 1 mA (0.906, 1.041 and 1.197 V for code 28, 0.989, 1.106 and 1.240 V
for code 40, at slow_cold, tt and fast_hot). The post refuses a run whose VOUT moved by more than
2 mV over the last 100 ns before the release; the five tt mismatch samples, which start from the
nominal value, moved -0.88 to +0.94 mV.

The dip is measured from the analog loop's own settled VOUT at 1 mA, which could not come from an
operating point in the same run. The co-simulated controller runs once per ngspice process: a
transient after an `op` reported "This VVP simulation has already run" and left the controller
without its inputs, and an `op` after the transient printed a co-simulator warning, which voids the
run. The post therefore takes the operating point from a second ngspice run of the same deck with
its control block replaced by an `op`. The netlist and the seed are unchanged, so it is the same
mismatch sample, and the load source's dc value of 1 mA applies there while the transient starts
from its pwl value of zero.
