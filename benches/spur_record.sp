* spur_record: the spur bench's record. Plain deck: the whole IP in its fixture
* (benches/fixture.spice) from EN with the neighbour coil (netlist/neighbour.spice) at the
* victim coil's substrate nodes SP, SN at the row's spacing dist_um (from signoff's header),
* its generator's EMF p_emf (V peak; 0: undriven) at p_fdrv (Hz) behind its 50 ohm; the
* trapezoidal rule (gear's phase error raised the floor: diatank/spur.py OPTIONS); the
* seeded tank noise stopped at p_quiet. v(tp), v(tn), v(outp), v(outn) of the record's tail
* written to record.txt. The spur bench (diatank.tuning.run_template) sets the .param line
* below and nothing else; its values here are the driven record at band 2, VTUNE 0.485 V.
* p_code band code 0..7; p_vt VTUNE (V); p_ten EN's edge; p_quiet the noise's stop; p_tstop
* the record's end; p_tstart where the written tail starts; p_tmax the maximum step (s).
.param p_code=2 p_vt=0.485 p_ten=5e-9 p_quiet=3e-7 p_emf=0.632456 p_fdrv=2.62e9
+ p_tstop=1e-6 p_tstart=5.5e-7 p_tmax=10e-12
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code={p_code} vt={p_vt} t_en={p_ten} vsup={vdd}
+ t_quiet={p_quiet}
* the neighbour at the row's spacing; its generator's EMF at drv
Xnb sp sn drv 0 neighbour dist={dist_um}
Vdrv drv 0 sin(0 {p_emf} {p_fdrv})
.options method=trap
.save v(tp) v(tn) v(outp) v(outn)
.tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn) v(outp) v(outn)
.endc
