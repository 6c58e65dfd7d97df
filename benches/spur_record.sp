* spur_record: the spur bench's record. Plain deck: the whole IP in its fixture
* (benches/fixture.spice) with the neighbour coil (netlist/neighbour.spice) at the victim coil's
* substrate nodes SP, SN at the row's spacing dist_um (from signoff's header), its generator's
* EMF p_emf (V peak; 0: undriven, `make spur-floor`) at p_fdrv (Hz) behind its 50 ohm. The
* record is held at the slow phase's balance (diatank.loopgain.balance, design review FC-8) by
* the measurement fixtures of diatank.loopgain's balance records, written out here: EN held high
* from DC, the tail gate held at p_g (the balance's root), the varactor gates tied through 1 kohm
* to vbias's operating-point level until p_release. The trapezoidal rule (gear's phase error
* raised the floor: diatank/spur.py OPTIONS); the seeded tank noise stopped at p_quiet.
* v(tp), v(tn), v(outp), v(outn), VPK, VSET and the tail current of the record's tail
* written to record.txt. The spur bench (diatank.tuning.run_template) sets the .param line below and nothing
* else; its values here are the driven record at band 1, VTUNE 0.5 V, gate 0.62 V.
* p_code band code 0..7; p_vt VTUNE (V); p_ten EN's edge (EN is held high from DC: unused);
* p_g the held gate (V); p_release the varactor gates' release; p_quiet the noise's stop;
* p_tstop the record's end; p_tstart where the written tail starts; p_tmax the maximum step (s).
.param p_code=1 p_vt=0.5 p_ten=5e-9 p_g=0.62 p_release=5e-8 p_quiet=5e-8 p_emf=0.632456
+ p_fdrv=2.62e9 p_tstop=5.3e-7 p_tstart=8e-8 p_tmax=7.5e-12
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code={p_code} vt={p_vt} t_en={p_ten} vsup={vdd}
+ t_quiet={p_quiet}
* measurement fixtures (diatank.loopgain en_high, hold_gate, varactor_start)
Vfix_en xf.en 0 {vdd}
Vfix_g xf.xdut.xtail.g 0 {p_g}
Rfix_vblp xf.xdut.xband.vbias fixvblp 1meg
Cfix_vblp fixvblp 0 1n
Efix_vb fixvb 0 fixvblp 0 1
Vfix_vst fixvst 0 pwl(0 1 {p_release} 1 {p_release + 1e-9} 0)
.model fixvstsw sw vt=0.5 vh=0.1 ron=1000 roff=1e15
Sfix_vst0 xf.xdut.xband.vgp fixvb fixvst 0 fixvstsw
Sfix_vst1 xf.xdut.xband.vgn fixvb fixvst 0 fixvstsw
* the neighbour at the row's spacing; its generator's EMF at drv
Xnb sp sn drv 0 neighbour dist={dist_um}
Vdrv drv 0 sin(0 {p_emf} {p_fdrv})
.options method=trap
.save v(tp) v(tn) v(outp) v(outn) v(xf.xdut.vpk) v(xf.xdut.vset) l.xf.xcoil.l3#branch
.tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn) v(outp) v(outn) v(xf.xdut.vpk) v(xf.xdut.vset) l.xf.xcoil.l3#branch
.endc
