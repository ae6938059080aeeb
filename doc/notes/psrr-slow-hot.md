# PSRR below 30 dB at slow_hot

The buffer bench `buf_sf_tt` written at the `slow_hot` crossing (ss, wcs passives, 85 C) gives
28.7 dB of PSRR at 10 kHz, 1 mA and 1.1 V, against the specification's 30 dB, in the run of
`make crossings CROSSINGS="slow_hot fast_cold"` at commit 88f9e8b (schematic netlists). The
`fast_cold` crossing gives 34.1 dB on the same bench. The OTA's output is held by its PMOS mirror
and so follows VIN, and the inverting buffer turns that into a pass gate that moves against VIN.
The fix is in the OTA, whose output must be referenced
to VSS at 10 kHz so that VIN ripple no longer reaches the buffer's input. It is not mended here.

The OTA was changed afterwards (`psrr-gate-against-vin.md`), and the same bench at the slow_hot crossing gives 50.6 dB.
