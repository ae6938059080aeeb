hybrid LDO readback: forced codes on the count pins and the array gates, and a forced code released
.include common/supply.spice
.include common/signals.spice
.include common/reset.spice
.include common/regulator.spice
.include ../spice/ldo_ctrl_cosim.spice

* code 4 forced and released at 2 mA (hold, then one unit every 11 periods, within the 600 ns window), then each forced code held for five clock periods at 1 mA
.param clock_delay=2n release=300n release_end=900n t_end=1400n
.csparam clock_delay={clock_delay} release={release} release_end={release_end}
voverride override_level 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 980n 0 980.1n {vdd})
roverride override_level override 1k
vcode0 code_level0 0 pwl(0 0 1050n 0 1050.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1250n {vdd} 1250.1n 0 1300n 0 1300.1n {vdd})
rcode0 code_level0 code_in0 1k
vcode1 code_level1 0 pwl(0 0 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1250n {vdd} 1250.1n 0 1350n 0 1350.1n {vdd})
rcode1 code_level1 code_in1 1k
vcode2 code_level2 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1250n {vdd} 1250.1n 0 1350n 0 1350.1n {vdd})
rcode2 code_level2 code_in2 1k
vcode3 code_level3 0 pwl(0 0 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1250n {vdd} 1250.1n 0 1350n 0 1350.1n {vdd})
rcode3 code_level3 code_in3 1k
vcode4 code_level4 0 pwl(0 0 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1250n {vdd} 1250.1n 0 1350n 0 1350.1n {vdd})
rcode4 code_level4 code_in4 1k
vcode5 code_level5 0 pwl(0 0 1150n 0 1150.1n {vdd} 1250n {vdd} 1250.1n 0 1350n 0 1350.1n {vdd})
rcode5 code_level5 code_in5 1k
vcode6 code_level6 0 pwl(0 0 1250n 0 1250.1n {vdd})
rcode6 code_level6 code_in6 1k
iload vout 0 pwl(0 2m 900n 2m 901n 1m)

.tran 1n {t_end}

.control
run
echo mark clock_delay $&clock_delay
echo mark period $&period
echo mark release $&release
echo mark release_end $&release_end
echo mark release_code 4
echo mark forced 8
echo mark code0 0
echo mark check0 1.045e-06
echo mark code1 1
echo mark check1 1.095e-06
echo mark code2 31
echo mark check2 1.145e-06
echo mark code3 32
echo mark check3 1.195e-06
echo mark code4 63
echo mark check4 1.245e-06
echo mark code5 64
echo mark check5 1.295e-06
echo mark code6 65
echo mark check6 1.345e-06
echo mark code7 127
echo mark check7 1.395e-06
set wr_singlescale
set wr_vecnames
wrdata readback.data v(vout) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(xdut.xanalog.xarray.x0.g) v(xdut.xanalog.xarray.x1.g) v(xdut.xanalog.xarray.x2.g) v(xdut.xanalog.xarray.x3.g) v(xdut.xanalog.xarray.x4.g) v(xdut.xanalog.xarray.x5.g) v(xdut.xanalog.xarray.x6.g) v(xdut.xanalog.xarray.x7.g) v(xdut.xanalog.xarray.x8.g) v(xdut.xanalog.xarray.x9.g) v(xdut.xanalog.xarray.x10.g) v(xdut.xanalog.xarray.x11.g) v(xdut.xanalog.xarray.x12.g) v(xdut.xanalog.xarray.x13.g) v(xdut.xanalog.xarray.x14.g) v(xdut.xanalog.xarray.x15.g) v(xdut.xanalog.xarray.x16.g) v(xdut.xanalog.xarray.x17.g) v(xdut.xanalog.xarray.x18.g) v(xdut.xanalog.xarray.x19.g) v(xdut.xanalog.xarray.x20.g) v(xdut.xanalog.xarray.x21.g) v(xdut.xanalog.xarray.x22.g) v(xdut.xanalog.xarray.x23.g) v(xdut.xanalog.xarray.x24.g) v(xdut.xanalog.xarray.x25.g) v(xdut.xanalog.xarray.x26.g) v(xdut.xanalog.xarray.x27.g) v(xdut.xanalog.xarray.x28.g) v(xdut.xanalog.xarray.x29.g) v(xdut.xanalog.xarray.x30.g) v(xdut.xanalog.xarray.x31.g) v(xdut.xanalog.xarray.x32.g) v(xdut.xanalog.xarray.x33.g) v(xdut.xanalog.xarray.x34.g) v(xdut.xanalog.xarray.x35.g) v(xdut.xanalog.xarray.x36.g) v(xdut.xanalog.xarray.x37.g) v(xdut.xanalog.xarray.x38.g) v(xdut.xanalog.xarray.x39.g) v(xdut.xanalog.xarray.x40.g) v(xdut.xanalog.xarray.x41.g) v(xdut.xanalog.xarray.x42.g) v(xdut.xanalog.xarray.x43.g) v(xdut.xanalog.xarray.x44.g) v(xdut.xanalog.xarray.x45.g) v(xdut.xanalog.xarray.x46.g) v(xdut.xanalog.xarray.x47.g) v(xdut.xanalog.xarray.x48.g) v(xdut.xanalog.xarray.x49.g) v(xdut.xanalog.xarray.x50.g) v(xdut.xanalog.xarray.x51.g) v(xdut.xanalog.xarray.x52.g) v(xdut.xanalog.xarray.x53.g) v(xdut.xanalog.xarray.x54.g) v(xdut.xanalog.xarray.x55.g) v(xdut.xanalog.xarray.x56.g) v(xdut.xanalog.xarray.x57.g) v(xdut.xanalog.xarray.x58.g) v(xdut.xanalog.xarray.x59.g) v(xdut.xanalog.xarray.x60.g) v(xdut.xanalog.xarray.x61.g) v(xdut.xanalog.xarray.x62.g) v(xdut.xanalog.xarray.x63.g)
.endc
