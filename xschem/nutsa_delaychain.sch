v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=PCHB}
C {opin.sym} -340 -210 0 0 {name=p1 lab=CUTWB}
C {iopin.sym} -340 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -340 -150 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCUTWB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=CUTWB1}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=PCHB}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {short, resets the chain} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNCUTWB1 l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=CUTWB1}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=PCHB}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {long channel sets the cut's delay} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPCUTWB2 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=CUTWB2}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=CUTWB1}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {long channel sets the cut's delay} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNCUTWB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=CUTWB2}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=CUTWB1}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {short, resets the chain} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPCUTWB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=CUTWB}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=CUTWB2}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {short, resets the chain} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCUTWB3 l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_0 lab=CUTWB}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=CUTWB2}
C {lab_pin.sym} 1220 30 0 1 {name=l5_2 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VSS}
T {long channel sets the cut's delay} 1160 50 0 0 0.15 0.15 {}
