v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -160 80 0 0 {name=p3 lab=FB}
C {opin.sym} -160 120 0 0 {name=p4 lab=TLO}
C {opin.sym} -160 160 0 0 {name=p5 lab=THI}
T {feedback string, 1/3 of VOUT, 2.9 kohm units, 23 kohm at the tap for noise} 120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RF[23:0] w=2e-6 l=22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 1 {name=lRFt lab=VOUT,rf[22:0]}
C {lab_pin.sym} 120 30 0 1 {name=lRFb lab=rf[22:0],FB}
T {24 units, kept apart from the threshold taps so that comparator kickback stays off fb} 180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 0 0 0 {name=RB[11:0] w=2e-6 l=22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -30 0 1 {name=lRBt lab=FB,rb[10:0]}
C {lab_pin.sym} 580 30 0 1 {name=lRBb lab=rb[10:0],VSS}
T {12 units} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 220 0 0 {name=CF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=lCFt lab=VOUT}
C {lab_pin.sym} 120 250 0 1 {name=lCFb lab=FB}
T {2 pF, in proportion to 1/24} 180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 220 0 0 {name=CB model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=lCBt lab=FB}
C {lab_pin.sym} 580 250 0 1 {name=lCBb lab=VSS}
T {3.5 pF, twice CF less the ota input pair} 640 170 0 0 0.2 0.2 {}
T {threshold string, 5/14 and 5/16 of VOUT, 3.6 kohm units} 120 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 500 0 0 {name=RT[71:0] w=2e-6 l=27.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 470 0 1 {name=lRTt lab=VOUT,rt[70:0]}
C {lab_pin.sym} 120 530 0 1 {name=lRTb lab=rt[70:0],TLO}
T {72 units} 180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 500 0 0 {name=RM[4:0] w=2e-6 l=27.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 470 0 1 {name=lRMt lab=TLO,rm[3:0]}
C {lab_pin.sym} 580 530 0 1 {name=lRMb lab=rm[3:0],THI}
T {5 units} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 500 0 0 {name=RL[34:0] w=2e-6 l=27.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 470 0 1 {name=lRLt lab=THI,rl[33:0]}
C {lab_pin.sym} 1040 530 0 1 {name=lRLb lab=rl[33:0],VSS}
T {35 units} 1100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 720 0 0 {name=CT model=cap_cmim w=33.8e-6 l=33.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=lCTt lab=VOUT}
C {lab_pin.sym} 120 750 0 1 {name=lCTb lab=TLO}
T {1.71 pF, 1/72 trimmed for the rppd substrate capacitance and 128 fF of comparator input} 180 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 720 0 0 {name=CM model=cap_cmim w=118e-6 l=118e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=lCMt lab=TLO}
C {lab_pin.sym} 580 750 0 1 {name=lCMb lab=THI}
T {21 pF, in proportion to 1/5} 640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CL model=cap_cmim w=42.6e-6 l=42.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 1 {name=lCLt lab=THI}
C {lab_pin.sym} 1040 750 0 1 {name=lCLb lab=VSS}
T {2.72 pF, 1/35 less the comparator input on thi} 1100 670 0 0 0.2 0.2 {}
