# Phase margin and fold headroom after the OTA's mirror moved to the fold

With the fold's mirror on the NMOS sinks and 30u/3.6u sources at the top of the branches (sized for flicker noise, 63.6 uVrms at slow_hot in the design deck), the regulator's stability bench at fast_hot gave 44.7 degrees at 2 mA and code 0 (`signoff sim signoff/hybrid_ldo.toml stability --corner fast_hot`, extracted core), below the specification's 45, against 51.1 degrees in the design deck with the schematic core. Removing the extracted capacitors one net at a time in the design deck showed the OTA output as the cause: its 22.8 fF of wiring alone cost 5.5 degrees, because with the 22.5 kOhm of the R-C branch it sets the first non-dominant pole, and the wide source's drain junction adds to it.

Fix: the sources went to 20u/2.4u and then 15u/1.8u, and the output cascode from 8u to 5u, for less drain capacitance on the output; the two source rows share the output side's drain strips inside each row. The margin at fast_hot came back to 48.7 degrees (design deck, extracted core) and, with the flat bias, to 50.8 degrees in the regulator (clean-clone run of commit aa81bf6).

The same change first put the output sink in triode: at fast_hot and 0.2 mA the output branch's cascode left the sink 14 mV below its saturation voltage (saturation bench, schematic core). The cascode's gate bias replica went from 8u to 3u, which lifts f2 and gives the sink 43 mV there; a replica that put f2 at the diode's level instead pushed the replica's PMOS source at slow_hot and the output cascode at fast_hot and light load 52 to 56 mV into triode, so f2 stays below the diode and the trim source balances the difference (`psrr-gate-against-vin.md`).

At slow_hot the step margin of one of the five mismatch samples was -2.8 mV with this OTA and the constant-gm bias (`signoff sim -j 3 signoff/hybrid_ldo.toml step_short --corner slow_hot`, extracted core). The flat bias and the 100u/0.8u input pair brought the smallest slow_hot margin to 11.1 mV (`droop-band-40mv.md`).
