hybrid LDO ripple: 2 us at 1 mA from the code-zero operating point
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* code zero at 1 mA is the settled state by design. The window still opens 375 ns after the reset:
* the comparators' first decisions put a charge on the ota's reference filter (15 kohm with 20 pf),
* which lifted VOUT by 3.9 uV and had left 0.9 uV after 400 ns at tt, while the r-c branch had
* settled after 200 ns (doc/notes/ripple-window-reference-filter.md)
.param clock_delay=2n window_start={clock_delay+2*period+5*75n} window_stop={window_start+2u}
.csparam clock_delay={clock_delay} window_start={window_start} window_stop={window_stop}
iload vout 0 1m

.tran 1n {window_stop}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark window_start $&window_start
echo mark window_stop $&window_stop
set wr_singlescale
set wr_vecnames
wrdata ripple.data v(vout) v(flag_lo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
