v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=WSTART}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=DWL}
C {opin.sym} -340 -180 0 0 {name=p2 lab=SAET}
C {opin.sym} -340 -150 0 0 {name=p3 lab=CUTRT}
C {opin.sym} -340 -120 0 0 {name=p4 lab=CUTWT}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSAET1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=SAET1}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=DWL}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {short stage, tracks the gates around it} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNSAET1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=SAET1}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=DWL}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {short stage, tracks the gates around it} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPSAET2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=SAET}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=SAET1}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {short stage, tracks the gates around it} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNSAET2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=SAET}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=SAET1}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {short stage, tracks the gates around it} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPCUTRT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=CUTRT1}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=WSTART}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {short stage, tracks the gates around it} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCUTRT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_0 lab=CUTRT1}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=WSTART}
C {lab_pin.sym} 1220 30 0 1 {name=l5_2 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VSS}
T {short stage, tracks the gates around it} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPCUTRT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l6_0 lab=CUTRT}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=CUTRT1}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_2 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VDD}
T {short stage, tracks the gates around it} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNCUTRT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_0 lab=CUTRT}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=CUTRT1}
C {lab_pin.sym} 1700 30 0 1 {name=l7_2 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VSS}
T {short stage, tracks the gates around it} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPCUTWT1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l8_0 lab=CUTWT1}
C {lab_pin.sym} -20 260 0 0 {name=l8_1 lab=DWL}
C {lab_pin.sym} 20 230 0 1 {name=l8_2 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l8_3 lab=VDD}
T {long channel sets the stage delay} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNCUTWT1 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l9_0 lab=CUTWT1}
C {lab_pin.sym} 220 260 0 0 {name=l9_1 lab=DWL}
C {lab_pin.sym} 260 290 0 1 {name=l9_2 lab=VSS}
C {lab_pin.sym} 260 260 0 1 {name=l9_3 lab=VSS}
T {long channel sets the stage delay} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=MPCUTWT2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l10_0 lab=CUTWT2}
C {lab_pin.sym} 460 260 0 0 {name=l10_1 lab=CUTWT1}
C {lab_pin.sym} 500 230 0 1 {name=l10_2 lab=VDD}
C {lab_pin.sym} 500 260 0 1 {name=l10_3 lab=VDD}
T {long channel sets the stage delay} 440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNCUTWT2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l11_0 lab=CUTWT2}
C {lab_pin.sym} 700 260 0 0 {name=l11_1 lab=CUTWT1}
C {lab_pin.sym} 740 290 0 1 {name=l11_2 lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l11_3 lab=VSS}
T {long channel sets the stage delay} 680 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPCUTWT3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l12_0 lab=CUTWT3}
C {lab_pin.sym} 940 260 0 0 {name=l12_1 lab=CUTWT2}
C {lab_pin.sym} 980 230 0 1 {name=l12_2 lab=VDD}
C {lab_pin.sym} 980 260 0 1 {name=l12_3 lab=VDD}
T {long channel sets the stage delay} 920 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNCUTWT3 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l13_0 lab=CUTWT3}
C {lab_pin.sym} 1180 260 0 0 {name=l13_1 lab=CUTWT2}
C {lab_pin.sym} 1220 290 0 1 {name=l13_2 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l13_3 lab=VSS}
T {long channel sets the stage delay} 1160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPCUTWT4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l14_0 lab=CUTWT4}
C {lab_pin.sym} 1420 260 0 0 {name=l14_1 lab=CUTWT3}
C {lab_pin.sym} 1460 230 0 1 {name=l14_2 lab=VDD}
C {lab_pin.sym} 1460 260 0 1 {name=l14_3 lab=VDD}
T {long channel sets the stage delay} 1400 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNCUTWT4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l15_0 lab=CUTWT4}
C {lab_pin.sym} 1660 260 0 0 {name=l15_1 lab=CUTWT3}
C {lab_pin.sym} 1700 290 0 1 {name=l15_2 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l15_3 lab=VSS}
T {long channel sets the stage delay} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPCUTWT5 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l16_0 lab=CUTWT5}
C {lab_pin.sym} -20 520 0 0 {name=l16_1 lab=CUTWT4}
C {lab_pin.sym} 20 490 0 1 {name=l16_2 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l16_3 lab=VDD}
T {long channel sets the stage delay} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 520 0 0 {name=MNCUTWT5 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l17_0 lab=CUTWT5}
C {lab_pin.sym} 220 520 0 0 {name=l17_1 lab=CUTWT4}
C {lab_pin.sym} 260 550 0 1 {name=l17_2 lab=VSS}
C {lab_pin.sym} 260 520 0 1 {name=l17_3 lab=VSS}
T {long channel sets the stage delay} 200 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 520 0 0 {name=MPCUTWT6 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l18_0 lab=CUTWT}
C {lab_pin.sym} 460 520 0 0 {name=l18_1 lab=CUTWT5}
C {lab_pin.sym} 500 490 0 1 {name=l18_2 lab=VDD}
C {lab_pin.sym} 500 520 0 1 {name=l18_3 lab=VDD}
T {long channel sets the stage delay} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNCUTWT6 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l19_0 lab=CUTWT}
C {lab_pin.sym} 700 520 0 0 {name=l19_1 lab=CUTWT5}
C {lab_pin.sym} 740 550 0 1 {name=l19_2 lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l19_3 lab=VSS}
T {long channel sets the stage delay} 680 570 0 0 0.15 0.15 {}
