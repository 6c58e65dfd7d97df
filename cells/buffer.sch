v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=TP}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -60 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 0 0 0 {name=p5 lab=VBN}
C {iopin.sym} -600 60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 120 0 0 {name=p7 lab=VSS}
C {iopin.sym} -600 180 0 0 {name=p8 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {AC coupling 18u square, 0.49 pF: the gate keeps 95% of the tank swing} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RG1 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=GP}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VGB}
T {gate bias to VGB (VDD when on, VSS when off), 40 kohm: 8 MHz corner, loads the tank by under 2%} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MF1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 330 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 180 300 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 220 300 0 0 {name=l8 lab=VSS}
T {follower 60u (5u fingers): gain 0.73 at 2.9 GHz, ss 125 C into the next stage; wider adds little (body effect)} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MK1 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 220 630 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l11 lab=VBM}
C {lab_pin.sym} 220 600 0 0 {name=l12 lab=VSS}
T {sink 100u/1u = 50 x the 2u/1u VBN diode: 1 mA} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 500 330 0 0 {name=l14 lab=VSS}
T {estimate: output route to the next stage, about 100 um} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=TN}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=GN}
T {AC coupling 18u square, 0.49 pF: the gate keeps 95% of the tank swing} 830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RG2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=GN}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=VGB}
T {gate bias to VGB (VDD when on, VSS when off), 40 kohm: 8 MHz corner, loads the tank by under 2%} 1030 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MF2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 330 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=VSS}
T {follower 60u (5u fingers): gain 0.73 at 2.9 GHz, ss 125 C into the next stage; wider adds little (body effect)} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MK2 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 1020 630 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l25 lab=VBM}
C {lab_pin.sym} 1020 600 0 0 {name=l26 lab=VSS}
T {sink 100u/1u = 50 x the 2u/1u VBN diode: 1 mA} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1300 330 0 0 {name=l28 lab=VSS}
T {estimate: output route to the next stage, about 100 um} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=VBM}
C {lab_pin.sym} 1780 0 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1820 0 0 0 {name=l32 lab=VSS}
T {passes VBN to the sinks' gates while EN is high} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l33 lab=VBM}
C {lab_pin.sym} 1820 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1820 300 0 0 {name=l36 lab=VSS}
T {holds the sinks' gates at VSS while EN is low: buffer off} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 2180 0 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 2220 0 0 0 {name=l40 lab=VDD}
T {EN-bar inverter} 2240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} 2220 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 2220 300 0 0 {name=l44 lab=VSS}
T {EN-bar inverter nmos} 2240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2620 30 0 0 {name=l46 lab=VGB}
C {lab_pin.sym} 2580 0 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 2620 0 0 0 {name=l48 lab=VDD}
T {gate-bias supply: VDD while EN is high; off, the followers' gates go to VSS so follower and sink are both off in series (leakage stack)} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MNG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l49 lab=VGB}
C {lab_pin.sym} 2620 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 2620 300 0 0 {name=l52 lab=VSS}
T {gate-bias pull-down while EN is low} 2640 240 0 0 0.2 0.2 {}
