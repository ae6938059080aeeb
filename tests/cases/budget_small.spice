budget split: every block at its smallest
.subckt ldo_core VIN VSS REF FB VOUT VBP
X1 tail VBP VIN VIN sg13_lv_pmos w=6u l=2u
X2 x REF tail tail sg13_lv_pmos w=6.25u l=0.8u
X3 tail FB f2 tail sg13_lv_pmos w=6.25u l=0.8u
X4 x x VSS VSS sg13_lv_nmos w=4.25u l=2u
X5 VSS x f2 VSS sg13_lv_nmos w=4.25u l=2u
X6 xr xs VSS rppd w=0.5u l=6.25u
X29 xs x VSS rppd w=0.5u l=6.25u
X7 f2 vcn ota VSS sg13_lv_nmos w=2.5u l=0.5u
X8 VIN VBP xr VIN sg13_lv_pmos w=3.75u l=1.8u
X9 ota VBP VIN VIN sg13_lv_pmos w=3.75u l=1.8u
X28 x VBP VIN VIN sg13_lv_pmos w=1.2u l=2u
X10 VIN VBP vcn VIN sg13_lv_pmos w=4u l=2u
X11 vcn vcn VSS VSS sg13_lv_nmos w=4u l=0.5u
X12 gate ota VSS VSS sg13_lv_nmos w=2u l=0.2u
X13 gate gate VIN VIN sg13_lv_pmos w=1.25u l=0.13u
X14 s gate VIN VIN sg13_lv_pmos w=1.25u l=0.13u
X15 s s VSS VSS sg13_lv_nmos w=1u l=0.5u
X16 t s VSS VSS sg13_lv_nmos w=1u l=0.5u
X17 VIN t t VIN sg13_lv_pmos w=1.25u l=0.13u
X18 gate t VIN VIN sg13_lv_pmos w=1.25u l=0.13u
X19 VIN VBP gate VIN sg13_lv_pmos w=8.8u l=2u
X20 c VBP VIN VIN sg13_lv_pmos w=4u l=2u
X21 c c VSS VSS sg13_lv_nmos w=2u l=0.2u
X22 VIN c nz VSS sg13_lv_nmos w=2u l=0.2u
X23 VOUT gate VIN VIN sg13_lv_pmos w=5u l=0.13u
X24 VIN gate VOUT VIN sg13_lv_pmos
+ w=5u l=0.13u
X25 VIN VIN VIN VIN sg13_lv_pmos w=5u l=0.13u
X26 ota nz VSS rppd w=0.5u l=11u
C1 VIN gate 1f
.ends ldo_core
.subckt cmp_sa VIN VSS INP INN CLK Q QB
XRT VIN PT VSS rppd w=0.5u l=360u
XMA PA INP PT PT sg13_lv_pmos w=24u l=1.25u
XMB PB INN PT PT sg13_lv_pmos w=24u l=1.25u
XMCP CLKB CLK VIN VIN sg13_lv_pmos w=1.5u l=0.13u
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMT TAIL CLKB VIN VIN sg13_lv_pmos w=4u l=0.13u
XMS Q QB VIN VIN sg13_lv_pmos w=1u l=0.13u
.ends cmp_sa
.subckt bias VIN VSS VBN VBP
XM3 VBN VBP VIN VIN sg13_lv_pmos w=4u l=2u
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u
.ends bias
.subckt clk_buf VIN VSS IN OUT
XMP1 OUT IN VIN VIN sg13_lv_pmos w=1u l=0.13u
XMN1 OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends clk_buf
.subckt array_bias VIN VSS VBP VOUT VLOW
XMT VLOW VBP VIN VIN sg13_lv_pmos w=1u l=2u
XMV shift shift VOUT VIN sg13_lv_pmos w=1u l=0.5u
.ends array_bias
.subckt array_unit VIN VSS EN VOUT VLOW
XMU VOUT EN VIN VIN sg13_lv_pmos w=0.85u l=0.2u
.ends array_unit
.subckt pmos_array VIN VSS VOUT VLOW EN0 EN1
xu0 VIN VSS EN0 VOUT VLOW array_unit
xu1 VIN VSS EN1 VOUT VLOW array_unit
.ends pmos_array
.subckt ladder VOUT VSS FB TLO THI
XR1 VOUT FB VSS rppd w=2u l=22u
XR2 FB VSS VSS rppd w=2u l=22u
.ends ladder
.subckt sg13g2_inv_1 Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1
.subckt ldo_ctrl VIN VSS CLK EN0 EN1
xinv0 EN0 CLK VIN VSS sg13g2_inv_1
xinv1 EN1 EN0 VIN VSS sg13g2_inv_1
.ends ldo_ctrl
.subckt ldo_analog VIN VSS VOUT VREF CLK EN0 EN1
xbias VIN VSS vbn vbp bias
xcore VIN VSS VREF fb VOUT vbp ldo_core
xladder VOUT VSS fb tlo thi ladder
xclock VIN VSS CLK clk_int clk_buf
xlow VIN VSS VREF tlo clk_int flag_lo flag_lo_b cmp_sa
xhigh VIN VSS thi VREF clk_int flag_hi flag_hi_b cmp_sa
xarraybias VIN VSS vbp VOUT vlow array_bias
xarray VIN VSS VOUT vlow EN0 EN1 pmos_array
.ends ldo_analog
.subckt hybrid_ldo VIN VSS VOUT VREF CLK
xanalog VIN VSS VOUT VREF CLK en0 en1 ldo_analog
xcontrol VIN VSS CLK en0 en1 ldo_ctrl
.ends hybrid_ldo
vsupply supply 0 1.2
rsupply supply vin 0.5
xdut vin 0 vout vref clk hybrid_ldo
.control
run
.endc
.end
