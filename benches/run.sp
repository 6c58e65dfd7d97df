* run: the whole VCO from enable, band 4, VTUNE mid (from 100 ohm and 10 pF), EN edge 100 ps at
* 20 ns. The closed-loop record of the run bench (diatank.run): start-up, the preset, the FAST
* phase and its handover to the slow phase. It stops p_after after FAST falls (ngspice's `stop
* when`, on a fixture node whose voltage is the time), or at p_tstop if FAST never falls, and
* writes the whole record to run.txt. The settled figures are not read here: the bench takes
* them from the slow phase's balance (held-gate records, diatank.loopgain.balance). The bench
* sets the .param line below and nothing else; its values here are the typical corner's.
* p_code band code 0..7; p_vt VTUNE (V); p_ten EN's edge (s); p_after the record's length after
* FAST's end (s); p_tstop the longest record (s); p_tmax the maximum step (s). Source: schematic
* (or the configuration's extracted netlists).
.param p_code=4 p_vt=0.6 p_ten=20e-9 p_after=80e-9 p_tstop=1e-6 p_tmax=1e-11
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code={p_code} vt={p_vt} t_en={p_ten} vsup={vdd}
* measurement fixtures for the control block: the time as a voltage, and p_after as a level
Vfix_clk fixclk 0 pwl(0 0 1 1)
Vfix_after fixafter 0 {p_after}
.save v(tp) v(tn) v(outp) v(outn) v(xf.en) i(vsup) i(v.xf.vict) v(xf.xdut.vg) v(xf.xdut.xtail.g)
+ v(xf.xdut.vpk) v(xf.xdut.vset) v(ct) v(xf.xdut.fast) v(fixclk) v(fixafter)
.tran {p_tmax} {p_tstop} 0 {p_tmax}
.control
* FAST rises with EN (0.5 V lies inside its swing at every supply), then falls: stop there
stop when v(xf.xdut.fast) > 0.5
run
delete all
stop when v(xf.xdut.fast) < 0.5
resume
* then p_after more
let t_end = v(fixclk)[length(v(fixclk)) - 1] + v(fixafter)[0]
delete all
stop when v(fixclk) > $&t_end
resume
set wr_singlescale
set wr_vecnames
wrdata run.txt v(tp) v(tn) v(outp) v(outn) v(xf.en) i(vsup) i(v.xf.vict) v(xf.xdut.vg) v(xf.xdut.xtail.g) v(xf.xdut.vpk) v(xf.xdut.vset) v(ct) v(xf.xdut.fast)
.endc
