hybrid LDO short step: two 0.2 to 2 mA load steps at two clock phases, each followed by a down step, then the low trip level
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* the mismatch samples run this shorter sequence from the settled state at 0.2 mA, at the phases of
* the step bench's first two steps
.param clock_delay=2n before=50n window=90n dwell=100n
.param up0={clock_delay+150n} up1={clock_delay+452.5n}
.param down0={up0+dwell} down1={up1+dwell}
.csparam clock_delay={clock_delay} before={before} window={window}
.csparam up0={up0} up1={up1} down0={down0} down1={down1}
iload vout 0 pwl(0 0.2m {up0} 0.2m {up0+1n} 2m {down0} 2m {down0+1n} 0.2m {up1} 0.2m {up1+1n} 2m {down1} 2m {down1+1n} 0.2m)

* the sample's own low trip level: once the steps are over, a source joined through a conductance
* that rises to 2 S over 20 ns takes VOUT to 0.86 V and then down through 0.84 V at 0.1 mV/ns
.param join={down1+window+10n} ramp={join+40n} ramp_end={ramp+350n} t_end={ramp_end+20n}
.csparam ramp={ramp} ramp_end={ramp_end} t_end={t_end}
vforce force 0 pwl(0 0.9 {join+20n} 0.9 {ramp} 0.86 {ramp_end} 0.825)
vjoin joined 0 pwl(0 0 {join} 0 {join+20n} 2)
bforce vout force i=v(joined)*(v(vout)-v(force))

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
echo mark ramp $&ramp
echo mark ramp_end $&ramp_end
set wr_singlescale
set wr_vecnames
wrdata step_short.data v(vout) v(flag_lo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
