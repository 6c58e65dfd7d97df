* tail_max (design review DR-8): the tail's largest current, at the ota's lowest output.
* The tail and ota cells with the peak detector's replica setting VSET, EN high from DC (so the
* FAST timer has run out: slow phase), VPK held 0.3 V below VSET by an ideal source (a
* measurement fixture), CT held at 0.45 V (the tank's common mode in oscillation, 0.42 to
* 0.46 V in the run bench). Run at ss, 125 C, 1.08 V: `make tail-max`.
* Figures: vg_v (the tail gate), itail_ma (the current into CT), vset_v. The architecture
* asks for at least 6 mA there (settled 1.8 to 3.1 mA). Source: schematic.
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Biref 0 iref I={20u * 260 / rsh_rppd / (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27))}
* the detector's inputs at the tank's common mode with no swing: its replica sets VSET
Vtk tk 0 0.45
Xpk tk tk vpkdet vset vbn vdd 0 en pkdet
Xota vpk vset vg iref vbn vdd 0 en fast ota
Epk vpk ofs vset 0 1
Vofs ofs 0 -0.3
Xtail vdd 0 vg ct en vbn fast tail
Vct ct 0 0.45
.control
op
let vg_v = v(vg)
let vset_v = v(vset)
let itail_ma = i(vct) * 1e3
print vg_v vset_v itail_ma
.endc
.end
