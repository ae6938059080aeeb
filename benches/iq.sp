hybrid LDO quiescent current: no load, clock running, controller as transistors, from the operating point
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../build/ctrl/ldo_ctrl_routed.spice

* the operating point has the clock low and the controller in reset; the average is taken over
* whole clock periods once the reset synchroniser has let go
.param clock_delay=2n window_start={clock_delay+4*period} window_stop={window_start+2*period}
.csparam clock_delay={clock_delay} window_start={window_start} window_stop={window_stop}

* KLU finds the operating point of the controller's kit cells in 38 s against 54 s, and runs the
* transient 1.5 times as fast, with the same current to five digits. The first Newton attempt from
* zero fails at every corner, and with the budget's sources in place it once settled on a false
* point where the controller returned 237 uA to VIN, so the operating point begins with gmin stepping
.option klu noopiter
.tran 1n {window_stop}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark window_start $&window_start
echo mark window_stop $&window_stop
set wr_singlescale
set wr_vecnames
wrdata iq.data i(vsupply) v(vout) v(flag_lo) v(flag_hi) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
