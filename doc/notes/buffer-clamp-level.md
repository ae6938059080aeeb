# Buffer input clamp far below the operating level

The clamp that keeps the OTA output from winding up its R-C branch (M9 to M12 of buf_sf) held the OTA output only once it had fallen 0.35 to 0.37 V below the buffer input's no-load level: its source follower M11 (1u/0.5u) had to carry the OTA's whole output sink current, 60 to 70 uA with the input pair fully unbalanced, and needed a large VGS to do it (design deck of the analog loop with 1.1 mA pushed into VOUT, schematic, every corner). A release from a held code then starts with the OTA about 0.45 V from its 1 mA level.

M11 is now 8u/0.2u, M10 4u/0.2u and the replica M12 4u/0.2u at one bias unit. The clamp holds at 0.30, 0.37 and 0.24 V at tt, slow_cold and fast_hot, 0.25 V below the no-load level. A 16u clamp device brought it to 0.17 V below, but its capacitance on the OTA output cost 3 degrees of phase margin at fast_hot and 2 mA, which the margin could not spare, and a clamp closer than about 0.1 V started to conduct at no load and moved VOUT by up to 57 mV at fast_hot. M9 now sits 21 mV short of saturation at slow_cold; it only biases the replica stack, and the saturation bench names it as outside the signal path.
