low level of the array with 16 units switched in one clock edge and 48 held on, slow_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/array_bias.spice
.include ../../build/xschem/sub/array_unit.spice
.include ../../spice/pmos_array.spice
.param vdd=1.1 vout=0.9
.temp -20
.option method=gear reltol=1e-4

vin vin 0 {vdd}
vout out 0 {vout}

* low level, with the array's route along 64 units; the bias block's supply is an ammeter
vbias vin vin_bias 0
xbias vin_bias 0 vbn vbp bias
vsense sense 0 {vout}
xlevel vin 0 vbp sense vlow array_bias
cwlow vlow 0 30f

* a controller output stand-in for each switched unit
.subckt enable_driver vin pat en
xdp enb pat vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xdn enb pat 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xep en enb vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xen en enb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
vpat pat 0 pulse(0 {vdd} 100n 100p 100p 1u 3u)
xdrive0 vin pat en48 enable_driver
xdrive1 vin pat en49 enable_driver
xdrive2 vin pat en50 enable_driver
xdrive3 vin pat en51 enable_driver
xdrive4 vin pat en52 enable_driver
xdrive5 vin pat en53 enable_driver
xdrive6 vin pat en54 enable_driver
xdrive7 vin pat en55 enable_driver
xdrive8 vin pat en56 enable_driver
xdrive9 vin pat en57 enable_driver
xdrive10 vin pat en58 enable_driver
xdrive11 vin pat en59 enable_driver
xdrive12 vin pat en60 enable_driver
xdrive13 vin pat en61 enable_driver
xdrive14 vin pat en62 enable_driver
xdrive15 vin pat en63 enable_driver

xa vin 0 out vlow
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ pmos_array

.tran 0.5n 1.6u

.control
run
meas tran low avg v(vlow) from=50n to=100n
meas tran low_peak max v(vlow) from=100n to=300n
meas tran low_dip min v(vlow) from=1100n to=1300n
meas tran low_100ns find v(vlow) at=200n
meas tran array_48 avg i(vout) from=50n to=100n
meas tran array_64 avg i(vout) from=1000n to=1100n
meas tran array_20ns find i(vout) at=120n
meas tran bias_supply avg i(vbias) from=50n to=100n
meas tran bias_gate avg v(vbp) from=50n to=100n
meas tran supply avg v(vin) from=50n to=100n
let bias_block_ua = bias_supply * 1e6
let bias_drive_v = supply - bias_gate
let low_level_v = low
let turn_on_rise_mv = (low_peak - low) * 1e3
let turn_off_dip_mv = (low_dip - low) * 1e3
let after_100ns_mv = (low_100ns - low) * 1e3
let unit_48_ua = array_48 / 48 * 1e6
let unit_64_ua = array_64 / 64 * 1e6
let array_20ns_pct = array_20ns / array_64 * 100
echo "bias_block_ua = $&bias_block_ua"
echo "bias_drive_v = $&bias_drive_v"
echo "low_level_v = $&low_level_v"
echo "turn_on_rise_mv = $&turn_on_rise_mv"
echo "after_100ns_mv = $&after_100ns_mv"
echo "turn_off_dip_mv = $&turn_off_dip_mv"
echo "unit_48_ua = $&unit_48_ua"
echo "unit_64_ua = $&unit_64_ua"
echo "array_20ns_pct = $&array_20ns_pct"
.endc
.end
