v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=SO}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=SOB}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=DCLK}
C {opin.sym} -340 -150 0 0 {name=p3 lab=Q}
C {iopin.sym} -340 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=SET}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=SOB}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {low threshold ignores the common-mode dip} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNS l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=SET}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=SOB}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {skewed low: the loser's dip moves SET by 26 mV at sf and 85 C, and a lighter NMOS is faster} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=RST}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=SO}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {as MPS} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNR l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=RST}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=SO}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {as MNS} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=SETB}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=SET}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {set gate, holds SETB high while SET is low} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l5_0 lab=SETB}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=DCLK}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_2 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VDD}
T {set gate, restores SETB when DCLK falls} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_0 lab=SETB}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=SET}
C {lab_pin.sym} 1460 30 0 1 {name=l6_2 lab=NS}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VSS}
T {set gate, minimum to keep SET light, on the set stack's foot} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l7_0 lab=RSTB}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=RST}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_2 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VDD}
T {as MPSA} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPRB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l8_0 lab=RSTB}
C {lab_pin.sym} -20 260 0 0 {name=l8_1 lab=DCLK}
C {lab_pin.sym} 20 230 0 1 {name=l8_2 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l8_3 lab=VDD}
T {as MPSB} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l9_0 lab=RSTB}
C {lab_pin.sym} 220 260 0 0 {name=l9_1 lab=RST}
C {lab_pin.sym} 260 290 0 1 {name=l9_2 lab=NR}
C {lab_pin.sym} 260 260 0 1 {name=l9_3 lab=VSS}
T {as MNSA} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=MNSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l10_0 lab=QN}
C {lab_pin.sym} 460 260 0 0 {name=l10_1 lab=SET}
C {lab_pin.sym} 500 290 0 1 {name=l10_2 lab=NS}
C {lab_pin.sym} 500 260 0 1 {name=l10_3 lab=VSS}
T {set stack, SET nearest QN, light on SET} 440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l11_0 lab=NS}
C {lab_pin.sym} 700 260 0 0 {name=l11_1 lab=DCLK}
C {lab_pin.sym} 740 290 0 1 {name=l11_2 lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l11_3 lab=VSS}
T {foot of the set stack and gate, wide so the SET devices set the delay; one a side keeps DCLK light} 680 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNRC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l12_0 lab=QI}
C {lab_pin.sym} 940 260 0 0 {name=l12_1 lab=RST}
C {lab_pin.sym} 980 290 0 1 {name=l12_2 lab=NR}
C {lab_pin.sym} 980 260 0 1 {name=l12_3 lab=VSS}
T {as MNSC} 920 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNRD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l13_0 lab=NR}
C {lab_pin.sym} 1180 260 0 0 {name=l13_1 lab=DCLK}
C {lab_pin.sym} 1220 290 0 1 {name=l13_2 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l13_3 lab=VSS}
T {as MNSD} 1160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPUI l=0.15u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l14_0 lab=QI}
C {lab_pin.sym} 1420 260 0 0 {name=l14_1 lab=SETB}
C {lab_pin.sym} 1460 230 0 1 {name=l14_2 lab=VDD}
C {lab_pin.sym} 1460 260 0 1 {name=l14_3 lab=VDD}
T {raises QI on a set, which turns MPKN off; 0.15 um halves its standby leakage} 1400 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPUN l=0.15u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l15_0 lab=QN}
C {lab_pin.sym} 1660 260 0 0 {name=l15_1 lab=RSTB}
C {lab_pin.sym} 1700 230 0 1 {name=l15_2 lab=VDD}
C {lab_pin.sym} 1700 260 0 1 {name=l15_3 lab=VDD}
T {raises QN on a reset, the path that pulls Q down; as MPUI} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPKI l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l16_0 lab=QI}
C {lab_pin.sym} -20 520 0 0 {name=l16_1 lab=QN}
C {lab_pin.sym} 20 490 0 1 {name=l16_2 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l16_3 lab=VDD}
T {keeper, long so the writes win at once and it leaks less} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 520 0 0 {name=MNKI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l17_0 lab=QI}
C {lab_pin.sym} 220 520 0 0 {name=l17_1 lab=QN}
C {lab_pin.sym} 260 550 0 1 {name=l17_2 lab=VSS}
C {lab_pin.sym} 260 520 0 1 {name=l17_3 lab=VSS}
T {keeper} 200 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 520 0 0 {name=MPKN l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l18_0 lab=QN}
C {lab_pin.sym} 460 520 0 0 {name=l18_1 lab=QI}
C {lab_pin.sym} 500 490 0 1 {name=l18_2 lab=VDD}
C {lab_pin.sym} 500 520 0 1 {name=l18_3 lab=VDD}
T {as MPKI} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l19_0 lab=QN}
C {lab_pin.sym} 700 520 0 0 {name=l19_1 lab=QI}
C {lab_pin.sym} 740 550 0 1 {name=l19_2 lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l19_3 lab=VSS}
T {keeper} 680 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l20_0 lab=Q}
C {lab_pin.sym} 940 520 0 0 {name=l20_1 lab=QN}
C {lab_pin.sym} 980 490 0 1 {name=l20_2 lab=VDD}
C {lab_pin.sym} 980 520 0 1 {name=l20_3 lab=VDD}
T {drives the user's gate and wire} 920 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l21_0 lab=Q}
C {lab_pin.sym} 1180 520 0 0 {name=l21_1 lab=QN}
C {lab_pin.sym} 1220 550 0 1 {name=l21_2 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l21_3 lab=VSS}
T {drives the user's gate and wire} 1160 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MPQD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l22_0 lab=VDD}
C {lab_pin.sym} 1420 520 0 0 {name=l22_1 lab=QI}
C {lab_pin.sym} 1460 490 0 1 {name=l22_2 lab=VDD}
C {lab_pin.sym} 1460 520 0 1 {name=l22_3 lab=VDD}
T {gate of MPQ's size on QI, so QI carries QN's load with no leakage path} 1400 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNQD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l23_0 lab=VSS}
C {lab_pin.sym} 1660 520 0 0 {name=l23_1 lab=QI}
C {lab_pin.sym} 1700 550 0 1 {name=l23_2 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l23_3 lab=VSS}
T {as MPQD, for MNQ} 1640 570 0 0 0.15 0.15 {}
