* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vin 0.5
