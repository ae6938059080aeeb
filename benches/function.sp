hybrid LDO function: 0.2, 2 and 0.2 mA load sequence with both loops running
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* load sequence with 1 ns edges from the settled state at 0.2 mA; each level is read over its last
* 100 ns, 500 ns after its edge, since a specified step leaves the array at zero
.param clock_delay=2n t_up=300n t_down=900n t_end=1500n settle=100n
.csparam clock_delay={clock_delay} t_up={t_up} t_down={t_down} t_end={t_end} settle={settle}
iload vout 0 pwl(0 0.2m {t_up} 0.2m {t_up+1n} 2m {t_down} 2m {t_down+1n} 0.2m)

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark t_up $&t_up
echo mark t_down $&t_down
echo mark t_end $&t_end
echo mark settle $&settle
set wr_singlescale
set wr_vecnames
wrdata function.data v(vout) v(vin) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(flag_lo) v(flag_hi)
.endc
