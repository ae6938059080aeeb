# PSRR below the specification at slow_hot: the pass gate moved against VIN

At ss, wcs, 85 C and 1.1 V the PSRR at 10 kHz and 1 mA was 28.7 dB against the specification's 30 dB (`signoff sim signoff/hybrid_ldo.toml psrr --corner slow_hot`, extracted core of commit f25eea3). With the loop opened at fb (design deck built from the sign-off psrr deck with the schematic core), the loop gain at 10 kHz was 48.2 dB and the open-loop injection from VIN to VOUT +19.5 dB. The OTA output followed VIN by 1.12 V/V and the buffer's inverting NMOS stage turned that into a pass gate that moved against VIN (-0.34 V/V), so VIN ripple reached the pass device's gate-source voltage amplified.

The cause was the OTA's PMOS mirror. Its diode node follows VIN, and the folded cascode's output copies the diode node, because both cascoded branches must carry equal currents. The OTA alone in a design deck, with ideal bias voltages and an ideal tail current, still followed VIN by 1.06 V/V, and by 3.3 V/V once a cascode was added to the PMOS mirror, so more output resistance made it worse. Neither a longer mirror (10u/2.5u: PSRR at slow_hot fell to 20.5 dB, the mirror lost its headroom at 1.1 V) nor a wider buffer input (PSRR unchanged, phase margin down by 5 to 13 degrees) touched the cause.

Fix (commits dec387a to afd5928): the mirror moved to the NMOS sinks at the fold, a diode at the input pair's x side, and the top of both folded branches became current sources from VBP. The output now copies a node that is referred to VSS. Three details followed from simulation:

1. A low-voltage cascode on the diode side needs the diode's gate-source voltage to exceed two saturation voltages, which it does not at slow_hot (x-side cascode 7 to 33 mV into triode), so the diode is plain and only the output branch keeps its cascode.
2. The diode sits 70 to 100 mV above the output sink's drain, and the 2 um sinks have about 16 uS of output conductance, so the mirror was 1.3 uA out at tt (+10 to +16 mV at VOUT). A 1.2u/2u source from VBP (0.3 of a bias unit) into the diode balances it: -1.5 to +0.4 mV at VOUT over tt, slow_hot and fast_hot.
3. The two sources then saw different drain voltages, and their unequal output conductance left the OTA output following VIN by 0.37 V/V at slow_hot. A 12.5 kOhm rppd in the x-side source's drain sets it at the output side's level (0.83 V/V gate tracking at slow_hot and 1.1 V in the design deck before the input pair was widened; 0.83 to 1.02 V/V over the four corners in the clean-clone run of commit aa81bf6).

The psrr bench now prints the gate's in-phase tracking of VIN and the open-loop injection beside the figure. PSRR in that run is 48.2 to 51.9 dB at 1.1 V over the four corners; the figures by corner are in the datasheet.
