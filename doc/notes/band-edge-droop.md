# Droop still near the band edge

Raising the light-load loop transconductance (standing current in the buffer's input device, mid-band gain set at 30 kOhm) lifted the crossover at 0.2 mA from 10.2 to 20.2 MHz at tt in a design deck of the analog loop alone (not kept in the repository) and cut the analog loop's droop there from 59 to 49 mV. The crossover at 2 mA could not rise with it: the folding nodes of the OTA and its mirror put about 33 to 38 degrees of lag at 35 to 45 MHz, which left 60 degrees of margin at tt and 54 at fast_hot at 2 mA. The first drawing of the core then cost 17 degrees of margin and 10 mV of droop through the wiring of the OTA's inner nodes (`layout-inner-node-wiring.md`), and the mid-band resistor went from 30 to 25 kOhm to keep 45 degrees at fast_hot. In the whole regulator with the extracted core the step bench gave 52.8, 59.9 and 52.6 mV at tt, slow_cold and fast_hot (`signoff sim signoff/hybrid_ldo.toml step`, one corner each), with no low flag registered; the plan's aim of about 40 mV is not reached, and at slow_cold VOUT falls 1.6 mV below 0.84 V for about 6 ns in each up step (step.data of that run), which the comparator, behind the threshold tap's lag, did not register. A slow_cold mismatch sample could.
