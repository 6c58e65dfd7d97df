* run: the whole VCO from enable, band 4, VTUNE mid (from 100 ohm and 10 pF), EN edge 100 ps at 20 ns
* Figures (printed by the post script diatank.post_run from the vectors this deck writes):
* t_start_ns, swing_vpk, swing_dev_pct, f_ghz, power_mw, out_vpk; and for design review DR-1 the tail
* gate and tail current 30 ns after EN against their settled values (vg_30ns_v, vg_settled_v,
* itail_30ns_ma, itail_settled_ma, preset_err_pct). Source: schematic.
.include netlist/diatank.spice
.include benches/fixture.spice
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code=4 vt={vdd/2} t_en=20n vsup={vdd}
.save v(tp) v(tn) v(outp) v(outn) v(xf.en) i(vsup) i(v.xf.vict) v(xf.xdut.vg) v(xf.xdut.xtail.g) v(xf.xdut.vpk) v(xf.xdut.vset) v(ct) v(xf.xdut.fast)
* 1.0 us: where every settled record ends (diatank.design.SETTLED_S, whose comment has the runs)
.tran 10p 1000n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata run.txt v(tp) v(tn) v(outp) v(outn) v(xf.en) i(vsup) i(v.xf.vict) v(xf.xdut.vg) v(xf.xdut.xtail.g) v(xf.xdut.vpk) v(xf.xdut.vset) v(ct) v(xf.xdut.fast)
.endc
