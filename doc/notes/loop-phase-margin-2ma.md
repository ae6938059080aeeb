# Phase margin below 45 degrees at 2 mA

With the whole analog part on the ladder, the stability bench at tt gave 41.5 degrees at 2 mA and code 0,
with the crossover at 43.9 MHz. The OTA output node carries the 77 kOhm gain resistor of the R-C branch
and about 30 fF of drain, buffer gate, resistor body and wire capacitance, which puts a pole near
70 MHz, too close to the heavy-load crossover. The resistor was shortened to 56 kOhm (110 um of 0.5 um
rppd). The next stability run at tt gave 55.7 degrees at 2 mA (36.6 MHz), 61.8 degrees at 1 mA and
71.9 degrees at 0.2 mA (10.3 MHz), and the lower light-load gain raised the droop at tt from 54 to
60 mV, so the low flag now trips and the array acts on the 0.2 to 2 mA step.
