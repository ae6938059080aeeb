# Ripple window: the slow start is the OTA's reference filter, not its R-C branch

The ripple window opens after the reset and five time constants of the OTA's R-C branch (397 ns),
on the assumption that the branch still settles after the operating point. A copy of the ripple
deck of commit f25eea3 run by hand at tt for 600 ns (extracted core, saving the branch node, the
OTA's and the comparators' reference nodes and VREF) shows otherwise:

- The R-C node (`xdut.xanalog.xcore.nz`) moves 1.3 uV with a time constant of about 100 ns and is
  settled 200 ns after the start, so an initial condition on it gains nothing.
- The first comparator decisions from the operating point kick the comparators' reference filter
  by 191 uV over the first clock period. That current reaches the VREF pin through the comparators'
  200 kOhm, and the OTA's filter (5 kOhm of rppd and the source's 10 kOhm into 20 pF, 300 ns)
  integrates it to 1.1 uV above its settled level. VOUT follows three times over, 3.9 uV at 40 ns,
  0.9 uV at 400 ns and 0.6 uV at 580 ns.

Opening the window 42 ns after the start (after the reset and its synchroniser) reads 14.9 uVpp at
tt and 10.0 uVpp at slow_hot from the same runs of `signoff sim signoff/hybrid_ldo.toml ripple`,
against 12.0 and 8.1 uVpp with the window at 397 ns. The window therefore stays where it is. An
initial condition on the reference node would have to know the kick in advance, which depends on
the comparators and their kickback, so none is set.
