# ldo_ctrl co-simulation: ports wider than 32 bits

The first co-simulation view passed all 73 outputs through one Verilog port, and `benches/blocks/ctrl_cosim.sp` read back count 0 while the Icarus side, probed with `$display`, held count 12. The Icarus shim of d_cosim (ivlng) moves every port as one 32-bit VPI word, so only the low bits of a wider port reached the bridge. The same probe showed that the first element of a bridge list is the most significant bit of its port. The wrapper `ldo_ctrl_cosim` now splits the outputs into ports of 32, 32 and 9 bits with ascending ranges, so index i of each port is element i of its bridge list, and the bench reads back count 12 with 12 enables high.
