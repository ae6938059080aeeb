v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -740 0 0 {name=p3 lab=VBP}
C {ipin.sym} 120 -110 0 0 {name=p4 lab=VOUT}
C {opin.sym} 1500 220 0 0 {name=p5 lab=VLOW}
T {reference current, VIN - VBP across rppd} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -640 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 -640 0 0 {name=l3 sig_type=std_logic lab=VBP}
T {tail, a quarter of a bias unit} 520 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 1 {name=MI1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -550 0 1 {name=MI2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -550 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -550 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 560 -550 0 0 {name=l6 sig_type=std_logic lab=VIN}
T {input pair in weak inversion,} -120 -640 0 0 0.2 0.2 {}
T {which leaves the tail headroom at 1.1 V} -120 -620 0 0 0.2 0.2 {}
N 420 -610 420 -580 {}
N 280 -580 420 -580 {}
N 420 -580 560 -580 {}
C {lab_wire.sym} 360 -580 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 1 {name=ML1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -440 0 0 {name=ML2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -410 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -440 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -410 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -440 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {mirror load} 660 -430 0 0 0.2 0.2 {}
N 280 -520 280 -495 {}
N 280 -495 280 -470 {}
N 560 -520 560 -495 {}
N 560 -495 560 -470 {}
N 560 -495 420 -495 {}
N 420 -495 420 -440 {}
N 320 -440 420 -440 {}
N 420 -440 520 -440 {}
N 280 -495 200 -495 {}
C {lab_pin.sym} 200 -495 0 0 {name=l12 sig_type=std_logic lab=nref}
C {sg13g2_pr/cap_cmim.sym} 160 -340 0 0 {name=CO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -370 0 0 {name=l13 sig_type=std_logic lab=nref}
C {lab_pin.sym} 160 -310 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {1.35 pF, dominant pole} -200 -360 0 0 0.2 0.2 {}
T {of the reference loop} -200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -640 0 0 {name=R1 w=0.5e-6 l=420e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -670 0 1 {name=l15 sig_type=std_logic lab=VIN}
T {234 kOhm: the 0.58 V across it sets the unit current,} 1100 -720 0 0 0.2 0.2 {}
T {so the units follow rppd alone, within about 10%} 1100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -440 0 0 {name=MB l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -440 0 0 {name=l16 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1000 -410 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -440 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {two mirror units of 1u/4u} 1100 -450 0 0 0.2 0.2 {}
N 1000 -610 1000 -550 {}
N 1000 -550 1000 -470 {}
N 600 -550 1000 -550 {}
N 1000 -550 1180 -550 {}
C {lab_wire.sym} 800 -550 0 0 {name=l19 sig_type=std_logic lab=sense}
C {capa.sym} 1180 -520 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1180 -550 1180 -550 {}
C {lab_pin.sym} 1180 -490 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {wire estimate} 1200 -580 0 0 0.2 0.2 {}
T {replica of a unit at the unit's drop, and the low level} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=MV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 1 {name=l21 sig_type=std_logic lab=VIN}
T {level shift from VOUT, one third} -300 -40 0 0 0.2 0.2 {}
T {of MC at its current density} -300 -20 0 0 0.2 0.2 {}
N 120 -110 120 -50 {}
N 80 -20 80 40 {}
N 80 40 120 40 {}
N 120 10 120 40 {}
N 120 40 120 70 {}
N 120 70 380 70 {}
C {lab_wire.sym} 260 70 0 0 {name=l22 sig_type=std_logic lab=shift}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MVS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 190 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {one mirror unit} -300 220 0 0 0.2 0.2 {}
N 120 70 120 130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MR1 l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MR2 l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MR3 l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 420 -200 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 -120 0 0 {name=l28 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 420 -120 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 -40 0 0 {name=l30 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 420 -40 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -230 0 1 {name=l32 sig_type=std_logic lab=VIN}
N 420 -170 420 -150 {}
N 420 -90 420 -70 {}
T {in segments of the unit's length, about a tenth} 540 -150 0 0 0.2 0.2 {}
T {of a unit's current at the same drop} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 70 0 0 {name=MC l=0.5u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l33 sig_type=std_logic lab=VIN}
T {holds the replica's drain at VOUT} 540 60 0 0 0.2 0.2 {}
N 420 -10 420 40 {}
C {lab_wire.sym} 420 20 0 0 {name=l34 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MS l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 220 0 0 {name=l35 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {three mirror units, 3.75 uA} 420 300 0 0 0.2 0.2 {}
N 420 100 420 140 {}
N 420 140 420 190 {}
N 420 140 760 140 {}
N 760 140 900 140 {}
C {lab_wire.sym} 600 140 0 0 {name=l38 sig_type=std_logic lab=control}
C {sg13g2_pr/cap_cmim.sym} 760 230 0 0 {name=CZ model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 760 140 760 200 {}
C {lab_pin.sym} 760 260 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {1.35 pF, dominant pole of the replica loop} 700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 140 0 0 {name=MF l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 110 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 940 140 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {follower onto the low level, in weak inversion} 1040 60 0 0 0.2 0.2 {}
T {to keep its gate inside the cascode's range} 1040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=MFS l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 300 0 0 {name=l42 sig_type=std_logic lab=nref}
C {lab_pin.sym} 940 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {two mirror units, to pull switching} 900 380 0 0 0.2 0.2 {}
T {gate charge back off the low level} 900 400 0 0 0.2 0.2 {}
N 940 170 940 220 {}
N 940 220 940 270 {}
N 940 220 1240 220 {}
N 1240 220 1400 220 {}
N 1400 220 1500 220 {}
C {sg13g2_pr/cap_cmim.sym} 1240 280 0 0 {name=CL model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
N 1240 220 1240 250 {}
C {lab_pin.sym} 1240 310 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {3 pF: 16 units switching at once} 1140 150 0 0 0.2 0.2 {}
T {lift the low level about 25 mV} 1140 170 0 0 0.2 0.2 {}
C {capa.sym} 1400 280 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1400 220 1400 250 {}
C {lab_pin.sym} 1400 310 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {wire estimate} 1420 330 0 0 0.2 0.2 {}
