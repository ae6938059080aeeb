comparator offset spread, fixed-seed mismatch, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/sub/cmp_sa.spice
.include ../../build/xschem/sub/clk_buf.spice
.param vdd=1.2 vref=0.3
.temp 27
.option method=gear reltol=1e-4 seed=11

vin vin 0 {vdd}
vclk pad 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rpad pad clkpad 50
xbuf vin 0 clkpad clk clk_buf

* inn ramps 0.1 mV a cycle through the same 44 kohm and 1 pF as inp
vp ps 0 {vref}
vn ns 0 pwl(0 {vref-5m} 20n {vref-5m} 1020n {vref+5m})

* comparators
rp0 ps inp0 44k
xcp0 inp0 0 cap_cmim w=25.8u l=25.8u
rn0 ns inn0 44k
xcn0 inn0 0 cap_cmim w=25.8u l=25.8u
x0 vin 0 inp0 inn0 clk q0 qb0 cmp_sa
cq0 q0 0 3f
cqb0 qb0 0 3f
rp1 ps inp1 44k
xcp1 inp1 0 cap_cmim w=25.8u l=25.8u
rn1 ns inn1 44k
xcn1 inn1 0 cap_cmim w=25.8u l=25.8u
x1 vin 0 inp1 inn1 clk q1 qb1 cmp_sa
cq1 q1 0 3f
cqb1 qb1 0 3f
rp2 ps inp2 44k
xcp2 inp2 0 cap_cmim w=25.8u l=25.8u
rn2 ns inn2 44k
xcn2 inn2 0 cap_cmim w=25.8u l=25.8u
x2 vin 0 inp2 inn2 clk q2 qb2 cmp_sa
cq2 q2 0 3f
cqb2 qb2 0 3f
rp3 ps inp3 44k
xcp3 inp3 0 cap_cmim w=25.8u l=25.8u
rn3 ns inn3 44k
xcn3 inn3 0 cap_cmim w=25.8u l=25.8u
x3 vin 0 inp3 inn3 clk q3 qb3 cmp_sa
cq3 q3 0 3f
cqb3 qb3 0 3f
rp4 ps inp4 44k
xcp4 inp4 0 cap_cmim w=25.8u l=25.8u
rn4 ns inn4 44k
xcn4 inn4 0 cap_cmim w=25.8u l=25.8u
x4 vin 0 inp4 inn4 clk q4 qb4 cmp_sa
cq4 q4 0 3f
cqb4 qb4 0 3f
rp5 ps inp5 44k
xcp5 inp5 0 cap_cmim w=25.8u l=25.8u
rn5 ns inn5 44k
xcn5 inn5 0 cap_cmim w=25.8u l=25.8u
x5 vin 0 inp5 inn5 clk q5 qb5 cmp_sa
cq5 q5 0 3f
cqb5 qb5 0 3f
rp6 ps inp6 44k
xcp6 inp6 0 cap_cmim w=25.8u l=25.8u
rn6 ns inn6 44k
xcn6 inn6 0 cap_cmim w=25.8u l=25.8u
x6 vin 0 inp6 inn6 clk q6 qb6 cmp_sa
cq6 q6 0 3f
cqb6 qb6 0 3f
rp7 ps inp7 44k
xcp7 inp7 0 cap_cmim w=25.8u l=25.8u
rn7 ns inn7 44k
xcn7 inn7 0 cap_cmim w=25.8u l=25.8u
x7 vin 0 inp7 inn7 clk q7 qb7 cmp_sa
cq7 q7 0 3f
cqb7 qb7 0 3f
rp8 ps inp8 44k
xcp8 inp8 0 cap_cmim w=25.8u l=25.8u
rn8 ns inn8 44k
xcn8 inn8 0 cap_cmim w=25.8u l=25.8u
x8 vin 0 inp8 inn8 clk q8 qb8 cmp_sa
cq8 q8 0 3f
cqb8 qb8 0 3f
rp9 ps inp9 44k
xcp9 inp9 0 cap_cmim w=25.8u l=25.8u
rn9 ns inn9 44k
xcn9 inn9 0 cap_cmim w=25.8u l=25.8u
x9 vin 0 inp9 inn9 clk q9 qb9 cmp_sa
cq9 q9 0 3f
cqb9 qb9 0 3f
rp10 ps inp10 44k
xcp10 inp10 0 cap_cmim w=25.8u l=25.8u
rn10 ns inn10 44k
xcn10 inn10 0 cap_cmim w=25.8u l=25.8u
x10 vin 0 inp10 inn10 clk q10 qb10 cmp_sa
cq10 q10 0 3f
cqb10 qb10 0 3f
rp11 ps inp11 44k
xcp11 inp11 0 cap_cmim w=25.8u l=25.8u
rn11 ns inn11 44k
xcn11 inn11 0 cap_cmim w=25.8u l=25.8u
x11 vin 0 inp11 inn11 clk q11 qb11 cmp_sa
cq11 q11 0 3f
cqb11 qb11 0 3f
rp12 ps inp12 44k
xcp12 inp12 0 cap_cmim w=25.8u l=25.8u
rn12 ns inn12 44k
xcn12 inn12 0 cap_cmim w=25.8u l=25.8u
x12 vin 0 inp12 inn12 clk q12 qb12 cmp_sa
cq12 q12 0 3f
cqb12 qb12 0 3f
rp13 ps inp13 44k
xcp13 inp13 0 cap_cmim w=25.8u l=25.8u
rn13 ns inn13 44k
xcn13 inn13 0 cap_cmim w=25.8u l=25.8u
x13 vin 0 inp13 inn13 clk q13 qb13 cmp_sa
cq13 q13 0 3f
cqb13 qb13 0 3f
rp14 ps inp14 44k
xcp14 inp14 0 cap_cmim w=25.8u l=25.8u
rn14 ns inn14 44k
xcn14 inn14 0 cap_cmim w=25.8u l=25.8u
x14 vin 0 inp14 inn14 clk q14 qb14 cmp_sa
cq14 q14 0 3f
cqb14 qb14 0 3f
rp15 ps inp15 44k
xcp15 inp15 0 cap_cmim w=25.8u l=25.8u
rn15 ns inn15 44k
xcn15 inn15 0 cap_cmim w=25.8u l=25.8u
x15 vin 0 inp15 inn15 clk q15 qb15 cmp_sa
cq15 q15 0 3f
cqb15 qb15 0 3f
rp16 ps inp16 44k
xcp16 inp16 0 cap_cmim w=25.8u l=25.8u
rn16 ns inn16 44k
xcn16 inn16 0 cap_cmim w=25.8u l=25.8u
x16 vin 0 inp16 inn16 clk q16 qb16 cmp_sa
cq16 q16 0 3f
cqb16 qb16 0 3f
rp17 ps inp17 44k
xcp17 inp17 0 cap_cmim w=25.8u l=25.8u
rn17 ns inn17 44k
xcn17 inn17 0 cap_cmim w=25.8u l=25.8u
x17 vin 0 inp17 inn17 clk q17 qb17 cmp_sa
cq17 q17 0 3f
cqb17 qb17 0 3f
rp18 ps inp18 44k
xcp18 inp18 0 cap_cmim w=25.8u l=25.8u
rn18 ns inn18 44k
xcn18 inn18 0 cap_cmim w=25.8u l=25.8u
x18 vin 0 inp18 inn18 clk q18 qb18 cmp_sa
cq18 q18 0 3f
cqb18 qb18 0 3f
rp19 ps inp19 44k
xcp19 inp19 0 cap_cmim w=25.8u l=25.8u
rn19 ns inn19 44k
xcn19 inn19 0 cap_cmim w=25.8u l=25.8u
x19 vin 0 inp19 inn19 clk q19 qb19 cmp_sa
cq19 q19 0 3f
cqb19 qb19 0 3f

