# Folded cascode out of saturation at fast_hot and 1.1 V

The first quieter OTA (mirror 4u/1.5u, cascode bias from a 1u/8u diode) dropped PSRR at 10 kHz, 1 mA and VIN 1.1 V from 33.2 to 22.1 dB at fast_hot in a design deck of the analog loop alone, which is not kept in the repository. The operating point showed the cascode M6 with 50 mV across it: the long mirror devices needed 0.69 V of VSG, which put the mirror node at 0.41 V, while the cascode bias rose with the hot, fast corner and held the folding node at 0.36 V. The loop gain at 10 kHz fell by 7 dB.

The mirror was widened to 12u/1.2u, which lifts the mirror node by about 0.1 V. PSRR at 1.1 V came back to 34.0 dB at tt and 33.4 dB at fast_hot in the design deck, and 31.1 dB at slow_cold, where the long sinks now sit close to the edge of saturation; slow_cold is the worst corner of the psrr row.
