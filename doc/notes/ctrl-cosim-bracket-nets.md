# ldo_ctrl co-simulation: bracketed net names

XSPICE stopped with "Arrays of arrays not allowed" when a testbench connected the EN pins to nets named `EN[0]` to `EN[63]`, because subcircuit expansion puts the outer net names into the bridge vectors and a bracket there opens a nested array. Every bridge of `spice/ldo_ctrl_cosim.spice` now sees internal nodes only. Inputs are sensed by unity-gain controlled sources against VSS, and each output reaches its pin through 200 ohm, the output resistance of a small cell driver. `benches/blocks/ctrl_cosim.sp` keeps the bracketed names to cover this case.
