* band_q: the switched-capacitor bank's quality factor at 2.44 GHz, the band block alone.
* BAND2..0 all high (every unit's switch on: the lowest band, where the switches' resistance
* matters most), VTUNE at VDD/2, FAST low (the slow phase), EN high (the bias network on). TP
* and TN sit at 0.45 V, the tank's common mode, through 100 Mohm each (ideal: 5 nS across the
* pair, about 1e-5 of the bank's 0.6 mS loss at Q 60). A 1 A ac current from TN into TP gives the
* differential impedance; its inverse is the admittance between TP and TN.
* Figures: c_diff_pf = Im(Y) / (2 pi f) in pF, q = Im(Y) / Re(Y).
Vsup vdd 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Vtune vt 0 {vdd / 2}
Vfast fast 0 0
Vcm cm 0 0.45
Rcp cm tp 100meg
Rcn cm tn 100meg
Iac tn tp dc 0 ac 1
Xdut tp tn b2 b1 b0 vt vdd 0 fast vdd band
.control
ac lin 1 2.44e9 2.44e9
let y = 1 / (v(tp) - v(tn))
let c_diff_pf = imag(y) / (2 * pi * 2.44e9) * 1e12
let q = imag(y) / real(y)
print c_diff_pf q
.endc
.end
