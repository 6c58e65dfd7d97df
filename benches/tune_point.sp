* tune_point: one settled tune point (`make tune`: all 16 band and VTUNE ends). Plain deck:
* the whole IP in its fixture (benches/fixture.spice) from EN, by the trapezoidal rule with a
* 10 ps maximum step (diatank/tune.py, T_MAX and OPTIONS: the step study), v(tp), v(tn) of the
* record's tail written to record.txt. The tune bench (diatank.tuning.run_template) sets the
* .param line below and nothing else; its values here are band 3 at VTUNE 0.2 V for 1.2 us.
* p_code band code 0..7; p_vt VTUNE (V); p_ten EN's edge; p_tstop the record's end; p_tstart
* where the written tail starts; p_tmax the maximum step (s). Source: schematic (or the
* configuration's extracted netlists).
.param p_code=3 p_vt=0.2 p_ten=5e-9 p_tstop=1.2e-6 p_tstart=1.05e-6 p_tmax=1e-11
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code={p_code} vt={p_vt} t_en={p_ten} vsup={vdd}
.options method=trap
.save v(tp) v(tn)
.tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn)
.endc
