v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p0 lab=BL}
C {iopin.sym} -340 -210 0 0 {name=p1 lab=BLB}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=WL}
C {iopin.sym} -340 -150 0 0 {name=p3 lab=VDD}
C {iopin.sym} -340 -120 0 0 {name=p4 lab=VSS}
C {nutsa_halfcell.sym} 0 0 0 0 {name=XA}
C {lab_pin.sym} -60 -60 0 0 {name=l0_0 lab=BL}
C {lab_pin.sym} -60 -30 0 0 {name=l0_1 lab=QB}
C {lab_pin.sym} -60 0 0 0 {name=l0_2 lab=Q}
C {lab_pin.sym} -60 30 0 0 {name=l0_3 lab=WL}
C {lab_pin.sym} -60 60 0 0 {name=l0_4 lab=VDD}
C {lab_pin.sym} -60 90 0 0 {name=l0_5 lab=VSS}
T {true side, Q high stores a one} -40 50 0 0 0.15 0.15 {}
C {nutsa_halfcell.sym} 240 0 0 0 {name=XB}
C {lab_pin.sym} 180 -60 0 0 {name=l1_0 lab=BLB}
C {lab_pin.sym} 180 -30 0 0 {name=l1_1 lab=Q}
C {lab_pin.sym} 180 0 0 0 {name=l1_2 lab=QB}
C {lab_pin.sym} 180 30 0 0 {name=l1_3 lab=WL}
C {lab_pin.sym} 180 60 0 0 {name=l1_4 lab=VDD}
C {lab_pin.sym} 180 90 0 0 {name=l1_5 lab=VSS}
T {complement side} 200 50 0 0 0.15 0.15 {}
