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

Without xtrtol, in the clean-clone run of commit 664492f, mismatch sample 5 of the release of code 28 at tt stopped at 1.032 us with a timestep too small, at a rising clock edge; the run stops at the same instant when repeated, so it is not a matter of load or chance. The same deck was run by hand with other settings (design decks under build/, not kept): gear with trtol=3 or with xtrtol=7 stopped at the same instant; gear with reltol=5e-4 and the trapezoidal method with reltol=1e-3 finished. The trapezoidal method with xtrtol=7 then finished every run that had stopped before (this sample, the start-up at tt and the release of code 40 at tt under gear and xtrtol=7, and ripple sample 3 at tt) and agreed with the gear runs that had finished: release dips 28.4 and 32.0 mV against 28.4 and 32.0 mV, the step at slow_cold within 0.08 mV at its lowest and highest VOUT, the dcerr sample at tt and 1.32 V within 0.01 mV, and the ripple windows within 5 uVpp (0.012 against 0.017 mVpp). It took about 2.5 times less CPU time than gear without xtrtol (the release of code 28 at fast_hot 193 s against 524 s, the step at slow_cold 143 s against 348 s). Both configurations now run with method=trap, reltol=1e-3, rshunt=1e12 and xtrtol=7.

The clean-clone run of commit 15326c9 with the trapezoidal method, reltol=1e-3 and xtrtol=7 took 110 CPU-minutes, but two other runs stopped the same way: the release of code 40 at slow_cold at 812.396 ns and step_short sample 3 at slow_cold at 982.861 ns, just after VOUT of the slow ramp met the sample's low trip level. Both stop at the same instant when repeated, and the step is cut to an eighth of the smallest one (delmin/8) after the solver failed to converge there. Rerun by hand: a d_cosim delay of 40 ps or bridge delays of 10 ps finished the release but not the step_short sample, more truncation accuracy (trtol=1) or a wider minbreak did not help, and reltol=5e-4 (with the trapezoidal method and xtrtol=7) finished both, at about 1.5 times the CPU time of reltol=1e-3. Both configurations now run with method=trap, reltol=5e-4, rshunt=1e12 and xtrtol=7. The cause inside the simulator was not found; a run that stops still fails its rows.
