hybrid LDO untrimmed DC error: 0.2 and 2 mA from the operating point, clock running, code 0, averaged over three clock periods
.include common/supply.spice
.include common/signals.spice
.include common/analog.spice
.param clock_delay=2n load=0.2m
vjoin fb_tap fb_in 0
iload vout 0 {load}

* the project's tolerance, not analog.spice's 1e-4: each load starts settled from its own operating
* point, and the figures of commit f25eea3 (slow_hot, 1.1 V, sample 1) agree within 0.1 uV at a
* third of the CPU time. A single run with a load step would need about 500 ns after the step for
* the OTA's R-C branch to settle within 0.1 mV, and so costs more than two operating points
.option reltol=5e-4

.control
foreach load_value 0.2m 2m
  alterparam load = $load_value
  reset
  tran 1n 50n
  meas tran vout_settled avg v(vout) from=20n to=50n
  meas tran vout_first avg v(vout) from=20n to=30n
  meas tran vout_last avg v(vout) from=40n to=50n
  meas tran flag_lo_max max v(flag_lo_in) from=20n to=50n
  meas tran flag_hi_max max v(flag_hi_in) from=20n to=50n
  let vout_drift_mv = (vout_last - vout_first)*1e3
  let vdd_now = v(supply)[0]
  echo mark load $load_value drift $&vout_drift_mv flags $&flag_lo_max $&flag_hi_max

  * a window in which VOUT moves or a comparator flips gives no figure
  if abs(vout_drift_mv) > 0.1
    echo Error: VOUT moves $&vout_drift_mv mV over the window at $load_value
  else
    if (flag_lo_max > vdd_now/2) | (flag_hi_max > vdd_now/2)
      echo Error: a flag is set in the window at $load_value
    else
      let vout_error_mv = (vout_settled - 0.9)*1e3
      print vout_error_mv
    end
  end
end
.endc
