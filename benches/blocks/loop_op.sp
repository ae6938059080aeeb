* analog loop operating point at 0.2, 1 and 2 mA
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 iload=1m

* leaf netlists with the subckt lines restored (sed copies of build/xschem)
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/ota_fc.spice
.include ../../build/xschem/sub/buf_sf.spice
.include ../../build/xschem/sub/pass_pmos.spice
.include ../../build/xschem/sub/ladder.spice
.include ../../build/xschem/sub/cap_out.spice
.include ../../spice/ldo_core.spice

* supply and reference
vsup sup 0 {vsupply}
rsup sup vin 0.5
vref vrefs 0 0.3
rref vrefs ref 10k
cref ref 0 20p

* blocks, each on its own ammeter
vib vin vinb 0
xbias vinb 0 vbn vbp bias
vic vin vinc 0
xcore vinc 0 ref fb vout vbp ldo_core
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 {iload}

.control
set wr_singlescale
foreach il 0.2m 1m 2m
  alterparam iload=$il
  reset
  op
  let ibuf=-@n.xcore.xbuf.xm2.nsg13_lv_pmos[ids]
  let ipass=-@n.xcore.xpass.xm1.nsg13_lv_pmos[ids]
  let iota=-i(vic)-ibuf-ipass
  print v(vout) v(fb) v(ref) v(xcore.ota) v(xcore.gate) v(vbn) v(vbp)
  print -i(vib) iota ibuf ipass v(vout)/200k
  echo "vout_mv_$il = $&v(vout)"
end
.endc
.end
