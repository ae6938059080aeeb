# Buffer: a shunt loop in an inverting stage

A follower cannot reach the pass gate's lowest level: at slow_cold and 1.1 V the pass device needs its gate at 0.25 V for 2.6 mA (0.6 mA with the gate at 0.45 V, 0.3 mA at 0.5 V, DC sweep of pass_pmos at slow_cold), and a PMOS follower sits one VSG above the OTA's output floor. The buffer therefore stays an NMOS common-source stage whose PMOS diode is mirrored to the pass device, now at 1:40. A shunt loop senses the pass gate with M3, mirrors its current through M4/M5 and M6/M7 and returns it to the gate, which halves the gate node's resistance. Because that also halves the stage's gain, the input device carries the returned current as well, and a standing current of twelve bias units (M8) keeps its gm up at light load.

With the loop alone, the first sizes (1:20 and a sense device as large as the diode) burned 380 uA at 2 mA. The 1:40 ratio and a half-size sense device bring it to about 150 uA at 2 mA and 60 uA at no load.

The shunt loop returns about one M2 current (1.09 times at 0.2 mA and 0.78 at 2 mA, slow_cold), which halves the current gain from M1 to the pass device. Two changes of its gain were tried in a design deck of the analog loop (schematic, every corner) and neither was kept. Taking half a bias unit off the sensed current, so that the loop returns little at light load, raised the crossover at 0.2 mA from 18.1 to 26.2 MHz at tt but deepened the droop from 51.4 to 53.4 mV, and at slow_cold the crossover fell from 13.4 to 12.1 MHz: with less returned current M1 runs lower at light load, and the OTA output must then swing further during the step. Doubling the return (M7 at 5u) lowered the crossover at fast_hot and 2 mA from 70 to 58 MHz, but it lowered the light-load crossover as much, and the droop rose from 36 to 40 mV at fast_hot and from 37 to 43 mV at slow_cold, the same trade as a smaller mid-band resistor. The loop therefore keeps its unit return, and the loop gain was raised instead by the pass device's ratio to M2 (140u against 2.5u, 1:56), by a shorter OTA mirror and by the mid-band resistor.
