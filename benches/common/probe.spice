* one array unit on, held at VOUT = 0.9 V from its own supply, for the unit current
vprobe_supply probe_vin 0 {vdd}
vprobe_en probe_en 0 {vdd}
vprobe_out probe_out 0 0.9
xprobe probe_vin 0 probe_en probe_out array_unit
