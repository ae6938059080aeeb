bias against the analog loop: unit current, block currents, crossover and margin at 0.2 and 2 mA, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 iload=1m
.option reltol=1e-4

.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/ota_fc.spice
.include ../../build/xschem/sub/buf_sf.spice
.include ../../build/xschem/sub/pass_pmos.spice
.include ../../build/xschem/sub/ladder.spice
.include ../../build/xschem/sub/cap_out.spice
.include ../../spice/ldo_core.spice

* supply
vsup sup 0 {vdd}
rsup sup vin 0.5

* vref through its source resistance and the ota's own filter
vref vrefs 0 0.3
rsrc vrefs vref 10k
xrota vref ref 0 rppd w=2e-6 l=38e-6 b=0 m=1
xcota ref 0 cap_cmim w=115e-6 l=115e-6 m=1

* blocks on their own ammeters, loop opened at fb by a series source
vib vin vinb 0
xbias vinb 0 vbn vbp bias
vic vin vinc 0
xcore vinc 0 ref fbx vout vbn vbp ldo_core
vinj fbx fb dc 0 ac 1
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 {iload}

.control
foreach il 0.2m 2m
  alterparam iload=$il
  reset
  op
  let unit = @n.xbias.xm6.nsg13_lv_nmos[ids]
  let ipass = @n.xcore.xpass.xm1.nsg13_lv_pmos[ids]
  let bias_ua = i(vib)*1e6
  let core_ua = (i(vic) - ipass)*1e6
  let unit_ua = unit*1e6
  let tail_ua = @n.xcore.xota.xm1.nsg13_lv_pmos[ids]*1e6
  let standing_ua = @n.xcore.xbuf.xm8.nsg13_lv_pmos[ids]*1e6
  let gm_pair_us = @n.xcore.xota.xm2.nsg13_lv_pmos[gm]*1e6
  let gm_buffer_us = @n.xcore.xbuf.xm1.nsg13_lv_nmos[gm]*1e6
  let vout_v = v(vout)
  echo "unit_ua_$il = $&unit_ua"
  echo "bias_ua_$il = $&bias_ua"
  echo "core_ua_$il = $&core_ua"
  echo "tail_ua_$il = $&tail_ua"
  echo "standing_ua_$il = $&standing_ua"
  echo "gm_pair_us_$il = $&gm_pair_us"
  echo "gm_buffer_us_$il = $&gm_buffer_us"
  echo "vout_v_$il = $&vout_v"
  ac dec 40 10k 2g
  let tl = -v(fb)/v(fbx)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0
  meas ac phfu find tph at=fu
  * stage gains at 5 MHz, above the r-c branch's zero and below the crossover
  let ota_ratio = mag(v(xcore.ota)/v(fbx))
  let buffer_ratio = mag(v(xcore.gate)/v(xcore.ota))
  let pass_ratio = mag(v(vout)/v(xcore.gate))
  meas ac ota_gain find ota_ratio at=5e6
  meas ac buffer_gain find buffer_ratio at=5e6
  meas ac pass_gain find pass_ratio at=5e6
  echo "ota_gain_$il = $&ota_gain"
  echo "buffer_gain_$il = $&buffer_gain"
  echo "pass_gain_$il = $&pass_gain"
  let pm = 180 + phfu - 360*floor((360 + phfu)/360)
  let fu_mhz = fu/1e6
  echo "fu_mhz_$il = $&fu_mhz"
  echo "pm_deg_$il = $&pm"
  * a failed meas keeps its old value, so both are cleared for the next load
  let fu = 0
  let phfu = 0
end
.endc
.end
