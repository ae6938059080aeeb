# Bench failures in the first clean-clone run with the drawn core

The first `.ci/run` of the final circuit (commit 63eb950) failed four rows for reasons of the benches, not of the circuit, and a fifth bench printed a wrong figure that happened not to be the worst.

- readback: the forced code 8 was released at 300 ns and read until 900 ns, but with one unit every 11 periods the release takes 80 ns of hold and 880 ns of steps, so the code read 3 at the end and counted as one error. The bench now forces and releases code 4, which ends inside the window (0 errors at tt).
- dc_error: mismatch sample 3 at slow_cold and 1.32 V stopped 62 ns into its 0.2 mA transient with 'timestep too small' at node vin. A 0.5 ns ceiling on the time step let it finish (-2.5 mV); reltol=1e-3 also did, gmin=1e-11 did not.
- ripple and ripple_mismatch: the settled ripple is 0.01 to 0.02 mVpp, which signoff took for a figure printed without its unit prefix. The ripple bench now lists ripple_mvpp as printed as it is.
- stability: ngspice's cph unwraps the phase from the first frequency, and with the 3 pF zero capacitor the code-0 runs started a whole turn high, printing 423 and 414 degrees of margin at fast_hot. The smallest margin was still right (50.9 degrees), but a wrapped figure could have hidden a failing one. The margin is now reduced to one turn before it is printed.

The second clean-clone run (commit 678be9e) met all of these rows.
