v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -160 0 0 {name=p3 lab=VBN}
C {opin.sym} -300 -120 0 0 {name=p4 lab=VBP}
T {ports} -320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a unit into M1, to save current} -160 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow diode at about 60 times M2's current density: its vgs rises with temperature while M2's falls, and its narrow-channel threshold is higher at ss and lower at ff, against the spread of R1} -160 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
N 20 -170 20 -60 {lab=ns}
N 20 -60 20 -30 {lab=ns}
N -40 -60 20 -60 {lab=ns}
N -40 -60 -40 0 {lab=ns}
N -40 0 -20 0 {lab=ns}
N 20 -60 120 -60 {lab=ns}
N 120 -60 120 0 {lab=ns}
N 120 0 180 0 {lab=ns}
C {lab_pin.sym} 120 -60 0 1 {name=l5 lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos unit diode, the VBP reference} 240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide and long, in weak inversion; its drain sits one VBP below VIN, so R1's drop is kept under 0.35 V for saturation at slow_hot and 1.1 V} 260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
N 220 -170 220 -120 {lab=VBP}
N 220 -120 220 -30 {lab=VBP}
N 160 -200 180 -200 {lab=VBP}
N 160 -200 160 -120 {lab=VBP}
N 160 -120 220 -120 {lab=VBP}
N -40 -200 -20 -200 {lab=VBP}
N -40 -260 -40 -200 {lab=VBP}
N -40 -260 160 -260 {lab=VBP}
N 160 -260 160 -200 {lab=VBP}
N 160 -260 360 -260 {lab=VBP}
N 360 -260 360 -200 {lab=VBP}
N 360 -200 380 -200 {lab=VBP}
C {lab_pin.sym} 220 -120 0 1 {name=l9 lab=VBP}
C {sg13g2_pr/rppd.sym} 220 110 0 0 {name=R1 w=1e-6 l=210e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {55 kohm, sets 4.2 uA at tt} 260 90 0 0 0.2 0.2 {}
N 220 30 220 80 {lab=nr}
C {lab_pin.sym} 220 50 0 1 {name=l10 lab=nr}
C {lab_pin.sym} 220 140 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos unit, copies the loop current} 440 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l12 lab=VIN}
C {lab_pin.sym} 420 -200 0 1 {name=l13 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos unit diode, the VBN reference} 460 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=VSS}
N 420 -170 420 -60 {lab=VBN}
N 420 -60 420 -30 {lab=VBN}
N 360 -60 420 -60 {lab=VBN}
N 360 -60 360 0 {lab=VBN}
N 360 0 380 0 {lab=VBN}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak start-up pull-up} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 720 -200 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 680 -200 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases the start-up once VBN is up} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l22 lab=VSS}
N 720 -170 720 -100 {lab=su}
N 720 -100 720 -30 {lab=su}
N 720 -100 860 -100 {lab=su}
N 860 -100 860 0 {lab=su}
N 860 0 880 0 {lab=su}
C {lab_pin.sym} 720 -100 0 0 {name=l23 lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick on VBP} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l24 lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=VSS}
C {capa.sym} 0 240 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 0 210 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 0 270 0 1 {name=l28 lab=VIN}
T {wire estimate} 60 220 0 0 0.2 0.2 {}
C {capa.sym} 400 240 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 400 210 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 400 270 0 1 {name=l30 lab=VSS}
T {wire estimate} 460 220 0 0 0.2 0.2 {}
