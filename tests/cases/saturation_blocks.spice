* ldo_core, extracted by Magic
.subckt ldo_core VIN VSS REF FB VOUT VBN VBP
X0 VOUT gate VIN VIN sg13_lv_pmos w=5u l=0.13u
.ends ldo_core
* bias
.subckt bias VIN VSS VBN VBP
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XM6 su VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends bias
* ladder
.subckt ladder VOUT VSS FB TLO THI
XRF[1] VOUT FB VSS rppd w=2e-6 l=22e-6 m=1 b=0
.ends ladder
