hybrid LDO short step: two 0.2 to 2 mA load steps at two clock phases, each followed by a down step
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* the mismatch samples run this shorter sequence; the phases are those of the step bench's first two
.param clock_delay=2n before=50n window=90n dwell=100n
.param up0={clock_delay+500n} up1={clock_delay+802.5n}
.param down0={up0+dwell} down1={up1+dwell} t_end={down1+200n}
.csparam clock_delay={clock_delay} before={before} window={window}
.csparam up0={up0} up1={up1} down0={down0} down1={down1}
iload vout 0 pwl(0 0.2m {up0} 0.2m {up0+1n} 2m {down0} 2m {down0+1n} 0.2m {up1} 0.2m {up1+1n} 2m {down1} 2m {down1+1n} 0.2m)

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark before $&before
echo mark window $&window
echo mark up0 $&up0
echo mark up1 $&up1
echo mark down0 $&down0
echo mark down1 $&down1
set wr_singlescale
set wr_vecnames
wrdata step_short.data v(vout) v(flag_lo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
