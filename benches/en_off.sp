* en_off: the whole VCO with EN low from DC, against the EN-low budget (architecture, Ports: "EN
* low: tail, ota, pkdet, buffer off, under 1 uA"). Band code 7 (BAND2..0 high: every switch on,
* the band's inverters in that state), VTUNE mid, IREF on as the fixture makes it (from its own
* source, not from VDD; BAND, EN and VTUNE from their own drivers too). .op: with EN low every
* latch in the IP is held (the tail's FAST = NOR(ENB, timer) is low), so no state is left open.
* Run at ff, 125 C, 1.32 V, leakage's worst point: `make en-off`. No row reads it.
* Figures: ivdd_ua, the current out of the VDD source (uA); iband_ua, the band's own share: a
* second band cell on its own supply beside the IP, at the same pins (EN low, code 7, FAST low as
* the tail holds it with EN low, TP and TN on the IP's tank nodes); vbias_v and vm_v, the IP's
* band's bias nodes with EN low (the foot MEF off, they float up to VDD: no current).
.include netlist/diatank.spice
.include benches/fixture.spice
Vsup vdd 0 {vdd}
Xf vdd 0 tp tn ct sp sn outp outn vco_fixture code=7 vt={vdd/2} t_en=1 vsup={vdd}
* the band's share: the same cell alone, its supply apart
Vband vddb 0 {vdd}
Vbits bits 0 {vdd}
Vtb vtb 0 {vdd/2}
Xband tp tn bits bits bits vtb vddb 0 0 0 band
.control
op
let ivdd_ua = -i(vsup) * 1e6
let iband_ua = -i(vband) * 1e6
let vbias_v = v(xf.xdut.xband.vbias)
let vm_v = v(xf.xdut.xband.vm)
print ivdd_ua iband_ua vbias_v vm_v
.endc
.end
