v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py, edit the table there} -360 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p0 lab=BL}
C {iopin.sym} -340 -210 0 0 {name=p1 lab=BLB}
C {ipin.sym} -340 -180 0 0 {name=p2 lab=DT}
C {ipin.sym} -340 -150 0 0 {name=p3 lab=DC}
C {ipin.sym} -340 -120 0 0 {name=p4 lab=WE}
C {iopin.sym} -340 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNWL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0_0 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 lab=WE}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 lab=NL}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VSS}
T {stack of two beats the boosted access} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1_0 lab=NL}
C {lab_pin.sym} 220 0 0 0 {name=l1_1 lab=DC}
C {lab_pin.sym} 260 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l1_3 lab=VSS}
T {pulls BL low to write a zero} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNWR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l2_0 lab=BLB}
C {lab_pin.sym} 460 0 0 0 {name=l2_1 lab=WE}
C {lab_pin.sym} 500 30 0 1 {name=l2_2 lab=NR}
C {lab_pin.sym} 500 0 0 1 {name=l2_3 lab=VSS}
T {as MNWL} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l3_0 lab=NR}
C {lab_pin.sym} 700 0 0 0 {name=l3_1 lab=DT}
C {lab_pin.sym} 740 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l3_3 lab=VSS}
T {pulls BLB low to write a one} 680 50 0 0 0.15 0.15 {}
