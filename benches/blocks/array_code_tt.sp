pmos array current against the number of enabled units, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/sub/bias.spice
.include ../../build/xschem/sub/array_bias.spice
.include ../../build/xschem/sub/array_unit.spice
.include ../../spice/pmos_array.spice
.param vdd=1.2 vout=0.9
.temp 27

vin vin 0 {vdd}
vout out 0 {vout}

* low level from the replica, which senses its own copy of the output
vsense sense 0 {vout}
xbias vin 0 vbn vbp bias
xlevel vin 0 vbp sense vlow array_bias

* enables, units 0 to 15 on
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}
ven9 en9 0 {vdd}
ven10 en10 0 {vdd}
ven11 en11 0 {vdd}
ven12 en12 0 {vdd}
ven13 en13 0 {vdd}
ven14 en14 0 {vdd}
ven15 en15 0 {vdd}
ven16 en16 0 0
ven17 en17 0 0
ven18 en18 0 0
ven19 en19 0 0
ven20 en20 0 0
ven21 en21 0 0
ven22 en22 0 0
ven23 en23 0 0
ven24 en24 0 0
ven25 en25 0 0
ven26 en26 0 0
ven27 en27 0 0
ven28 en28 0 0
ven29 en29 0 0
ven30 en30 0 0
ven31 en31 0 0
ven32 en32 0 0
ven33 en33 0 0
ven34 en34 0 0
ven35 en35 0 0
ven36 en36 0 0
ven37 en37 0 0
ven38 en38 0 0
ven39 en39 0 0
ven40 en40 0 0
ven41 en41 0 0
ven42 en42 0 0
ven43 en43 0 0
ven44 en44 0 0
ven45 en45 0 0
ven46 en46 0 0
ven47 en47 0 0
ven48 en48 0 0
ven49 en49 0 0
ven50 en50 0 0
ven51 en51 0 0
ven52 en52 0 0
ven53 en53 0 0
ven54 en54 0 0
ven55 en55 0 0
ven56 en56 0 0
ven57 en57 0 0
ven58 en58 0 0
ven59 en59 0 0
ven60 en60 0 0
ven61 en61 0 0
ven62 en62 0 0
ven63 en63 0 0

xa vin 0 out vlow en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 pmos_array

.control
op
let array_16_ua = i(vout) * 1e6
echo "array_16_ua = $&array_16_ua"
alter ven16 dc=1.2
alter ven17 dc=1.2
op
let array_18_ua = i(vout) * 1e6
echo "array_18_ua = $&array_18_ua"
.endc
.end
