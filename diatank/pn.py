"""Top floor: the pn bench. Phase noise at 1 MHz from 2.44 GHz: an ESTIMATE, the power sum of
Leeson-form terms built from .ac and .noise at the settled bias. ngspice has no periodic noise
analysis and its devices are silent in transient, so no figure here is a simulated phase noise.

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set). Every deck instances
the whole IP in its fixture (benches/fixture.spice).

1. Search (diatank.tuning.find_point, the tune and spur benches' search) for band and VTUNE
   at 2.44 GHz, first with the whole circuit's small-signal resonance as its measure (.op
   and .ac, tail gate held at the ota's balanced DC output, EN high): a dozen runs of a
   second each, right about the band.
2. Settle by construction (design review FC-8): the slow phase's DC balance at that point
   (diatank.loopgain.balance: 180 ns records with the tail gate held, EN high, FAST low, the
   varactor gates started at vbias's level; the gate where the oscillating circuit's
   VPK - VSET meets the ota's DC requirement), giving swing, f0, the gate G, VPK, VSET and
   the tail current at its root. If f0 is more than 0.5% from 2.44 GHz (the MOS varactor's
   small-signal capacitance turns sharply at low VTUNE, where the swing averages it), a
   Newton step in VTUNE with the slope between the balance and one KVCO record (step 5)
   50 mV towards the target at the balance's gate; if that
   leaves the band, find_point again over the band and its neighbours by 55 ns held-gate
   runs (its first four in parallel); a balance there, started at the first balance's gate.
   If that misses too (the KVCO record keeps the gate, the balance keeps the ota balanced:
   with a strong AM-PM their slopes differ), the secant of the two balances in the same band
   (else a Newton step by a KVCO record there), and a third balance. At most NEWTON_MAX
   steps; a miss after them prints nothing and exits 1.
3. At that point, with the tail gate held at the balance's gate G (a measurement fixture:
   .op, .ac and .noise solve a DC point, where the loop would rail) and EN held high:
   - .op tail current (the coil's centre-tap branch) within 5% of the transient's, or the
     bench exits non-zero;
   - loaded Q and Rp without the core's negative conductance: the core is cross-coupled
     inside its cell, so two copies of the core cell on their own nodes at the same DC bias
     give its admittance as it is (Y_full) and with each transistor's gate AC-grounded
     (Y_split: core(P, Gn) and core(Gp, N), Gn and Gp DC sources), and
     Y_tank = Y_total - Re(Y_full - Y_split): the circuit's own admittance across TP-TN less
     the conductance of the cross-coupling, keeping every capacitance;
   - tank term: the differential noise current density across TP-TN at f0 from .noise
     (input-referred to a current source across TP-TN: every device's noise as a Norton
     current, the core's included at its DC bias), L = in^2 |Z(df)|^2 / A^2 (pn_tank_dbc);
   - FM from the varactor's control path: .noise at the VTUNE pin at 1 MHz (the bench's
     100 ohm source and 10 pF included) times KVCO (pn_vtune_dbc, DR-5);
   - FM from amplitude noise through AM-PM (DR-4): the tail current's noise at 1 MHz (the
     coil's centre-tap branch: v(XC, CT) noise over |jwL3| from .ac) times df/dI between
     the balance's two records nearest its root (balance_steps; pn_am_dbc).
4. The loop's own noise (ota, reference, bias, filter, detector), which the held gate shorts
   out: VPK held by an ideal source at the level that puts G at the balance's gate (the ota
   balanced there), .noise at the unshorted filter output G at 1 MHz; plus the detector's
   own output noise (shorted by that hold), taken at VPK with the gate held and the
   detector's followers conducting at their DC point, times |H1(1 MHz)|; summed in power
   (their shared bias line makes them partly correlated: the sum is an estimate). Shaped by
   the slow-phase loop as 1/|1+T(1 MHz)| (T = -H1 H2: H1 = G/(VPK-VSET) by .ac with FAST
   forced low, H2 its value at DC from the same records, as the pm bench measures its slow
   phase), times df/dG from the same steps (pn_loop_dbc). The tail term is shaped by the
   same 1/|1+T|. (A 1 H DC hold at VPK was tried instead of the ideal one: at DC without RF the
   detector's followers are cut off there, VPK is a high-impedance node resonating with the
   hold, and its noise read 4 times the ideal hold's at G: an artefact, not kept.)
5. KVCO from two short frequency-only records at VTUNE +- 50 mV (one-sided at an end of
   VTUNE's range), the gate held at the balance's, the varactor gates started as in the
   balance's records (KVCO_STOP, KVCO_KEEP).

Prints (every pn_* figure an estimate): pn_1mhz_dbc (power sum of the four terms),
pn_tank_dbc, pn_vtune_dbc, pn_am_dbc, pn_loop_dbc, q_loaded, rp_ohm, f0_ghz, itail_op_ma,
itail_tran_ma (the balance's), swing_vpk, kvco_mhz_per_v, df_da_mhz_per_v, t_slow_1mhz,
band_code, vtune_v; then the cost lines tran_us, cpu_s, ngspice_runs (diatank.sim.cost_figures).
Any failed simulation, refused run or missing figure prints nothing and exits 1.
"""

