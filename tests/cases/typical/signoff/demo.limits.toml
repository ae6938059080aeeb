[[spec]]
name = "function_tt"
figure = "function.settled_error_mv"
min = -30
max = 30
unit = "mV"
about = "settled VOUT minus 0.9 V at each load"

[[spec]]
name = "droop"
figure = "step.droop_mv"
max = 180
unit = "mV"
about = "0.2 to 2 mA load step"

[[spec]]
name = "droop_stretch"
figure = "step.droop_mv"
max = 120
unit = "mV"
stretch = true
about = "0.2 to 2 mA load step"
