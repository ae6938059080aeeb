hybrid LDO release: a forced code held at 1 mA until VOUT has settled, then handed to the controller
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/code.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* the forced code loads at the fifth falling clock edge, after the reset and its synchroniser, and
* the load comes on with it. The units reach their current about 70 ns later, as the drivers' replica
* level recovers from their load, so override falls 400 ns later, 2 ns after a rising edge so that
* the next falling edge is the controller's first
.param clock_delay=2n code=28 load_on={clock_delay+4.5*period} release={clock_delay+45*period+2n}

* code 28 runs its release down to zero and 300 ns beyond at tt alone, for the code_max window. It
* reached zero 2.56 us after the release in the clean-clone run of commit 664492f, so the run ends
* 3.1 us after it, a unit or more after the window closes.

* every other run stops once the analog loop has taken over, which the post checks. VOUT was lowest
* 0.32 and 0.75 us after the release of code 28 at slow_cold and fast_hot, and 1.21 to 1.42 us
* after that of code 40 at every corner (extracted core, commit 1119618 with the held levels below).
* At slow_hot code 28 sits just below the load, and VOUT first passes its settled value in a
* released unit's dip 1.2 us after the release
.param hot=0
.param to_zero={code == 28 && abs(vdd - 1.2) < 0.05}
.param after28={vdd < 1.15 ? (hot ? 1.6u : 0.7u) : vdd < 1.26 ? 0.7u : 1.0u}
.param after={to_zero ? 3.1u : code == 40 ? 1.7u : after28}
.param zero_window={to_zero ? 300n : 0} t_end={release+after}
.csparam clock_delay={clock_delay} code={code} load_on={load_on} release={release} zero_window={zero_window} t_end={t_end}

voverride override_level 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
roverride override_level override 1k

* dc 1m gives the post the analog loop's own operating point at the load, the state that the release
* returns to; the transient starts from the pwl's zero, since no unit is on before load_on
iload vout 0 dc 1m pwl(0 0 {load_on} 0 {load_on+1n} 1m)

* frozen-code operating points at 1 mA by corner (commit aa81bf6, benches/common/analog.spice with frozen.spice, as
* the noise bench's check prints them), so that the force starts near its own settled state and the
* ota starts on its clamp. slow_cold and slow_hot share their supply, and hot marks the latter
.param held_vout={code == 40 ? (vdd < 1.15 ? (hot ? 0.967 : 0.989) : vdd < 1.26 ? 1.106 : 1.239) : (vdd < 1.15 ? (hot ? 0.903 : 0.930) : vdd < 1.26 ? 1.050 : 1.182)}
.ic v(vout)={held_vout}

.control
if (code <> 28) & (code <> 40)
  echo Error: the held VOUT is tabled for codes 28 and 40 only
end

* the temperature reaches the control block only
if $temp > 50
  alterparam hot=1
  reset
end

tran 1n $&t_end
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark code $&code
echo mark load_on $&load_on
echo mark release $&release
echo mark zero_window $&zero_window
echo mark t_end $&t_end
set wr_singlescale
set wr_vecnames
wrdata release.data v(vout) v(flag_lo) v(flag_hi) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)

.endc
