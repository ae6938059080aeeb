hybrid LDO flags: VOUT forced slowly through each threshold, flags read on the pins
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* 0.1 mV/ns through 0.84 V and then through 0.96 V, 1 mV per clock period
.param clock_delay=2n low_ramp=200n high_ramp=800n t_end=1200n
.csparam clock_delay={clock_delay} low_ramp={low_ramp} high_ramp={high_ramp} t_end={t_end}
vforce force 0 pwl(0 0.82 {low_ramp} 0.82 {low_ramp+400n} 0.86 {low_ramp+450n} 0.94 {high_ramp} 0.94 {high_ramp+400n} 0.98)
rforce force vout 0.5

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark low_ramp $&low_ramp
echo mark high_ramp $&high_ramp
echo mark t_end $&t_end
set wr_singlescale
set wr_vecnames
wrdata flags.data v(vout) v(flag_lo) v(flag_hi) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.endc
