v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -160 80 0 0 {name=p3 lab=VBN}
C {opin.sym} -160 120 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 140 -30 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} 140 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
T {unit nmos, mirrored by the ota and buffer} 180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 560 -30 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 560 30 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=VSS}
T {four units} 600 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 980 30 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=VIN}
T {unit pmos} 1020 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 1400 -30 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 1400 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/rppd.sym} 120 220 0 0 {name=R1 w=1e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 120 250 0 1 {name=l18 lab=VSS}
T {sets about 5 uA} 180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 220 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 560 250 0 1 {name=l20 lab=su}
C {lab_pin.sym} 560 190 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 560 220 0 1 {name=l22 lab=VIN}
T {weak start-up pull-up} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 980 190 0 1 {name=l24 lab=su}
C {lab_pin.sym} 980 250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l26 lab=VSS}
T {releases start-up once running} 1020 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 220 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 220 0 0 {name=l27 lab=su}
C {lab_pin.sym} 1400 190 0 1 {name=l28 lab=VBP}
C {lab_pin.sym} 1400 250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1400 220 0 1 {name=l30 lab=VSS}
T {start-up kick} 1440 170 0 0 0.2 0.2 {}
C {capa.sym} 120 440 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 120 410 0 1 {name=l31 lab=VBP}
C {lab_pin.sym} 120 470 0 1 {name=l32 lab=VIN}
T {wire estimate} 180 390 0 0 0.2 0.2 {}
C {capa.sym} 540 440 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 540 410 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 540 470 0 1 {name=l34 lab=VSS}
T {wire estimate} 600 390 0 0 0.2 0.2 {}
