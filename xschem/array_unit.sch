v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=EN}
C {opin.sym} 420 -160 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=VLOW}
T {gate driver} -20 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -360 0 1 {name=l2 sig_type=std_logic lab=VIN}
T {long channels set slow gate edges} -20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l3 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {the low end is the replica's low level, not ground} -20 -160 0 0 0.2 0.2 {}
N -160 -300 -20 -300 {}
N -20 -360 -20 -300 {}
N -20 -300 -20 -240 {}
N 20 -330 20 -300 {}
N 20 -300 20 -270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MU l=0.2u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -300 0 1 {name=l6 sig_type=std_logic lab=VIN}
T {unit} 380 -460 0 0 0.2 0.2 {}
T {41 uA with full drive at slow_cold,} 380 -420 0 0 0.2 0.2 {}
T {just above the 40 uA the replica sets} 380 -400 0 0 0.2 0.2 {}
N 20 -300 200 -300 {}
N 200 -300 380 -300 {}
C {lab_wire.sym} 300 -300 0 0 {name=l7 sig_type=std_logic lab=G}
N 420 -270 420 -160 {}
C {capa.sym} 200 -240 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 200 -300 200 -270 {}
C {lab_pin.sym} 200 -210 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {wire estimate} 220 -200 0 0 0.2 0.2 {}
