hybrid LDO PSRR at 10 kHz, 1 mA, array code frozen at 0
.include common/supply.spice
.include common/signals.spice
.include common/analog.spice
.include common/probe.spice
.param clock_delay=2n load=1m
.csparam load_now={load} code_now={code}
iload vout 0 {load}

* closed through a short inductor for the figure; opened (1 GH, 1 F to the injection source) for the
* gate's tracking of VIN and the open-loop injection, as the stability bench opens it
lbreak fb_tap fb_in 1e-12
cinject fb_in injection 1e-18
vinject injection 0 0

* the figure is printed first and the check after it, as in the noise bench
.control
alter @vsupply[acmag]=1
ac dec 10 1k 100k
meas ac vout_gain find vdb(vout) at=10k
let psrr_db = -vout_gain
print psrr_db
* the curve comes from a second, wider sweep, so the figure keeps its own points
ac dec 20 10 100meg
let psrr_curve_db = -vdb(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr.data psrr_curve_db

* open loop: the pass gate should move with VIN, so that VIN ripple does not reach VSG
alter lbreak = 1e9
alter cinject = 1
ac lin 1 10k 10k
let gate_follow = real(v(xdut.xcore.gate)/v(vin))
let injection_db = vdb(vout)
print gate_follow injection_db
alter lbreak = 1e-12
alter cinject = 1e-18
.include common/opcheck.spice
.endc
