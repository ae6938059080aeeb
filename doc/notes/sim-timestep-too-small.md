# Runs stopped with a timestep too small

Two kinds of run stopped early. With ngspice's truncation tolerance for XSPICE devices raised from 1
to 7 (xtrtol=7), which made the whole regulator about 1.5 times faster, mismatch sample 3 of the
ripple bench at tt stopped at 2.17 us; rerun with the default tolerance it finished with 0.54 mVpp.
With the default tolerance and reltol=1e-3, mismatch sample 1 of the dcerr bench at tt and 1.32 V
stopped 32 ns into its 2 mA transient with 'trouble with node vin', and a ripple sample ran for
30 minutes without finishing. Rerun by hand, the dcerr sample finished with reltol=1e-4 (2.33 mV) and
also with reltol=1e-3 and rshunt=1e12 (2.33 mV, about 25% faster), while itl4=100 did not help.
The configuration now runs every bench with method=gear, reltol=1e-3 and rshunt=1e12, a 1 TOhm
conductance from each node to ground that moves no figure by a measurable amount, and leaves the
XSPICE tolerance at ngspice's default.

xtrtol=7 was tried again for the CPU budget, with gear, reltol=1e-3 and rshunt=1e12. In the clean-clone run of commit 78402c5 the start-up run at tt stopped at 495 ns and the release of code 40 at tt at 1.16 us, both with a timestep too small, so the tolerance stays at ngspice's default.
