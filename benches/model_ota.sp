* model_ota: the slow ota's input requirement at DC (the model bench, diatank/model.py, sets the
* .param line below and nothing else). The ota with its gate load, the tail cell, as in the VCO:
* EN high from DC (the tail's timer then holds FAST low: the slow phase), the ota's output VG into
* the tail's filter and gate, CT held at p_vct by an ideal source (a measurement fixture: the
* centre tap's level; the tail's current flows into it). VSET from the detector's replica (its
* tank pins at p_vct, no RF), VPK forced by an ideal source swept from p_vlo to p_vhi in p_vstep
* (as diatank.loopgain.vpk_for_gate forces it in the whole VCO). Written to sweep.txt: v-sweep
* (VPK), VSET and the tail current into CT. The model bench reads the VPK - VSET at which the tail
* carries its current: the slow loop's balance holds VPK there, not at VSET.
* IREF as the bench fixture makes it (20 uA x 260 / rsh_rppd over rppd's temperature factor).
* Source: the configuration's ota, pkdet and tail.
.param p_vct=0.45 p_vlo=0.3 p_vhi=0.9 p_vstep=0.1e-3
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Biref 0 iref I = {20u * 260 / rsh_rppd / (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27))}
Vvpk vpk 0 0.6
Xpk ct ct vpk vset vbn vdd 0 en pkdet
Xo vpk vset vg iref vbn vdd 0 en fast ota
Xt vdd 0 vg ct en vbn fast tail
Vct ct 0 {p_vct}
.dc Vvpk {p_vlo} {p_vhi} {p_vstep}
.control
run
let itail = i(vct)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vset) itail
.endc
