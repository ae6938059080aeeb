comparator decision delay, supply current, input capacitance and kickback at 1 mV overdrive, fast_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../../build/xschem/sub/cmp_sa.spice
.include ../../build/xschem/sub/clk_buf.spice
.param vdd=1.32 vref=0.3 od=1m
.temp 85
.option method=gear reltol=1e-4

* supplies
vin vin 0 {vdd}
vina vina 0 {vdd}
vinb vinb 0 {vdd}

* clock pad, 50 ohm and 100 ps edges
vclk pad 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rpad pad clkpad 50
xbuf vin 0 clkpad clk clk_buf

* controller clock input stand-in
xcp clkc clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1
xcn clkc clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* ladder taps, 44 kohm thevenin with 1 pF
vtapa tapa 0 {vref+od}
rtapa tapa inpa 44k
xcta inpa 0 cap_cmim w=25.8u l=25.8u
vtapb tapb 0 {vref-od}
rtapb tapb inpb 44k
xctb inpb 0 cap_cmim w=25.8u l=25.8u

* reference filter, 10 kohm and 2 pF shared by both comparators
vref vrefs 0 {vref}
rref vrefs ref 10k
xcr ref 0 cap_cmim w=36.5u l=36.5u

* comparators, latches start in the opposite state
xa vina 0 inpa ref clk qa qba cmp_sa
xb vinb 0 inpb ref clk qb qbb cmp_sa
.ic v(qa)=0 v(qba)={vdd} v(qb)={vdd} v(qbb)=0

* input capacitance, one input driven alone with the clock held low
vinc vinc 0 {vdd}
vcinp cinp 0 dc {vref} ac 1
vcinn cinn 0 {vref}
xc vinc 0 cinp cinn 0 qc qbc cmp_sa

* controller load on the outputs
cqa qa 0 3f
cqba qba 0 3f
cqb qb 0 3f
cqbb qbb 0 3f

.tran 10p 300n

.control
run

* decision on the first edge
meas tran t_rise trig v(clk) val=0.66 rise=1 targ v(qa) val=0.66 rise=1
meas tran t_fall trig v(clk) val=0.66 rise=1 targ v(qb) val=0.66 fall=1
meas tran t_buf trig v(pad) val=0.66 rise=1 targ v(clk) val=0.66 rise=1

* supply current over ten settled cycles
meas tran i_cmp avg i(vina) from=200n to=300n
meas tran i_buf avg i(vin) from=200n to=300n

* kickback over one settled cycle
meas tran tap_max max v(inpa) from=290n to=300n
meas tran tap_min min v(inpa) from=290n to=300n
meas tran ref_max max v(ref) from=290n to=300n
meas tran ref_min min v(ref) from=290n to=300n
meas tran qa_end find v(qa) at=299n
meas tran qb_end find v(qb) at=299n

let t_rise_ps = t_rise * 1e12
let t_fall_ps = t_fall * 1e12
let t_buf_ps = t_buf * 1e12
let i_cmp_ua = -i_cmp * 1e6
let i_buf_ua = -i_buf * 1e6
let kick_tap_mv = (tap_max - tap_min) * 1e3
let kick_ref_mv = (ref_max - ref_min) * 1e3
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "t_buf_ps = $&t_buf_ps"
let t_decide_ps = t_fall_ps
if t_rise_ps > t_fall_ps
  let t_decide_ps = t_rise_ps
end
echo "t_decide_ps = $&t_decide_ps"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "kick_tap_mv = $&kick_tap_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "qa_end = $&qa_end"
echo "qb_end = $&qb_end"

* small-signal input capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_in_ff = -imag(i(vcinp)) / (2 * pi * 1e6) * 1e15

echo "c_in_ff = $&c_in_ff"
.endc
.end
