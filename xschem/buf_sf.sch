v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 80 0 0 {name=p3 lab=IN}
C {opin.sym} -160 120 0 0 {name=p4 lab=OUT}
C {ipin.sym} -160 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -160 200 0 0 {name=p6 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 140 -30 0 1 {name=l2 lab=OUT}
C {lab_pin.sym} 140 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
T {inverting pull-down} 180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 560 -30 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=VIN}
T {one pass finger, 1:20 with the pass device} 600 -50 0 0 0.2 0.2 {}