import math
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.leeson import fm_term, tank_term, total
# the whole circuit's small-signal resonance (shared with the tune and spur benches)
from diatank.loopgain import balanced_gate, resonance, small_signal_resonance
from diatank.sim import SimError, cost_figures, read_figures
from diatank.tuning import BAND_CODES, TuneError, bench_env, find_point, vtune_ends
from diatank.waves import InvalidRun, _positive, _scalar

F_TARGET = 2.44e9       # Hz: the carrier the specification names
DF = 1e6                # Hz: the offset
F_TOL = 0.005 * 2.44e9  # Hz: the settled f0 within 0.5% of the target (the spur bench's
                        # tolerance; the tank term moves 0.04 dB over it)
SEARCH_TOL = 1e6        # Hz: the first pass's tolerance on its resonance
SEARCH_RUNS = 12        # .ac runs allowed the first pass
HELD_RUNS = 10          # short held-gate transients allowed the second pass (4 of them at once)
DV_TUNE = 0.05          # V: KVCO from held records at VTUNE +- 50 mV
I_TOL = 0.05            # .op tail current within 5% of the transient's
NEWTON_MAX = 2          # VTUNE corrections allowed after the first balance (each a balance)
# s: a KVCO record's length and the part of it whose frequency is read. It needs the frequency
# only, so it stops once the start fixture (lg.varactor_start, released at 50 ns) has let go and
# the swing has settled (in the balance's records at tt 25 C within 0.02% of its 300 ns value by
# 80 ns: loopgain.BAL_STOP's comment). Against 180 ns balance records at the same points (tt 25 C,
# band 4, VTUNE 0.697 and 0.797 V, gate 0.5784 V; scratch runs beside this change) it read
# 2.4300477 and 2.4507598 GHz against 2.4300663 and 2.4507702: KVCO 207.12 against 207.04 MHz/V
# (+0.04%), at 0.56 times the transient.
KVCO_STOP = 100e-9
KVCO_KEEP = 40e-9
PARALLEL = design.parallel()   # ngspice runs at once ($DIATANK_JOBS, default 4)


class PnError(ValueError):
    """A figure of the estimate can't be computed: the bench prints nothing."""


# ------------------------------------------------------------------ arithmetic

def tank(f, y_total, y_full, y_split):
    """Loaded tank without the core's negative conductance: Y = y_total - Re(y_full - y_split)
    (all differential admittances across TP-TN on the same grid). Returns dict(f_r, rp, q,
    c): resonance, 1/G there, Q = w C / G with C = (dB/dw)/2 the parallel capacitance."""
    y_total, y_full, y_split = (np.asarray(a, dtype=complex) for a in (y_total, y_full, y_split))
    if not y_total.shape == y_full.shape == y_split.shape:
        raise ValueError("admittances differ in length")
    y = y_total - (y_full - y_split).real
    f_r = resonance(f, y)
    f = np.asarray(f, dtype=float)
    g = float(np.interp(f_r, f, y.real))
    if not g > 0:
        raise PnError(f"tank conductance {g:.4g} S at {f_r / 1e9:.4f} GHz is not positive: "
                      "the core's negative conductance is still in")
    i = int(np.clip(np.searchsorted(f, f_r) - 1, 0, f.size - 2))
    db_dw = (y.imag[i + 1] - y.imag[i]) / (2 * math.pi * (f[i + 1] - f[i]))
    if not db_dw > 0:
        raise PnError("the tank's susceptance does not rise through its resonance")
    c = db_dw / 2.0
    return {"f_r": f_r, "rp": 1.0 / g, "q": 2 * math.pi * f_r * c / g, "c": c}


