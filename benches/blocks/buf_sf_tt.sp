buffer in the analog loop: gate range, gate pole against the crossover, light-load crossover and psrr, tt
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
vsup sup 0 dc {vdd} ac 0
rsup sup vin 0.5

* vref through its source resistance and the ota's own filter
vref vrefs 0 0.3
rsrc vrefs vref 10k
xrota vref ref 0 rppd w=2e-6 l=38e-6 b=0 m=1
xcota ref 0 cap_cmim w=115e-6 l=115e-6 m=1

* loop opened at fb by a series source, the ota input is a gate
xbias vin 0 vbn vbp bias
xcore vin 0 ref fbx vout vbp ldo_core
vinj fbx fb dc 0 ac 0
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 {iload}

* output hold for the gate reach, open unless rhold is lowered
vhold hold 0 dc {vdd-0.2}
rhold vout hold 1e12

.control
* closed loop at each load
foreach il 0.2m 1m 2m
  alterparam iload=$il
  reset
  op
  let vout_v = v(vout)
  let gate_v = v(xcore.gate)
  let headroom_mv = 1000*(v(vin) - v(xcore.gate))
  let ipass_ma = 1000*@n.xcore.xpass.xm1.nsg13_lv_pmos[ids]
  echo "vout_v_$il = $&vout_v"
  echo "gate_v_$il = $&gate_v"
  echo "gate_below_vin_mv_$il = $&headroom_mv"
  echo "pass_ma_$il = $&ipass_ma"

  * gate pole is where |v(gate)/v(ota)| falls 3 dB below its 1 kHz value
  alter vinj acmag=1
  ac dec 40 100 2g
  let loop = -v(fb)/v(fbx)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let buf_db = db(v(xcore.gate)/v(xcore.ota))
  meas ac fu when loop_db=0
  meas ac phase_fu find loop_deg at=fu
  meas ac buf_1k find buf_db at=1k
  let buf_3db = buf_1k - 3
  meas ac fgate when buf_db=buf_3db fall=1
  let fu_mhz = fu/1e6
  let pm_deg = 180 + phase_fu
  let fgate_mhz = fgate/1e6
  let gate_ratio = fgate/fu
  echo "fu_mhz_$il = $&fu_mhz"
  echo "pm_deg_$il = $&pm_deg"
  echo "gate_pole_mhz_$il = $&fgate_mhz"
  echo "gate_pole_ratio_$il = $&gate_ratio"
end

* psrr at 1.1 V and 1 mA, loop closed
alterparam iload=1m
reset
alter vsup dc=1.1
alter vsup acmag=1
ac dec 10 1k 100k
let psrr = -db(v(vout))
meas ac psrr_10k find psrr at=10k
echo "psrr_db = $&psrr_10k"

* gate reach with vout held, ota input driven 50 mV past ref either way
alterparam iload=0
reset
alter rhold=1m
op
let drive = 0.25 - v(fb)
alter vinj dc=$&drive
op
let floor_v = v(xcore.gate)
let pass_max_ma = 1000*@n.xcore.xpass.xm1.nsg13_lv_pmos[ids]
echo "gate_floor_v = $&floor_v"
echo "pass_max_ma_vsd_0v2 = $&pass_max_ma"

alter vhold dc=0.9
alter vinj dc=0
op
let drive = 0.35 - v(fb)
alter vinj dc=$&drive
op
let top_mv = 1000*(v(vin) - v(xcore.gate))
let pass_min_ua = 1e6*@n.xcore.xpass.xm1.nsg13_lv_pmos[ids]
echo "gate_top_below_vin_mv = $&top_mv"
echo "pass_min_ua_vout_0v9 = $&pass_min_ua"
.endc
.end
