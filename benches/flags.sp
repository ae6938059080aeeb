hybrid LDO flags: VOUT forced slowly from inside the band out through each threshold, flags read on the pins
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* each ramp starts 20 mV inside the band and runs outward at 0.1 mV/ns, 1 mV a clock period, to 15 mV
* beyond its threshold. Between them VOUT jumps to 0.98 V while the code is still held after the
* low flag's steps, so that the high flag halves it, and then waits at 0.94 V until the hold has run
* out and the release has begun, so that the high ramp's flag steps the code down unit by unit
.param clock_delay=2n low_ramp=150n low_ramp_end=500n high_ramp=720n high_ramp_end=1070n t_end=1120n
.csparam clock_delay={clock_delay} low_ramp={low_ramp} low_ramp_end={low_ramp_end} high_ramp={high_ramp}
.csparam high_ramp_end={high_ramp_end} t_end={t_end}
vforce force 0 pwl(0 0.86 {low_ramp} 0.86 {low_ramp_end} 0.825 {low_ramp_end+20n} 0.98 {low_ramp_end+70n} 0.98
+ {low_ramp_end+90n} 0.94 {high_ramp} 0.94 {high_ramp_end} 0.975)
rforce force vout 0.5

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark low_ramp $&low_ramp
echo mark low_ramp_end $&low_ramp_end
echo mark high_ramp $&high_ramp
echo mark high_ramp_end $&high_ramp_end
echo mark t_end $&t_end
set wr_singlescale
set wr_vecnames
wrdata flags.data v(vout) v(flag_lo) v(flag_hi) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
