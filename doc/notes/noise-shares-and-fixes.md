# Output noise over the limit at fast_hot

The noise bench gave 95.4 uVrms at fast_hot and 85.0 uVrms at tt against 80 uVrms. Integrating each device's density from ngspice's noise plot (a design deck of the analog loop alone at 1 mA, tt, which is not kept in the repository) split the 85 uVrms into the OTA (75.5 uVrms: input pair 55, PMOS mirror 47, NMOS sinks 22, in quadrature), the VREF filter resistor (26.7), the fb divider (26.0) and the 10 kOhm source (12.0). The mirror had only 3 um2 per device and the sinks ran as much gm as the input pair.

The input pair went to 60u/1.2u (72 um2 each), the sinks to 56u/8u, the mirror to 12u/1.2u, the fb divider's units to half their length (23 kOhm at the tap) and the VREF filter to 5 kOhm with 20 pF. The design deck then gave 58.4 uVrms at tt and 61.3 at fast_hot, and the noise bench with the extracted core gave 58.4 uVrms at tt (`signoff sim signoff/hybrid_ldo.toml noise --corner tt`), where it printed the drawn core at 83%, the fb divider at 10% and the VREF filter with its source at 6%.
