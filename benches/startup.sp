hybrid LDO start-up: VIN ramped from 0 V in 1 us, reset released at 90% of VIN
.include common/signals.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* start-ups took 0 and 0.133 us after VIN reached 90 % at slow_cold and fast_hot (commit f25eea3,
* extracted core), so the run resolves one of up to 0.7 us, with 200 ns left to show that the bias
* has stopped moving; a slower one never settles inside it, so the row fails. At fast_hot the bias
* still creeps, and an end before 1.8 us moves the figure by more than 2 ns
.param clock_delay=2n ramp=1u t_end=1.8u
.csparam clock_delay={clock_delay}
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 0.5
vreset reset 0 pwl(0 0 {0.9*ramp} 0 {0.9*ramp+100p} {vdd})
rreset reset rst_n 1k

* a light load that stays passive while the supply is low
rload vout 0 4.5k

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vin) v(vout) v(xdut.xanalog.vbn)
.endc
