v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=TP}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=TN}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=TN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {w=80u l=0.13u ng=16 (5u fingers): -gm/2 = 6.9 mS at 1.55 mA a side, ss 125 C, 2.86x the 2.41 mS loss of 415 ohm; differential C about 0.11 pF} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=TN}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=TP}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {M2 = M1, cross-coupled} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {dummy finger at one end of the common-centroid row (ABBA), all terminals at VSS} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MD2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
T {dummy finger at the other end, all terminals at VSS} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=TP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
T {estimate: TP drain bus and gate cross-over, about 40 um} 830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=TN}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=VSS}
T {estimate: TN drain bus and gate cross-over, about 40 um} 1030 -60 0 0 0.2 0.2 {}
