* analog loop gain broken at fb, 0.2 to 2 mA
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

* loop opened at fb by a series injection source, the ota input is a gate
xbias vin 0 vbn vbp bias
xcore vin 0 ref fbx vout vbp ldo_core
vinj fbx fb dc 0 ac 1
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 {iload}

.control
foreach il 0.2m 1m 2m
  alterparam iload=$il
  reset
  ac dec 40 10 2g
  let tl=-v(fb)/v(fbx)
  let tdb=db(tl)
  let tph=180/pi*cph(tl)
  meas ac fu when tdb=0
  meas ac phfu find tph at=fu
  meas ac a0 find tdb at=10
  let pm=180+phfu
  echo "fu_mhz_$il = $&fu"
  echo "pm_deg_$il = $&pm"
  echo "t0_db_$il = $&a0"
  let fu=0
  let phfu=0
end
.endc
.end
