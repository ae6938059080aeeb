hybrid LDO untrimmed DC error: 0.2 and 2 mA from the operating point, clock running, code 0, averaged over six clock periods
.include common/supply.spice
.include common/signals.spice
.include common/analog.spice
.param clock_delay=2n load=0.2m
vjoin fb_tap fb_in 0
iload vout 0 {load}

.control
foreach load_value 0.2m 2m
  alterparam load = $load_value
  reset
  * a 0.5 ns step ceiling: one mismatch sample at slow_cold and 1.32 V stopped at 62 ns with
  * 'trouble with node vin' without it
  tran 1n 120n 0 0.5n
  meas tran vout_settled avg v(vout) from=60n to=120n
  let vout_error_mv = (vout_settled - 0.9)*1e3
  let last = length(v(vout)) - 1
  let flag_lo_end = v(flag_lo_in)[last]
  let flag_hi_end = v(flag_hi_in)[last]
  echo mark load $load_value flags $&flag_lo_end $&flag_hi_end
  print vout_error_mv
end
.endc
