v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1[52:0] model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=VSS}
T {53 units of 3.75 pF} 180 -50 0 0 0.2 0.2 {}
