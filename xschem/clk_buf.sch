v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=IN}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=OUT}
T {first stage} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -330 2 0 {name=l2 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -390 2 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -360 2 0 {name=l4 sig_type=std_logic lab=VIN}
T {light load on the pad line} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -270 2 0 {name=l6 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -210 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {second stage} 400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l9 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 -330 2 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -390 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -360 2 0 {name=l12 sig_type=std_logic lab=VIN}
T {fanout of two comparators and the controller} 490 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l13 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 -270 2 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -210 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -240 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 800 -360 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -390 2 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 -330 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire estimate} 840 -370 0 0 0.2 0.2 {}
