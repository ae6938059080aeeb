model characterisation: the blocks of both loops at one corner
.include header.spice
.include cells.spice

vsupply vin 0 {vdd}
vreference ref 0 0.3
xbias vin 0 vbn vbp bias

* core with its loop closed through the ladder at dc, opened at fb for ac, vout held by a large cap
.param iload=1m
xcore vin 0 ref fb_core core_out vbp ldo_core
vpass core_out vout 0
xladder vout 0 fb_ladder tlo thi ladder
lopen fb_ladder fb_core 1e9
cinject fb_core inject 1
vinject inject 0 dc 0 ac 1
chold vout 0 1
iload vout 0 {iload}

* core with vout forced and fb swept: the static curve of the ota and the pass device
.param vforced=0.9
xstatic vin 0 ref fb_static static_out vbp ldo_core
vstatic fb_static 0 0.3
vforced static_out 0 {vforced}

* ladder alone, driven at vout
xdivider divider_in 0 fb_divider tlo_divider thi_divider ladder
vdivider divider_in 0 dc 0.9 ac 1

* output bank with the ladder
xbank bank 0 cap_out
xbank_ladder bank 0 bank_fb bank_tlo bank_thi ladder
vbank bank 0 dc 0.9 ac 1

* one array unit enabled, with its replica bias
xreplica vin 0 vbp unit_out vlow array_bias
xunit vin 0 vin unit_pin vlow array_unit
vunit_current unit_pin unit_out 0
vunit unit_out 0 0.9

* comparator preamplifier with its clock low
xcomparator_idle vin 0 idle_plus idle_minus 0 idle_q idle_qb cmp_sa
vidle_plus idle_plus 0 dc 0.3 ac 1
vidle_minus idle_minus 0 0.3

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* loop harness at each load
foreach load 0.05m 0.2m 0.5m 1m 2m 3m
  alterparam iload=$load
  reset
  op
  let op_vout = v(vout)
  let op_ota = v(xcore.ota)
  let op_pass = i(vpass)
  let op_fb = v(fb_ladder)
  echo "op $load $&op_vout $&op_ota $&op_pass $&op_fb"
  ac dec 20 1k 3g
  let h_ota = v(xcore.ota)/v(fb_core)
  let h_pass = i(vpass)/v(xcore.ota)
  wrdata ac_$load real(h_ota) imag(h_ota) real(h_pass) imag(h_pass)
  destroy all
end

* static curves at two output levels
foreach level 0.9 0.84
  alterparam vforced=$level
  reset
  dc vstatic 0.27 0.33 50u
  let pass = i(vforced)
  wrdata static_$level v(xstatic.ota) pass
  destroy all
end

* ladder transfer and output bank
op
ac dec 20 1k 3g
let ladder_fb = v(fb_divider)/v(divider_in)
let ladder_lo = v(tlo_divider)/v(divider_in)
let ladder_hi = v(thi_divider)/v(divider_in)
let bank_c = -imag(i(vbank))/(2*pi*frequency)
wrdata ladder.data real(ladder_fb) imag(ladder_fb) real(ladder_lo) real(ladder_hi) bank_c
destroy all

* unit current against vout, enabled
dc vunit 0.6 1.4 5m
wrdata unit_dc.data i(vunit_current)
destroy all

* comparator preamplifier noise with its clock low
noise v(xcomparator_idle.pa, xcomparator_idle.pb) vidle_plus dec 20 1k 10g
setplot noise1
wrdata noise.data onoise_spectrum inoise_spectrum
setplot noise2
echo "noise $&inoise_total $&onoise_total"
.endc
.end
