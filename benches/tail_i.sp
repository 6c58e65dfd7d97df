* tail_i: the tail cell alone, its current into CT at the ota's lowest output (the tail budget:
* at least 6 mA there, ss 1.08 V 125 C; settled 1.8 to 3.1 mA). EN high from DC, so the FAST and
* PRE timers have run out: slow phase, RF in the loop, the preset switches off.
* VG at 0.010 V: the ota's lowest output, vg_v of benches/tail_max.sp at ss 125 C 1.08 V
* (`make tail-max`: 0.010435 V; the ota's output stage rails to VSS when VPK sits above VSET).
* VBN at 0.526 V: the ota's diode with IREF there (same run); it only biases MPS, which PRE keeps off.
* CT held at 0.45 V, the tank's common mode in oscillation (0.42 to 0.46 V in the run bench).
* No current flows in RF at DC (the gate leaks nanoamperes), so G = VG and the figure is MT's
* current at VSG = VDD - 0.01 V with CT (its drain) at 0.45 V.
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vvg vg 0 0.010
Vvbn vbn 0 0.526
Vct ct 0 0.45
Xtail vdd 0 vg ct en vbn fast tail
.control
op
let itail_ma = i(vct) * 1e3
print itail_ma
.endc
.end
