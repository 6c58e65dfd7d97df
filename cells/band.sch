v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=TP}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=BAND2}
C {iopin.sym} -600 -60 0 0 {name=p4 lab=BAND1}
C {iopin.sym} -600 0 0 0 {name=p5 lab=BAND0}
C {iopin.sym} -600 60 0 0 {name=p6 lab=VTUNE}
C {iopin.sym} -600 120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 180 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MPA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -380 -570 0 0 {name=l2 lab=BB0}
C {lab_pin.sym} -420 -600 0 0 {name=l3 lab=BAND0}
C {lab_pin.sym} -380 -600 0 0 {name=l4 lab=VDD}
T {inverter 1: drives only the rppd bias of the switch nodes} -360 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -450 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l5 lab=BB0}
C {lab_pin.sym} -380 -420 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 -450 0 0 {name=l7 lab=BAND0}
C {lab_pin.sym} -380 -450 0 0 {name=l8 lab=VSS}
T {inverter 1 nmos} -360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -600 0 0 {name=MPB0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -630 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -80 -570 0 0 {name=l10 lab=SG0}
C {lab_pin.sym} -120 -600 0 0 {name=l11 lab=BB0}
C {lab_pin.sym} -80 -600 0 0 {name=l12 lab=VDD}
T {inverter 2: switch gates, up to 480u of gate; a few ns edge is enough} -60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -450 0 0 {name=MNB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 0 {name=l13 lab=SG0}
C {lab_pin.sym} -80 -420 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -120 -450 0 0 {name=l15 lab=BB0}
C {lab_pin.sym} -80 -450 0 0 {name=l16 lab=VSS}
T {inverter 2 nmos} -60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -570 0 0 {name=l18 lab=BB1}
C {lab_pin.sym} 180 -600 0 0 {name=l19 lab=BAND1}
C {lab_pin.sym} 220 -600 0 0 {name=l20 lab=VDD}
T {inverter 1: drives only the rppd bias of the switch nodes} 240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l21 lab=BB1}
C {lab_pin.sym} 220 -420 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 180 -450 0 0 {name=l23 lab=BAND1}
C {lab_pin.sym} 220 -450 0 0 {name=l24 lab=VSS}
T {inverter 1 nmos} 240 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 520 -570 0 0 {name=l26 lab=SG1}
C {lab_pin.sym} 480 -600 0 0 {name=l27 lab=BB1}
C {lab_pin.sym} 520 -600 0 0 {name=l28 lab=VDD}
T {inverter 2: switch gates, up to 480u of gate; a few ns edge is enough} 540 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -450 0 0 {name=MNB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l29 lab=SG1}
C {lab_pin.sym} 520 -420 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 480 -450 0 0 {name=l31 lab=BB1}
C {lab_pin.sym} 520 -450 0 0 {name=l32 lab=VSS}
T {inverter 2 nmos} 540 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 -570 0 0 {name=l34 lab=BB2}
C {lab_pin.sym} 780 -600 0 0 {name=l35 lab=BAND2}
C {lab_pin.sym} 820 -600 0 0 {name=l36 lab=VDD}
T {inverter 1: drives only the rppd bias of the switch nodes} 840 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 0 {name=l37 lab=BB2}
C {lab_pin.sym} 820 -420 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 -450 0 0 {name=l39 lab=BAND2}
C {lab_pin.sym} 820 -450 0 0 {name=l40 lab=VSS}
T {inverter 1 nmos} 840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MPB2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1120 -570 0 0 {name=l42 lab=SG2}
C {lab_pin.sym} 1080 -600 0 0 {name=l43 lab=BB2}
C {lab_pin.sym} 1120 -600 0 0 {name=l44 lab=VDD}
T {inverter 2: switch gates, up to 480u of gate; a few ns edge is enough} 1140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=MNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 0 {name=l45 lab=SG2}
C {lab_pin.sym} 1120 -420 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 -450 0 0 {name=l47 lab=BB2}
C {lab_pin.sym} 1120 -450 0 0 {name=l48 lab=VSS}
T {inverter 2 nmos} 1140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CA0 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l49 lab=TP}
C {lab_pin.sym} 0 230 0 0 {name=l50 lab=A0}
T {unit 0 (bit 0): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CB0 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l51 lab=TN}
C {lab_pin.sym} 0 530 0 0 {name=l52 lab=B0}
T {unit's TN-side MIM, equal to the TP side} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MS0 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l53 lab=A0}
C {lab_pin.sym} 220 380 0 0 {name=l54 lab=B0}
C {lab_pin.sym} 180 350 0 0 {name=l55 lab=SG0}
C {lab_pin.sym} 220 350 0 0 {name=l56 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RA0 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l57 lab=A0}
C {lab_pin.sym} 400 230 0 0 {name=l58 lab=BB0}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RB0 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l59 lab=B0}
C {lab_pin.sym} 400 530 0 0 {name=l60 lab=BB0}
T {same as RA, TN side} 430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CA1 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l61 lab=TP}
C {lab_pin.sym} 600 230 0 0 {name=l62 lab=A1}
T {unit 1 (bit 1): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CB1 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l63 lab=TN}
C {lab_pin.sym} 600 530 0 0 {name=l64 lab=B1}
T {unit's TN-side MIM, equal to the TP side} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MS1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l65 lab=A1}
C {lab_pin.sym} 820 380 0 0 {name=l66 lab=B1}
C {lab_pin.sym} 780 350 0 0 {name=l67 lab=SG1}
C {lab_pin.sym} 820 350 0 0 {name=l68 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RA1 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l69 lab=A1}
C {lab_pin.sym} 1000 230 0 0 {name=l70 lab=BB1}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 1030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RB1 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l71 lab=B1}
C {lab_pin.sym} 1000 530 0 0 {name=l72 lab=BB1}
T {same as RA, TN side} 1030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CA2 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l73 lab=TP}
C {lab_pin.sym} 1200 230 0 0 {name=l74 lab=A2}
T {unit 2 (bit 1): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 1230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CB2 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l75 lab=TN}
C {lab_pin.sym} 1200 530 0 0 {name=l76 lab=B2}
T {unit's TN-side MIM, equal to the TP side} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=MS2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l77 lab=A2}
C {lab_pin.sym} 1420 380 0 0 {name=l78 lab=B2}
C {lab_pin.sym} 1380 350 0 0 {name=l79 lab=SG1}
C {lab_pin.sym} 1420 350 0 0 {name=l80 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 1440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RA2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l81 lab=A2}
C {lab_pin.sym} 1600 230 0 0 {name=l82 lab=BB1}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 1630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RB2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l83 lab=B2}
C {lab_pin.sym} 1600 530 0 0 {name=l84 lab=BB1}
T {same as RA, TN side} 1630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CA3 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l85 lab=TP}
C {lab_pin.sym} 1800 230 0 0 {name=l86 lab=A3}
T {unit 3 (bit 2): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 1830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CB3 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l87 lab=TN}
C {lab_pin.sym} 1800 530 0 0 {name=l88 lab=B3}
T {unit's TN-side MIM, equal to the TP side} 1830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 350 0 0 {name=MS3 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 0 {name=l89 lab=A3}
C {lab_pin.sym} 2020 380 0 0 {name=l90 lab=B3}
C {lab_pin.sym} 1980 350 0 0 {name=l91 lab=SG2}
C {lab_pin.sym} 2020 350 0 0 {name=l92 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RA3 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l93 lab=A3}
C {lab_pin.sym} 2200 230 0 0 {name=l94 lab=BB2}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 2230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=RB3 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l95 lab=B3}
C {lab_pin.sym} 2200 530 0 0 {name=l96 lab=BB2}
T {same as RA, TN side} 2230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=CA4 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l97 lab=TP}
C {lab_pin.sym} 2400 230 0 0 {name=l98 lab=A4}
T {unit 4 (bit 2): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 2430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CB4 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l99 lab=TN}
C {lab_pin.sym} 2400 530 0 0 {name=l100 lab=B4}
T {unit's TN-side MIM, equal to the TP side} 2430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 0 0 {name=MS4 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 320 0 0 {name=l101 lab=A4}
C {lab_pin.sym} 2620 380 0 0 {name=l102 lab=B4}
C {lab_pin.sym} 2580 350 0 0 {name=l103 lab=SG2}
C {lab_pin.sym} 2620 350 0 0 {name=l104 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 2640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RA4 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l105 lab=A4}
C {lab_pin.sym} 2800 230 0 0 {name=l106 lab=BB2}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 2830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=RB4 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l107 lab=B4}
C {lab_pin.sym} 2800 530 0 0 {name=l108 lab=BB2}
T {same as RA, TN side} 2830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=CA5 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l109 lab=TP}
C {lab_pin.sym} 3000 230 0 0 {name=l110 lab=A5}
T {unit 5 (bit 2): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 3030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=CB5 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l111 lab=TN}
C {lab_pin.sym} 3000 530 0 0 {name=l112 lab=B5}
T {unit's TN-side MIM, equal to the TP side} 3030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 350 0 0 {name=MS5 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 320 0 0 {name=l113 lab=A5}
C {lab_pin.sym} 3220 380 0 0 {name=l114 lab=B5}
C {lab_pin.sym} 3180 350 0 0 {name=l115 lab=SG2}
C {lab_pin.sym} 3220 350 0 0 {name=l116 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 3240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RA5 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 170 0 0 {name=l117 lab=A5}
C {lab_pin.sym} 3400 230 0 0 {name=l118 lab=BB2}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 3430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 500 0 0 {name=RB5 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 470 0 0 {name=l119 lab=B5}
C {lab_pin.sym} 3400 530 0 0 {name=l120 lab=BB2}
T {same as RA, TN side} 3430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 200 0 0 {name=CA6 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 170 0 0 {name=l121 lab=TP}
C {lab_pin.sym} 3600 230 0 0 {name=l122 lab=A6}
T {unit 6 (bit 2): 16.4u square MIM, 0.41 pF a side; on: 0.2 pF differential} 3630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 500 0 0 {name=CB6 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 470 0 0 {name=l123 lab=TN}
C {lab_pin.sym} 3600 530 0 0 {name=l124 lab=B6}
T {unit's TN-side MIM, equal to the TP side} 3630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 350 0 0 {name=MS6 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 320 0 0 {name=l125 lab=A6}
C {lab_pin.sym} 3820 380 0 0 {name=l126 lab=B6}
C {lab_pin.sym} 3780 350 0 0 {name=l127 lab=SG2}
C {lab_pin.sym} 3820 350 0 0 {name=l128 lab=VSS}
T {switch 120u (5u fingers): 5.5 ohm on, Q about 60 with 0.2 pF at 2.4 GHz; off: 0.56 fF/um junction keeps Coff near 30 fF differential} 3840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=RA6 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 170 0 0 {name=l129 lab=A6}
C {lab_pin.sym} 4000 230 0 0 {name=l130 lab=BB2}
T {switch node to inverse bit (VDD when off, VSS when on): 50 kohm keeps the off units' loss under 3% of the tank's} 4030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 500 0 0 {name=RB6 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 470 0 0 {name=l131 lab=B6}
C {lab_pin.sym} 4000 530 0 0 {name=l132 lab=BB2}
T {same as RA, TN side} 4030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MV1 l=0.5u w=480u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l133 lab=VTUNE}
C {lab_pin.sym} 20 1030 0 0 {name=l134 lab=VTUNE}
C {lab_pin.sym} -20 1000 0 0 {name=l135 lab=TP}
C {lab_pin.sym} 20 1000 0 0 {name=l136 lab=VSS}
T {varactor w=480u l=0.5u ng=96: inversion-mode; VTUNE high = channel off = less C; l=0.5u keeps its channel Q near 40} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MV2 l=0.5u w=480u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=VTUNE}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=VTUNE}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=TN}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=VSS}
T {varactor TN side = MV1} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CF1 model=cap_cmim w=15.8u l=15.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l141 lab=TP}
C {lab_pin.sym} 800 1030 0 0 {name=l142 lab=TN}
T {fixed MIM pair (top plate to TP in one, to TN in the other, so the pair is symmetric): fills the tank to 1.42 pF at code 0 so the band steps and KVCO fit the plan} 830 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=CF2 model=cap_cmim w=15.8u l=15.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l143 lab=TN}
C {lab_pin.sym} 1100 1030 0 0 {name=l144 lab=TP}
T {fixed MIM, TN top plate} 1130 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l145 lab=TP}
C {lab_pin.sym} 1400 1030 0 0 {name=l146 lab=VSS}
T {estimate: TP bus across the 7 units and varactor, about 150 um} 1430 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1000 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l147 lab=TN}
C {lab_pin.sym} 1700 1030 0 0 {name=l148 lab=VSS}
T {estimate: TN bus, as TP} 1730 940 0 0 0.2 0.2 {}
