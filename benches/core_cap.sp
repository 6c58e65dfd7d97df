* core_cap: the cross-coupled pair's differential admittance between TP and TN at 2.44 GHz.
* The core alone, both tank nodes held at 0.45 V (the centre tap's level in the run bench, the
* tank's common mode in oscillation) by ideal sources, driven +-0.5 V in antiphase (1 V
* differential). Y = (i into TP - i into TN) / 2 / (v(TP) - v(TN)).
* Figures: c_diff_pf, Im(Y) / omega in pF: the capacitance the core adds across the tank (the
* architecture's core budget, under 0.15 pF); g_diff_ms, Re(Y) in mS: the pair's -gm/2 (negative).
Xcore tp tn 0 core
Vcm cm 0 0.45
Vp tp cm dc 0 ac 0.5
Vn tn cm dc 0 ac 0.5 180
.control
ac lin 1 2.44e9 2.44e9
let y = (i(vn) - i(vp)) / 2 / (v(tp) - v(tn))
let c_diff_pf = imag(y) / (2 * pi * 2.44e9) * 1e12
let g_diff_ms = real(y) * 1e3
* a pair that gives no negative conductance is broken, and its c_diff_pf would still pass a max
* row (every gate tied off read 0.079 pF in a scratch copy of this deck, and was refused here):
* print nothing, so the row is not measured
if g_diff_ms < 0
  print c_diff_pf g_diff_ms
else
  echo "core_cap refused: g_diff_ms is not negative, the pair gives no -gm"
end
.endc
.end
