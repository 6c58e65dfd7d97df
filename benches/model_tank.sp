* model_tank: the core and the peak detector, each on the tank as the VCO loads it, driven across
* TP-TN by a differential sinusoid at about the carrier (the model bench, diatank/model.py, sets
* the .param line below and nothing else; its values here are 0.9 V peak differential at 2.45
* GHz with 2.5 mA, band 4 at VTUNE 0.6 V). The fundamental of the core's own current against
* the drive gives its large-signal effective capacitance and its (negative) conductance at that
* swing and tail current; the settled VPK against VSET gives the amplitude map (the slow loop
* holds VPK at VSET plus the ota's requirement), the detector's own current its capacitance.
* The drive is one floating source between TP and TN (amplitude ramped over p_tramp), so the
* tank's common mode finds its level and its 2f ripple as in the VCO, which move the core's
* current and each side's peak (and so VPK): the coil's macro model at TP, TN, CT; the tail
* current p_i into CT as an ideal source (the model's tail-current map is its value) and the
* tail cell at CT with EN low (its current source and switches off) for what it hangs on CT;
* and on TP, TN every other block as the VCO has it, for the common mode's load: the band at
* p_code and p_vt (driven as the bench fixture drives it, its varactor gates started as in
* model_band.sp), the buffer into its next stage, the detector. (The core on this drive alone,
* without the other blocks, carried a 2f common-mode ripple of 4 to 6 mV where the whole VCO's
* balance record at band 4, tt 25 C carried 13.9 mV, lowest at each side's peak; with them,
* 12.7 mV at the same phase: scratch runs beside this deck.) The core's and the detector's pins
* through 0 V ammeters. VBN from the ota cell's IREF diode, IREF as the bench fixture makes it
* (20 uA x 260 / rsh_rppd over rppd's own temperature factor); the ota's inputs held at 0.6 V,
* FAST low; EN high (but the tail's).
* p_a the differential peak (V); p_f the drive (Hz); p_i the tail current (A); p_code, p_vt the
* band's code and VTUNE (V); p_tramp, p_trel (the varactor gates' release), p_tstop, p_tstart,
* p_tmax (s). Written to record.txt: time, v(tp), v(tn), v(ct), i(vitp), i(vitn) (the core's
* pins), i(vipp), i(vipn) (the detector's), v(vpk), v(vset).
* Source: the configuration's core, pkdet, band, buffer, ota and tail.
.param p_a=0.9 p_f=2.45e9 p_i=2.5e-3 p_code=4 p_vt=0.6 p_tramp=5e-9 p_trel=20e-9 p_tstop=90e-9 p_tstart=80e-9 p_tmax=2e-12
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Bd tp tn V = {p_a} * sin(2 * pi * {p_f} * time) * min(1, time / {p_tramp})
Xcoil tp tn ct sp sn 0 coil
Itail 0 ct {p_i}
Xt vdd 0 vdd ct 0 0 fastx tail
Vitp tp xtp 0
Vitn tn xtn 0
Xc xtp xtn 0 core
Vipp tp ptp 0
Vipn tn ptn 0
Xpk ptp ptn vpk vset vbn vdd 0 en pkdet
Biref 0 iref I = {20u * 260 / rsh_rppd / (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27))}
Vin6 vin 0 0.6
Xo vin vin vg iref vbn vdd 0 en fast ota
Xbuf tp tn outp outn vbn vdd 0 en buffer
Xload outp outn 0 nextstage
Xb tp tn b2 b1 b0 vtune vdd 0 fast en band
Vb2 b2s 0 {floor(p_code / 4) >= 1 ? vdd : 0}
Rb2 b2s b2 100
Vb1 b1s 0 {floor(p_code / 2) - 2 * floor(p_code / 4) >= 1 ? vdd : 0}
Rb1 b1s b1 100
Vb0 b0s 0 {p_code - 2 * floor(p_code / 2) >= 1 ? vdd : 0}
Rb0 b0s b0 100
Vvt vts 0 {p_vt}
Rvt vts vtune 100
Cvt vtune 0 10p
* the varactor gates' start (measurement fixture, as diatank.loopgain.varactor_start)
Rfix_vblp xb.vbias fixvblp 1meg
Cfix_vblp fixvblp 0 1n
Efix_vb fixvb 0 fixvblp 0 1
Vfix_vst fixvst 0 pwl(0 1 {p_trel} 1 {p_trel + 1n} 0)
.model fixvstsw sw vt=0.5 vh=0.1 ron=1k roff=1e15
Sfix_vst0 xb.vgp fixvb fixvst 0 fixvstsw
Sfix_vst1 xb.vgn fixvb fixvst 0 fixvstsw
* a first guess of the operating point (the tank's DC level, about the core's VGS): without it
* the first Newton step at some points warned of a singular matrix before gmin stepping found
* the point, and the runner refuses any such warning
.nodeset v(tp)=0.55 v(tn)=0.55 v(ct)=0.55 v(xtp)=0.55 v(xtn)=0.55
.options method=trap
.save v(tp) v(tn) v(ct) i(vitp) i(vitn) i(vipp) i(vipn) v(vpk) v(vset)
.tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn) v(ct) i(vitp) i(vitn) i(vipp) i(vipn) v(vpk) v(vset)
.endc
