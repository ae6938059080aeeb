hybrid LDO start-up: VIN ramped from 0 V in 1 us, reset released at 90% of VIN
.include common/signals.spice
.include common/override.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* the run resolves a start-up of up to 1.4 us after VIN reaches 90 %, with 200 ns left to show that
* the bias has stopped moving; a slower one never settles inside it, so the row fails
.param clock_delay=2n ramp=1u t_end=2.5u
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
