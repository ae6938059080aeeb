# Loop crossover spread by the constant-gm bias

The constant-gm bias (rppd 1u x 75u in the source of a 4:1 NMOS pair) ran its unit current at 3.37,
4.96, 5.16 and 7.55 uA at slow_cold, tt, slow_hot and fast_hot, and the OTA and the buffer's
standing current followed it. The loop's crossover at code 0 ran from 16.5 MHz at slow_hot and
0.2 mA to 47.5 MHz at fast_hot and 2 mA, about 1.6 times over the corners at 0.2 mA and 2.2 times at
2 mA (stability bench, extracted core; slow_hot at commit f25eea3, the other corners from the
clean-clone run of 2443b40), and the quiescent current reached 322.2 uA at fast_hot.

With an ideal unit current in place of the bias (design deck with the bias_loop bench's circuit,
schematic core), the crossover does not move with the passive corner, because the OTA's mid-band
resistor (rppd) and the output bank (cap_cmim) shift by 10 % in the same direction. It falls by 19 %
from 27 to 85 C and by 7 % at 1.1 V, and moves by 2 % or less with the MOS corner at 0.2 mA. A flat
crossover therefore needs a unit current that rises with temperature faster than PTAT, does not
follow the resistor corner, and is slightly higher at the slow corners: about 0.89, 1.36 and 1.15
times the tt current at slow_cold, slow_hot and fast_hot. The constant-gm current goes as R^-1.35
with the rppd corner, so it gains 16 % at bcs (fast_hot) and loses 12 % at wcs (both slow corners).

The reference is now a loop of a narrow NMOS diode (M1, two 0.15u x 2u fingers) at about 60 times
the current density of a wide NMOS in weak inversion (M2, 16u/4u), with R1 (rppd, 1u x 210u) in M2's
source. R1 carries the difference of the two gate-source voltages. M1's rises with temperature at
that density while M2's falls, so the drop grows from 0.225 V at tt to 0.308 V at slow_hot, and the
narrow device's threshold is higher at ss and lower at ff, which offsets the rppd spread. M4 is the
VBP unit diode in the loop, and M5 copies the current into the VBN unit diode M6.

| Corner | Unit current (uA) | Crossover 0.2 mA (MHz) | Crossover 2 mA (MHz) |
|---|---|---|---|
| tt | 4.21 | 17.5 | 33.3 |
| slow_cold | 4.05 | 18.1 | 29.8 |
| slow_hot | 5.14 | 15.7 | 21.4 |
| fast_hot | 4.83 | 16.8 | 33.1 |

These are from the bias_loop block bench (schematic core). In the regulator (extracted core, other
blocks schematic, commit 16a425f, one `signoff sim signoff/hybrid_ldo.toml BENCH --corner C` each)
the figures are:

| Corner | Crossover 0.2 mA (MHz) | Crossover 2 mA (MHz) | Phase margin, least (deg) | Quiescent (uA) |
|---|---|---|---|---|
| tt | 18.6 (21.8) | 34.2 (38.3) | 59.1 (57.0) | 212.8 (236.0) |
| slow_cold | 19.3 (16.2) | 30.5 (27.4) | 64.7 (66.5) | 202.6 (177.6) |
| slow_hot | 16.5 (16.5) | 21.8 (21.8) | 67.0 (67.1) | 234.0 |
| fast_hot | 17.5 (26.2) | 34.0 (47.5) | 56.7 (50.6) | 240.7 (322.2) |

Figures in parentheses are the constant-gm bias's, from the same benches at commit f25eea3 (its
quiescent figures are earlier measurements of the same design, not rerun). The crossover spreads 1.17 times over the
corners at 0.2 mA and 1.57 times at 2 mA, against 1.61 and 2.18. The bias starts during the 1 us
supply ramp at every corner, and VBN settles 0.65 to 0.88 us after the ramp starts (start-up
bench). Note that at slow_hot and 1.1 V M2's drain, one VBP below VIN, is only 2 mV
above its saturation voltage (gm/gds 18), so R1 cannot be shortened for more current without
putting M2 in triode there. Under mismatch (30 seeds of the kit's mismatch models at tt, design
deck) the unit current varies by 3.4 % at one sigma, against 2.7 % for the constant-gm block, mostly
from M1's small gate area.

Other references were tried in design decks at the four corners. The law is the unit current over
its tt value at slow_cold, slow_hot and fast_hot, and the spread is the largest over the smallest
crossover at 0.2 mA, from the ideal-current sweep at the best tt level.

| Reference | Law | Spread at 0.2 mA |
|---|---|---|
| constant-gm, rppd (previous bias) | 0.68, 1.04, 1.52 | 1.63 |
| constant-gm, rhigh 1u x 15u | 0.50, 1.06, 2.41 | not run, law worse |
| gate-source voltage of a 4u/4u NMOS over rppd | 0.89, 0.87, 1.00 | 1.55 |
| threshold of a 0.3u/0.3u NMOS above a 4u/4u one, over rppd | 1.12, 1.02, 0.86 | 1.57 |
| the same over rhigh | 0.87, 1.04, 1.19 | 1.30 |
| half constant-gm plus half threshold difference | 0.90, 1.03, 1.19 | 1.31 |
| short diode (0.3u/0.6u) over a 16u/4u NMOS and rppd | 1.00, 1.10, 1.06 | 1.31 |
| triode NMOS in place of the resistor, gate two diodes up | current falls with temperature | not kept |
| narrow device as the mirror and the wide one as the diode over R1 | no stable operating point, R1 drops 10 to 20 mV | not kept |
| narrow diode at high density (built) | 0.96, 1.22, 1.15 | 1.15 |

Every reference with a low current density in its diode stayed near 1.03 at slow_hot, because a
PTAT rise is eaten there by the rppd and supply terms, and slow_hot needs 1.36. Only the
high-density diode's positive temperature coefficient reached 1.22.

At 2 mA the crossover still spreads about 1.55 times, with slow_hot lowest, and more bias current
cannot close it. With an ideal unit current the slow_hot crossover at 2 mA peaks at 22.0 MHz near
6 uA and then falls, because the buffer's input, which carries the standing current of eleven units
on top of the diode's, lifts the OTA output to 0.78 to 0.84 V at 1.1 V, and the OTA's mirror M9 runs
out of drain voltage (82, 19 and -39 mV of margin at 4, 6 and 8 uA a unit, schematic core).
