* analog loop supply rejection and output noise at 1 mA
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.1 iload=1m

* leaf netlists with the subckt lines restored (sed copies of build/xschem)
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/ota_fc.spice
.include ../../build/xschem/sub/buf_sf.spice
.include ../../build/xschem/sub/pass_pmos.spice
.include ../../build/xschem/sub/ladder.spice
.include ../../build/xschem/sub/cap_out.spice
.include ../../spice/ldo_core.spice

* supply and reference
vsup sup 0 dc {vsupply} ac 1
rsup sup vin 0.5
vref vrefs 0 0.3
rref vrefs ref 10k
cref ref 0 20p

xbias vin 0 vbn vbp bias
xcore vin 0 ref fb vout vbp ldo_core
xlad vout 0 fb tlo thi ladder
xcap vout 0 cap_out

* comparator input stand-ins on the taps
xmlo vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xmhi vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1

iload vout 0 {iload}

.control
op
echo "vout_v = $&v(vout)"
ac dec 20 10 100meg
meas ac psrr10k find vdb(vout) at=10k
let psrr=-psrr10k
echo "psrr_10k_db = $&psrr"
noise v(vout) vsup dec 20 10 100k
setplot noise2
let nrms=1e6*onoise_total
echo "noise_uvrms = $&nrms"
.endc
.end
