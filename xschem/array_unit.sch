v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=VOUT}
T {gate driver} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -330 2 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -390 2 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -360 2 0 {name=l4 sig_type=std_logic lab=VIN}
T {long channel sets slow gate edges} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -270 2 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -210 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {unit} 400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=MU l=0.2u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l9 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 -330 2 0 {name=l10 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 -390 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -360 2 0 {name=l12 sig_type=std_logic lab=VIN}
T {40 uA at 0.2 V drop, slow_cold} 490 -370 0 0 0.2 0.2 {}
C {capa.sym} 800 -360 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -390 2 0 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 800 -330 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {wire estimate} 840 -370 0 0 0.2 0.2 {}
