hybrid LDO output noise: .noise estimate at 1 mA, array code frozen at 0, 10 Hz to 100 kHz
.include common/supply.spice
.include common/signals.spice
.include common/analog.spice
.include common/probe.spice
.param clock_delay=2n load=1m
.csparam load_now={load} code_now={code}
vjoin fb_tap fb_in 0
iload vout 0 {load}

* the figure is printed first and the check after it, since the noise analysis must start from a
* fresh operating point; a failed check voids the run all the same
.control
alter @vsupply[acmag]=1
noise v(vout) vsupply dec 20 10 100k 1
let noise_uvrms = onoise_total*1e6
print noise_uvrms
* each device's density for the shares by block
setplot noise1
set filetype=ascii
write noise1.raw
setplot noise2
.include common/opcheck.spice
.endc
