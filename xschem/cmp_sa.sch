v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -1460 0 0 {name=p1 lab=VIN}
C {iopin.sym} -760 -1420 0 0 {name=p2 lab=VSS}
C {iopin.sym} 260 -1250 0 1 {name=p3 lab=INP}
C {iopin.sym} -260 -1250 0 0 {name=p4 lab=INN}
C {iopin.sym} -620 -920 0 0 {name=p5 lab=CLK}
C {iopin.sym} 500 -400 0 1 {name=p6 lab=Q}
C {iopin.sym} -500 -410 0 0 {name=p7 lab=QB}
T {supplies} -780 -1520 0 0 0.2 0.2 {}
T {static preamplifier, gain 8.5 at tt} -200 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -1360 0 0 {name=RT w=0.5u l=360u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1390 3 0 {name=l1 sig_type=std_logic lab=VIN}
T {180 kohm, 3 uA at tt from the rail} 20 -1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -1300 1 0 {name=l2 sig_type=std_logic lab=PT}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -1250 0 0 {name=MB l=1.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -1250 0 1 {name=MA l=1.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -1250 2 0 {name=l3 sig_type=std_logic lab=PT}
C {lab_pin.sym} 120 -1250 0 0 {name=l4 sig_type=std_logic lab=PT}
T {MA, MB: 30 um2 each for 0.57 mV of offset sigma, in weak inversion} 300 -1290 0 0 0.2 0.2 {}
T {for the gain, n-well tied to PT for headroom at slow_cold} 300 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -1120 0 0 {name=RB w=0.5u l=446u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -1120 0 0 {name=RA w=0.5u l=446u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -1090 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -1090 1 0 {name=l6 sig_type=std_logic lab=VSS}
T {RA, RB: 220 kohm, outputs near 0.28 V, so the pair} 300 -1130 0 0 0.2 0.2 {}
T {stays saturated at fast_hot} 300 -1110 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -1180 2 0 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -1180 0 0 {name=l8 sig_type=std_logic lab=PA}
T {clock inverter} -760 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -960 0 0 {name=MCP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -880 0 0 {name=MCN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -990 3 0 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -480 -960 2 0 {name=l10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -480 -850 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -880 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {MCP, MCN: drive MT and the resets,} -760 -1080 0 0 0.2 0.2 {}
T {twice minimum for a short tail edge} -760 -1060 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -920 2 0 {name=l13 sig_type=std_logic lab=CLKB}
T {strongarm latch} -200 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -950 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -980 3 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -950 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -40 -950 0 0 {name=l16 sig_type=std_logic lab=CLKB}
T {MT: sets the integration current, 4 um keeps slow_cold under 1 ns} 300 -990 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -900 3 0 {name=l17 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -850 0 0 {name=M1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -850 0 1 {name=M2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -850 2 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 120 -850 0 0 {name=l19 sig_type=std_logic lab=VIN}
T {M1, M2: 1 um2, their offset is divided by the preamplifier gain} 260 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -730 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -730 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -730 0 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 120 -730 2 0 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -120 -790 3 0 {name=l22 sig_type=std_logic lab=X1}
C {lab_pin.sym} 120 -790 3 0 {name=l23 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 1 {name=M5 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=M6 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -600 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -570 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -570 1 0 {name=l27 sig_type=std_logic lab=VSS}
T {M3, M4: shortest for regeneration, about 0.2 mV at the input after the gain} 600 -760 0 0 0.2 0.2 {}
T {M5, M6: 0.18 um long, faster than the 0.13 um sizes tried and 30% less mismatch} 600 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -680 0 0 {name=l28 sig_type=std_logic lab=ON}
C {lab_pin.sym} 120 -680 2 0 {name=l29 sig_type=std_logic lab=OP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -760 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -650 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -760 0 1 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -650 0 1 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -760 2 0 {name=l30 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -280 -730 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -760 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -650 2 0 {name=l33 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -280 -620 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -650 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -760 0 0 {name=l36 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 -730 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -760 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -650 0 0 {name=l39 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 -620 1 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -650 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {MR1 to MR4: smallest, they empty X and the outputs within the low phase} 600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -710 0 1 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -610 0 1 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -710 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -610 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -740 3 0 {name=l42 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 -740 3 0 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -480 -580 1 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -580 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -710 0 0 {name=l46 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -480 -610 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -710 2 0 {name=l48 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 -610 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {MBP1 to MBN2: threshold above the common-mode rise of ON and OP} 600 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -660 0 0 {name=l50 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 480 -660 2 0 {name=l51 sig_type=std_logic lab=OPB}
T {nand sr latch} -200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -460 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -460 0 1 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -360 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -280 0 1 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -460 0 1 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -460 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 1 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -280 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -490 3 0 {name=l52 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 200 -490 3 0 {name=l53 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -400 -490 3 0 {name=l54 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -200 -490 3 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 200 -250 1 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -250 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 -460 2 0 {name=l58 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -200 -460 0 0 {name=l59 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 400 -460 0 0 {name=l60 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 200 -460 2 0 {name=l61 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -400 -360 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -280 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -360 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -280 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {MSP1 to MSN4: 1 um, Q settles 0.1 ns after the inverters at slow_cold} 600 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -320 1 0 {name=l66 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 300 -320 1 0 {name=l67 sig_type=std_logic lab=SQ}
T {wire loads} 1500 -1480 0 0 0.3 0.3 {}
C {capa.sym} 1500 -1380 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -1410 2 0 {name=l68 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1500 -1350 2 0 {name=l69 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -1390 0 0 0.2 0.2 {}
C {capa.sym} 1500 -1240 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -1270 2 0 {name=l70 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1500 -1210 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -1250 0 0 0.2 0.2 {}
C {capa.sym} 1500 -1100 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -1130 2 0 {name=l72 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1500 -1070 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -1110 0 0 0.2 0.2 {}
C {capa.sym} 1500 -960 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -990 2 0 {name=l74 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1500 -930 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -970 0 0 0.2 0.2 {}
C {capa.sym} 1500 -820 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -850 2 0 {name=l76 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 -790 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -830 0 0 0.2 0.2 {}
C {capa.sym} 1500 -680 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -710 2 0 {name=l78 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1500 -650 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -690 0 0 0.2 0.2 {}
C {capa.sym} 1500 -540 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -570 2 0 {name=l80 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1500 -510 2 0 {name=l81 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -550 0 0 0.2 0.2 {}
C {capa.sym} 1500 -400 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -430 2 0 {name=l82 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1500 -370 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 -410 0 0 0.2 0.2 {}
N 0 -1330 0 -1300 {lab=PT}
N -120 -1300 0 -1300 {lab=PT}
N 0 -1300 120 -1300 {lab=PT}
N -120 -1300 -120 -1280 {lab=PT}
N 120 -1300 120 -1280 {lab=PT}
N -260 -1250 -160 -1250 {lab=INN}
N 160 -1250 260 -1250 {lab=INP}
N -120 -1220 -120 -1180 {lab=PB}
N -120 -1180 -120 -1150 {lab=PB}
N 120 -1220 120 -1180 {lab=PA}
N 120 -1180 120 -1150 {lab=PA}
N -120 -1180 -220 -1180 {lab=PB}
N -220 -1180 -220 -850 {lab=PB}
N 120 -1180 220 -1180 {lab=PA}
N 220 -1180 220 -850 {lab=PA}
N -620 -920 -520 -920 {lab=CLK}
N -520 -960 -520 -920 {lab=CLK}
N -520 -920 -520 -880 {lab=CLK}
N -480 -930 -480 -920 {lab=CLKB}
N -480 -920 -480 -910 {lab=CLKB}
N -480 -920 -400 -920 {lab=CLKB}
N 0 -920 0 -900 {lab=TAIL}
N -120 -900 0 -900 {lab=TAIL}
N 0 -900 120 -900 {lab=TAIL}
N -120 -900 -120 -880 {lab=TAIL}
N 120 -900 120 -880 {lab=TAIL}
N -220 -850 -160 -850 {lab=PB}
N 160 -850 220 -850 {lab=PA}
N -120 -820 -120 -790 {lab=X1}
N -120 -790 -120 -760 {lab=X1}
N 120 -820 120 -790 {lab=X2}
N 120 -790 120 -760 {lab=X2}
N -120 -700 -120 -680 {lab=ON}
N -120 -680 -120 -650 {lab=ON}
N -120 -650 -120 -630 {lab=ON}
N 120 -700 120 -680 {lab=OP}
N 120 -680 120 -665 {lab=OP}
N 120 -665 120 -630 {lab=OP}
N -80 -730 -80 -665 {lab=OP}
N -80 -665 -80 -600 {lab=OP}
N -80 -665 120 -665 {lab=OP}
N 80 -730 80 -650 {lab=ON}
N 80 -650 80 -600 {lab=ON}
N -120 -650 80 -650 {lab=ON}
N -280 -790 -120 -790 {lab=X1}
N 120 -790 280 -790 {lab=X2}
N -280 -680 -120 -680 {lab=ON}
N 120 -680 280 -680 {lab=OP}
N -280 -680 -440 -680 {lab=ON}
N -440 -710 -440 -680 {lab=ON}
N -440 -680 -440 -610 {lab=ON}
N 280 -680 440 -680 {lab=OP}
N 440 -710 440 -680 {lab=OP}
N 440 -680 440 -610 {lab=OP}
N -480 -680 -480 -660 {lab=ONB}
N -480 -660 -480 -640 {lab=ONB}
N 480 -680 480 -660 {lab=OPB}
N 480 -660 480 -640 {lab=OPB}
N -480 -660 -540 -660 {lab=ONB}
N -540 -660 -540 -460 {lab=ONB}
N -540 -460 -440 -460 {lab=ONB}
N -440 -460 -440 -360 {lab=ONB}
N 480 -660 540 -660 {lab=OPB}
N 540 -660 540 -460 {lab=OPB}
N 540 -460 440 -460 {lab=OPB}
N 440 -460 440 -360 {lab=OPB}
N -400 -430 -400 -410 {lab=QB}
N -400 -410 -400 -390 {lab=QB}
N -200 -430 -200 -410 {lab=QB}
N -200 -410 -400 -410 {lab=QB}
N -400 -330 -400 -320 {lab=SQB}
N -400 -320 -200 -320 {lab=SQB}
N -200 -320 -200 -310 {lab=SQB}
N 400 -430 400 -400 {lab=Q}
N 400 -400 400 -390 {lab=Q}
N 200 -430 200 -400 {lab=Q}
N 200 -400 400 -400 {lab=Q}
N 400 -330 400 -320 {lab=SQ}
N 400 -320 200 -320 {lab=SQ}
N 200 -320 200 -310 {lab=SQ}
N -160 -460 -160 -340 {lab=Q}
N -160 -340 -160 -280 {lab=Q}
N 160 -460 160 -340 {lab=QB}
N 160 -340 160 -280 {lab=QB}
N 200 -400 -160 -340 {lab=Q}
N -200 -410 160 -340 {lab=QB}
N 400 -400 500 -400 {lab=Q}
N -400 -410 -500 -410 {lab=QB}
