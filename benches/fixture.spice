* vco_fixture: what every VCO bench puts around diatank. Hand-written; benches only.
* - the coil's macro model at TP, TN, CT (its substrate nodes SP, SN are ports, for the
*   neighbour and guard-ring legs of the spur bench; its SUB is VSS), fed through Vict, a 0 V
*   ammeter between the IP's CT pin and the coil's centre tap: the tail current;
* - the next stage on OUTP/OUTN;
* - IREF as the chip's bias makes it: 20 uA x 260 / rsh_rppd, divided by rppd's own temperature
*   factor (1 + 170e-6 (T-27) + 0.4e-6 (T-27)^2), i.e. a bandgap voltage over an rppd resistor;
* - EN and BAND from 1.2 V CMOS drivers: 100 ohm, 100 ps edges; EN rises at ten;
* - VTUNE from 100 ohm with 10 pF at the pin;
* - the seeded tank-noise current across TP-TN that starts every oscillating deck: Gaussian,
*   drawn by trrandom from the run's seed (.option seed), 0.45 uA rms in 50 ps steps: a density
*   of 4.5 pA/rtHz (1 uA rms over 50 GHz) up to 10 GHz, near the tank's own 4kT/Rp of
*   4.8 pA/rtHz at 25 C. (10 ps steps put a breakpoint every 10 ps and made the transient
*   eight times slower for the same density.)
* Parameters: code (band code 0..7), vt (VTUNE, V), t_en (EN's edge, s), vsup (the supply, V),
* t_quiet (s: the seeded noise stops reaching the tank here, for the spur bench's records, whose
* floor it would otherwise set; default 1 s, never). The switch sits in the bench's noise path only.
* (A parameter may not share a name with a subcircuit: ngspice would substitute it there too.)
.subckt vco_fixture VDD VSS TP TN CT SP SN OUTP OUTN code=4 vt=0.6 t_en=10n vsup=1.2 t_quiet=1
Xdut VDD VSS EN B2 B1 B0 VTUNE IREF OUTP OUTN TP TN CT diatank
Vict CT CTC 0
Xcoil TP TN CTC SP SN VSS coil
Xload OUTP OUTN VSS nextstage
Biref VSS IREF I={20u * 260 / rsh_rppd / (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27))}
Ven ens VSS pwl(0 0 {t_en} 0 {t_en + 100p} {vsup})
Ren ens EN 100
Vb2 b2s VSS {floor(code / 4) >= 1 ? vsup : 0}
Rb2 b2s B2 100
Vb1 b1s VSS {floor(code / 2) - 2 * floor(code / 4) >= 1 ? vsup : 0}
Rb1 b1s B1 100
Vb0 b0s VSS {code - 2 * floor(code / 2) >= 1 ? vsup : 0}
Rb0 b0s B0 100
Vvt vts VSS {vt}
Rvt vts VTUNE 100
Cvt VTUNE VSS 10p
Inoise nz TN dc 0 trrandom(2 50p 0 0.45u 0)
Rnz nz TN 1meg
Snz nz TP nq VSS nzsw
.model nzsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vnq nq VSS pwl(0 1 {t_quiet} 1 {t_quiet + 1n} 0)
.ends vco_fixture
