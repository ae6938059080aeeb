# OTA cascodes out of saturation at the corners

The OTA's cascode gate was a 1u/8u diode fed by one bias unit. Its overdrive grows with the bias current, which runs 2.2 times higher at fast_hot than at slow_cold, so the folding nodes sat at 0.18 V at slow_cold and 0.44 V at fast_hot. At slow_cold the folding sinks were 10 to 23 mV from the edge, and at fast_hot and 0.2 mA the output cascode was 60 mV into triode (VDS 0.128 V against a Vdsat of 0.188 V), because the OTA output sits lowest there (design deck of the analog loop, schematic, operating point at 0.2 and 2 mA).

The gate is now taken from a replica stack: a sink replica diode (4u/4u, the bias diode's size and current, so its VGS is VBN) under a cascode replica diode at half the output cascode's current density (4u/0.5u). The folding nodes then sit one VBN less the density step, 0.30 to 0.35 V at every corner. The cascodes were widened to 8u/0.5u so that their Vdsat at fast_hot stays below 0.18 V. The saturation bench (`signoff sim signoff/hybrid_ldo.toml saturation`, schematic core, commit 8b48e8f with its 8u/0.5u OTA mirror; the committed 1.2u mirror has not been run through it) gives a smallest margin of 117.6, 70.9 and 43.4 mV at tt, slow_cold and fast_hot over every signal-path device at 0.2 and 2 mA.

Update: the replica's upper diode is now 8u/0.5u and the mirror 10u/1.2u, for the fold's headroom at slow_cold and 1.1 V (`ota-fold-headroom-slow-cold.md`).
