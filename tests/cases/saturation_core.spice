.subckt ota_fc VIN VSS INP INN OUT VBN VBP
XM5 f2 VBN VSS VSS sg13_lv_nmos w=56u l=8u ng=8 m=1
XM7 OUT vcn f2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM11 vcn vcn VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XR1 OUT nz VSS rppd w=0.5e-6 l=50e-6 m=1 b=0
.ends
.subckt buf_sf VIN VSS IN OUT VBN VBP
XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
XM9 c VBP VIN VIN sg13_lv_pmos w=4u l=2u ng=1 m=1
XM11 VIN c IN VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt pass_pmos VIN G VOUT
XM1 VOUT G VIN VIN sg13_lv_pmos
+ w=100u l=0.13u ng=20 m=1
.ends
* analog loop core
.subckt ldo_core VIN VSS REF FB VOUT VBN VBP
xota VIN VSS REF FB ota VBN VBP ota_fc
xbuf VIN VSS ota gate VBN VBP buf_sf
xpass VIN gate VOUT pass_pmos
.ends
