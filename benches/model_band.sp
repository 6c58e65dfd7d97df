* model_band: the band block alone, driven across TP-TN by a differential sinusoid at about the
* carrier (the model bench, diatank/model.py, sets the .param line below and nothing else; its
* values here are band 0 at VTUNE 0.6 V, 0.9 V peak differential at 2.45 GHz). The fundamental of
* the drive's current against the drive gives the block's large-signal effective capacitance and
* loss conductance at that swing (the varactor's averaged over it).
* TP and TN: p_vcm +- p_a/2 sin(2 pi p_f t), the amplitude ramped over p_tramp, each through a
* 0 V ammeter. BAND2..0 and VTUNE as the bench fixture gives them (100 ohm; VTUNE with 10 pF at
* the pin); EN high, FAST low (the slow phase). The band is AC-coupled to the tank, so p_vcm sets
* no bias of its own. Measurement fixture: the varactor gates tied through 1 kohm to a low-pass
* copy of vbias's level until p_trel, then open, as the whole VCO's balance records start them
* (diatank.loopgain.varactor_start); after it they keep their charge, and sit at vbias's level
* as the gates' 4 Mohm bias puts them in the settled loop.
* p_code band code 0..7; p_vt VTUNE (V); p_a the differential peak (V); p_f the drive (Hz);
* p_vcm the tank's common mode (V); p_tramp, p_trel, p_tstop, p_tstart, p_tmax (s).
* Written to record.txt: time, v(tp), v(tn), i(vitp), i(vitn). Source: the configuration's band.
.param p_code=0 p_vt=0.6 p_a=0.9 p_f=2.45e9 p_vcm=0.6 p_tramp=5e-9 p_trel=20e-9 p_tstop=36e-9 p_tstart=27e-9 p_tmax=2e-12
Vsup vdd 0 {vdd}
Xb tp tn b2 b1 b0 vtune vdd 0 fast en band
Ven en 0 {vdd}
Vfast fast 0 0
Vb2 b2s 0 {floor(p_code / 4) >= 1 ? vdd : 0}
Rb2 b2s b2 100
Vb1 b1s 0 {floor(p_code / 2) - 2 * floor(p_code / 4) >= 1 ? vdd : 0}
Rb1 b1s b1 100
Vb0 b0s 0 {p_code - 2 * floor(p_code / 2) >= 1 ? vdd : 0}
Rb0 b0s b0 100
Vvt vts 0 {p_vt}
Rvt vts vtune 100
Cvt vtune 0 10p
Btp tpd 0 V = {p_vcm} + 0.5 * {p_a} * sin(2 * pi * {p_f} * time) * min(1, time / {p_tramp})
Btn tnd 0 V = {p_vcm} - 0.5 * {p_a} * sin(2 * pi * {p_f} * time) * min(1, time / {p_tramp})
Vitp tpd tp 0
Vitn tnd tn 0
* the varactor gates' start (measurement fixture, as diatank.loopgain.varactor_start)
Rfix_vblp xb.vbias fixvblp 1meg
Cfix_vblp fixvblp 0 1n
Efix_vb fixvb 0 fixvblp 0 1
Vfix_vst fixvst 0 pwl(0 1 {p_trel} 1 {p_trel + 1n} 0)
.model fixvstsw sw vt=0.5 vh=0.1 ron=1k roff=1e15
Sfix_vst0 xb.vgp fixvb fixvst 0 fixvstsw
Sfix_vst1 xb.vgn fixvb fixvst 0 fixvstsw
.options method=trap
.save v(tp) v(tn) i(vitp) i(vitn)
.tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn) i(vitp) i(vitn)
.endc
