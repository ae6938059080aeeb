ldo_core input offset in closed loop at 1 mA, fb from a divider of the fb ladder's ratio and impedance
.include ../build/xschem/sub/bias.spice
.param load=1m

vsupply supply 0 {vdd}
rsupply supply vin 0.5
vref ref 0 0.3
xbias vin 0 vbn vbp bias
xdut vin 0 ref fb vout vbp ldo_core

* 1:3 with the ladder's 23 kOhm Thevenin resistance at fb
rtop vout fb 69k
rbottom fb 0 34.5k
iload vout 0 {load}

.control
op
let offset_mv = (v(fb) - v(ref))*1e3
print offset_mv v(vout)
.endc
.end