def at(f, x, f0):
    """x at f0 by linear interpolation on a rising grid f that holds f0."""
    f = np.asarray(f, dtype=float)
    x = np.asarray(x, dtype=float)
    if f.ndim != 1 or f.shape != x.shape or f.size < 1:
        raise ValueError("f and x must be equal 1-D arrays")
    if not (f[0] <= f0 <= f[-1]):
        raise PnError(f"{f0:g} Hz lies outside the grid {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(f0, f, x))


def check_current(i_op, i_tran, tol=I_TOL):
    """Refuse (PnError) an .op tail current more than tol from the transient's (DR-6)."""
    i_op, i_tran = _scalar("i_op", i_op), _positive("i_tran", i_tran)
    if abs(i_op / i_tran - 1.0) > tol:
        raise PnError(f".op tail current {i_op * 1e3:.4g} mA is more than {tol:.0%} from the "
                      f"transient's {i_tran * 1e3:.4g} mA")


def kvco(lo, hi, dv):
    """KVCO (Hz/V) from two settled points dv volts apart in VTUNE (lo below hi)."""
    dv = _positive("dv", dv)
    k = (hi["f"] - lo["f"]) / dv
    if not k > 0:
        raise PnError(f"f does not rise with VTUNE ({lo['f']:.6g} -> {hi['f']:.6g} Hz)")
    return k


def op_figures(figs):
    """itail and the core's DC level from the .op deck's printed figures."""
    for k in ("itail", "v(tp)", "v(tn)"):
        if k not in figs:
            raise PnError(f"pn_op: {k} not printed")
    return {"itail": figs["itail"], "v_core": 0.5 * (figs["v(tp)"] + figs["v(tn)"])}


def estimate(terms):
    """pn_1mhz_dbc: the power sum of the terms {name: dBc/Hz}; every term required."""
    for k in ("pn_tank_dbc", "pn_control_dbc", "pn_am_dbc", "pn_loop_dbc"):
        if k not in terms:
            raise PnError(f"term {k} is missing")
    return total(list(terms.values()))


# ------------------------------------------------------------------ decks

def op_deck(band, vtune, g):
    return "\n".join([
        lg.fixture_lines(band, vtune), lg.en_high(), lg.hold_gate(g),
        ".control", "op",
        "let itail = -i(l.xf.xcoil.l3)",
        f"print itail v(tp) v(tn) v(ct) v({lg.NODE_FAST})",
        ".endc"]) + "\n"


def tank_deck(band, vtune, g, v_core, f0):
    """.ac and .noise across TP-TN with two copies of the core cell at the core's DC bias:
    full (cross-coupled) and split (each gate on a DC source)."""
    lo, hi = 0.8 * f0, 1.2 * f0
    return "\n".join([
        lg.fixture_lines(band, vtune), lg.en_high(), lg.hold_gate(g),
        "Iin tn tp dc 0 ac 1",
        "* copies of the core cell, outside the circuit, at its DC bias, driven differentially",
        f"Vcfp cfp 0 dc {v_core:.9g} ac 0.5",
        f"Vcfn cfn 0 dc {v_core:.9g} ac 0.5 180",
        "Xcfull cfp cfn 0 core",
        f"Vcsp csp 0 dc {v_core:.9g} ac 0.5",
        f"Vcsn csn 0 dc {v_core:.9g} ac 0.5 180",
        f"Vcgp cgp 0 dc {v_core:.9g}",
        f"Vcgn cgn 0 dc {v_core:.9g}",
        "Xcsa csp cgn 0 core",
        "Xcsb cgp csn 0 core",
        ".control",
        "op",
        "let icopy = -i(vcfp)",
        "let icore = -i(l.xf.xcoil.l1)",
        "print icopy icore",
        f"ac lin 401 {lo:.6g} {hi:.6g}",
        "let ytot = 1 / v(tp,tn)",
        "let yfull = (i(vcfn) - i(vcfp)) / 2",
        "let ysplit = (i(vcsn) - i(vcsp)) / 2",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata tank_ac.txt ytot yfull ysplit",
        f"noise v(tp,tn) iin lin 21 {f0 - 20e6:.6g} {f0 + 20e6:.6g}",
        "setplot noise1",
        "wrdata tank_noise.txt inoise_spectrum",
        ".endc"]) + "\n"


# The varactor's control and bias nodes whose noise reaches its capacitance (design review
# DR-5): the VTUNE pin (after the bench's 100 ohm and 10 pF), and once the varactor is
# AC-coupled, its gate bias nodes in the band cell and their shared quiet bias node.
CONTROL_NODES = {"vtune": lg.NODE_VTUNE, "vgp": "xf.xdut.xband.vgp",
                 "vgn": "xf.xdut.xband.vgn", "vbias": "xf.xdut.xband.vbias"}
AC_COUPLED = ("vgp", "vgn", "vbias")
K_STEP_V = 5e-3         # V: the DC step at a control node for its sensitivity
K_PROBE_I = 1e-6        # A: the first current step, which sizes the second to K_STEP_V


def _band_lines(text):
    """The lines of `.subckt band ... .ends` in a netlist's text (continuations joined)."""
    lines, inside, out = [], False, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "band":
            inside = True
            out.append(line)
        elif inside:
            out.append(line)
            if tok[0].lower() == ".ends":
                return out
    raise PnError("the netlist holds no complete .subckt band")


def control_nodes(netlist_text):
    """The labels of CONTROL_NODES that the control term takes, read from the band cell in
    the netlist: its MOS varactors are the MOS devices with drain tied to source. If every
    varactor touches TP or TN (gate or drain-source), it is not AC-coupled and only VTUNE's
    noise reaches it: ['vtune']. Otherwise the band cell must hold the nets VGP, VGN and VBIAS
    (all four labels), or PnError names the missing ones; no varactor at all is PnError."""
    lines = _band_lines(netlist_text)
    nets, varactors = set(), []
    for line in lines[1:-1]:
        tok = [w for w in line.split() if "=" not in w]
        if not tok or tok[0][:1].lower() not in "xm" or line.lstrip().startswith("*"):
            continue
        nets.update(w.lower() for w in tok[1:-1])
        model = tok[-1].lower()
        if ("nmos" in model or "pmos" in model) and len(tok) >= 6 and \
                tok[1].lower() == tok[3].lower():
            varactors.append((tok[0], tok[2].lower(), tok[1].lower()))
    if not varactors:
        raise PnError("the band cell holds no MOS varactor (a MOS with drain tied to source)")
    tank = {"tp", "tn"}
    if all(g in tank or ds in tank for _, g, ds in varactors):
        return ["vtune"]
    missing = [n for n in AC_COUPLED if n not in nets]
    if missing:
        raise PnError("the band cell's varactor is AC-coupled (" + ", ".join(
            v[0] for v in varactors if v[1] not in tank and v[2] not in tank) +
            " touch neither TP nor TN) but it holds no net " + ", ".join(missing).upper() +
            ": the control term can't take the noise of its bias nodes")
    return ["vtune"] + list(AC_COUPLED)


def tail_deck(band, vtune, g, controls=("vtune",)):
    """Noise at 1 MHz of the tail current (through the coil's centre-tap inductor L3), of the
    detector's output VPK (its followers conducting at their DC point) and of each control
    node (CONTROL_NODES[label]: control_<label>.txt); .ac at 1 MHz of a current into CT gives
    v(XC, CT) / i(L3) = jwL3."""
    lines = [
        lg.fixture_lines(band, vtune), lg.en_high(), lg.hold_gate(g),
        "Ict 0 ct dc 0 ac 1",
        ".control",
        "ac dec 10 100k 10meg",
        "let zl3 = v(xf.xcoil.xc,ct) / i(l.xf.xcoil.l3)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata tail_ac.txt zl3",
        "noise v(xf.xcoil.xc,ct) ict dec 10 100k 10meg",
        "setplot noise1",
        "wrdata tail_noise.txt onoise_spectrum",
        f"noise v({lg.NODE_VPK}) ict dec 10 100k 10meg",
        "setplot noise3",
        "wrdata vpk_noise.txt onoise_spectrum"]
    for i, label in enumerate(controls):
        lines += [f"noise v({CONTROL_NODES[label]}) ict dec 10 100k 10meg",
                  f"setplot noise{5 + 2 * i}",
                  f"wrdata control_{label}.txt onoise_spectrum"]
    return "\n".join(lines + [".endc"]) + "\n"


def sensitivities(env, band, vtune, g, controls):
    """{label: df/dV (Hz/V)}: the small-signal resonance's sensitivity to each control node's
    DC level, tail gate held at g. A DC current into the node (an ideal current source: no
    AC load on it) steps its level; a first step of K_PROBE_I sizes a second to about
    K_STEP_V, and df/dV is the resonance's change over the node's change in that run against
    the run without a step."""
    nodes = [CONTROL_NODES[c] for c in controls]
    f0, lv0 = lg.small_signal_resonance(env, "pn_k_nom", band, vtune, g, probe=nodes)
    out = {}
    for label in controls:
        node = CONTROL_NODES[label]
        step = K_PROBE_I
        for k in range(2):
            f1, lv1 = lg.small_signal_resonance(env, f"pn_k_{label}_{k}", band, vtune, g,
                                                extra=f"Ik_step 0 {node} dc {step:.6g}",
                                                probe=node)
            dv = lv1 - lv0[node]
            if not abs(dv) > 1e-7:
                raise PnError(f"pn_k_{label}: {step:.3g} A into {node} moves it "
                              f"{dv * 1e6:.3g} uV: no DC path to size a step by")
            if k == 0:
                step *= K_STEP_V / abs(dv)
        out[label] = (f1 - f0) / dv
    return out


def control_term(k_vco, ctl, df=DF):
    """The control path's FM term (dBc/Hz) and each node's share {label: dBc/Hz}: every
    node's noise vn (V/rtHz at df) times its large-signal sensitivity, the small-signal one
    k_ss scaled by KVCO (large-signal, from the held runs) over VTUNE's own small-signal
    sensitivity, (K vn)^2 / (2 df^2), power-summed. ctl: {label: {'vn': V/rtHz, 'k_ss':
    Hz/V}}, VTUNE required. The nodes' noise is summed as if uncorrelated: the shared bias
    node's noise, which also reaches VGP and VGN, is counted at each of them (an upper
    bound)."""
    if "vtune" not in ctl:
        raise PnError("the control term needs the VTUNE node")
    k_ref = _scalar("VTUNE's small-signal sensitivity", ctl["vtune"]["k_ss"])
    k_vco = _scalar("KVCO", k_vco)
    if not k_ref * k_vco > 0:
        raise PnError(f"VTUNE's small-signal sensitivity {k_ref / 1e6:.4g} MHz/V and KVCO "
                      f"{k_vco / 1e6:.4g} MHz/V differ in sign")
    scale = k_vco / k_ref
    shares = {}
    for label, c in ctl.items():
        k = _scalar(f"sensitivity at {label}", c["k_ss"]) * scale
        shares[label] = fm_term(abs(k), _scalar(f"noise at {label}", c["vn"]), df)
    return total(list(shares.values())), shares


def slow_crossover(f, h1, k_dc):
    """The slow phase's crossover (Hz): where |T| = |H1 k_dc| falls through 1 on the .ac
    grid (T = -H1 H2 with H2 at its DC value k_dc, the settled steps': the RF path's poles
    lie decades above). The lowest crossing; PnError when there is none."""
    try:
        cs = lg.crossovers(f, -np.asarray(h1, dtype=complex) * _scalar("k_dc", k_dc))
    except lg.LoopError as exc:
        raise PnError(f"slow phase: {exc}") from None
    if not cs:
        raise PnError("slow phase: |T| does not cross 1 on the .ac grid")
    return cs[0][0]


def loop_noise_deck(band, vtune, vpk):
    """The slow phase's own noise at the filter output G: VPK held by an ideal source at the
    level that puts G at its settled mean (the ota balanced there); VSET, ota, filter and
    FAST as they are (FAST low at DC). The held VPK shorts the detector's own output noise,
    which tail_deck measures."""
    return "\n".join([
        lg.fixture_lines(band, vtune), lg.en_high(),
        f"Vfix_vpk {lg.NODE_VPK} 0 dc {vpk:.9g} ac 1",
        ".control",
        "op",
        f"print v({lg.NODE_G}) v({lg.NODE_FAST})",
        f"noise v({lg.NODE_G}) vfix_vpk dec 10 10k 100meg",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata loop_noise.txt onoise_spectrum",
        ".endc"]) + "\n"


# ------------------------------------------------------------------ the bench

def search_ac(env, v_lo, v_hi, g_bias, log):
    """First pass: find_point over every band with the small-signal resonance as its measure
    (tail gate held at g_bias). Cheap, and right about the band; the MOS varactor's small-
    signal capacitance turns sharply at low VTUNE where the swing averages it, so its VTUNE
    can be off by tens of MHz in frequency."""
    count = [0]

    def measure(band, vtune):
        count[0] += 1
        f = small_signal_resonance(env, f"pn_res{count[0]}", band, vtune, g_bias)
        log.append(("ac", band, vtune, f))
        return f

    return find_point(measure, F_TARGET, BAND_CODES, v_lo, v_hi, SEARCH_TOL, SEARCH_RUNS)


def newton_vtune(v, f, k, v_lo, v_hi, target=F_TARGET):
    """The VTUNE that a slope k (Hz/V, the KVCO records') at the point (v, f) predicts for
    target, or None when it falls outside [v_lo, v_hi] (the target lies in another band).
    A slope that is not positive is PnError."""
    v, f, k = _scalar("vtune", v), _positive("f", f), _scalar("slope", k)
    if not k > 0:
        raise PnError(f"f does not rise with VTUNE (slope {k / 1e6:.4g} MHz/V)")
    v2 = v + (target - f) / k
    return v2 if v_lo <= v2 <= v_hi else None


def secant_vtune(v1, f1, v2, f2, v_lo, v_hi, target=F_TARGET):
    """The VTUNE where the secant through two balances (v1, f1) and (v2, f2) of one band
    reaches target, kept within [v_lo, v_hi]; None when the two do not give a rising slope
    (same VTUNE, or f not rising with it)."""
    v1, v2 = _scalar("vtune", v1), _scalar("vtune", v2)
    f1, f2 = _positive("f", f1), _positive("f", f2)
    if v1 == v2 or not (f2 - f1) / (v2 - v1) > 0:
        return None
    v3 = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
    return min(max(v3, v_lo), v_hi)


def balance_steps(bal):
    """The slopes of lg.steps() between the two records of a balance nearest its root
    bal['g'] (lower gate first); PnError with fewer than two records."""
    records = bal.get("records") or []
    if len(records) < 2:
        raise PnError(f"the balance holds {len(records)} record(s): no steps")
    g = _scalar("the balance's gate", bal["g"])
    near = sorted(records, key=lambda r: (abs(r["g"] - g), r["g"]))[:2]
    lo, hi = sorted(near, key=lambda r: r["g"])
    return lg.steps(lo, hi), (lo["g"], hi["g"])


def kvco_record(env, name, band, vtune, g):
    """The frequency (Hz) of a short held-gate record for KVCO: EN high from DC, FAST low, the
    gate held at g, the varactor gates started as in the balance's records
    (lg.varactor_start), KVCO_STOP long, its frequency over the last KVCO_KEEP, checked by
    lg.oscillating() (oscillation, envelope within 30% of A_nom, the band's window)."""
    body = "\n".join([lg.fixture_lines(band, vtune), lg.en_high(), lg.hold_gate(g),
                      lg.varactor_start()])
    t, v = lg.run_tran(env, name, body, KVCO_STOP, KVCO_KEEP + 1e-9, ("tp", "tn"))
    return lg.oscillating(t, v["v(tp)"] - v["v(tn)"], t[-1] - KVCO_KEEP, t[-1], band,
                          f"{name} (band {band}, VTUNE {vtune:.4f} V, gate {g:.4f} V)")


def kvco_ends(vtune, v_lo, v_hi):
    """The KVCO records' VTUNE levels: vtune -+ DV_TUNE, kept within [v_lo, v_hi]."""
    return max(v_lo, round(vtune - DV_TUNE, 6)), min(v_hi, round(vtune + DV_TUNE, 6))


def kvco_submit(pool, env, tag, band, vtune, g, v_lo, v_hi):
    """Start the two KVCO records in pool; returns (dv, future lo, future hi)."""
    va, vb = kvco_ends(vtune, v_lo, v_hi)
    return (vb - va, pool.submit(kvco_record, env, f"{tag}_lo", band, va, g),
            pool.submit(kvco_record, env, f"{tag}_hi", band, vb, g))


def search_held(env, band, v_lo, v_hi, g0, v_settled, log):
    """Second pass: find_point by short held-gate transients at the settled gate g0 (the
    large-signal frequency at the settled tail current) over the first pass's band and its
    neighbours. The points its bisection asks first (each band at mid VTUNE, and the first
    band's VTUNE end on the target's side of the settled run) run in parallel beforehand;
    find_point then reads them and runs the rest, one at a time."""
    codes = [b for b in (band - 1, band, band + 1) if b in BAND_CODES]
    v_mid = 0.5 * (v_lo + v_hi)
    first = [(b, v_mid) for b in codes] + [(band, v_lo if v_settled < v_mid else v_hi)]
    done = {}

    def run(b, vtune):
        key = (b, round(vtune, 6))
        name = f"pn_find_b{b}_{key[1]:.4f}".replace(".", "p")
        f = lg.held_frequency(env, name, b, key[1], g0)
        log.append(("held", b, key[1], f))
        return key, f

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for key, f in pool.map(lambda a: run(*a), first):
            done[key] = f

    def measure(b, vtune):
        key = (b, round(vtune, 6))
        if key not in done:
            done[key] = run(*key)[1]
        return done[key]

    return find_point(measure, F_TARGET, codes, v_lo, v_hi, F_TOL / 2, HELD_RUNS)


def small_signal(env, band, vtune, p):
    """Every .op, .ac and .noise at the settled point p. Returns a dict of raw figures."""
    g0 = p["g"]
    out = {}
    # .op: the tail current with the gate held
    op = op_figures(read_figures(lg.run(env, "pn_op", op_deck(band, vtune, g0))))
    out["itail_op"] = op["itail"]
    v_core = op["v_core"]
    # tank: .ac and .noise across TP-TN
    tabs, log = lg.run_small_signal(
        env, "pn_tank", tank_deck(band, vtune, g0, v_core, p["f"]),
        {"tank_ac.txt": ["frequency", "ytot", "yfull", "ysplit"],
         "tank_noise.txt": ["frequency", "inoise_spectrum"]})
    figs = read_figures(log)
    if "icopy" not in figs or "icore" not in figs:
        raise PnError("pn_tank: the core copies' bias was not printed")
    if abs(figs["icopy"] / figs["icore"] - 1) > 0.01:
        raise PnError(f"pn_tank: the core copy carries {figs['icopy'] * 1e3:.4g} mA a side, "
                      f"the core {figs['icore'] * 1e3:.4g} mA: not the same bias")
    ac = tabs["tank_ac.txt"]
    out["tank"] = tank(np.real(ac["frequency"]), ac["ytot"], ac["yfull"], ac["ysplit"])
    nz = tabs["tank_noise.txt"]
    out["in_f0"] = at(np.real(nz["frequency"]), np.real(nz["inoise_spectrum"]), p["f"])
    # tail current, detector and control-node noise at 1 MHz
    controls = control_nodes(Path(env["netlist"]).read_text(errors="replace"))
    if controls == ["vtune"]:
        print("pn: the band cell's varactor is not AC-coupled (it sits on TP, TN): the "
              "control term takes VTUNE alone", file=sys.stderr)
    files = {f"control_{c}.txt": ["frequency", "onoise_spectrum"] for c in controls}
    tabs, _ = lg.run_small_signal(
        env, "pn_tail", tail_deck(band, vtune, g0, controls),
        {"tail_ac.txt": ["frequency", "zl3"], "tail_noise.txt": ["frequency", "onoise_spectrum"],
         "vpk_noise.txt": ["frequency", "onoise_spectrum"], **files})
    zl3 = abs(at(np.real(tabs["tail_ac.txt"]["frequency"]),
                 np.abs(tabs["tail_ac.txt"]["zl3"]), DF))
    if not zl3 > 0:
        raise PnError("pn_tail: |jwL3| is zero")
    out["in_tail"] = at(np.real(tabs["tail_noise.txt"]["frequency"]),
                        np.real(tabs["tail_noise.txt"]["onoise_spectrum"]), DF) / zl3
    k_ss = sensitivities(env, band, vtune, g0, controls)
    out["control"] = {c: {"vn": at(np.real(tabs[f"control_{c}.txt"]["frequency"]),
                                   np.real(tabs[f"control_{c}.txt"]["onoise_spectrum"]), DF),
                          "k_ss": k_ss[c]} for c in controls}
    spectra = {name: (np.real(tabs[name]["frequency"]), np.real(tabs[name]["onoise_spectrum"]))
               for name in ["tail_noise.txt", "vpk_noise.txt"] + list(files)}
    spectra["zl3"] = (np.real(tabs["tail_ac.txt"]["frequency"]), np.abs(tabs["tail_ac.txt"]["zl3"]))
    vn_pk = at(*spectra["vpk_noise.txt"], DF)
    # the loop: VPK level for the settled gate, slow-phase H1 and the noise at G
    vpk, vset = lg.vpk_for_gate(env, "pn_dc", band, vtune, g0)
    f1, h1 = lg.h1(env, "pn_h1_slow", band, vtune, vpk, vset, False, g0)
    out["h1_1mhz"] = complex(np.interp(DF, f1, h1.real) + 1j * np.interp(DF, f1, h1.imag))
    out["h1_f"], out["h1"] = f1, h1
    tabs, log = lg.run_small_signal(env, "pn_loop", loop_noise_deck(band, vtune, vpk),
                                    {"loop_noise.txt": ["frequency", "onoise_spectrum"]})
    figs = read_figures(log)
    g_op = figs.get(f"v({lg.NODE_G})")
    if g_op is None or abs(g_op - g0) > 1e-3:
        raise PnError(f"pn_loop: the .op puts G at {g_op!r} V, not within 1 mV of {g0:.4f} V")
    if not figs.get(f"v({lg.NODE_FAST})", env["vdd"]) < 0.5 * env["vdd"]:
        raise PnError("pn_loop: FAST is not low at DC")
    out["vn_g_loop"] = at(np.real(tabs["loop_noise.txt"]["frequency"]),
                          np.real(tabs["loop_noise.txt"]["onoise_spectrum"]), DF)
    out["vn_g_det"] = vn_pk * abs(out["h1_1mhz"])
    out["vn_g"] = math.hypot(out["vn_g_loop"], out["vn_g_det"])
    spectra["loop_noise.txt"] = (np.real(tabs["loop_noise.txt"]["frequency"]),
                                 np.real(tabs["loop_noise.txt"]["onoise_spectrum"]))
    out["spectra"] = spectra
    return out


def at_offset(ss, df):
    """The small-signal results ss with every figure taken at the offset df (Hz) from the same
    .ac and .noise spectra (100 kHz to 10 MHz), for the estimate against offset."""
    sp = ss["spectra"]
    out = dict(ss)
    out["in_tail"] = at(*sp["tail_noise.txt"], df) / abs(at(*sp["zl3"], df))
    out["control"] = {c: {"vn": at(*sp[f"control_{c}.txt"], df), "k_ss": v["k_ss"]}
                      for c, v in ss["control"].items()}
    f1, h1 = ss["h1_f"], ss["h1"]
    out["h1_1mhz"] = complex(np.interp(df, f1, h1.real) + 1j * np.interp(df, f1, h1.imag))
    vn_loop = at(*sp["loop_noise.txt"], df)
    out["vn_g"] = math.hypot(vn_loop, at(*sp["vpk_noise.txt"], df) * abs(out["h1_1mhz"]))
    return out


# Hz: the offsets of the estimate's table (pn_offsets.txt in the run folder), inside the .noise
# sweeps' 100 kHz to 10 MHz; the datasheet's curve of the estimate and its terms against offset
OFFSETS = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)


