* two pass fingers, with their wires on VIN and VOUT and a bias device beside them
.subckt small VIN VSS VOUT G
X1 VOUT__a G VIN__a VIN sg13_lv_pmos w=5u l=0.13u
X2 VOUT__b G VIN__b VIN
+ sg13_lv_pmos w=5u l=0.13u
X3 G G VIN__n VIN sg13_lv_pmos w=1u l=0.13u
Rw1 VIN VIN__n 1
Rw2 VIN__n VIN__a 2.0
Rw3 VIN__n VIN__b 4000m
Rw4 VOUT VOUT__a 3
Rw5 VOUT__a VOUT__b 6
Rw6 G G__1 1.5k
Cw1 VOUT VIN 4.3e-14
.ends
