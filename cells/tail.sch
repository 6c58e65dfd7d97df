v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail: PMOS tail source MT into the coil's centre tap, its loop filter (RF, CF) from the ota output VG to the gate G,
the FAST timer (RT, CT1, inverters, NOR) that bypasses RF for the first 250 ns after EN, and the EN preset:
for about 35 ns (PRE) the gate is tied to a replica diode MREP (1/4 of MT) carrying 39 x IREF, so the tail
starts near its settled current instead of waiting for the ota to slew CF from VDD. Hand-written.} -40 -620 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=CT}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VBN}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=FAST}
T {EN inverter (minimum size; it drives four gates)} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=ENB}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=VDD}
T {FAST timer: RT (rppd 0.5u x 236u, 120 kohm) charges CT1 (cmim 45u x 45u, 3 pF) from EN: the first inverter trips
at half swing after 0.69 RC = 250 ns; MTR empties CT1 while EN is low, so a new enable times again} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 50 0 0 {name=RT w=0.5e-6 l=236e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=EN}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=TD}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=CT1 model=cap_cmim w=45.0e-6 l=45.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 20 0 1 {name=l11 lab=TD}
C {lab_pin.sym} 200 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l13 lab=TD}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 420 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l17 lab=TDB}
C {lab_pin.sym} 580 50 0 0 {name=l18 lab=TD}
C {lab_pin.sym} 620 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 50 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 50 0 0 {name=l22 lab=TD}
C {lab_pin.sym} 820 80 0 1 {name=l23 lab=TDB}
C {lab_pin.sym} 820 50 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l25 lab=TDD}
C {lab_pin.sym} 980 50 0 0 {name=l26 lab=TDB}
C {lab_pin.sym} 1020 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 50 0 0 {name=l30 lab=TDB}
C {lab_pin.sym} 1220 80 0 1 {name=l31 lab=TDD}
C {lab_pin.sym} 1220 50 0 1 {name=l32 lab=VDD}
T {MI2, MI3: two minimum inverters square the RC edge into TDD (high once the time is up)} 600 110 0 0 0.2 0.2 {}
T {FAST = NOR(ENB, TDD): high from EN until the timer trips; FASTB its inverse (minimum devices, PMOS 2u in series)} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=FAST}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l37 lab=FAST}
C {lab_pin.sym} 180 250 0 0 {name=l38 lab=TDD}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 250 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=NF1}
C {lab_pin.sym} 420 250 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l45 lab=NF1}
C {lab_pin.sym} 580 250 0 0 {name=l46 lab=TDD}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=FAST}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l49 lab=FASTB}
C {lab_pin.sym} 780 250 0 0 {name=l50 lab=FAST}
C {lab_pin.sym} 820 280 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l54 lab=FAST}
C {lab_pin.sym} 1020 280 0 1 {name=l55 lab=FASTB}
C {lab_pin.sym} 1020 250 0 1 {name=l56 lab=VDD}
T {PRE timer: RP (rppd 0.5u x 196u, 100 kohm) and CP1 (cmim 18u x 18u, 0.5 pF): PRE = NOR(ENB, PDD) lasts 0.69 RC = 35 ns} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 450 0 0 {name=RP w=0.5e-6 l=196e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 420 0 1 {name=l57 lab=EN}
C {lab_pin.sym} 20 480 0 1 {name=l58 lab=PD1}
C {sg13g2_pr/cap_cmim.sym} 200 450 0 0 {name=CP1 model=cap_cmim w=18.0e-6 l=18.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 420 0 1 {name=l59 lab=PD1}
C {lab_pin.sym} 200 480 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l61 lab=PD1}
C {lab_pin.sym} 380 450 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 420 480 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l65 lab=PDB}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=PD1}
C {lab_pin.sym} 620 480 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 780 450 0 0 {name=l70 lab=PD1}
C {lab_pin.sym} 820 480 0 1 {name=l71 lab=PDB}
C {lab_pin.sym} 820 450 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l73 lab=PDD}
C {lab_pin.sym} 980 450 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 1020 480 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=l78 lab=PDB}
C {lab_pin.sym} 1220 480 0 1 {name=l79 lab=PDD}
C {lab_pin.sym} 1220 450 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l81 lab=PRE}
C {lab_pin.sym} -20 650 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 20 680 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l85 lab=PRE}
C {lab_pin.sym} 180 650 0 0 {name=l86 lab=PDD}
C {lab_pin.sym} 220 680 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 650 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 420 680 0 1 {name=l91 lab=NP1}
C {lab_pin.sym} 420 650 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l93 lab=NP1}
C {lab_pin.sym} 580 650 0 0 {name=l94 lab=PDD}
C {lab_pin.sym} 620 680 0 1 {name=l95 lab=PRE}
C {lab_pin.sym} 620 650 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MI7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l97 lab=PREB}
C {lab_pin.sym} 780 650 0 0 {name=l98 lab=PRE}
C {lab_pin.sym} 820 680 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MI7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 980 650 0 0 {name=l102 lab=PRE}
C {lab_pin.sym} 1020 680 0 1 {name=l103 lab=PREB}
C {lab_pin.sym} 1020 650 0 1 {name=l104 lab=VDD}
T {Loop filter: RF (rppd 0.5u x 3850u, about 2 Mohm) from VG to G and CF (cmim 82u x 82u, about 10 pF) from G to VDD, C1V at VG.
Both phases integrate on C1V + CF + the tail gate (11 pF): FAST with the ota's fast core (0.14 mS: 2.5 MHz crossover at tt), the slow phase with its
slow core alone (gm about 90 times lower: 25 to 45 kHz). SFN, SFP: the FAST bypass across RF (transmission gate, a few kohm; its pole with C1V is far above
both crossovers). In the slow phase RF and C1V are a second pole near 0.3 MHz. RF's own thermal noise at G is sqrt(4kT/RF) / (2 pi f CF) at 1 MHz,
1.0 to 1.6 nV/rtHz: it sets the loop's noise there (2 Mohm: .noise at G, scratch), so RF is made large rather than C1V.
Leakage into G and VG after FAST: about 5 nA at ff, 125 C, 1.32 V, mostly MT's gate current (3 nA); the switches on G are off with VGS below zero} 1500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -100 0 0 {name=RF w=0.5e-6 l=3850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l105 lab=VG}
C {lab_pin.sym} 1520 -70 0 1 {name=l106 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=SFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l107 lab=VG}
C {lab_pin.sym} 1680 -100 0 0 {name=l108 lab=FAST}
C {lab_pin.sym} 1720 -70 0 1 {name=l109 lab=G}
C {lab_pin.sym} 1720 -100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=SFP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l111 lab=VG}
C {lab_pin.sym} 1880 -100 0 0 {name=l112 lab=FASTB}
C {lab_pin.sym} 1920 -70 0 1 {name=l113 lab=G}
C {lab_pin.sym} 1920 -100 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CFA model=cap_cmim w=57.9e-6 l=57.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2100 -130 0 1 {name=l115 lab=G}
C {lab_pin.sym} 2100 -70 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 -400 0 0 {name=CFB model=cap_cmim w=57.9e-6 l=57.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2100 -430 0 1 {name=l115b lab=G}
C {lab_pin.sym} 2100 -370 0 1 {name=l116b lab=VDD}
T {CF: two equal 57.9 x 57.9 um units (10.1 pF together, as the single 82 x 82 um it was): one MIM may hold at most 5625 um2 (the kit's MIM.g)} 2140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MOFF l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2280 -100 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 2320 -70 0 1 {name=l119 lab=G}
C {lab_pin.sym} 2320 -100 0 1 {name=l120 lab=VDD}
T {MOFF: holds G at VDD while EN is low (tail off); 0.5u/2u: it leaks 0.5 nA into G at ff, 125 C, 1.32 V (2u/0.13u: 17 nA)} 2340 -50 0 0 0.2 0.2 {}
T {Preset: during PRE, SRN and SRP1, SRP2 tie the replica MREP's drain RD (its gate is G; 1/4 of MT) to G and SRS lets MPS (52u/0.2u on VBN) pull on it,
so G settles at the replica's gate voltage and MT carries 4 x MPS's current (3.5 x by the run bench, 30 ns after EN). The settled current doubles
from -25 to 125 C (the coil's Rs), and a flat copy of IREF missed DR-1's 30% hot (39u/0.5u: +24% cold, -32% hot). MPS's short L = 0.2u
makes it follow that law: against M0 (2u/1u) its current rises 1.97 x from ss -25 C to ss 125 C (the settled tail current 2.07 x), and at
every corner it stays 56 to 67 times smaller than the settled tail current (scratch DC sweep against the run bench's settled currents).
MPS first pulls RD far below G, so the pass gate carries G's charge with a large VDS (with MREP's gate on RD instead, RD sat
at the diode's level and G crept down through the pass gate: G 0.71 V at 30 ns, ss, -25 C, scratch). MREP's gate current (1.7 nA at ff, 125 C)
reaches G; SRN's PMOS half is a series pair (the single PMOS
of the old pass gate leaked about 60 nA into G at ff, 125 C with RD at VDD); SRN off has its gate at VSS and its source at G, VGS -0.4 to -0.8 V.
Outside PRE, RD rises towards VDD and MREP carries nothing. 600 uA slews G's 11 pF by 0.6 V in about 11 ns} 1500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MREP l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l122 lab=G}
C {lab_pin.sym} 1520 280 0 1 {name=l123 lab=RD}
C {lab_pin.sym} 1520 250 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=SRN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l125 lab=RD}
C {lab_pin.sym} 1680 250 0 0 {name=l126 lab=PRE}
C {lab_pin.sym} 1720 280 0 1 {name=l127 lab=G}
C {lab_pin.sym} 1720 250 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=SRS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l133 lab=RD}
C {lab_pin.sym} 2080 250 0 0 {name=l134 lab=PRE}
C {lab_pin.sym} 2120 280 0 1 {name=l135 lab=RS}
C {lab_pin.sym} 2120 250 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 250 0 0 {name=MPS l=0.2u w=52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=l137 lab=RS}
C {lab_pin.sym} 2280 250 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 2320 280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2320 250 0 1 {name=l140 lab=VSS}
T {Tail: MT 320u/0.3u in 32 fingers: 1.8 mA (tt, 25 C) to 3.1 mA (hot) at a gate 0.6 to 0.7 V below VDD, and over 6 mA at the
ota's lowest output; L = 0.3u for output resistance and lower 1/f noise. CCT (cmim 36u x 36u, about 2 pF) shunts the tail's
2f0 noise at the centre tap} 1500 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MT l=0.3u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l142 lab=G}
C {lab_pin.sym} 1520 530 0 1 {name=l143 lab=CT}
C {lab_pin.sym} 1520 500 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=CCT model=cap_cmim w=36.0e-6 l=36.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1700 470 0 1 {name=l145 lab=CT}
C {lab_pin.sym} 1700 530 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=C1V model=cap_cmim w=13.0e-6 l=13.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2500 -130 0 1 {name=l200 lab=VG}
C {lab_pin.sym} 2500 -70 0 1 {name=l201 lab=VDD}
T {C1V (cmim 13u x 13u, about 0.26 pF): the ota's output node in the slow phase, so that VG is no bare 10 fF node; with RF it is
the slow phase's second pole, 1/(2 pi RF C1V) near 0.3 MHz, at least 8x the slow crossover: it takes the loop's noise at 1 MHz
down another 3x. The integrator's capacitance is C1V + CF + the tail gate (11 pF) in both phases} 2520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=SRP1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l210 lab=G}
C {lab_pin.sym} 2580 250 0 0 {name=l211 lab=PREB}
C {lab_pin.sym} 2620 280 0 1 {name=l212 lab=XP}
C {lab_pin.sym} 2620 250 0 1 {name=l213 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=SRP2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l214 lab=RD}
C {lab_pin.sym} 2780 250 0 0 {name=l215 lab=PREB}
C {lab_pin.sym} 2820 280 0 1 {name=l216 lab=XP}
C {lab_pin.sym} 2820 250 0 1 {name=l217 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=SPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l218 lab=XP}
C {lab_pin.sym} 3020 280 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2980 250 0 0 {name=l220 lab=PREB}
C {lab_pin.sym} 3020 250 0 1 {name=l221 lab=VSS}
T {SRP1, SRP2: the PMOS half of the preset's pass gate, which pulls G down from VDD (SRN alone has VGS near its threshold at ss, -25 C),
as a series pair: after PRE, SPD holds their middle XP at VSS, so SRP1 has its source at G and its gate at VDD (VGS +0.4 to +0.8 V off)
and leaks picoamperes into G; SRP2's leakage from RD goes into SPD} 2600 310 0 0 0.2 0.2 {}