def offset_table(p, st, k_vco, ss, path, offsets=OFFSETS):
    """Write the estimate and its four terms at each offset to path (a table with a header
    naming its generator); each row is figures() at that offset."""
    names = ("pn_1mhz_dbc", "pn_tank_dbc", "pn_control_dbc", "pn_am_dbc", "pn_loop_dbc")
    rows = ["# generated by diatank.pn (the pn bench): the Leeson-form ESTIMATE and its terms",
            "# against offset, dBc/Hz, from the same .ac and .noise as the 1 MHz figures",
            "# offset_hz total tank control am loop"]
    for df in offsets:
        figs = figures(p, st, k_vco, at_offset(ss, df), df)
        rows.append(f"{df:.6g} " + " ".join(f"{figs[n]:.3f}" for n in names))
    Path(path).write_text("\n".join(rows) + "\n")


def figures(p, st, k_vco, ss, df=DF):
    """The printed figures from the settled point p, the steps st, KVCO k_vco (Hz/V) and the
    small-signal results ss (taken at the offset df: at_offset() for another than DF)."""
    tk = ss["tank"]
    t1 = -ss["h1_1mhz"] * st["k_dc"]                # slow-phase T at df (H2 = its DC value)
    shape = 1.0 / abs(1.0 + t1)
    control, shares = control_term(k_vco, ss["control"], df)
    terms = {
        "pn_tank_dbc": tank_term(tk["q"], tk["rp"], ss["in_f0"] ** 2, p["a"], p["f"], df),
        "pn_control_dbc": control,
        "pn_am_dbc": fm_term(abs(st["df_di"]), ss["in_tail"] * shape, df),
        "pn_loop_dbc": fm_term(abs(st["df_dg"]), ss["vn_g"] * shape, df),
    }
    figs = {"pn_1mhz_dbc": estimate(terms)}
    figs.update(terms)
    for label, term in shares.items():
        figs[f"pn_ctl_{label}_dbc"] = term
    scale = k_vco / ss["control"]["vtune"]["k_ss"]
    for label, c in ss["control"].items():
        figs[f"k_{label}_mhz_per_v"] = c["k_ss"] * scale / 1e6
    figs["fc_slow_khz"] = slow_crossover(ss["h1_f"], ss["h1"], st["k_dc"]) / 1e3
    figs.update({
        "q_loaded": tk["q"], "rp_ohm": tk["rp"], "f0_ghz": p["f"] / 1e9,
        "itail_op_ma": ss["itail_op"] * 1e3, "itail_tran_ma": p["itail"] * 1e3,
        "swing_vpk": p["a"], "kvco_mhz_per_v": k_vco / 1e6,
        "df_da_mhz_per_v": st["df_da"] / 1e6, "t_slow_1mhz": abs(t1),
    })
    return figs


