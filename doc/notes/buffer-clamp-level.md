# Buffer input clamp far below the operating level

The clamp that keeps the OTA output from winding up its R-C branch (M9 to M12 of buf_sf) held the OTA output only once it had fallen 0.35 to 0.37 V below the buffer input's no-load level: its source follower M11 (1u/0.5u) had to carry the OTA's whole output sink current, 60 to 70 uA with the input pair fully unbalanced, and needed a large VGS to do it (design deck of the analog loop with 1.1 mA pushed into VOUT, schematic, every corner). A release from a held code then starts with the R-C branch about 0.45 V from its 1 mA level.

A wider follower on the OTA output (16u/0.2u) brought the clamp to 0.17 V below the no-load level, but its capacitance cost 3 degrees of phase margin at fast_hot and 2 mA, which the margin could not spare, and a clamp closer than about 0.1 V conducted at no load and moved VOUT by up to 57 mV at fast_hot. The follower now holds the R-C branch's own node (the OTA's NZ port, the top of C1) instead of the OTA output. There it only has to carry the current that the OTA draws through the mid-band resistor, about 12 uA, and its capacitance sits on a node that already carries 3 pF, so the phase margin at fast_hot rose by 2 degrees. The OTA output itself falls to about 40 mV during a hold, where only its own small capacitance has to be recharged on release, and the branch's charge, which sets the recovery, stays 0.135 to 0.155 V below the no-load level (0.41, 0.45 and 0.37 V at tt, slow_cold and fast_hot). M10 is 2u/0.2u, M11 8u/0.2u and the replica M12 4u/0.2u at one bias unit. M9, which only biases the replica stack, sits 21 mV short of saturation at slow_cold, and the saturation bench names it as outside the signal path.
