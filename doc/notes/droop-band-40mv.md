# Droop of the specified step above 40 mV at slow_cold

A specified step must stay 20 mV inside the band, so its droop is held to 40 mV at every corner. The droop is the mid-band error that moves the OTA output far enough to carry the new load, so it falls with the loop transconductance, and the loop transconductance at 2 mA and fast_hot is what sets the phase margin. With the constant-gm bias the OTA's gm at slow_cold is 0.74 of that at fast_hot, and at slow_cold and 1.1 V the pass device and the buffer's input are near triode at 2 mA, so slow_cold has the lowest gain whenever fast_hot has the margin. In the OTA the folding node at the output side is the first non-dominant pole: about 23 degrees of lag at 52 MHz in the analog loop alone (design deck, schematic), and the drawn core adds about 5 degrees through its wiring and the regulator's other blocks about 5 more (stability bench at fast_hot, extracted core, against the same deck with the extracted and the schematic core).

Recorded attempts, each with the regulator's fast_hot phase margin held at 50 degrees or more:

1. Mid-band resistor at 31 kOhm, the OTA mirror at 8u/0.5u, a wider pass device (140u, 1:56 to the buffer's diode) and the folding current raised by 21 %: 39.2, 43.7 and 37.3 mV at tt, slow_cold and fast_hot in the analog loop alone, but the regulator's phase margin at fast_hot and 2 mA came to 44.8 degrees (`signoff sim signoff/hybrid_ldo.toml stability --corner fast_hot`, extracted core), below the specification's 45.
2. The buffer's input at 3u/0.2u with nine standing units instead of twelve, and 29 kOhm: 37.0, 39.2 and 39.9 mV in the analog loop alone, but at fast_hot and 0.2 mA the OTA output fell to 0.50 V, its output cascode and sinks went into triode and VOUT rose 9 mV (saturation deck, schematic), and the margin at fast_hot was 5 degrees short.
3. 27.5 kOhm with an 8u/0.5u OTA mirror: 39.2, 45.2 and 36.6 mV in the analog loop alone with 60 degrees of margin there, and in the regulator (clean-clone run of commit 78402c5) 38.3 to 45.9 mV with 51.4 degrees at fast_hot, but the short mirror raised the output noise to 107 uVrms and cut PSRR to 27.3 dB, both locked rows. The mirror went back to 1.2u length (8u/1.2u) and the resistor to 22.5 kOhm for the margin: 45.2, 51.1 and 42.3 mV in the analog loop alone with 59.6 degrees, and about 66 to 72 uVrms and 30.9 to 31.9 dB there. That design is committed but has not been run through the regulator's benches.

A bias that holds the OTA's gm flat over the corners would lift slow_cold at the same fast_hot margin. A weak-inversion beta multiplier (40u/1u and 160u/1u NMOS, K = 4, 9.8 kOhm) was tried in a design deck and spread its current 4.3 times over the corners (1.15 to 4.97 uA) against 2.2 times for the constant-gm block, because its 48 mV across the resistor is swamped by the PMOS mirror's unequal drain voltages, so it was not kept. The array's reference (VIN minus VBP across an rppd resistor, `array-unit-current-spread.md`) holds its current within 10 % and is the next candidate for the OTA tail.

## Fourth attempt, with the fourth corner

With slow_hot added the droop was 55.4 mV there (commit 203d2ad), and three slow_hot mismatch samples came within 2.2 to 5.7 mV of their own trip levels. The droop is budgeted by the loop transconductance fitted to the measured droops, which asked 1.39 times today's light-load transconductance at slow_hot and 1.11 times at fast_hot. Three changes were made together (commits dec387a to 7a27907 and the bias of 16a425f):

1. The bias no longer follows the rppd corner the wrong way (`bias-loop-gm-spread.md`): the crossover at 0.2 mA now spans 21.2 to 25.3 MHz over the four corners, 1.19 times, against 16.2 to 26.2 MHz before (stability bench, extracted core).
2. The OTA's input pair went from 60u/1.2u to 100u/0.8u, nearer weak inversion, for 1.3 times the gm at the same tail current.
3. The fold's mirror moved from the PMOS load to the NMOS sinks (`psrr-gate-against-vin.md`), which took the PMOS mirror's pole off the signal path; the sources' drains and the output cascode were narrowed for less capacitance on the output node.

The droop came to 45.1, 39.5, 47.2 and 51.9 mV at tt, slow_cold, slow_hot and fast_hot (clean-clone run of commit aa81bf6, extracted core), and the five slow_hot samples drooped 44.8 to 49.3 mV with margins of 11.1 to 26.1 mV to their own trip levels. The flat bias took fast_hot's unit current from 7.55 to 4.83 uA, so fast_hot lost the transconductance that the slow corners gained: its droop rose from 44.4 to 51.9 mV, and it is now the worst corner. The phase margin at fast_hot and 2 mA is 50.8 degrees, at the 50 degree aim, so the remaining 1.18 times at slow_hot needs the OTA's inner poles higher, not more gain. The row stays listed with these figures.
