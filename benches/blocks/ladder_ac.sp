* ladder taps against VOUT to 160 MHz, loaded by the ota input pair and the comparator inputs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include ../../build/xschem/sub/ladder.spice

vout vout 0 dc 0.9 ac 1
xladder vout 0 fb tlo thi ladder

* input devices as in ota_fc and the cmp_sa preamplifier, sources at the tail voltage of each
vtail tail 0 0.73
xota_in ota_drain fb tail tail sg13_lv_pmos w=60u l=1.2u ng=8
vdrain ota_drain 0 0.3
vptail ptail 0 0.65
xlow_in low_drain tlo ptail ptail sg13_lv_pmos w=24u l=1.25u ng=4
xhigh_in high_drain thi ptail ptail sg13_lv_pmos w=24u l=1.25u ng=4
vlow low_drain 0 0.28
vhigh high_drain 0 0.28

.control
ac dec 20 1 200meg
let ratio = v(fb)/v(vout)
meas ac fb_dc find vdb(fb) at=10
meas ac fb_hf find vdb(fb) at=160meg
let phase = 180/pi*cph(ratio)
meas ac phase_hf find phase at=160meg
meas ac phase_worst min phase from=1 to=160meg
let fb_error_db = fb_hf - fb_dc
print fb_error_db phase_hf phase_worst
.endc
.end