def settled_point(env, band, vtune, v_lo, v_hi, record, lines):
    """The settled point for 2.44 GHz from the search's (band, vtune): lg.balance() there and,
    while its f0 is more than F_TOL from the target, at most NEWTON_MAX corrections in VTUNE,
    each followed by a balance started at the last balance's gate. The first correction (or
    any after a change of band) is a Newton step with the slope between the balance and one
    KVCO record DV_TUNE towards the target at the balance's gate (or find_point by held runs
    over the band and its neighbours when the step leaves the band); a later one in the same
    band is the secant of the last two balances. record: (tag, band, vtune, f) of every run; lines: the balances' log lines.
    Returns (band, vtune, balance). PnError after NEWTON_MAX corrections that miss."""
    balances = []
    for i in range(NEWTON_MAX + 1):
        g_guess = balances[-1][2]["g"] if balances else None
        bal = lg.balance(env, f"pn_bal{i + 1}", band, vtune, g_guess=g_guess, log=lines)
        record.append(("balance", band, vtune, bal["f"]))
        balances.append((band, vtune, bal))
        if abs(bal["f"] - F_TARGET) <= F_TOL:
            return band, vtune, bal
        if i == NEWTON_MAX:
            break
        v2 = None
        if len(balances) >= 2 and balances[-2][0] == band:
            # the KVCO record keeps the gate, the balance keeps the ota balanced: with a
            # strong AM-PM their slopes differ. The secant through the two balances.
            v2 = secant_vtune(balances[-2][1], balances[-2][2]["f"], vtune, bal["f"],
                              v_lo, v_hi)
        if v2 is None:
            # a Newton step with the large-signal slope between the balance and one KVCO record
            # DV_TUNE towards the target at the balance's gate (its fixture is the balance's: at
            # tt 25 C their frequencies agreed within 0.001%, KVCO_STOP's comment). Not the
            # small-signal resonance's slope: at ff 125 C 1.32 V (band 3, VTUNE 0.652 V) it
            # read 706 MHz/V where the balances moved at 265, and its step landed 0.78% short
            # (`signoff sim ... pn --corner ff`, commit e25e885); nor the offset taken as a
            # capacitance, which on the first cut's varactor moved from -26 MHz at VTUNE
            # 0.380 V to -106 MHz at 0.318 V (tt 25 C)
            vb = vtune + (DV_TUNE if bal["f"] < F_TARGET else -DV_TUNE)
            vb = round(min(max(vb, v_lo), v_hi), 6)
            if vb == vtune:
                raise PnError(f"band {band} reads {bal['f'] / 1e9:.5f} GHz at its VTUNE end "
                              f"{vtune:.4f} V: no room for a KVCO record towards the target")
            fb = kvco_record(env, f"pn_slope{i + 1}", band, vb, bal["g"])
            record.append(("kvco", band, vb, fb))
            v2 = newton_vtune(vtune, bal["f"], (fb - bal["f"]) / (vb - vtune), v_lo, v_hi)
            if v2 is None:                      # the target lies outside this band
                pt = search_held(env, band, v_lo, v_hi, bal["g"], vtune, record)
                band, v2 = pt["band"], pt["vtune"]
        vtune = round(v2, 6)
    raise PnError(f"f0 {bal['f'] / 1e9:.5f} GHz is more than {F_TOL / 1e6:.3g} MHz from "
                  f"{F_TARGET / 1e9:g} GHz after {len(balances)} balances")


