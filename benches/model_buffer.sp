* model_buffer: the buffer alone, loaded by its next stage, driven across TP-TN by a differential
* sinusoid at about the carrier (the model bench, diatank/model.py, sets the .param line below
* and nothing else; its values here are 0.9 V peak differential at 2.45 GHz). The fundamental of
* the drive's current against the drive gives the buffer's large-signal effective input
* capacitance and loss conductance at that swing.
* TP and TN: p_vcm +- p_a/2 sin(2 pi p_f t) (amplitude ramped over p_tramp), each through a 0 V
* ammeter; the buffer is AC-coupled, so p_vcm sets no bias of its own. VBN from the ota cell's
* IREF diode, IREF as the bench fixture makes it (20 uA x 260 / rsh_rppd over rppd's own
* temperature factor); the ota's inputs held at 0.6 V, FAST low. EN high.
* p_a, p_f, p_vcm, p_tramp, p_tstop, p_tstart, p_tmax as in model_band.sp. Written to
* record.txt: time, v(tp), v(tn), i(vitp), i(vitn). Source: the configuration's buffer and ota.
.param p_a=0.9 p_f=2.45e9 p_vcm=0.6 p_tramp=5e-9 p_tstop=24e-9 p_tstart=15e-9 p_tmax=2e-12
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Biref 0 iref I = {20u * 260 / rsh_rppd / (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27))}
Vin6 vin 0 0.6
Xo vin vin vg iref vbn vdd 0 en fast ota
Xbuf tp tn outp outn vbn vdd 0 en buffer
Xload outp outn 0 nextstage
Btp tpd 0 V = {p_vcm} + 0.5 * {p_a} * sin(2 * pi * {p_f} * time) * min(1, time / {p_tramp})
Btn tnd 0 V = {p_vcm} - 0.5 * {p_a} * sin(2 * pi * {p_f} * time) * min(1, time / {p_tramp})
Vitp tpd tp 0
Vitn tnd tn 0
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
