# Comparator kickback reached the OTA input through the ladder

The first ladder was one rppd string with the fb tap between the two threshold taps, compensated by a
cap_cmim across each section. Those capacitors (15 pF and 13 pF) tied fb to tlo and thi, while the tap
cluster had only about 1.5 pF to a quiet node. In the function bench at tt each comparator evaluation
kicked tlo by 28 mV, fb followed by 27 mV at 100 MHz, the OTA output swung between 0.21 and 0.54 V and
VOUT carried 4 mVpp of clock ripple in the settled state. During the 0.2 to 2 mA step the droop reached
76 mV with 20 mV of clock-rate ripple on it.

The ladder is now two strings with their own compensation. The fb divider (12 and 24 units of 5.7 kOhm,
4 pF and 2 pF) carries no comparator, and the threshold string (35, 5 and 72 units of 3.6 kOhm, with
3 pF, 21 pF and 1.46 pF) carries both. The next function run at tt settled with 0.2 mVpp on VOUT and
a droop of 54 mV. The price is 2.2 uA more ladder current.
