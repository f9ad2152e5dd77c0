v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=PL}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=PH}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=WLEN}
C {opin.sym} -340 -150 0 0 {name=p3 lab=WL}
C {iopin.sym} -340 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -340 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=PL}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {NAND3 pull-up} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l1_0 lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=PH}
C {lab_pin.sym} 260 -30 0 1 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VDD}
T {NAND3 pull-up} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=NB}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=WLEN}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {NAND3 pull-up, raises NB fast at the cut} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=NB}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=WLEN}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=NA}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {stack of three, WLEN nearest the output} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l4_0 lab=NA}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=PH}
C {lab_pin.sym} 980 30 0 1 {name=l4_2 lab=NC}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VSS}
T {stack of three} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_0 lab=NC}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=PL}
C {lab_pin.sym} 1220 30 0 1 {name=l5_2 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VSS}
T {stack of three} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPI l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l6_0 lab=SEL}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=NB}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_2 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VDD}
T {complement for the level shifter} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNI l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_0 lab=SEL}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=NB}
C {lab_pin.sym} 1700 30 0 1 {name=l7_2 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VSS}
T {complement for the level shifter} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l8_0 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l8_1 lab=NB}
C {lab_pin.sym} 20 290 0 1 {name=l8_2 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l8_3 lab=VSS}
T {shifter pull-down, twice its PMOS} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNY l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l9_0 lab=Y}
C {lab_pin.sym} 220 260 0 0 {name=l9_1 lab=SEL}
C {lab_pin.sym} 260 290 0 1 {name=l9_2 lab=VSS}
C {lab_pin.sym} 260 260 0 1 {name=l9_3 lab=VSS}
T {shifter pull-down, twice its PMOS} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=MPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l10_0 lab=X}
C {lab_pin.sym} 460 260 0 0 {name=l10_1 lab=Y}
C {lab_pin.sym} 500 230 0 1 {name=l10_2 lab=VDDA}
C {lab_pin.sym} 500 260 0 1 {name=l10_3 lab=VDDA}
T {cross-coupled on VDDA, gate on a VDDA node} 440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPY l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l11_0 lab=Y}
C {lab_pin.sym} 700 260 0 0 {name=l11_1 lab=X}
C {lab_pin.sym} 740 230 0 1 {name=l11_2 lab=VDDA}
C {lab_pin.sym} 740 260 0 1 {name=l11_3 lab=VDDA}
T {cross-coupled on VDDA, turns MPD off fast at the cut} 680 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPD l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l12_0 lab=WL}
C {lab_pin.sym} 940 260 0 0 {name=l12_1 lab=Y}
C {lab_pin.sym} 980 230 0 1 {name=l12_2 lab=VDDA}
C {lab_pin.sym} 980 260 0 1 {name=l12_3 lab=VDDA}
T {row within 5 % of VDDA when SAE fires at fs too; long, so 17 drivers leak less than at 2.5/0.13 um} 920 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MND l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l13_0 lab=WL}
C {lab_pin.sym} 1180 260 0 0 {name=l13_1 lab=Y}
C {lab_pin.sym} 1220 290 0 1 {name=l13_2 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l13_3 lab=VSS}
T {pulls the row down at the cut} 1160 310 0 0 0.15 0.15 {}
