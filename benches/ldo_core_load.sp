ldo_core load regulation on its RC extraction: VOUT at 2.6 mA minus VOUT at 0.2 mA, closed through a 1:3 rppd divider
.include ../build/xschem/sub/bias.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.5
vref ref 0 0.3
xbias vin 0 vbn vbp bias
xdut vin 0 ref fb vout vbp ldo_core

* three equal rppd units, so that the ratio holds at every resistor corner; 23 kOhm at fb as from the ladder
xtop1 vout top 0 rppd w=2e-6 l=264e-6 m=1 b=0
xtop2 top fb 0 rppd w=2e-6 l=264e-6 m=1 b=0
xbottom fb 0 0 rppd w=2e-6 l=264e-6 m=1 b=0
iload vout 0 0.2m

.control
dc iload 0.2m 2.6m 2.4m
let vout_light = v(vout)[0]
let vout_heavy = v(vout)[1]
let vout_change_mv = (vout_heavy - vout_light)*1e3
print vout_light vout_heavy vout_change_mv
.endc
.end
