* one array unit on, held at VOUT = 0.9 V from its own supply, bias and replica, for the unit current;
* the replica senses its own 0.9 V source, so vprobe_out carries the unit alone
vprobe_supply probe_vin 0 {vdd}
vprobe_en probe_en 0 {vdd}
vprobe_out probe_out 0 0.9
vprobe_sense probe_sense 0 0.9
xprobe_bias probe_vin 0 probe_vbn probe_vbp bias
xprobe_level probe_vin 0 probe_vbp probe_sense probe_low array_bias
xprobe probe_vin 0 probe_en probe_out probe_low array_unit