.tran 20p 1040n

.control
run
let sum = 0
let sum2 = 0
let count = 0
meas tran tq0 when v(q0)=0.6 fall=1 td=25n
if tq0 > 0
  meas tran vt0 find v(inn0) at=tq0
  meas tran vp0 find v(inp0) at=tq0
  let off0 = (vt0 - vp0) * 1e3
  echo "offset_0_mv = $&off0"
  let sum = sum + off0
  let sum2 = sum2 + off0 * off0
  let count = count + 1
end
meas tran tq1 when v(q1)=0.6 fall=1 td=25n
if tq1 > 0
  meas tran vt1 find v(inn1) at=tq1
  meas tran vp1 find v(inp1) at=tq1
  let off1 = (vt1 - vp1) * 1e3
  echo "offset_1_mv = $&off1"
  let sum = sum + off1
  let sum2 = sum2 + off1 * off1
  let count = count + 1
end
meas tran tq2 when v(q2)=0.6 fall=1 td=25n
if tq2 > 0
  meas tran vt2 find v(inn2) at=tq2
  meas tran vp2 find v(inp2) at=tq2
  let off2 = (vt2 - vp2) * 1e3
  echo "offset_2_mv = $&off2"
  let sum = sum + off2
  let sum2 = sum2 + off2 * off2
  let count = count + 1
