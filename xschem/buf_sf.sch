v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -700 -80 0 0 {name=p4 lab=OUT}
C {ipin.sym} -700 -40 0 0 {name=p7 lab=HOLD}
C {ipin.sym} -700 40 0 0 {name=p6 lab=VBP}
T {ports} -720 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, pulls the pass gate down} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:56 of the pass device} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses the pass gate} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {returns as much again as M2 carries} -140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M8 l=2u w=44u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {eleven bias units keep M1 biased at light load} -340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 220 -130 0 1 {name=l12 lab=VIN}
C {lab_pin.sym} 220 -100 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 420 -100 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} -180 -130 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} -180 -100 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} -380 -130 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} -380 -100 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 220 130 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -420 -100 0 0 {name=l24 lab=VBP}
N 20 -70 20 -40 {lab=}
N 20 -40 20 0 {lab=}
N 20 70 20 0 {lab=}
N -180 -70 -180 0 {lab=}
N -380 -70 -380 0 {lab=}
N -380 0 -180 0 {lab=}
N -180 0 20 0 {lab=}
N -20 -100 -20 -40 {lab=}
N -20 -40 20 -40 {lab=}
N 180 -100 140 -100 {lab=}
N 140 -100 140 0 {lab=}
N 20 0 140 0 {lab=}
C {lab_pin.sym} 140 0 0 1 {name=l25 lab=OUT}
N 220 -70 220 0 {lab=}
N 220 0 220 40 {lab=}
N 220 40 220 70 {lab=}
N 180 100 180 40 {lab=}
N 180 40 220 40 {lab=}
N 220 40 380 40 {lab=}
N 380 40 380 100 {lab=}
C {lab_pin.sym} 220 0 0 1 {name=l26 lab=s}
N 420 -70 420 -40 {lab=}
N 420 -40 420 0 {lab=}
N 420 0 420 70 {lab=}
N 380 -100 380 -40 {lab=}
N 380 -40 420 -40 {lab=}
N -220 -100 -220 -160 {lab=}
N -220 -160 460 -160 {lab=}
N 460 -160 460 0 {lab=}
N 460 0 420 0 {lab=}
C {lab_pin.sym} 460 -160 0 1 {name=l27 lab=t}
T {shunt loop, senses the pass gate and returns its current} 160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one bias unit} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M10 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {puts the clamp gate one VGS above M12} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1's replica at a twentieth of its no-load density} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M11 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the R-C branch (HOLD) about 0.15 V below M1's no-load level, so a forced code cannot wind it up} 860 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l28 lab=VIN}
C {lab_pin.sym} 620 -100 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 620 60 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=VSS}
N 620 -70 620 -20 {lab=}
N 620 -20 620 30 {lab=}
N 580 60 560 60 {lab=}
N 560 60 560 -20 {lab=}
N 560 -20 620 -20 {lab=}
N 780 60 700 60 {lab=}
N 700 60 700 -20 {lab=}
N 700 -20 620 -20 {lab=}
N 620 90 620 130 {lab=}
N 620 130 620 170 {lab=}
N 580 200 560 200 {lab=}
N 560 200 560 130 {lab=}
N 560 130 620 130 {lab=}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 820 90 0 1 {name=l36 lab=HOLD}
C {lab_pin.sym} 700 -20 0 1 {name=l37 lab=c}
C {lab_pin.sym} 620 130 0 1 {name=l38 lab=d}
T {input clamp} 560 -220 0 0 0.2 0.2 {}
