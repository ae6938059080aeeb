v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -160 40 0 0 {name=p2 lab=G}
C {iopin.sym} -160 80 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M1 l=0.13u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=VOUT}
C {lab_pin.sym} 140 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VIN}
T {wide enough to stay near saturation at 2 mA, VSD 0.2 V, slow_cold, and 1:56 to the buffer diode} 180 -50 0 0 0.2 0.2 {}
