bias start-up from zero current, supply ramped in 1 us and in 100 us, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/sub/bias.spice
.param vdd=1.2 ramp=1u
.temp 27
.option method=gear reltol=1e-4

* supply ramp, the bias loaded by an nmos and a pmos unit, each on its own ammeter
vsup vin 0 pwl(0 0 {ramp} {vdd})
xbias vin 0 vbn vbp bias
vsink vin sink 0
xsink sink vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsource source 0 0
xsource source vbp vin vin sg13_lv_pmos w=4u l=2u ng=1

* the start-up time runs from VIN at 90 % to both unit copies within 10 % of their final value;
* a bias that stays off leaves both copies near zero, and the final values say so
.control
foreach ramp_value 1u 100u
  alterparam ramp = $ramp_value
  reset
  let t_end = 2*$ramp_value + 2u
  tran 1n $&t_end
  let sink_ua = i(vsink)*1e6
  let source_ua = i(vsource)*1e6
  meas tran sink_end find sink_ua at=$&t_end
  meas tran source_end find source_ua at=$&t_end
  let sink_low = 0.9*sink_end
  let source_low = 0.9*source_end
  let supply_90 = 0.9*v(vin)[length(v(vin))-1]
  meas tran t_supply when v(vin)=$&supply_90 rise=1
  meas tran t_sink when sink_ua=$&sink_low rise=last
  meas tran t_source when source_ua=$&source_low rise=last
  let start_us = (max(t_sink, t_source) - t_supply)*1e6
  echo "sink_ua_$ramp_value = $&sink_end"
  echo "source_ua_$ramp_value = $&source_end"
  echo "start_us_$ramp_value = $&start_us"
end
.endc
.end
