v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -160 120 0 0 {name=p4 lab=INN}
C {opin.sym} -160 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -160 240 0 0 {name=p7 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 140 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VIN}
T {tail, eight bias units} 180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=M2 l=0.8u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=f1}
C {lab_pin.sym} 560 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=tail}
T {area for offset} 600 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=0.8u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 980 30 0 1 {name=l10 lab=f2}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=M4 l=4u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1400 -30 0 1 {name=l14 lab=f1}
C {lab_pin.sym} 1400 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1400 0 0 1 {name=l16 lab=VSS}
T {six bias units, long for flicker noise} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=M5 l=4u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 140 190 0 1 {name=l18 lab=f2}
C {lab_pin.sym} 140 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 140 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 560 190 0 1 {name=l22 lab=x}
C {lab_pin.sym} 560 250 0 1 {name=l23 lab=f1}
C {lab_pin.sym} 560 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 980 190 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 980 250 0 1 {name=l27 lab=f2}
C {lab_pin.sym} 980 220 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 220 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 220 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1400 250 0 1 {name=l30 lab=x}
C {lab_pin.sym} 1400 190 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 1400 220 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 440 0 0 {name=M9 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 440 0 0 {name=l33 lab=x}
C {lab_pin.sym} 140 470 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 140 410 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 140 440 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 440 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 440 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 560 470 0 1 {name=l38 lab=vcn}
C {lab_pin.sym} 560 410 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 560 440 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 980 410 0 1 {name=l42 lab=vcn}
C {lab_pin.sym} 980 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l44 lab=VSS}
T {cascode gate bias} 1020 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 440 0 0 {name=R1 w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 410 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1380 470 0 1 {name=l46 lab=nz}
T {sets the mid-band gain, 56 kohm, low enough to keep the output pole above the 2 mA crossover} 1440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 660 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l47 lab=nz}
C {lab_pin.sym} 120 690 0 1 {name=l48 lab=VSS}
T {zero well below the crossover} 180 610 0 0 0.2 0.2 {}
