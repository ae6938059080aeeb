# OTA flicker noise above the output noise limit

The loop_psrr bench at tt gave 117 uVrms of output noise from 10 Hz to 100 kHz against an 80 uVrms limit. The noise summary showed the input pair first, then the NMOS current sinks of the folded branches, then the PMOS mirror. The input pair was enlarged from 15 um2 to 32 um2 per device and the NMOS mirrors (bias unit and OTA sinks) were moved from 2 um to 4 um length at the same W/L, which gives 81 uVrms at tt. The PMOS mirror (3 um2 per device) was kept small because its gate node sets a pole-zero pair close to the crossover at 2 mA.
