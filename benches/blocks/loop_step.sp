* analog loop load step 0.2 to 2 mA, 1 ns edges, array off
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 iload=1m

* leaf netlists with the subckt lines restored (sed copies of build/xschem)
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/ota_fc.spice
.include ../../build/xschem/sub/buf_sf.spice
.include ../../build/xschem/sub/pass_pmos.spice
.include ../../build/xschem/sub/ladder.spice
.include ../../build/xschem/sub/cap_out.spice
.include ../../spice/ldo_core.spice

* supply and reference
vsup sup 0 {vsupply}
rsup sup vin 0.5
vref vrefs 0 0.3
rref vrefs ref 10k
cref ref 0 20p

xbias vin 0 vbn vbp bias
xcore vin 0 ref fb vout vbp ldo_core
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 pwl(0 0.2m 1u 0.2m 1.001u 2m 3u 2m 3.001u 0.2m)

.option method=gear reltol=1e-4
.control
tran 0.1n 5u
meas tran vpre find v(vout) at=0.99u
meas tran vmin min v(vout) from=1u to=3u
meas tran vmin15 min v(vout) from=1u to=1.015u
meas tran vset find v(vout) at=2.99u
meas tran vmax max v(vout) from=3u to=5u
meas tran vend find v(vout) at=4.99u
let droop=1000*(vpre-vmin)
let droop15=1000*(vpre-vmin15)
let over=1000*(vmax-vset)
let vset=1000*vset
echo "droop_mv = $&droop"
echo "droop_15ns_mv = $&droop15"
echo "overshoot_mv = $&over"
echo "vout_2ma_mv = $&vset"
.endc
.end
