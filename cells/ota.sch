v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: five-transistor amplitude-control OTA (PMOS pair M1, M2, NMOS mirror M3, M4, tail M5) and the IREF diode M0 that
gives VBN to every block. VPK below VSET (swing too small) pulls OUT down, which opens the PMOS tail. FAST (the top net, high in the
fast phase) adds the fast core to the always-on slow core (M1S..M5S, 1/90 of its current). Hand-written.} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VPK}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSET}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=IREF}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=EN}
C {iopin.sym} -200 -140 0 0 {name=p9 lab=FAST}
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
C {lab_pin.sym} 680 -150 0 0 {name=l52 lab=PB5}
C {lab_pin.sym} 720 -120 0 1 {name=l53 lab=TLB}
C {lab_pin.sym} 720 -150 0 1 {name=l54 lab=VDD}
T {M5: the fast core's tail, a copy of MPB (about 15 uA at tt); gm near 0.14 mS, which with the tail cell's 11 pF gives the FAST crossover
(2.6 MHz, tt). Its gate PB5 follows PB while FAST is high and is pulled to VDD after it} 740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=TLB}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=G1F}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=D1F}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=TLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=TLB}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=G2F}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=OUTF}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=TLB}
T {M1, M2: the fast core's PMOS input pair in its own well (bulk at its tail node): VPK and VSET sit at 0.35 to 0.6 V, below an NMOS pair's
reach at ss, -25 C, 1.08 V; 32u/1u: moderate inversion, gm near 0.14 mS at 15 uA; L = 2u for output resistance (DC gain about 88, near the
slow core's, so both cores balance at the same input offset) and offset} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M3 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l33 lab=D1F}
C {lab_pin.sym} 580 150 0 0 {name=l34 lab=D1B}
C {lab_pin.sym} 620 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M4 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l37 lab=OUTF}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=D1B}
C {lab_pin.sym} 820 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=VSS}
T {M3, M4: the fast core's NMOS mirror load, 8u/8u (W/L 1): OUT reaches within 0.1 V of VSS (the tail's full current); long L for gain and offset.
Their gate D1B is D1 while FAST is high and VSS after it} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 420 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 400 480 0 1 {name=l42 lab=VSS}
T {C1: VBN runs to all six blocks, about 300 um of Metal2 (estimated wire load)} 420 500 0 0 0.2 0.2 {}
T {Two speeds from one OTA: a slow core (M1S..M5S) that is the fast core (M1..M5) scaled to 1/48 in W/L and 1/90 in current, and so
runs at nearly the same current densities and node voltages (each mirror's own diode, the pair's sources, OUT): nearly the same
systematic offset, so the FAST phase leaves the loop near the slow phase's own balance (what remains: design failures 35, pending slow-balance). Both cores run in FAST; after it the fast core is off (M5's gate at VDD, the mirror's gate
D1B at VSS) and only the slow core drives OUT: gm about 90 times lower, output resistance 90 times higher, a DC gain near 100.
The slow crossover is then near 30 kHz (tt) with the 11 pF of the tail cell, the slow phase's one dominant pole} 1200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M5S l=11u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1280 -150 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 1320 -120 0 1 {name=l72 lab=TLA}
C {lab_pin.sym} 1320 -150 0 1 {name=l73 lab=VDD}
T {M5S: slow tail, always on: 0.5u/11u against MPB's 8u/1u, about 0.17 uA at tt (1/90 of M5): the slow crossover at ff, -25 C read 64 kHz with 0.5u/6u and 50.1 kHz with 0.5u/9u} 1340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M1S l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l74 lab=TLA}
C {lab_pin.sym} 1280 0 0 0 {name=l75 lab=VPK}
C {lab_pin.sym} 1320 30 0 1 {name=l76 lab=D1}
C {lab_pin.sym} 1320 0 0 1 {name=l77 lab=TLA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M2S l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l78 lab=TLA}
C {lab_pin.sym} 1480 0 0 0 {name=l79 lab=VSET}
C {lab_pin.sym} 1520 30 0 1 {name=l80 lab=OUT}
C {lab_pin.sym} 1520 0 0 1 {name=l81 lab=TLA}
T {M1S, M2S: slow pair, W/L 1/48 of M1, M2; 4u/6u (24 um2) for matching: its offset is the slow phase's swing error} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M3S l=24u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l82 lab=D1}
C {lab_pin.sym} 1280 150 0 0 {name=l83 lab=D1}
C {lab_pin.sym} 1320 180 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1320 150 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M4S l=24u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l86 lab=OUT}
C {lab_pin.sym} 1480 150 0 0 {name=l87 lab=D1}
C {lab_pin.sym} 1520 180 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l89 lab=VSS}
T {M3S, M4S: slow mirror, W/L 1/48 of M3, M4 (0.5u/24u). A 4% wider M4S (an offset of n Vt ln 1.04 to match the fast core's
finite-gain offset in DC sweeps) was tried and left out: in oscillation the slow core already balances about 3.5 mV higher than its DC
sweep says (5 us run, ss, 125 C), and the trim adds to that} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l90 lab=PB}
C {lab_pin.sym} 1780 -150 0 0 {name=l91 lab=FAST}
C {lab_pin.sym} 1820 -120 0 1 {name=l92 lab=PB5}
C {lab_pin.sym} 1820 -150 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l94 lab=PB}
C {lab_pin.sym} 1980 -150 0 0 {name=l95 lab=FASTB}
C {lab_pin.sym} 2020 -120 0 1 {name=l96 lab=PB5}
C {lab_pin.sym} 2020 -150 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2180 -150 0 0 {name=l99 lab=FAST}
C {lab_pin.sym} 2220 -120 0 1 {name=l100 lab=PB5}
C {lab_pin.sym} 2220 -150 0 1 {name=l101 lab=VDD}
T {MGN, MGP: PB to M5's gate while FAST is high; MGU pulls it to VDD after FAST. Switches on bias nodes, not on the loop's node} 1800 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l102 lab=D1F}
C {lab_pin.sym} 1780 150 0 0 {name=l103 lab=FAST}
C {lab_pin.sym} 1820 180 0 1 {name=l104 lab=XD}
C {lab_pin.sym} 1820 150 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l106 lab=D1F}
C {lab_pin.sym} 1980 150 0 0 {name=l107 lab=FASTB}
C {lab_pin.sym} 2020 180 0 1 {name=l108 lab=D1B}
C {lab_pin.sym} 2020 150 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=MDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l110 lab=D1B}
C {lab_pin.sym} 2180 150 0 0 {name=l111 lab=FASTB}
C {lab_pin.sym} 2220 180 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2220 150 0 1 {name=l113 lab=VSS}
T {MDN, MDP: M3 diode-connected (D1F to the fast mirror's gate D1B) while FAST is high; MDD holds D1B at VSS after it (M3, M4 off).
The fast mirror has its own diode: sharing the slow mirror's D1 left D1 to fall 0.1 V over 1 us after FAST (0.2 uA into its gates),
and the slow core's output with it (design failures 35)} 1800 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MIF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l114 lab=FASTB}
C {lab_pin.sym} 1280 400 0 0 {name=l115 lab=FAST}
C {lab_pin.sym} 1320 430 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MIF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l119 lab=FAST}
C {lab_pin.sym} 1520 430 0 1 {name=l120 lab=FASTB}
C {lab_pin.sym} 1520 400 0 1 {name=l121 lab=VDD}
T {MIF1, MIF2: FAST's inverter, minimum size: the phase follows the top net FAST} 1300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=SWO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l134 lab=OUTF}
C {lab_pin.sym} 1980 400 0 0 {name=l135 lab=FAST}
C {lab_pin.sym} 2020 430 0 1 {name=l136 lab=OUT}
C {lab_pin.sym} 2020 400 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=PUD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2180 400 0 0 {name=l139 lab=FAST}
C {lab_pin.sym} 2220 430 0 1 {name=l140 lab=D1F}
C {lab_pin.sym} 2220 400 0 1 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=PUO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l143 lab=FAST}
C {lab_pin.sym} 2420 430 0 1 {name=l144 lab=OUTF}
C {lab_pin.sym} 2420 400 0 1 {name=l145 lab=VDD}
T {SWO: the fast core's output OUTF joins OUT while FAST is high. After FAST, PUD and PUO pull D1F and OUTF to VDD:
SWO then has its gate at VSS and its source at OUT, VGS of -0.2 to -0.8 V, so the off fast core (48 times the slow
core's width; at ff, 125 C it leaked 126 nA into OUT with its mirror's gate at VSS alone) leaks picoamperes into the loop's node} 1800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l150 lab=XD}
C {lab_pin.sym} 1780 650 0 0 {name=l151 lab=FAST}
C {lab_pin.sym} 1820 680 0 1 {name=l152 lab=D1B}
C {lab_pin.sym} 1820 650 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 650 0 0 {name=PUX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 620 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1980 650 0 0 {name=l155 lab=FAST}
C {lab_pin.sym} 2020 680 0 1 {name=l156 lab=XD}
C {lab_pin.sym} 2020 650 0 1 {name=l157 lab=VDD}
T {MDN, MDN2: the NMOS half of the fast diode's switch as a series pair; after FAST, PUX pulls their middle XD to VDD, so neither
conducts from D1F (pulled to VDD) into D1B (held at VSS). The slow mirror's D1 touches no switch} 1800 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=TN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l300 lab=VPK}
C {lab_pin.sym} 2580 400 0 0 {name=l301 lab=FAST}
C {lab_pin.sym} 2620 430 0 1 {name=l302 lab=G1F}
C {lab_pin.sym} 2620 400 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=TP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l304 lab=VPK}
C {lab_pin.sym} 2780 400 0 0 {name=l305 lab=FASTB}
C {lab_pin.sym} 2820 430 0 1 {name=l306 lab=G1F}
C {lab_pin.sym} 2820 400 0 1 {name=l307 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=TN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l308 lab=VSET}
C {lab_pin.sym} 2980 400 0 0 {name=l309 lab=FAST}
C {lab_pin.sym} 3020 430 0 1 {name=l310 lab=G2F}
C {lab_pin.sym} 3020 400 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=TP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l312 lab=VSET}
C {lab_pin.sym} 3180 400 0 0 {name=l313 lab=FASTB}
C {lab_pin.sym} 3220 430 0 1 {name=l314 lab=G2F}
C {lab_pin.sym} 3220 400 0 1 {name=l315 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 400 0 0 {name=PG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 3380 400 0 0 {name=l317 lab=FAST}
C {lab_pin.sym} 3420 430 0 1 {name=l318 lab=G1F}
C {lab_pin.sym} 3420 400 0 1 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=PG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 3580 400 0 0 {name=l321 lab=FAST}
C {lab_pin.sym} 3620 430 0 1 {name=l322 lab=G2F}
C {lab_pin.sym} 3620 400 0 1 {name=l323 lab=VDD}
T {TN1, TP1, TN2, TP2: transmission gates from VPK and VSET to the fast pair's gates G1F, G2F, closed while FAST is high
(by hand: about 3 kohm at ss, 125 C against the pair's estimated 0.7 pF, a pole near 70 MHz, far above the fast crossover; not simulated alone). After FAST they open and
PG1, PG2 pull G1F, G2F to VDD (the fast pair off). Without them the fast core's nodes, pulled to VDD, kicked VSET up 60 mV and
VPK 35 mV through the pair's 0.7 pF each, and the slow core integrated the kick into the tail's gate (design failures 35)} 2600 460 0 0 0.2 0.2 {}
