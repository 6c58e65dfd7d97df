v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: AC-coupled NMOS peak detector (MDP, MDN into the hold cap CH) and an equal replica without RF (MRP, MRN).
VSET = replica source + Iset x Rset; the loop holds VPK = VSET, so the swing follows Iset x Rset:
a ratio of rppd resistors times the bandgap (IREF = VBG / rppd). Hand-written.} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=VPK}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSET}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=PD}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=VSS}
T {MN1: copy of the IREF diode (20 uA) into the PMOS diode MP0} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {MP0: PMOS diode, 4u/1u: about 0.1 V of saturation voltage at 20 uA, headroom for VSET near 0.8 V at VDD 1.08 V} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=PD}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VDD}
T {MPE: pulls the PMOS mirror off while EN is low; minimum size} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VB}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=RB w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=VB}
C {lab_pin.sym} 320 180 0 1 {name=l18 lab=VSS}
T {MP1, RB: the followers' gate bias VB = 20 uA x 40.7 kohm = 0.81 V (rppd 0.5u x 80u), bandgap-stable} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=PD}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=VSET}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/rppd.sym} 620 150 0 0 {name=RS w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 120 0 1 {name=l23 lab=VSET}
C {lab_pin.sym} 620 180 0 1 {name=l24 lab=RS}
T {MP2, RS: Iset x Rset = 20 uA x 15.3 kohm = 0.31 V above the replica, whose four-fold current lowers it by n Vt ln 4 (46 mV at 25 C):
the loop settles near A_nom = 0.9 V (run bench, tt)} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=CP model=cap_cmim w=8.0e-6 l=8.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -180 0 1 {name=l25 lab=TP}
C {lab_pin.sym} 900 -120 0 1 {name=l26 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CN model=cap_cmim w=8.0e-6 l=8.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1100 -180 0 1 {name=l27 lab=TN}
C {lab_pin.sym} 1100 -120 0 1 {name=l28 lab=GN}
T {CP, CN: 8u x 8u (about 100 fF) couple the swing to the follower gates with about 10% loss, little tank load} 1120 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RGP w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l29 lab=GP}
C {lab_pin.sym} 900 30 0 1 {name=l30 lab=VB}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RGN w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l31 lab=GN}
C {lab_pin.sym} 1100 30 0 1 {name=l32 lab=VB}
T {RGP, RGN: 51 kohm gate bias: the coupling corner 1/(2 pi R C) near 30 MHz stays far below f0} 1120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MDP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 920 180 0 1 {name=l35 lab=VPK}
C {lab_pin.sym} 920 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MDN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 150 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 1120 180 0 1 {name=l39 lab=VPK}
C {lab_pin.sym} 1120 150 0 1 {name=l40 lab=VSS}
T {MDP, MDN: followers that conduct near each side's peak; 8u/0.13u: fast enough to follow f0, and 4x the area of 2u
for half the VT mismatch (a 3 mV offset here is a 1% swing error)} 1140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=VPK}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CH model=cap_cmim w=7.0e-6 l=7.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l45 lab=VPK}
C {lab_pin.sym} 1100 330 0 1 {name=l46 lab=VSS}
T {MSD, CH: 10 uA (half a mirror unit) drains the hold cap (about 80 fF): droop slew 125 V/us, detector pole far above the FAST crossover} 1140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MRP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1380 150 0 0 {name=l48 lab=VB}
C {lab_pin.sym} 1420 180 0 1 {name=l49 lab=RS}
C {lab_pin.sym} 1420 150 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MRN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1580 150 0 0 {name=l52 lab=VB}
C {lab_pin.sym} 1620 180 0 1 {name=l53 lab=RS}
C {lab_pin.sym} 1620 150 0 1 {name=l54 lab=VSS}
T {MRP, MRN: the replica, equal to MDP, MDN, with no RF: cancels VGS over process and temperature} 1640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MSR l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l55 lab=RS}
C {lab_pin.sym} 1380 300 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 1420 330 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l58 lab=VSS}
T {MSR: 60 uA = the replica's 40 uA plus Iset's 20 uA through RS. The replica carries four times the detector's mean current:
the detector conducts in pulses near the peaks, several times its mean, so this cancels most of the n Vt ln(Ipk/Iavg) that would
make the swing rise with temperature} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CR model=cap_cmim w=7.0e-6 l=7.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l59 lab=RS}
C {lab_pin.sym} 1600 330 0 1 {name=l60 lab=VSS}
T {CR: equal to CH, so both inputs of the OTA see the same source impedance} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 450 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 420 0 1 {name=l61 lab=VPK}
C {lab_pin.sym} 700 480 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=l63 lab=VSET}
C {lab_pin.sym} 900 480 0 1 {name=l64 lab=VSS}
T {C1, C2: VPK and VSET run about 100 um to the OTA (estimated wire loads)} 920 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 450 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 420 0 1 {name=l65 lab=GP}
C {lab_pin.sym} 1100 480 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 450 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 420 0 1 {name=l67 lab=GN}
C {lab_pin.sym} 1300 480 0 1 {name=l68 lab=VSS}
T {C3, C4: short gate nets of the followers (estimated wire loads)} 1320 500 0 0 0.2 0.2 {}
