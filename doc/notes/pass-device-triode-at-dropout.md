# Pass device in triode at the 0.2 V dropout and 2 mA at the slow corners

The saturation bench (schematic core) puts the pass device 66 mV into triode at slow_hot and 2 mA with VIN at 1.1 V (VDS 0.19 V against a saturation voltage of 0.26 V), and 22 mV at slow_cold. In triode the pass device's own gain falls, so PSRR at 2 mA is 29 dB at slow_hot against 47 to 57 dB at 1 mA (design deck with the extracted core of commit 7a27907 and the flat bias), and the core's load regulation on its RC extraction is -7.3 mV at slow_hot against -2.2 mV at tt.

Saturation at 0.19 V and 2 mA needs a saturation voltage near 0.16 V, about 2.5 times the pass device's width at this gate drive. Twice the width (280u, the buffer's diode and sense device doubled to keep 1:56) was tried in the design deck with the flat bias: the fast_hot phase margin at 2 mA fell from 56.5 to 53.5 degrees (schematic core), which takes the extracted regulator below the 50 degree aim, and the pass device would still be in triode at slow_hot. The width is left at 140u and the row `pass_saturation` stays listed in signoff/pending.
