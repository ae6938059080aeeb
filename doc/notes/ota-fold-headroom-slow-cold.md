# Fold cascode at the edge of saturation at slow_cold and 1.1 V

When the OTA mirror went back from 8u/0.5u to 8u/1.2u for noise and PSRR, the saturation row failed in the clean-clone run: the fold's input-side cascode M6 had 3.5 mV of margin at slow_cold and 2 mA (VDS 124 mV against a Vdsat of 119 mV). The 1.2u mirror needs 0.64 V of VSG at slow_cold, so at VIN 1.1 V its diode node sits at 0.46 V, while the replica bias held the folding node at 0.33 V. The sinks below had 182 mV to spare there, but only 73 mV at fast_hot, where they run at twice the current.

Two changes, with `signoff sim signoff/hybrid_ldo.toml saturation` (schematic core) at each corner, run on the working tree that became commit 664492f:

- The cascode replica M11 was widened from 4u/0.5u to 8u/0.5u (a fifth of the cascode's current density instead of two fifths), which lowers the folding nodes by about 20 mV. The smallest margin became 25.4 mV at slow_cold (M6) and 42.4 mV at fast_hot (the sink M5 at 0.2 mA). A wider sink replica would go further but is too steep: M12 at 5u/4u gave 45.1 mV at slow_cold and only 14.8 mV at fast_hot.
- The mirror was widened from 8u/1.2u to 10u/1.2u, which lifts its diode node by about 23 mV: 48.6, 109.5 and 42.3 mV at slow_cold, tt and fast_hot. At 12u the margin at slow_cold was 66 mV, but the mirror pole costs phase margin: with the extracted core, the stability bench at fast_hot gave 51.6 degrees with the 8u mirror and 50.6 degrees with the 10u mirror (`signoff sim signoff/hybrid_ldo.toml stability --corner fast_hot`), so 10u was kept. The same design gives PSRR of 31.5 to 32.4 dB and noise of 65.3 to 70.4 uVrms (`psrr` and `noise` benches, every corner, extracted core).

The layout script's devices mirx, miro and vcnn were changed with the schematic; the cell passes DRC and LVS at 8,051 um2 (`signoff run signoff/ldo_core.toml --only drc,lvs`).
