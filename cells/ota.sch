v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: five-transistor amplitude-control OTA (PMOS pair M1, M2, NMOS mirror M3, M4, tail M5) and the IREF diode M0 that
gives VBN to every block. VPK below VSET (swing too small) pulls OUT down, which opens the PMOS tail. Hand-written.} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VPK}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSET}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=IREF}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MS: enable switch in series with the reference; 4u/0.13u drops under 10 mV at 20 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {M0: the reference diode, 2u/1u at IREF = 20 uA; every mirror is N x 2u/1u for N x 20 uA (long L for matching and output resistance)} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {MC: holds VBN at VSS while EN is low, so every mirror is off (IP under 1 uA); minimum size} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
T {MI1, MI2: EN inverter for MC, minimum size (it drives one gate)} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 380 750 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 420 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l24 lab=VSS}
T {MNB: a copy of M0 (20 uA) into the PMOS diode MPB} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 420 630 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 420 600 0 1 {name=l46 lab=VDD}
T {MPB: PMOS diode for the tail M5; 8u/1u: about 0.1 V of saturation voltage at 20 uA} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 380 450 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 420 480 0 1 {name=l49 lab=PB}
C {lab_pin.sym} 420 450 0 1 {name=l50 lab=VDD}
T {MPE: holds PB at VDD while EN is low (M5 off); minimum size} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 720 -120 0 1 {name=l53 lab=TL}
C {lab_pin.sym} 720 -150 0 1 {name=l54 lab=VDD}
T {M5: tail, a copy of MPB: 20 uA; with the pair in weak inversion, gm near 0.3 mS, which with the loop filter's cmim gives the FAST crossover} 740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=TL}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=VPK}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=D1}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=TL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=TL}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=VSET}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=TL}
T {M1, M2: PMOS input pair in its own well (bulk at the tail node): VPK and VSET sit at 0.35 to 0.6 V, below an NMOS pair's
reach at ss, -25 C, 1.08 V; 16u/0.5u puts it in weak inversion (low VSG, most gm per uA), L for offset (an offset is a swing error)} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 580 150 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 620 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 820 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=VSS}
T {M3, M4: NMOS mirror load, 2u/1u: OUT reaches within 0.1 V of VSS (the tail's full current) and the long L keeps the offset low} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 420 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 400 480 0 1 {name=l42 lab=VSS}
T {C1: VBN runs to all six blocks, about 300 um of Metal2 (estimated wire load)} 420 500 0 0 0.2 0.2 {}
