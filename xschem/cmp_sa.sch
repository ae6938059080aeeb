v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -720 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 -680 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -640 0 0 {name=p5 lab=CLK}
C {iopin.sym} -200 -600 0 0 {name=p6 lab=Q}
C {iopin.sym} -200 -560 0 0 {name=p7 lab=QB}
T {ports} -240 -860 0 0 0.2 0.2 {}
T {clock inverter} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -760 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -730 2 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -790 2 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -760 2 0 {name=l4 sig_type=std_logic lab=VIN}
T {drives tail and four reset gates} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -640 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -670 2 0 {name=l6 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -610 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -640 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail and input pair} 600 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -760 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -760 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 -730 2 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -790 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 -760 2 0 {name=l12 sig_type=std_logic lab=VIN}
T {sets integration current} 690 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 -570 2 0 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 620 -630 2 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -600 2 0 {name=l16 sig_type=std_logic lab=VIN}
T {area sets the offset, length eases kickback per area} 690 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 -570 2 0 {name=l18 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 -630 2 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -600 2 0 {name=l20 sig_type=std_logic lab=VIN}
T {matched to M1} 1090 -610 0 0 0.2 0.2 {}
T {cross-coupled latch} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l21 sig_type=std_logic lab=OP}
C {lab_pin.sym} 620 -370 2 0 {name=l22 sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 -430 2 0 {name=l23 sig_type=std_logic lab=X1}
C {lab_pin.sym} 620 -400 2 0 {name=l24 sig_type=std_logic lab=VIN}
T {minimum length for regeneration speed} 690 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l25 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 -370 2 0 {name=l26 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 -430 2 0 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 -400 2 0 {name=l28 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l29 sig_type=std_logic lab=OP}
C {lab_pin.sym} 620 -270 2 0 {name=l30 sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 -210 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -240 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {small to keep the output nodes light} 690 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 -270 2 0 {name=l34 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 -210 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -240 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {reset switches} 1400 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -760 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -760 0 0 {name=l37 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1420 -790 2 0 {name=l38 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1420 -730 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -760 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {only need to empty the nodes within the low phase} 1490 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l41 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1420 -630 2 0 {name=l42 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1420 -570 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -600 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -440 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -440 0 0 {name=l45 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1420 -470 2 0 {name=l46 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1420 -410 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -440 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -280 0 0 {name=l49 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1420 -310 2 0 {name=l50 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1420 -250 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -280 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {output buffers} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l53 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 -370 2 0 {name=l54 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 -430 2 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -400 2 0 {name=l56 sig_type=std_logic lab=VIN}
T {threshold near mid-rail, above the common-mode rise} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l57 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 -310 2 0 {name=l58 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 -250 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -280 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l61 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 -130 2 0 {name=l62 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 -190 2 0 {name=l63 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -160 2 0 {name=l64 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l65 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 -70 2 0 {name=l66 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 -10 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {nand sr latch} 1800 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -760 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -760 0 0 {name=l69 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1820 -730 2 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -790 2 0 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 -760 2 0 {name=l72 sig_type=std_logic lab=VIN}
T {light load on the buffers} 1890 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -760 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -760 0 0 {name=l73 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 -730 2 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -790 2 0 {name=l75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2220 -760 2 0 {name=l76 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l77 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1820 -630 2 0 {name=l78 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -570 2 0 {name=l79 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1820 -600 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -480 0 0 {name=MSN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -480 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -510 2 0 {name=l82 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1820 -450 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -480 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=MSP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -320 0 0 {name=l85 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1820 -290 2 0 {name=l86 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -350 2 0 {name=l87 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 -320 2 0 {name=l88 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -320 0 0 {name=MSP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -320 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -290 2 0 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 -350 2 0 {name=l91 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2220 -320 2 0 {name=l92 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=MSN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -160 0 0 {name=l93 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1820 -190 2 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -130 2 0 {name=l95 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 1820 -160 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -40 0 0 {name=MSN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -40 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -70 2 0 {name=l98 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 1820 -10 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -40 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire loads} 2600 -860 0 0 0.2 0.2 {}
C {capa.sym} 2600 -760 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -790 2 0 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2600 -730 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -770 0 0 0.2 0.2 {}
C {capa.sym} 2600 -620 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -650 2 0 {name=l103 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2600 -590 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -630 0 0 0.2 0.2 {}
C {capa.sym} 2600 -480 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -510 2 0 {name=l105 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2600 -450 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -490 0 0 0.2 0.2 {}
C {capa.sym} 2600 -340 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -370 2 0 {name=l107 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2600 -310 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -350 0 0 0.2 0.2 {}
C {capa.sym} 2600 -200 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -230 2 0 {name=l109 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2600 -170 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -210 0 0 0.2 0.2 {}
C {capa.sym} 2600 -60 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -90 2 0 {name=l111 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2600 -30 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 -70 0 0 0.2 0.2 {}