end
meas tran tq3 when v(q3)=0.6 fall=1 td=25n
if tq3 > 0
  meas tran vt3 find v(inn3) at=tq3
  meas tran vp3 find v(inp3) at=tq3
  let off3 = (vt3 - vp3) * 1e3
  echo "offset_3_mv = $&off3"
  let sum = sum + off3
  let sum2 = sum2 + off3 * off3
  let count = count + 1
end
meas tran tq4 when v(q4)=0.6 fall=1 td=25n
if tq4 > 0
  meas tran vt4 find v(inn4) at=tq4
  meas tran vp4 find v(inp4) at=tq4
  let off4 = (vt4 - vp4) * 1e3
  echo "offset_4_mv = $&off4"
  let sum = sum + off4
  let sum2 = sum2 + off4 * off4
  let count = count + 1
end
meas tran tq5 when v(q5)=0.6 fall=1 td=25n
if tq5 > 0
  meas tran vt5 find v(inn5) at=tq5
  meas tran vp5 find v(inp5) at=tq5
  let off5 = (vt5 - vp5) * 1e3
  echo "offset_5_mv = $&off5"
  let sum = sum + off5
  let sum2 = sum2 + off5 * off5
  let count = count + 1
end
meas tran tq6 when v(q6)=0.6 fall=1 td=25n
if tq6 > 0
  meas tran vt6 find v(inn6) at=tq6
  meas tran vp6 find v(inp6) at=tq6
  let off6 = (vt6 - vp6) * 1e3
  echo "offset_6_mv = $&off6"
  let sum = sum + off6
  let sum2 = sum2 + off6 * off6
  let count = count + 1
end
meas tran tq7 when v(q7)=0.6 fall=1 td=25n
if tq7 > 0
  meas tran vt7 find v(inn7) at=tq7
  meas tran vp7 find v(inp7) at=tq7
  let off7 = (vt7 - vp7) * 1e3
  echo "offset_7_mv = $&off7"
  let sum = sum + off7
  let sum2 = sum2 + off7 * off7
  let count = count + 1
end
meas tran tq8 when v(q8)=0.6 fall=1 td=25n
if tq8 > 0
  meas tran vt8 find v(inn8) at=tq8
  meas tran vp8 find v(inp8) at=tq8
  let off8 = (vt8 - vp8) * 1e3
  echo "offset_8_mv = $&off8"
  let sum = sum + off8
  let sum2 = sum2 + off8 * off8
  let count = count + 1
end
meas tran tq9 when v(q9)=0.6 fall=1 td=25n
if tq9 > 0
  meas tran vt9 find v(inn9) at=tq9
  meas tran vp9 find v(inp9) at=tq9
  let off9 = (vt9 - vp9) * 1e3
  echo "offset_9_mv = $&off9"
  let sum = sum + off9
  let sum2 = sum2 + off9 * off9
  let count = count + 1
end
meas tran tq10 when v(q10)=0.6 fall=1 td=25n
if tq10 > 0
  meas tran vt10 find v(inn10) at=tq10
  meas tran vp10 find v(inp10) at=tq10
  let off10 = (vt10 - vp10) * 1e3
  echo "offset_10_mv = $&off10"
  let sum = sum + off10
  let sum2 = sum2 + off10 * off10
  let count = count + 1
