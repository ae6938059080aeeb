include = "signoff/demo.limits.toml"

[[spec]]
name = "array_acts_tt"
figure = "function.array_steps"
min = 1
unit = "changes"
about = "changes of the array code"

[[spec]]
name = "droop_band"
figure = "step.droop_mv"
max = 40
unit = "mV"
about = "0.2 to 2 mA load step, worst of four clock phases"
