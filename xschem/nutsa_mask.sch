v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=DL}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=DLB}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=BWL}
C {opin.sym} -340 -150 0 0 {name=p3 lab=DT}
C {opin.sym} -340 -120 0 0 {name=p4 lab=DC}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=DT}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=BWL}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=TS1}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {one write driver gate and the wire down the column} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l1_0 lab=TS1}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=DLB}
C {lab_pin.sym} 260 -30 0 1 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VDD}
T {one write driver gate and the wire down the column} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l2_0 lab=DT}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=BWL}
C {lab_pin.sym} 500 30 0 1 {name=l2_2 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VSS}
T {one write driver gate and the wire down the column} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=DT}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=DLB}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {one write driver gate and the wire down the column} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=DC}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=BWL}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=CS1}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {as DT} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l5_0 lab=CS1}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=DL}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_2 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VDD}
T {as DT} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_0 lab=DC}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=BWL}
C {lab_pin.sym} 1460 30 0 1 {name=l6_2 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VSS}
T {as DT} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_0 lab=DC}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=DL}
C {lab_pin.sym} 1700 30 0 1 {name=l7_2 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VSS}
T {as DT} 1640 50 0 0 0.15 0.15 {}
