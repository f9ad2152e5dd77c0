v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p0 lab=BL}
C {iopin.sym} -340 -210 0 0 {name=p1 lab=BLB}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=PCHB}
C {iopin.sym} -340 -150 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=PCHB}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {restores a written bitline within the low phase} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPBLB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l1_0 lab=BLB}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=PCHB}
C {lab_pin.sym} 260 -30 0 1 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VDD}
T {as MPBL} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MEQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=BL}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=PCHB}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=BLB}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {equalize, half the precharge width} 440 50 0 0 0.15 0.15 {}
