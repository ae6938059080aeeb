* operating point check of a frozen code: clock running, VOUT within 30 mV of 0.9 V, both flags
* clear, and the pass device carrying at least 0.1 mA (the load and the ladder less the array units,
* each unit as the probe unit carries it at 0.9 V)
tran 1n 150n
meas tran vout_op avg v(vout) from=100n to=150n
let last = length(v(vout)) - 1
let vdd_now = v(supply)[last]
* both ladder strings, 103 kohm and 403 kohm, in parallel
let ladder_ohms = 82k
let unit_current = abs(i(vprobe_out)[last])
let pass_current = load_now + v(vout)[last]/ladder_ohms - code_now*unit_current
let flag_lo_op = v(flag_lo_in)[last]
let flag_hi_op = v(flag_hi_in)[last]
echo check code $&code_now load $&load_now vout $&vout_op pass $&pass_current unit $&unit_current
if abs(vout_op - 0.9) > 0.03
  echo Error: operating point check: VOUT is not within 30 mV of 0.9 V
end
if pass_current < 0.1m
  echo Error: operating point check: the pass device carries under 0.1 mA
end
if flag_lo_op > vdd_now/2
  echo Error: operating point check: the low flag is set
end
if flag_hi_op > vdd_now/2
  echo Error: operating point check: the high flag is set
end
