v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -280 0 0 {name=p5 lab=OUT}
C {opin.sym} -600 -240 0 0 {name=p8 lab=NZ}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VBP}
T {ports} -620 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, twelve bias units} 60 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 20 -400 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -260 0 0 {name=M2 l=0.8u w=100u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide and short, near weak inversion for gm per current at the slow corners; 80 um2 a side for flicker noise and offset} -40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -260 0 0 {name=M3 l=0.8u w=100u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -260 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 120 -260 0 0 {name=l12 lab=INN}
C {lab_pin.sym} -80 -260 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 160 -260 0 1 {name=l14 lab=tail}
N 20 -370 20 -320 {lab=tail}
N -80 -320 20 -320 {lab=tail}
N 20 -320 160 -320 {lab=tail}
N -80 -320 -80 -290 {lab=}
N 160 -320 160 -290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M4 l=2u w=17u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode mirror at the fold, so that the output is referred to VSS and the pass gate follows VIN; 34 um2 each, the area for noise that keeps its pole well above the fast_hot crossover} -40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=M5 l=2u w=17u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 160 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 160 100 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M7 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output cascode, narrow for less drain capacitance on the output} 360 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l24 lab=vcn}
N -80 -230 -80 0 {lab=x}
N -80 0 -80 70 {lab=}
N -240 -90 -240 0 {lab=x}
N -240 0 -80 0 {lab=x}
N 160 -230 160 0 {lab=f2}
N 160 0 160 70 {lab=}
N 320 -30 320 0 {lab=}
N 320 0 160 0 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -400 0 0 {name=M8 l=1.8u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sources of the folded branches, 27 um2 each for flicker noise; their drains load the output pole, so no larger} -200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M9 l=1.8u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -430 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -240 -400 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 320 -430 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 320 -400 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/rppd.sym} -240 -340 0 0 {name=R2 w=0.5e-6 l=25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12.5 kohm: the x-side source sees the output side's drain voltage, so both change alike with VIN} -200 -320 0 0 0.2 0.2 {}
N -240 -310 -240 -90 {lab=x}
C {lab_pin.sym} -280 -400 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 280 -400 0 0 {name=l45 lab=VBP}
N -240 -310 -340 -310 {lab=x}
N -340 -310 -340 160 {lab=x}
N -340 160 -140 160 {lab=x}
N -140 160 -140 100 {lab=x}
N -140 100 -120 100 {lab=x}
N -140 160 100 160 {lab=x}
N 100 160 100 100 {lab=x}
N 100 100 120 100 {lab=x}
N 320 -370 320 -200 {lab=}
N 320 -200 320 -90 {lab=}
C {sg13g2_pr/rppd.sym} 480 -170 0 0 {name=R1 w=0.5e-6 l=45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {22.5 kohm sets the mid-band gain: more lowers the droop and the phase margin at fast_hot} 520 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
T {3 pF, zero well below the crossover; NZ goes to the buffer's clamp} 520 -80 0 0 0.2 0.2 {}
N 320 -200 480 -200 {lab=}
N 480 -200 560 -200 {lab=}
C {lab_pin.sym} 560 -200 0 1 {name=l29 lab=OUT}
N 480 -140 480 -90 {lab=NZ}
C {lab_pin.sym} 480 -30 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M11 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode gate bias: a cascode replica at a fifth of its density over a sink replica, so that f2 sits just above the sink's vdsat and the cascode keeps its headroom at fast_hot and light load} 660 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=VIN}
C {lab_pin.sym} 580 -400 0 0 {name=l33 lab=VBP}
N 620 -370 620 -320 {lab=vcn}
N 620 -320 620 -290 {lab=}
N 580 -260 560 -260 {lab=}
N 560 -260 560 -320 {lab=}
N 560 -320 620 -320 {lab=}
N 620 -230 620 -150 {lab=vcr}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -120 560 -120 {lab=vcr}
N 560 -120 560 -170 {lab=vcr}
N 560 -170 620 -170 {lab=vcr}
C {lab_pin.sym} 560 -170 0 0 {name=l43 lab=vcr}
C {lab_pin.sym} 620 -120 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 -90 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 -260 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -320 0 1 {name=l36 lab=vcn}
C {lab_pin.sym} 20 -320 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 160 0 0 1 {name=l39 lab=f2}
C {lab_pin.sym} -240 -310 0 1 {name=l40 lab=x}
C {lab_pin.sym} -240 -370 0 1 {name=l49 lab=xr}
C {lab_pin.sym} 480 -90 0 1 {name=l41 lab=NZ}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -400 0 0 {name=M13 l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 of a bias unit into the diode: balances the sinks, whose drains sit 70 to 100 mV apart} -640 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 -430 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} -440 -400 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} -480 -400 0 0 {name=l48 lab=VBP}
N -440 -370 -440 -310 {lab=x}
N -440 -310 -340 -310 {lab=x}