end
meas tran tq11 when v(q11)=0.6 fall=1 td=25n
if tq11 > 0
  meas tran vt11 find v(inn11) at=tq11
  meas tran vp11 find v(inp11) at=tq11
  let off11 = (vt11 - vp11) * 1e3
  echo "offset_11_mv = $&off11"
  let sum = sum + off11
  let sum2 = sum2 + off11 * off11
  let count = count + 1
end
meas tran tq12 when v(q12)=0.6 fall=1 td=25n
if tq12 > 0
  meas tran vt12 find v(inn12) at=tq12
  meas tran vp12 find v(inp12) at=tq12
  let off12 = (vt12 - vp12) * 1e3
  echo "offset_12_mv = $&off12"
  let sum = sum + off12
  let sum2 = sum2 + off12 * off12
  let count = count + 1
end
meas tran tq13 when v(q13)=0.6 fall=1 td=25n
if tq13 > 0
  meas tran vt13 find v(inn13) at=tq13
  meas tran vp13 find v(inp13) at=tq13
  let off13 = (vt13 - vp13) * 1e3
  echo "offset_13_mv = $&off13"
  let sum = sum + off13
  let sum2 = sum2 + off13 * off13
  let count = count + 1
end
meas tran tq14 when v(q14)=0.6 fall=1 td=25n
if tq14 > 0
  meas tran vt14 find v(inn14) at=tq14
  meas tran vp14 find v(inp14) at=tq14
  let off14 = (vt14 - vp14) * 1e3
  echo "offset_14_mv = $&off14"
  let sum = sum + off14
  let sum2 = sum2 + off14 * off14
  let count = count + 1
end
meas tran tq15 when v(q15)=0.6 fall=1 td=25n
if tq15 > 0
  meas tran vt15 find v(inn15) at=tq15
  meas tran vp15 find v(inp15) at=tq15
  let off15 = (vt15 - vp15) * 1e3
  echo "offset_15_mv = $&off15"
  let sum = sum + off15
  let sum2 = sum2 + off15 * off15
  let count = count + 1
end
meas tran tq16 when v(q16)=0.6 fall=1 td=25n
if tq16 > 0
  meas tran vt16 find v(inn16) at=tq16
  meas tran vp16 find v(inp16) at=tq16
  let off16 = (vt16 - vp16) * 1e3
  echo "offset_16_mv = $&off16"
  let sum = sum + off16
  let sum2 = sum2 + off16 * off16
  let count = count + 1
end
meas tran tq17 when v(q17)=0.6 fall=1 td=25n
if tq17 > 0
  meas tran vt17 find v(inn17) at=tq17
  meas tran vp17 find v(inp17) at=tq17
  let off17 = (vt17 - vp17) * 1e3
  echo "offset_17_mv = $&off17"
  let sum = sum + off17
  let sum2 = sum2 + off17 * off17
  let count = count + 1
end
meas tran tq18 when v(q18)=0.6 fall=1 td=25n
if tq18 > 0
  meas tran vt18 find v(inn18) at=tq18
  meas tran vp18 find v(inp18) at=tq18
  let off18 = (vt18 - vp18) * 1e3
  echo "offset_18_mv = $&off18"
  let sum = sum + off18
  let sum2 = sum2 + off18 * off18
  let count = count + 1
end
meas tran tq19 when v(q19)=0.6 fall=1 td=25n
if tq19 > 0
  meas tran vt19 find v(inn19) at=tq19
  meas tran vp19 find v(inp19) at=tq19
  let off19 = (vt19 - vp19) * 1e3
  echo "offset_19_mv = $&off19"
  let sum = sum + off19
  let sum2 = sum2 + off19 * off19
  let count = count + 1
end
let mean = sum / count
let sigma = sqrt((sum2 - count * mean * mean) / (count - 1))
echo "samples = $&count"
echo "offset_mean_mv = $&mean"
echo "offset_sigma_mv = $&sigma"

* at vout through the 3.2 divider of thi
let vout_sigma_mv = sigma * 3.2
echo "vout_sigma_mv = $&vout_sigma_mv"
.endc
.end
