# Unit driver and the release from a held code

A unit held at the replica's current is a current source: when a release step leaves the array short
of the load, VOUT falls and the units do not follow it, so the pass device must take over the whole
shortfall. A unit at full gate drive sits in triode at a VSD of 0.2 to 0.4 V, and its current rises as
VOUT falls, so a full-drive array would carry part of the shortfall itself. The replica driver was
kept. Full drive spreads the unit current 2.6 times over the corners (41 to 106 uA,
`array-unit-current-spread.md`), and every other rule of the clocked loop is set by the unit current:
a released unit costs its current over the loop transconductance (about 3 mV for 40 uA and 8.6 mV for
100 uA at the light-load crossover), the step-up of 4, 8 and 16 units overshoots the load at
fast_hot, and the forced-code levels in the datasheet rise with it. The shortfall after a held code
is instead kept small by the controller, which steps a held code down one unit every 5 cycles rather
than halving it, and by the buffer clamp, which holds the OTA's R-C branch 0.15 V below its no-load
level (`buffer-clamp-level.md`). No full-drive array was simulated in the regulator.
