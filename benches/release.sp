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

* code 28 runs its release down to zero and 300 ns beyond, for the code_max window. The corner is
* told by its supply: code 28 reached zero 3.06, 2.56 and 2.12 us after the release at slow_cold, tt
* and fast_hot in the clean-clone run of commit 664492f, so the runs end 3.5, 3.1 and 2.6 us after it,
* a unit or more after the window closes. Code 40, and code 28 with to_zero=0 for the mismatch
* samples, stop once the high-flag phase and the analog loop's take-over are over, 2.0 and 0.7 us
* after the release (code 40 steps down one unit every 50 ns for about 1 us)
.param to_zero={code == 28}
.param after={to_zero ? (vdd < 1.15 ? 3.5u : vdd < 1.26 ? 3.1u : 2.6u) : code == 40 ? 2.0u : 0.7u} zero_window={to_zero ? 300n : 0} t_end={release+after}
.csparam clock_delay={clock_delay} code={code} load_on={load_on} release={release} zero_window={zero_window} t_end={t_end}

voverride override_level 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
roverride override_level override 1k

* dc 1m gives the post the analog loop's own operating point at the load, the state that the release
* returns to; the transient starts from the pwl's zero, since no unit is on before load_on
iload vout 0 dc 1m pwl(0 0 {load_on} 0 {load_on+1n} 1m)

* frozen-code operating points at 1 mA by corner (benches/common/analog.spice with frozen.spice, as
* the noise bench's check prints them), so that the force starts near its own settled state and the
* ota starts on its clamp. slow_cold and slow_hot share their supply, and hot marks the latter
.param hot=0
.param held_vout={code == 40 ? (vdd < 1.15 ? (hot ? 0.967 : 0.989) : vdd < 1.26 ? 1.106 : 1.240) : (vdd < 1.15 ? (hot ? 0.898 : 0.906) : vdd < 1.26 ? 1.041 : 1.197)}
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
