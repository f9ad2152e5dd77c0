v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=D}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=CLKI}
C {opin.sym} -340 -180 0 0 {name=p2 lab=Q}
C {opin.sym} -340 -150 0 0 {name=p3 lab=QB}
C {iopin.sym} -340 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=CLKI}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {local clock inverter} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNCK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=CKB}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=CLKI}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {local clock inverter} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l2_0 lab=N1}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=CKB}
C {lab_pin.sym} 500 30 0 1 {name=l2_2 lab=D}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VSS}
T {input gate, open while CLKI is low} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l3_0 lab=N1}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=CLKI}
C {lab_pin.sym} 740 -30 0 1 {name=l3_2 lab=D}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VDD}
T {input gate} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=N1}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {drives two predecoder gates} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_0 lab=QB}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=N1}
C {lab_pin.sym} 1220 30 0 1 {name=l5_2 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VSS}
T {drives two predecoder gates} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l6_0 lab=Q}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=QB}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_2 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VDD}
T {drives two predecoder gates} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_0 lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=QB}
C {lab_pin.sym} 1700 30 0 1 {name=l7_2 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VSS}
T {drives two predecoder gates} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l8_0 lab=N1}
C {lab_pin.sym} -20 260 0 0 {name=l8_1 lab=CLKI}
C {lab_pin.sym} 20 290 0 1 {name=l8_2 lab=Q}
C {lab_pin.sym} 20 260 0 1 {name=l8_3 lab=VSS}
T {feedback gate, closed while CLKI is high} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 260 0 0 {name=MPF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l9_0 lab=N1}
C {lab_pin.sym} 220 260 0 0 {name=l9_1 lab=CKB}
C {lab_pin.sym} 260 230 0 1 {name=l9_2 lab=Q}
C {lab_pin.sym} 260 260 0 1 {name=l9_3 lab=VDD}
T {feedback gate} 200 310 0 0 0.15 0.15 {}
