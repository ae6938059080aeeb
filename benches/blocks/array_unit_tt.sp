array unit on-current, leakage and gate edges with the replica's low level, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/array_bias.spice
.include ../../build/xschem/sub/array_unit.spice
.param vdd=1.2 vout=0.9
.temp 27
.option method=gear reltol=1e-4

* supplies, output held at its target
vin vin 0 {vdd}
vout out 0 {vout}

* low level; the replica senses its own copy of the output, and both its sources are ammeters
xbias vin 0 vbn vbp bias
vlevel vin vin_level 0
vsense sense 0 {vout}
xlevel vin_level 0 vbp sense vlow array_bias

* controller output stand-in
vpat pat 0 pulse(0 {vdd} 5n 100p 100p 20n 50n)
xdp enb pat vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xdn enb pat 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xep en enb vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xen en enb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

xu vin 0 en out vlow array_unit

.tran 5p 50n

.control
run
meas tran ion avg i(vout) from=20n to=25n
meas tran ioff avg i(vout) from=45n to=50n
meas tran low avg v(vlow) from=0 to=5n
meas tran level_supply avg i(vlevel) from=0 to=5n
meas tran level_sense avg i(vsense) from=0 to=5n
* edges between the low level and the supply, 10% to 90% of that swing
let supply = v(vin)[0]
let edge_low = low + 0.1*(supply - low)
let edge_high = low + 0.9*(supply - low)
meas tran gate_fall when v(xu.g)=$&edge_low fall=1
meas tran gate_fall0 when v(xu.g)=$&edge_high fall=1
meas tran gate_rise when v(xu.g)=$&edge_high rise=1
meas tran gate_rise0 when v(xu.g)=$&edge_low rise=1
* the drain current edges are taken after the feedthrough spikes of the enable edge
meas tran ion_10 when i(vout)='0.1*ion' rise=last from=5n to=20n
meas tran ion_90 when i(vout)='0.9*ion' rise=last from=5n to=20n
meas tran ioff_90 when i(vout)='0.9*ion' fall=last from=25n to=45n
meas tran ioff_10 when i(vout)='0.1*ion' fall=last from=25n to=45n
let unit_on_ua = ion * 1e6
let unit_off_na = ioff * 1e9
let leak_64_ua = 64 * ioff * 1e6
let low_level_v = low
let replica_cell_ua = (level_supply - level_sense) * 1e6
let gate_fall_ps = (gate_fall - gate_fall0) * 1e12
let gate_rise_ps = (gate_rise - gate_rise0) * 1e12
let turn_on_ps = (ion_90 - ion_10) * 1e12
let turn_off_ps = (ioff_10 - ioff_90) * 1e12
echo "unit_on_ua = $&unit_on_ua"
echo "unit_off_na = $&unit_off_na"
echo "leak_64_ua = $&leak_64_ua"
echo "low_level_v = $&low_level_v"
echo "replica_cell_ua = $&replica_cell_ua"
echo "gate_fall_ps = $&gate_fall_ps"
echo "gate_rise_ps = $&gate_rise_ps"
echo "turn_on_ps = $&turn_on_ps"
echo "turn_off_ps = $&turn_off_ps"
.endc
.end
