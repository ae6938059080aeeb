comparator trip point against a slow reference ramp, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/sub/cmp_sa.spice
.include ../../build/xschem/sub/clk_buf.spice
.param vdd=1.2 vref=0.3
.temp 27
.option method=gear reltol=1e-4

* supplies
vin vin 0 {vdd}

* clock pad, 50 ohm and 100 ps edges
vclk pad 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rpad pad clkpad 50
xbuf vin 0 clkpad clk clk_buf
xcp clkc clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1
xcn clkc clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* ladder tap held at vref, 44 kohm thevenin with 1 pF
vtapa tapa 0 {vref}
rtapa tapa inpa 44k
xcta inpa 0 cap_cmim w=25.8u l=25.8u

* reference ramps 0.02 mV a cycle, 10 kohm and 2 pF shared with the second comparator
vref vrefs 0 pwl(0 {vref-3m} 50n {vref-3m} 3050n {vref+3m})
rref vrefs ref 10k
xcr ref 0 cap_cmim w=36.5u l=36.5u

* second comparator, tap well above the reference
vtapb tapb 0 {vref+20m}
rtapb tapb inpb 44k
xctb inpb 0 cap_cmim w=25.8u l=25.8u

xa vin 0 inpa ref clk qa qba cmp_sa
xb vin 0 inpb ref clk qb qbb cmp_sa
cqa qa 0 3f
cqba qba 0 3f
cqb qb 0 3f
cqbb qbb 0 3f

.tran 20p 3100n

.control
run
meas tran t_flip when v(qa)=0.6 fall=1 td=60n
meas tran v_trip find v(vrefs) at=t_flip
meas tran q_start find v(qa) at=55n
meas tran q_end find v(qa) at=3090n
let trip_error_mv = (v_trip - 0.3) * 1e3
echo "q_start = $&q_start"
echo "q_end = $&q_end"
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