def print_cost(stream):
    for name, value in cost_figures().items():
        print(f"{name} = {value:.6g}", file=stream)


def main():
    record, lines = [], []
    try:
        env = bench_env()
        v_lo, v_hi = vtune_ends(env["vdd"])
        g_bias = balanced_gate(env, 4, 0.5 * (v_lo + v_hi))
        pt = search_ac(env, v_lo, v_hi, g_bias, record)
        band, vtune, bal = settled_point(env, pt["band"], round(pt["vtune"], 6), v_lo, v_hi,
                                         record, lines)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            dv, fa, fb = kvco_submit(pool, env, "pn_kvco", band, vtune, bal["g"], v_lo, v_hi)
            small = pool.submit(small_signal, env, band, vtune, bal)
            fa, fb, ss = fa.result(), fb.result(), small.result()
        va, vb = kvco_ends(vtune, v_lo, v_hi)
        record.extend([("kvco", band, va, fa), ("kvco", band, vb, fb)])
        st, gates = balance_steps(bal)
        k_vco = kvco({"f": fa}, {"f": fb}, dv)
        check_current(ss["itail_op"], bal["itail"])
        figs = figures(bal, st, k_vco, ss)
        figs["band_code"], figs["vtune_v"] = band, vtune
        offset_table(bal, st, k_vco, ss, Path(env["dir"]) / "pn_offsets.txt")
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"pn refused: {exc}", file=sys.stderr)
        for line in lines:
            print(f"  {line}", file=sys.stderr)
        for tag, b, v, f in record:
            print(f"  {tag}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz", file=sys.stderr)
        print_cost(sys.stderr)
        return 1
    for line in lines:
        print(f"pn {line}", file=sys.stderr)
    for tag, b, v, f in record:
        print(f"pn search {tag}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz", file=sys.stderr)
    print(f"pn steps (records at gates {gates[0]:.5f} and {gates[1]:.5f} V, balance at "
          f"{bal['g']:.5f} V): {st}", file=sys.stderr)
    print("# pn: an ESTIMATE at 1 MHz offset (Leeson form from .ac and .noise at the settled "
          "bias, tail gate held at the slow phase's DC balance as a measurement fixture; no "
          "periodic noise analysis)")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    print_cost(sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
