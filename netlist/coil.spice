* coil: lumped macro model of the tank inductor (2.5 turns, 11 um wide, 5 um space, 137.5 um
* inner, 6 um thick top metal), split at its centre tap. Hand-written.
* Source: "Characterization and Modeling of High Q-Factor, High Resonant Frequency Spiral Inductors
* with 6 um thick Top-Metal for RF-IC Applications" (Lin, Chiu, Wu, Lu), Table II, inductor B,
* intrinsic: the -25, 0, 25 and 200 C sets. Every value is piecewise linear in temper through them.
* Halves Lh = Ls/3 coupled by k = 0.5 keep the total Ls = 2 Lh (1 + k). ngspice can't couple
* inductors whose value follows temper, so the pair is drawn as its T-equivalent:
* Lh(1+k) from P to X, Lh(1+k) from X to N, and -k Lh from X to CT.
* Each value sits in a .model card whose parameter follows temper: ngspice evaluates it at the
* circuit's temperature and the element stays a plain linear one. (Written as an instance
* expression instead, a resistor becomes a behavioural source that is silent in .noise, and an
* inductor becomes a behavioural one that slows the transient and stalled it here.)
* Rs/2 sits in each half; Cs across P-N; Cox1 from P into SP and Cox2 from N into SN, each
* substrate node to SUB through Rsub || Csub. Its resistors make thermal noise.
*
* pwt(vm25, v0, v25, v200): the value at temper, linear between the -25, 0, 25 and 200 C sets
* (and extended along the end segments outside -25..200 C).
.func pwt(vm25, v0, v25, v200) = {temper < 0 ? vm25 + (v0 - vm25) * (temper + 25) / 25
+ : (temper < 25 ? v0 + (v25 - v0) * temper / 25 : v25 + (v200 - v25) * (temper - 25) / 175)}

.subckt coil P N CT SP SN SUB
* Ls (nH) 1.94 1.94 1.99 2.39 in halves Lh = Ls/3 coupled by k = 0.5: Lh(1+k) on each outer
* branch of the T, -k Lh from its middle to CT
.model coil_lout L ind={pwt(1.94n, 1.94n, 1.99n, 2.39n) * 1.5 / 3}
.model coil_lct  L ind={0 - pwt(1.94n, 1.94n, 1.99n, 2.39n) * 0.5 / 3}
* Rs (ohm) 0.90 0.93 1.20 2.77, half in each half of the winding
.model coil_rhalf R r={pwt(0.90, 0.93, 1.20, 2.77) / 2}
* Cs (fF) 12.51 12.51 12.51 6.59: the winding's own capacitance across the ends
.model coil_cs C cap={pwt(12.51f, 12.51f, 12.51f, 6.59f)}
* Cox1, Cox2 (fF): oxide under each end, 54.0/51.6 at -25 C, 52.7/50.4 from 0 C on
.model coil_cox1 C cap={pwt(54.0f, 52.7f, 52.7f, 52.7f)}
.model coil_cox2 C cap={pwt(51.6f, 50.4f, 50.4f, 50.4f)}
* Rsub (ohm) || Csub (fF) from each substrate node to SUB
.model coil_rsub1 R r={pwt(588.2, 662.4, 736.6, 1256)}
.model coil_csub1 C cap={pwt(63.8f, 50.0f, 38.5f, 27.0f)}
.model coil_rsub2 R r={pwt(587.0, 661.8, 736.6, 1260)}
.model coil_csub2 C cap={pwt(64.9f, 50.4f, 38.5f, 26.7f)}
L1 P  X1  coil_lout
L2 X2 N   coil_lout
L3 XC CT  coil_lct
R1 X1 XC  coil_rhalf
R2 XC X2  coil_rhalf
C1 P  N   coil_cs
C2 P  SP  coil_cox1
C3 N  SN  coil_cox2
R4 SP SUB coil_rsub1
C4 SP SUB coil_csub1
R5 SN SUB coil_rsub2
C5 SN SUB coil_csub2
.ends coil
