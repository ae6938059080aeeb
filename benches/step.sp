hybrid LDO step: 0.2 to 2 mA load steps at four clock phases, and 2 to 0.2 mA steps
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* four up steps 2.5 ns apart in clock phase from the settled state at 0.2 mA, each followed 100 ns
* later by a down step while the array may still carry load and 400 ns of recovery, then an up step
* whose 700 ns dwell at 2 mA ends in a down step from the settled state
.param clock_delay=2n before=50n window=90n settle=200n dwell=100n
.param up0={clock_delay+150n} up1={clock_delay+652.5n} up2={clock_delay+1155n} up3={clock_delay+1657.5n}
.param down0={up0+dwell} down1={up1+dwell} down2={up2+dwell} down3={up3+dwell}
.param up_long={clock_delay+2160n} down_long={up_long+700n} t_end={down_long+window+10n}
.csparam clock_delay={clock_delay} before={before} window={window} settle={settle}
.csparam up0={up0} up1={up1} up2={up2} up3={up3} down0={down0} down1={down1} down2={down2} down3={down3}
.csparam up_long={up_long} down_long={down_long} t_end={t_end}
iload vout 0 pwl(0 0.2m {up0} 0.2m {up0+1n} 2m {down0} 2m {down0+1n} 0.2m {up1} 0.2m {up1+1n} 2m {down1} 2m {down1+1n} 0.2m
+ {up2} 0.2m {up2+1n} 2m {down2} 2m {down2+1n} 0.2m {up3} 0.2m {up3+1n} 2m {down3} 2m {down3+1n} 0.2m {up_long} 0.2m {up_long+1n} 2m {down_long} 2m {down_long+1n} 0.2m)

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark before $&before
echo mark window $&window
echo mark settle $&settle
echo mark up0 $&up0
echo mark up1 $&up1
echo mark up2 $&up2
echo mark up3 $&up3
echo mark down0 $&down0
echo mark down1 $&down1
echo mark down2 $&down2
echo mark down3 $&down3
echo mark up_long $&up_long
echo mark down_long $&down_long
echo mark t_end $&t_end
set wr_singlescale
set wr_vecnames
wrdata step.data v(vout) v(flag_lo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
