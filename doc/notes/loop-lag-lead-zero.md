# Lag-lead zero too close to the crossover

With a 1 pF capacitor behind the 30 kOhm gain resistor at the OTA output, the branch zero sat near 5 MHz, right at the crossover of the light-load loop, and the loop_gain bench at tt gave 41 degrees of phase margin at 0.2 mA. The capacitor was raised to 2 pF and the resistor to about 80 kOhm, so the zero now lies near 1 MHz, well below the 7 to 11 MHz crossover at 0.2 mA, and the phase margin at 0.2 mA is 74 to 79 degrees at every corner.
