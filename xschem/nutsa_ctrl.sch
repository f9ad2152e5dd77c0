v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p0 lab=CLK}
C {ipin.sym} -340 -210 0 0 {name=p1 lab=CEN}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=WEN}
C {ipin.sym} -340 -150 0 0 {name=p3 lab=CENL}
C {ipin.sym} -340 -120 0 0 {name=p4 lab=WENL}
C {ipin.sym} -340 -90 0 0 {name=p5 lab=WENLB}
C {ipin.sym} -340 -60 0 0 {name=p6 lab=RY}
C {ipin.sym} -340 -30 0 0 {name=p7 lab=DWL}
C {ipin.sym} -340 0 0 0 {name=p8 lab=CUTWB}
C {opin.sym} -340 30 0 0 {name=p9 lab=CLKI}
C {opin.sym} -340 60 0 0 {name=p10 lab=CLKD}
C {opin.sym} -340 90 0 0 {name=p11 lab=WSTART}
C {opin.sym} -340 120 0 0 {name=p12 lab=WLEN}
C {opin.sym} -340 150 0 0 {name=p13 lab=PCHB}
C {opin.sym} -340 180 0 0 {name=p14 lab=WE}
C {opin.sym} -340 210 0 0 {name=p15 lab=SAE}
C {opin.sym} -340 240 0 0 {name=p16 lab=DCLK}
C {iopin.sym} -340 270 0 0 {name=p17 lab=VDD}
C {iopin.sym} -340 300 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0_0 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VDD}
T {first clock stage, drives the enable NOR} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=CLK}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {first clock stage, drives the enable NOR} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPCI l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l2_0 lab=CLKI}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=CLKB}
C {lab_pin.sym} 500 -30 0 1 {name=l2_2 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VDD}
T {six address and control latches, each edge about as with 22 before} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNCI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=CLKI}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=CLKB}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {six address and control latches, each edge about as with 22 before} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPGEW l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4_0 lab=GEP}
C {lab_pin.sym} 940 0 0 0 {name=l4_1 lab=WEN}
C {lab_pin.sym} 980 -30 0 1 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l4_3 lab=VDD}
T {write enable, series pair, settles GEN before the edge} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPGEC l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l5_0 lab=GEN}
C {lab_pin.sym} 1180 0 0 0 {name=l5_1 lab=CEN}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_2 lab=GEP}
C {lab_pin.sym} 1220 0 0 1 {name=l5_3 lab=VDD}
T {series pair} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPGEH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l6_0 lab=GEN}
C {lab_pin.sym} 1420 0 0 0 {name=l6_1 lab=CLKDB}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_2 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l6_3 lab=VDD}
T {holds GEN high through the high phase} 1400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNGEW l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_0 lab=GEN}
C {lab_pin.sym} 1660 0 0 0 {name=l7_1 lab=WEN}
C {lab_pin.sym} 1700 30 0 1 {name=l7_2 lab=GES}
C {lab_pin.sym} 1700 0 0 1 {name=l7_3 lab=VSS}
T {a read or a deselected cycle} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNGEC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l8_0 lab=GEN}
C {lab_pin.sym} -20 260 0 0 {name=l8_1 lab=CEN}
C {lab_pin.sym} 20 290 0 1 {name=l8_2 lab=GES}
C {lab_pin.sym} 20 260 0 1 {name=l8_3 lab=VSS}
T {a read or a deselected cycle} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNGEH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l9_0 lab=GES}
C {lab_pin.sym} 220 260 0 0 {name=l9_1 lab=CLKDB}
C {lab_pin.sym} 260 290 0 1 {name=l9_2 lab=VSS}
C {lab_pin.sym} 260 260 0 1 {name=l9_3 lab=VSS}
T {released as CLKDB falls} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=MPDG0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l10_0 lab=CLKDB}
C {lab_pin.sym} 460 260 0 0 {name=l10_1 lab=CLK}
C {lab_pin.sym} 500 230 0 1 {name=l10_2 lab=VDD}
C {lab_pin.sym} 500 260 0 1 {name=l10_3 lab=VDD}
T {gated data clock} 440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPDG1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l11_0 lab=CLKDB}
C {lab_pin.sym} 700 260 0 0 {name=l11_1 lab=GEN}
C {lab_pin.sym} 740 230 0 1 {name=l11_2 lab=VDD}
C {lab_pin.sym} 740 260 0 1 {name=l11_3 lab=VDD}
T {gated data clock} 680 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNDG0 l=0.15u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l12_0 lab=CLKDB}
C {lab_pin.sym} 940 260 0 0 {name=l12_1 lab=CLK}
C {lab_pin.sym} 980 290 0 1 {name=l12_2 lab=DGS1}
C {lab_pin.sym} 980 260 0 1 {name=l12_3 lab=VSS}
T {CLK nearest the output} 920 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNDG1 l=0.15u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l13_0 lab=DGS1}
C {lab_pin.sym} 1180 260 0 0 {name=l13_1 lab=GEN}
C {lab_pin.sym} 1220 290 0 1 {name=l13_2 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l13_3 lab=VSS}
T {off in standby with CLK high} 1160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPDI l=0.15u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l14_0 lab=CLKD}
C {lab_pin.sym} 1420 260 0 0 {name=l14_1 lab=CLKDB}
C {lab_pin.sym} 1460 230 0 1 {name=l14_2 lab=VDD}
C {lab_pin.sym} 1460 260 0 1 {name=l14_3 lab=VDD}
T {32 data and mask latch clocks, closing them within D's hold} 1400 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNDI l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l15_0 lab=CLKD}
C {lab_pin.sym} 1660 260 0 0 {name=l15_1 lab=CLKDB}
C {lab_pin.sym} 1700 290 0 1 {name=l15_2 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l15_3 lab=VSS}
T {opens the latches after a write} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPEN0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l16_0 lab=EN}
C {lab_pin.sym} -20 520 0 0 {name=l16_1 lab=CENL}
C {lab_pin.sym} 20 490 0 1 {name=l16_2 lab=ENS1}
C {lab_pin.sym} 20 520 0 1 {name=l16_3 lab=VDD}
T {enabled high phase, 15 um of gate; CLKB sized for it} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 520 0 0 {name=MPEN1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 550 0 1 {name=l17_0 lab=ENS1}
C {lab_pin.sym} 220 520 0 0 {name=l17_1 lab=CLKB}
C {lab_pin.sym} 260 490 0 1 {name=l17_2 lab=VDD}
C {lab_pin.sym} 260 520 0 1 {name=l17_3 lab=VDD}
T {enabled high phase, 15 um of gate; CLKB sized for it} 200 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MNEN0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l18_0 lab=EN}
C {lab_pin.sym} 460 520 0 0 {name=l18_1 lab=CENL}
C {lab_pin.sym} 500 550 0 1 {name=l18_2 lab=VSS}
C {lab_pin.sym} 500 520 0 1 {name=l18_3 lab=VSS}
T {enabled high phase, 15 um of gate; CLKB sized for it} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNEN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l19_0 lab=EN}
C {lab_pin.sym} 700 520 0 0 {name=l19_1 lab=CLKB}
C {lab_pin.sym} 740 550 0 1 {name=l19_2 lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l19_3 lab=VSS}
T {enabled high phase, 15 um of gate; CLKB sized for it} 680 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPWB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l20_0 lab=WENB}
C {lab_pin.sym} 940 520 0 0 {name=l20_1 lab=WENL}
C {lab_pin.sym} 980 490 0 1 {name=l20_2 lab=VDD}
C {lab_pin.sym} 980 520 0 1 {name=l20_3 lab=VDD}
T {write select, settled before the precharge is off} 920 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNWB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l21_0 lab=WENB}
C {lab_pin.sym} 1180 520 0 0 {name=l21_1 lab=WENL}
C {lab_pin.sym} 1220 550 0 1 {name=l21_2 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l21_3 lab=VSS}
T {write select, settled before the precharge is off} 1160 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MPWF l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l22_0 lab=WENLF}
C {lab_pin.sym} 1420 520 0 0 {name=l22_1 lab=WENLB}
C {lab_pin.sym} 1460 490 0 1 {name=l22_2 lab=VDD}
C {lab_pin.sym} 1460 520 0 1 {name=l22_3 lab=VDD}
T {WEN into the window and cut gates, 11 um of gate} 1400 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNWF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l23_0 lab=WENLF}
C {lab_pin.sym} 1660 520 0 0 {name=l23_1 lab=WENLB}
C {lab_pin.sym} 1700 550 0 1 {name=l23_2 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l23_3 lab=VSS}
T {WEN into the window and cut gates, 11 um of gate} 1640 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l24_0 lab=CUTR}
C {lab_pin.sym} -20 780 0 0 {name=l24_1 lab=RY}
C {lab_pin.sym} 20 750 0 1 {name=l24_2 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l24_3 lab=VDD}
T {read cut from the replica's driver gate, a stage ahead of its row} -40 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 780 0 0 {name=MNCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l25_0 lab=CUTR}
C {lab_pin.sym} 220 780 0 0 {name=l25_1 lab=RY}
C {lab_pin.sym} 260 810 0 1 {name=l25_2 lab=VSS}
C {lab_pin.sym} 260 780 0 1 {name=l25_3 lab=VSS}
T {read cut from the replica's driver gate, a stage ahead of its row} 200 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 780 0 0 {name=MPWL0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l26_0 lab=WLENB}
C {lab_pin.sym} 460 780 0 0 {name=l26_1 lab=EN}
C {lab_pin.sym} 500 750 0 1 {name=l26_2 lab=VDD}
C {lab_pin.sym} 500 780 0 1 {name=l26_3 lab=VDD}
T {window gate, EN last on a read} 440 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MPWL2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l27_0 lab=WLENB}
C {lab_pin.sym} 700 780 0 0 {name=l27_1 lab=WENLF}
C {lab_pin.sym} 740 750 0 1 {name=l27_2 lab=WLP}
C {lab_pin.sym} 740 780 0 1 {name=l27_3 lab=VDD}
T {window gate, a write's end} 680 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MPWL1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l28_0 lab=WLP}
C {lab_pin.sym} 940 780 0 0 {name=l28_1 lab=CUTWB}
C {lab_pin.sym} 980 750 0 1 {name=l28_2 lab=VDD}
C {lab_pin.sym} 980 780 0 1 {name=l28_3 lab=VDD}
T {window gate, write cut} 920 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPWL3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l29_0 lab=WLP}
C {lab_pin.sym} 1180 780 0 0 {name=l29_1 lab=PCHB}
C {lab_pin.sym} 1220 750 0 1 {name=l29_2 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l29_3 lab=VDD}
T {window gate, precharge on again} 1160 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNWL0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l30_0 lab=WLENB}
C {lab_pin.sym} 1420 780 0 0 {name=l30_1 lab=EN}
C {lab_pin.sym} 1460 810 0 1 {name=l30_2 lab=WLS1}
C {lab_pin.sym} 1460 780 0 1 {name=l30_3 lab=VSS}
T {window gate, EN nearest the output} 1400 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MNWL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l31_0 lab=WLS1}
C {lab_pin.sym} 1660 780 0 0 {name=l31_1 lab=WENLF}
C {lab_pin.sym} 1700 810 0 1 {name=l31_2 lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=l31_3 lab=VSS}
T {window gate, a read, as fast as version 1's stack of three} 1640 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNWL3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l32_0 lab=WLS1}
C {lab_pin.sym} -20 1040 0 0 {name=l32_1 lab=PCHB}
C {lab_pin.sym} 20 1070 0 1 {name=l32_2 lab=WLS2}
C {lab_pin.sym} 20 1040 0 1 {name=l32_3 lab=VSS}
T {window gate, a write waits for the precharge to be off} -40 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1040 0 0 {name=MNWL1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l33_0 lab=WLS2}
C {lab_pin.sym} 220 1040 0 0 {name=l33_1 lab=CUTWB}
C {lab_pin.sym} 260 1070 0 1 {name=l33_2 lab=VSS}
C {lab_pin.sym} 260 1040 0 1 {name=l33_3 lab=VSS}
T {window gate, write cut, settled high before PCHB rises} 200 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1040 0 0 {name=MPWLA l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l34_0 lab=WLS}
C {lab_pin.sym} 460 1040 0 0 {name=l34_1 lab=CUTR}
C {lab_pin.sym} 500 1010 0 1 {name=l34_2 lab=VDD}
C {lab_pin.sym} 500 1040 0 1 {name=l34_3 lab=VDD}
T {16 NAND3 inputs, read cut in one stage} 440 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MPWLB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l35_0 lab=WLS}
C {lab_pin.sym} 700 1040 0 0 {name=l35_1 lab=WENLF}
C {lab_pin.sym} 740 1010 0 1 {name=l35_2 lab=VDD}
C {lab_pin.sym} 740 1040 0 1 {name=l35_3 lab=VDD}
T {16 NAND3 inputs, read cut in one stage} 680 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=MPWLC l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l36_0 lab=WLEN}
C {lab_pin.sym} 940 1040 0 0 {name=l36_1 lab=WLENB}
C {lab_pin.sym} 980 1010 0 1 {name=l36_2 lab=WLS}
C {lab_pin.sym} 980 1040 0 1 {name=l36_3 lab=VDD}
T {16 NAND3 inputs, read cut in one stage} 920 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNWLA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l37_0 lab=WLEN}
C {lab_pin.sym} 1180 1040 0 0 {name=l37_1 lab=CUTR}
C {lab_pin.sym} 1220 1070 0 1 {name=l37_2 lab=WLN}
C {lab_pin.sym} 1220 1040 0 1 {name=l37_3 lab=VSS}
T {16 NAND3 inputs, read cut in one stage} 1160 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MNWLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l38_0 lab=WLN}
C {lab_pin.sym} 1420 1040 0 0 {name=l38_1 lab=WENLF}
C {lab_pin.sym} 1460 1070 0 1 {name=l38_2 lab=VSS}
C {lab_pin.sym} 1460 1040 0 1 {name=l38_3 lab=VSS}
T {16 NAND3 inputs, read cut in one stage} 1400 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MNWLC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l39_0 lab=WLEN}
C {lab_pin.sym} 1660 1040 0 0 {name=l39_1 lab=WLENB}
C {lab_pin.sym} 1700 1070 0 1 {name=l39_2 lab=VSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l39_3 lab=VSS}
T {16 NAND3 inputs, read cut in one stage} 1640 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPWS0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l40_0 lab=WSTARTB}
C {lab_pin.sym} -20 1300 0 0 {name=l40_1 lab=EN}
C {lab_pin.sym} 20 1270 0 1 {name=l40_2 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l40_3 lab=VDD}
T {twin of the window's gate, never cut, as fast from EN as WLENB} -40 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1300 0 0 {name=MPWS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1330 0 1 {name=l41_0 lab=WSTARTB}
C {lab_pin.sym} 220 1300 0 0 {name=l41_1 lab=VDD}
C {lab_pin.sym} 260 1270 0 1 {name=l41_2 lab=VDD}
C {lab_pin.sym} 260 1300 0 1 {name=l41_3 lab=VDD}
T {twin of the window's gate, never cut, as fast from EN as WLENB} 200 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1300 0 0 {name=MPWS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1330 0 1 {name=l42_0 lab=WSTARTB}
C {lab_pin.sym} 460 1300 0 0 {name=l42_1 lab=VDD}
C {lab_pin.sym} 500 1270 0 1 {name=l42_2 lab=VDD}
C {lab_pin.sym} 500 1300 0 1 {name=l42_3 lab=VDD}
T {twin of the window's gate, never cut, as fast from EN as WLENB} 440 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MNWS0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l43_0 lab=WSTARTB}
C {lab_pin.sym} 700 1300 0 0 {name=l43_1 lab=EN}
C {lab_pin.sym} 740 1330 0 1 {name=l43_2 lab=WSS1}
C {lab_pin.sym} 740 1300 0 1 {name=l43_3 lab=VSS}
T {twin of the window's gate, never cut, as fast from EN as WLENB} 680 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MNWS1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l44_0 lab=WSS1}
C {lab_pin.sym} 940 1300 0 0 {name=l44_1 lab=VDD}
C {lab_pin.sym} 980 1330 0 1 {name=l44_2 lab=WSS2}
C {lab_pin.sym} 980 1300 0 1 {name=l44_3 lab=VSS}
T {twin of the window's gate, never cut, as fast from EN as WLENB} 920 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNWS2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l45_0 lab=WSS2}
C {lab_pin.sym} 1180 1300 0 0 {name=l45_1 lab=VDD}
C {lab_pin.sym} 1220 1330 0 1 {name=l45_2 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l45_3 lab=VSS}
T {twin of the window's gate, never cut, as fast from EN as WLENB} 1160 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=MPWS l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 1 {name=l46_0 lab=WSTART}
C {lab_pin.sym} 1420 1300 0 0 {name=l46_1 lab=WSTARTB}
C {lab_pin.sym} 1460 1270 0 1 {name=l46_2 lab=VDD}
C {lab_pin.sym} 1460 1300 0 1 {name=l46_3 lab=VDD}
T {the replica's NAND3, near the fan-out of WLEN's stage} 1400 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNWS l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l47_0 lab=WSTART}
C {lab_pin.sym} 1660 1300 0 0 {name=l47_1 lab=WSTARTB}
C {lab_pin.sym} 1700 1330 0 1 {name=l47_2 lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l47_3 lab=VSS}
T {the replica's NAND3, near the fan-out of WLEN's stage} 1640 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPWE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l48_0 lab=WEB}
C {lab_pin.sym} -20 1560 0 0 {name=l48_1 lab=PCHB}
C {lab_pin.sym} 20 1530 0 1 {name=l48_2 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l48_3 lab=VDD}
T {write drivers only while the precharge is off} -40 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1560 0 0 {name=MPWE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1590 0 1 {name=l49_0 lab=WEB}
C {lab_pin.sym} 220 1560 0 0 {name=l49_1 lab=WENB}
C {lab_pin.sym} 260 1530 0 1 {name=l49_2 lab=VDD}
C {lab_pin.sym} 260 1560 0 1 {name=l49_3 lab=VDD}
T {write select} 200 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1560 0 0 {name=MPWE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1590 0 1 {name=l50_0 lab=WEB}
C {lab_pin.sym} 460 1560 0 0 {name=l50_1 lab=EN}
C {lab_pin.sym} 500 1530 0 1 {name=l50_2 lab=VDD}
C {lab_pin.sym} 500 1560 0 1 {name=l50_3 lab=VDD}
T {ends WE soon after CLK falls, so the precharge starts early} 440 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MNWE0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l51_0 lab=WEB}
C {lab_pin.sym} 700 1560 0 0 {name=l51_1 lab=PCHB}
C {lab_pin.sym} 740 1590 0 1 {name=l51_2 lab=WES1}
C {lab_pin.sym} 740 1560 0 1 {name=l51_3 lab=VSS}
T {PCHB last, nearest the output, so WE leads the row} 680 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MNWE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l52_0 lab=WES1}
C {lab_pin.sym} 940 1560 0 0 {name=l52_1 lab=WENB}
C {lab_pin.sym} 980 1590 0 1 {name=l52_2 lab=WES2}
C {lab_pin.sym} 980 1560 0 1 {name=l52_3 lab=VSS}
T {write select} 920 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNWE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l53_0 lab=WES2}
C {lab_pin.sym} 1180 1560 0 0 {name=l53_1 lab=EN}
C {lab_pin.sym} 1220 1590 0 1 {name=l53_2 lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l53_3 lab=VSS}
T {EN settled long before} 1160 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=MPWE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 1 {name=l54_0 lab=WE}
C {lab_pin.sym} 1420 1560 0 0 {name=l54_1 lab=WEB}
C {lab_pin.sym} 1460 1530 0 1 {name=l54_2 lab=VDD}
C {lab_pin.sym} 1460 1560 0 1 {name=l54_3 lab=VDD}
T {32 write driver gates, ahead of the row} 1400 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=MNWE l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l55_0 lab=WE}
C {lab_pin.sym} 1660 1560 0 0 {name=l55_1 lab=WEB}
C {lab_pin.sym} 1700 1590 0 1 {name=l55_2 lab=VSS}
C {lab_pin.sym} 1700 1560 0 1 {name=l55_3 lab=VSS}
T {32 write driver gates, ahead of the row} 1640 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPPC0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l56_0 lab=PCB}
C {lab_pin.sym} -20 1820 0 0 {name=l56_1 lab=EN}
C {lab_pin.sym} 20 1790 0 1 {name=l56_2 lab=PCS1}
C {lab_pin.sym} 20 1820 0 1 {name=l56_3 lab=VDD}
T {precharge starts with the low phase} -40 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1820 0 0 {name=MPPC1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1850 0 1 {name=l57_0 lab=PCS1}
C {lab_pin.sym} 220 1820 0 0 {name=l57_1 lab=SAE}
C {lab_pin.sym} 260 1790 0 1 {name=l57_2 lab=PCS2}
C {lab_pin.sym} 260 1820 0 1 {name=l57_3 lab=VDD}
T {once the sense amplifiers have reset} 200 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1820 0 0 {name=MPPC2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1850 0 1 {name=l58_0 lab=PCS2}
C {lab_pin.sym} 460 1820 0 0 {name=l58_1 lab=WE}
C {lab_pin.sym} 500 1790 0 1 {name=l58_2 lab=PCS3}
C {lab_pin.sym} 500 1820 0 1 {name=l58_3 lab=VDD}
T {and WE is low} 440 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=MPPC3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1850 0 1 {name=l59_0 lab=PCS3}
C {lab_pin.sym} 700 1820 0 0 {name=l59_1 lab=WLEN}
C {lab_pin.sym} 740 1790 0 1 {name=l59_2 lab=VDD}
C {lab_pin.sym} 740 1820 0 1 {name=l59_3 lab=VDD}
T {and the window is closed} 680 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MNPC0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l60_0 lab=PCB}
C {lab_pin.sym} 940 1820 0 0 {name=l60_1 lab=EN}
C {lab_pin.sym} 980 1850 0 1 {name=l60_2 lab=VSS}
C {lab_pin.sym} 980 1820 0 1 {name=l60_3 lab=VSS}
T {precharge off early, so WE leads a write's row} 920 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=MNPC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l61_0 lab=PCB}
C {lab_pin.sym} 1180 1820 0 0 {name=l61_1 lab=SAE}
C {lab_pin.sym} 1220 1850 0 1 {name=l61_2 lab=VSS}
C {lab_pin.sym} 1220 1820 0 1 {name=l61_3 lab=VSS}
T {precharge ends last} 1160 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=MNPC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l62_0 lab=PCB}
C {lab_pin.sym} 1420 1820 0 0 {name=l62_1 lab=WE}
C {lab_pin.sym} 1460 1850 0 1 {name=l62_2 lab=VSS}
C {lab_pin.sym} 1460 1820 0 1 {name=l62_3 lab=VSS}
T {precharge ends last} 1400 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MNPC3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l63_0 lab=PCB}
C {lab_pin.sym} 1660 1820 0 0 {name=l63_1 lab=WLEN}
C {lab_pin.sym} 1700 1850 0 1 {name=l63_2 lab=VSS}
C {lab_pin.sym} 1700 1820 0 1 {name=l63_3 lab=VSS}
T {precharge ends last} 1640 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPPC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l64_0 lab=PCHB}
C {lab_pin.sym} -20 2080 0 0 {name=l64_1 lab=PCB}
C {lab_pin.sym} 20 2050 0 1 {name=l64_2 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l64_3 lab=VDD}
T {48 precharge and equalize gates} -40 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2080 0 0 {name=MNPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2050 0 1 {name=l65_0 lab=PCHB}
C {lab_pin.sym} 220 2080 0 0 {name=l65_1 lab=PCB}
C {lab_pin.sym} 260 2110 0 1 {name=l65_2 lab=VSS}
C {lab_pin.sym} 260 2080 0 1 {name=l65_3 lab=VSS}
T {48 precharge and equalize gates} 200 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2080 0 0 {name=MPRD0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2110 0 1 {name=l66_0 lab=RDB}
C {lab_pin.sym} 460 2080 0 0 {name=l66_1 lab=EN}
C {lab_pin.sym} 500 2050 0 1 {name=l66_2 lab=VDD}
C {lab_pin.sym} 500 2080 0 1 {name=l66_3 lab=VDD}
T {read enable, ends with the enable} 440 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPRD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2110 0 1 {name=l67_0 lab=RDB}
C {lab_pin.sym} 700 2080 0 0 {name=l67_1 lab=WENL}
C {lab_pin.sym} 740 2050 0 1 {name=l67_2 lab=VDD}
C {lab_pin.sym} 740 2080 0 1 {name=l67_3 lab=VDD}
T {read enable, ends with the enable} 680 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=MNRD0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l68_0 lab=RDB}
C {lab_pin.sym} 940 2080 0 0 {name=l68_1 lab=EN}
C {lab_pin.sym} 980 2110 0 1 {name=l68_2 lab=RDS1}
C {lab_pin.sym} 980 2080 0 1 {name=l68_3 lab=VSS}
T {read enable, ends with the enable} 920 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MNRD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l69_0 lab=RDS1}
C {lab_pin.sym} 1180 2080 0 0 {name=l69_1 lab=WENL}
C {lab_pin.sym} 1220 2110 0 1 {name=l69_2 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l69_3 lab=VSS}
T {read enable, ends with the enable} 1160 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2080 0 0 {name=MPRD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2110 0 1 {name=l70_0 lab=RD}
C {lab_pin.sym} 1420 2080 0 0 {name=l70_1 lab=RDB}
C {lab_pin.sym} 1460 2050 0 1 {name=l70_2 lab=VDD}
C {lab_pin.sym} 1460 2080 0 1 {name=l70_3 lab=VDD}
T {read enable, falls fast into SAE's gate} 1400 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MNRD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l71_0 lab=RD}
C {lab_pin.sym} 1660 2080 0 0 {name=l71_1 lab=RDB}
C {lab_pin.sym} 1700 2110 0 1 {name=l71_2 lab=VSS}
C {lab_pin.sym} 1700 2080 0 1 {name=l71_3 lab=VSS}
T {read enable, falls fast into SAE's gate} 1640 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPSA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l72_0 lab=SAEB}
C {lab_pin.sym} -20 2340 0 0 {name=l72_1 lab=DWL}
C {lab_pin.sym} 20 2310 0 1 {name=l72_2 lab=VDD}
C {lab_pin.sym} 20 2340 0 1 {name=l72_3 lab=VDD}
T {reads only, on the replica row, ends with the enable} -40 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2340 0 0 {name=MPSA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l73_0 lab=SAEB}
C {lab_pin.sym} 220 2340 0 0 {name=l73_1 lab=RD}
C {lab_pin.sym} 260 2310 0 1 {name=l73_2 lab=VDD}
C {lab_pin.sym} 260 2340 0 1 {name=l73_3 lab=VDD}
T {reads only, on the replica row, ends with the enable} 200 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2340 0 0 {name=MNSA0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2310 0 1 {name=l74_0 lab=SAEB}
C {lab_pin.sym} 460 2340 0 0 {name=l74_1 lab=DWL}
C {lab_pin.sym} 500 2370 0 1 {name=l74_2 lab=SAS1}
C {lab_pin.sym} 500 2340 0 1 {name=l74_3 lab=VSS}
T {reads only, on the replica row, ends with the enable} 440 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2340 0 0 {name=MNSA1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l75_0 lab=SAS1}
C {lab_pin.sym} 700 2340 0 0 {name=l75_1 lab=RD}
C {lab_pin.sym} 740 2370 0 1 {name=l75_2 lab=VSS}
C {lab_pin.sym} 740 2340 0 1 {name=l75_3 lab=VSS}
T {reads only, on the replica row, ends with the enable} 680 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=MPSE l=0.13u w=10.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l76_0 lab=SAE}
C {lab_pin.sym} 940 2340 0 0 {name=l76_1 lab=SAEB}
C {lab_pin.sym} 980 2310 0 1 {name=l76_2 lab=VDD}
C {lab_pin.sym} 980 2340 0 1 {name=l76_3 lab=VDD}
T {16 narrow tails and 32 small resets; sized between the split's ceiling at fs and -40 C and the row at VDDA when SAE fires at fs and 85 C} 920 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MNSE l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l77_0 lab=SAE}
C {lab_pin.sym} 1180 2340 0 0 {name=l77_1 lab=SAEB}
C {lab_pin.sym} 1220 2370 0 1 {name=l77_2 lab=VSS}
C {lab_pin.sym} 1220 2340 0 1 {name=l77_3 lab=VSS}
T {16 narrow tails and 32 small resets; sized between the split's ceiling at fs and -40 C and the row at VDDA when SAE fires at fs and 85 C} 1160 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2340 0 0 {name=MPDC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l78_0 lab=DCLK}
C {lab_pin.sym} 1420 2340 0 0 {name=l78_1 lab=SAEB}
C {lab_pin.sym} 1460 2310 0 1 {name=l78_2 lab=VDD}
C {lab_pin.sym} 1460 2340 0 1 {name=l78_3 lab=VDD}
T {16 output latches, rises with SAE} 1400 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MNDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l79_0 lab=DCLK}
C {lab_pin.sym} 1660 2340 0 0 {name=l79_1 lab=SAEB}
C {lab_pin.sym} 1700 2370 0 1 {name=l79_2 lab=VSS}
C {lab_pin.sym} 1700 2340 0 1 {name=l79_3 lab=VSS}
T {16 output latches, rises with SAE} 1640 2390 0 0 0.15 0.15 {}
