* diatank: 2.4 GHz differential LC VCO, top cell above the six xschem leaves. Hand-written.
* The coil is outside: every bench instances `coil` at TP, TN, CT beside this cell.
* Ports: supplies; EN (1.2 V CMOS); BAND2..0 (binary band code, 0 = highest frequency);
* VTUNE (0.2 V to VDD-0.2 V); IREF (20 uA into the IP from the chip's bandgap-over-rppd bias);
* OUTP, OUTN (buffer outputs into the next stage); TP, TN, CT (coil ends and centre tap).
.subckt diatank VDD VSS EN BAND2 BAND1 BAND0 VTUNE IREF OUTP OUTN TP TN CT
* NMOS cross-coupled pair: the tank's negative conductance
Xcore  TP TN VSS core
* 3-bit switched cap_cmim bank and MOS varactor; EN low cuts its varactor bias network
Xband  TP TN BAND2 BAND1 BAND0 VTUNE VDD VSS FAST EN band
* PMOS tail into the centre tap, its rppd/cap_cmim loop filter, FAST timer and EN preset
Xtail  VDD VSS VG CT EN VBN FAST tail
* peak detector with its replica; VSET = replica + Iset x Rset
Xpkdet TP TN VPK VSET VBN VDD VSS EN pkdet
* five-transistor amplitude-control OTA and the IREF diode that gives VBN to every block;
* FAST switches its tail: 20 uA in the fast phase, 0.1 uA in the slow one
Xota   VPK VSET VG IREF VBN VDD VSS EN FAST ota
* source-follower buffer into the next stage
Xbuf   TP TN OUTP OUTN VBN VDD VSS EN buffer
.ends diatank
