hybrid LDO ripple: 1 mA after a forced code above the load is released
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* 28 units carry more than 1 mA at every corner (36 uA each at slow_cold), so the release starts
* from a state that can hunt; the window opens after the slowest release (hold, then 28 units at
* 110 ns each) and five recovery time constants of the ota's r-c branch
.param clock_delay=2n code=28 release=150n window_start=3.7u window_stop=5.7u
.csparam clock_delay={clock_delay} release={release} window_start={window_start} window_stop={window_stop}
voverride override_level 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
roverride override_level override 1k
iload vout 0 1m

.tran 1n {window_stop}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark release $&release
echo mark window_start $&window_start
echo mark window_stop $&window_stop
set wr_singlescale
set wr_vecnames
wrdata ripple.data v(vout) v(flag_lo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
