"""Top floor: the spur bench. A neighbour's tone 20 MHz off the carrier, at 2.60 GHz.

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and, from the row's `at`,
$SIGNOFF_DIST_UM set; the header holds `.param dist_um`, which the decks use as the
neighbour's spacing). Every deck is the whole IP in its fixture with the neighbour coil
attached at the victim coil's substrate nodes.

The injected sideband grows as f0^4 (the tank's capacitance falls as 1/f0^2 and the Cox
injection rises with f0), so the bench works at the top of the required band, 2.60 GHz.
Every transient integrates by the trapezoidal rule (OPTIONS below: gear's phase error raised
the floor). The steps (architecture, "After the corners and the layout": one driven record a
point, settled by construction):
1. The small-signal prediction for 2.60 GHz with the neighbour attached and undriven (its
   network pulls f0 by a few MHz; it is linear, so .ac sees it): each band's large-signal
   tuning taken as the line between its two VTUNE ends' small-signal resonances (the whole
   circuit's, diatank.loopgain, tail gate held at the ota's DC balance), and find_point over
   the codes on those lines (line_point). At the ends the varactor's C-V curve is flat, so
   the swing leaves the resonance there (tt 25 C, band 2, 45 um: 2.4699 and 2.6522 GHz against
   the tune bench's settled 2.4722 and 2.6536 without the neighbour); between them the swing
   averages its S-shaped curve into a nearly straight large-signal tuning (tune bench, tt 25 C:
   band 2 at 225 and 228 MHz/V over its two halves), where the resonance alone runs 41 MHz
   above the settled carrier at VTUNE 0.597 V (the line: 1.1 MHz below it).
2. The slow phase's balance there (diatank.loopgain.balance: held-gate records of 180 ns, the
   neighbour attached and undriven, trapezoidal; first record at first_current()). If its
   carrier is more than CORRECT_TOL from 2.60 GHz, one correction along the band's line
   shifted through the balance, and the balance there (first record at the first's gate).
3. One driven record (the plain deck benches/spur_record.sp): the tail gate held at the
   balance's root by the balance records' measurement fixtures (EN high from DC, the varactor
   gates started at vbias's level until RELEASE_S), so that the balance's carrier is the
   record's (GATE_HOLD below: the gate's own network at RF moves the spur 0.1 dB), the seeded
   tank noise stopped at T_QUIET,
   the neighbour's generator at the balance's carrier + 20 MHz, 0 dBm available from 50 ohm
   (0.632 V peak EMF), to RECORD_STOP with a 7.5 ps maximum step, its last RECORD_LEN kept. The
   validity guard on v(tp)-v(tn) (over its last 100 ns with the held records' time constant,
   as a balance record) gives f0 (within 1% of 2.60 GHz); the tone must sit 20 MHz +- 1 MHz
   from it, and its swing within 1% of the balance's (FC-8: it is the settled point). FFT of
   OUTP-OUTN over whole carrier periods (diatank.spectrum.sidebands): the worse sideband is
   the spur; the same spectrum's floor away from the carrier and its sidebands
   (diatank.spectrum.floor_away) must be below -80 dBc, or the figure is refused.
`make spur-floor` (bench spur_floor, `python3 -m diatank.spur floor`) runs steps 1 to 3 with the neighbour
undriven: the floor at f0 +- 20 MHz of the record's undriven twin (not in CI).

Prints, as `name = number`: spur_dbc (worse sideband), spur_lower_dbc, spur_upper_dbc,
floor_dbc (the driven spectrum's floor away from the sidebands), f0_ghz (the driven record's
carrier), fm_mhz (the tone's offset from it), band_code, vtune_v, gate_v (the held gate), and
the cost lines tran_us, cpu_s, ngspice_runs. A failed simulation, a refused record, a target out
of reach, a floor at -80 dBc or above, or a fixture that does not declare t_quiet prints
nothing and exits 1.
"""

import math
import sys

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError, cost_figures, print_figures
from diatank.spectrum import floor_away, floor_dbc, sidebands
from diatank import tuning
from diatank.tuning import (BAND_CODES, SPUR_RECORD, TuneError, bench_env, find_point,
                            header_temp, point_values, run_template, subckt_params,
                            vtune_ends)
from diatank.waves import A_TOL, DRIFT_WINDOW, InvalidRun, envelope, frequency

F_TARGET = 2.60e9       # Hz: top of the required 2.30-2.60 GHz band
F_OFFSET = 20e6         # Hz: the neighbour's tone above the carrier
EMF_PEAK = math.sqrt(8 * 50 * 1e-3)   # V: 0 dBm available from 50 ohm, 0.632 V peak
FLOOR_MAX_DBC = -80.0   # the floor must be below this, or the spur is refused
# the record's f0 within 1% of the target (0.17 dB of f0^4).
F0_TOL = 0.01
# the balance's carrier farther than this from the target gets the correction of step 2 (a second
# balance, 360 ns or more); within it the record runs there. The band's line of step 1 sits
# 1.1 MHz below the settled carrier at VTUNE 0.597 V and about 14 MHz above it at 0.771 V (tt
# 25 C, band 2, 45 um: this bench's balance and the old bench's settled records at 0.597 V and
# 0.726 V), so 0.5% would ask for the second balance at tt 25 C: the record's own tolerance. The
# line read 20 MHz below the balance at tt 25 C (band 2, 0.78 V) and 22 MHz below at ss -25 C
# 1.08 V (band 1, 0.531 V), but 33 MHz above it at ff 125 C 1.32 V (band 1, 0.665 V: corrected,
# the second balance 2.6213 GHz), 45 um (signoff sim of this bench).
CORRECT_TOL = F0_TOL

# Every spur deck integrates by the trapezoidal rule, not the header's gear. Measured on the
# undriven record (band 2 at 2.60 GHz, tt 25 C, 45 um, reltol 1e-4, a stand-in tail with no
# loop, 360 ns records), floor at +-20 MHz: gear 5 ps -73 and -79 dBc (two records), gear
# 2.5 ps -80.5, gear 5 ps with no noise source at all -77.5 (gear's step-dependent phase
# error turns the irregular steps into FM noise); trap 5 ps -80.4 and -82 with the seeded
# noise on, -92 with it off after start-up; trap 5 ps also ran faster than gear 5 ps. The
# balance's records take the same rule, so that their carrier is the record's (gear 10 ps
# reads f about 0.2% below trap 10 ps: diatank/tune.py, T_MAX).
OPTIONS = ".options method=trap"

# s: the varactor gates' start fixture lets go here, as in the balance's records
# (diatank.loopgain.START_RELEASE_S), so that the record sits where they sat.
RELEASE_S = lg.START_RELEASE_S
# s: the fixture's seeded tank noise stops here (fixture parameter t_quiet): after start-up it
# only adds its own phase noise, near the tank's 4kT/Rp, to the floor (closed-loop records, real
# cells, tt 25 C, 45 um, 360 ns: -85 dBc 25 MHz off the carrier with it on against -102 with it
# off). With the gate held the swing is up by the release (the balance records' swing was within
# 0.02% of its 300 ns value by 80 ns): the noise stops with the release.
T_QUIET = RELEASE_S

SEARCH_TOL = 2e6        # Hz: the line search's tolerance (it lands on the line itself)
SEARCH_RUNS = 10        # at most this many line evaluations a search
# A: the balance's first tail current at 25 C, and its temperature law (per C). The spur balances
# at 45 um settled at 1.928 mA at tt 25 C (band 2, VTUNE 0.78 V, 2.6201 GHz), 1.21 mA at ss -25 C
# 1.08 V (band 1, 0.531 V, 2.6216 GHz) and 3.43 mA at ff 125 C 1.32 V (band 1, 0.820 V, 2.6213
# GHz), each from a first record 0.2 to 0.8 mA away and three records (signoff sim of this bench,
# the first two with I_TEMPCO 0.0036): a line through the three, +0.77% per C about 1.93 mA, reads
# them within 2%. Process and supply move with temperature in those three; ss 125 C and ff -25 C
# have not been run with it.
I_SPUR = 1.93e-3
I_TEMPCO = 0.0077
FM_TOL = 1e6            # Hz: the driven tone within 20 MHz +- 1 MHz of the record's carrier
SWING_TOL = 0.01        # the record's swing within 1% of the balance's (FC-8)

# s kept: 9 periods of 20 MHz. The spectrum's line sums +-3 bins, so at 20 MHz it spans 6 to 12
# bins from the carrier, clear of the edge of the carrier's 7-bin lobe, and floor_away finds
# clear bins at 4, 5, 13 and 14 bins each side (8 periods leave 4 and 12; 7.2 leave none). With
# 360 ns (closed loop, 7.2 periods, the least the FFT takes) the lines began at bin 4, where the
# carrier's skirt from the loop's slow settling (1.4 MHz of drift over the record) read -73 dBc
# (real cells, tt 25 C, 45 um). With 450 ns the closed-loop bench read floor -108.4 dBc and spur
# -57.7 dBc there. The held record does not drift (its swing moved -0.012% over 80..530 ns), but
# 400 ns leave floor_away only bins 4 and 12, at the edge of the carrier's lobe: windows of the
# same held record (tt 25 C, 45 um, band 2, VTUNE 0.78 V) read spur -62.37 dBc and floor_away
# -88.6 dBc over 450 ns (80..530 ns), against -62.34 and -84.2 over 400 ns (80..480 ns) and
# -62.39 and -90.4 over 400 ns (130..530 ns): the floor's margin to -80 dBc halves, so 450 ns
# stays.
RECORD_LEN = 450e-9
# s: where the kept record starts: with the gate held the guard's last 100 ns of a balance
# record start here (diatank.loopgain.BAL_STOP - DRIFT_WINDOW), after the start-up's tail. The
# driven record at tt 25 C (45 um) read its swing 0.90438 V over 80..130 ns and 0.90427 V over
# 480..530 ns.
RECORD_FRONT = lg.BAL_STOP - DRIFT_WINDOW
RECORD_STOP = RECORD_FRONT + RECORD_LEN
# s: the records' maximum step. The second cut's cells at tt 125 C, 45 um (the same commit,
# reltol 1e-4, trtol 200): 10 ps read spur -61.73 dBc, floor -102.4 dBc, f0 2.5979 GHz (scratch
# signoff sim of 1c80116 with this step, 2026-12-26) against -61.56, -111.3 and 2.6002 GHz at
# 5 ps (the CI run of 9b0b988): 0.17 dB and 0.09% apart, the floor 22 dB clear of its -80 dBc
# gate, in about half the time (closed-loop records). On the drawn blocks with the held
# record, ff 125 C 1.32 V (45 um, band 1, VTUNE 0.820 V, gate 0.7415 V) was refused at 10 ps by
# its floor, -79.0 to -79.2 dBc away from the sidebands at 45 and 95 um (the CI run of ba8361f):
# a stationary floor (-78.6 dBc from 105 ns as from 80 ns), the integration's own, since the
# same deck at 5 ps read floor -92.0 dBc and spur -61.41 dBc against -61.81 (reltol 1e-5 at
# 10 ps read -70.9 dBc; scratch copies of that run's deck, one thread each). So the driven
# record took 5 ps, at twice the ledger's cost (diatank.sim.tran_stop), 1.6 times the steps.
# The same deck with the drive at the 10 ps balance's carrier + 20 MHz (scratch copies, one
# thread each, 2026-12-26): 10 ps floor -79.3 dBc, spur -61.79 dBc at fm 20.20 MHz, 72632 steps,
# 242 CPU-s; 7.5 ps floor -85.1 dBc, spur -61.48 dBc at fm 19.18 MHz, 90482 steps, 306 CPU-s;
# 5 ps (the CI run's) floor -91.6 dBc, spur -62.42 dBc at fm 20.37 MHz, 117078 steps. The floor
# falls as about the step's fourth power, so 7.5 ps leaves it 5 dB clear of -80 dBc at the
# bench's worst point; the spur, taken to 20 MHz as 1/fm, reads 0.4 dB above 5 ps's.
# The balance's records take lg.T_MAX, 10 ps: they read the swing and f, not a floor.
RECORD_TMAX = 7.5e-12
# The record's carrier at 5 ps lies above the balance's at 10 ps (the trapezoidal rule's own
# frequency error shrinks with its step): +0.066 to +0.107% over the six 45 um points of the CI
# run of e74b982, whose drive at the balance's carrier + 20 MHz therefore sat 17.2 to 18.3 MHz
# from the record's carrier and was refused everywhere. The drive takes the balance's carrier
# raised by the mean, +0.085%: the tone then landed within 0.6 MHz of 20 MHz at all twelve
# points (signoff sim of 5517695). At 7.5 ps the shift at ff 125 C, 45 um read +0.031% against
# +0.071% at 5 ps (the scratch runs above); the shift at 5 ps times that ratio, 0.44, is +0.029 to
# +0.047% over those points, so the drive takes +0.037% (+-0.25 MHz at 2.6 GHz against FM_TOL's
# 1 MHz). The record's own carrier is the one the figures use.
STEP_SHIFT = 0.00037
# GATE_HOLD: the record holds the tail gate by an ideal source, as the balance's records do. The
# gate's own network at RF was tried instead (the detector's output VPK held at the level at which
# the ota, slow phase, puts the gate at the root at DC, loopgain.vpk_for_gate): at tt 25 C, 45 um,
# band 2, VTUNE 0.726 V it read spur -64.31 dBc (gate 0.6081 V against the root 0.6087 V,
# carrier 0.33 MHz below the balance's, the tone 20.34 MHz off) against -64.20 dBc with the gate
# held: 0.1 dB, while the carrier's shift ate a third of the tone's +-1 MHz (scratch runs beside
# this change). The closed-loop bench (1.0 us from EN) read -63.19 dBc at that point.
RECORD_NODES = ("tp", "tn", "outp", "outn", lg.NODE_VPK, lg.NODE_VSET)
RECORD_CURRENTS = (lg.TAIL_BRANCH,)


def neighbour_lines(drive_hz=None):
    """The neighbour at the row's spacing; its generator's EMF at drv (50 ohm inside it):
    0 V undriven, else EMF_PEAK at drive_hz."""
    if drive_hz is None:
        source = "Vdrv drv 0 0"
    else:
        if not (isinstance(drive_hz, float) and math.isfinite(drive_hz) and drive_hz > 0):
            raise TuneError(f"drive frequency {drive_hz!r} is not a positive number")
        source = f"Vdrv drv 0 sin(0 {EMF_PEAK:.6f} {drive_hz:.9g})"
    return "\n".join([
        "* the neighbour coil at the row's spacing dist_um; its generator's EMF at drv",
        "Xnb sp sn drv 0 neighbour dist={dist_um}",
        source,
    ])


def deck_lines(drive_hz=None):
    """What every spur deck adds to the fixture: the neighbour, and OPTIONS."""
    return neighbour_lines(drive_hz) + "\n" + OPTIONS


def record_values(band, vtune, gate, drive_hz=None):
    """The .params of the record's plain deck (benches/spur_record.sp): the point, the held
    gate (V), the record's span and step, the fixtures' release and the noise's stop, and the
    generator (EMF 0 when undriven)."""
    if drive_hz is not None and not (isinstance(drive_hz, float) and math.isfinite(drive_hz)
                                     and drive_hz > 0):
        raise TuneError(f"drive frequency {drive_hz!r} is not a positive number")
    if isinstance(gate, bool) or not isinstance(gate, (int, float)) or not math.isfinite(gate) \
            or not 0.0 < gate < 2.0:
        raise TuneError(f"gate {gate!r} is not a level in volts")
    return point_values(band, vtune, RECORD_STOP, RECORD_LEN, RECORD_TMAX,
                        g=round(float(gate), 6), release=RELEASE_S, quiet=T_QUIET,
                        emf=0.0 if drive_hz is None else EMF_PEAK,
                        fdrv=F_TARGET + F_OFFSET if drive_hz is None else drive_hz)


def check_fixture():
    """The record's deck passes t_quiet to the fixture, and ngspice silently ignores an
    instance parameter that its subcircuit does not declare (the noise would then never stop):
    TuneError unless benches/fixture.spice declares it."""
    if "t_quiet" not in subckt_params(tuning.DECK_INCLUDES[1], "vco_fixture"):
        raise TuneError(f"{tuning.DECK_INCLUDES[1]} declares no parameter t_quiet of "
                        "vco_fixture: the record's noise would never stop")


def search_frequency(table, band):
    """Frequency (Hz) of a short search record: it must oscillate with its envelope within
    30% of A_nom and its frequency inside the band's window, else InvalidRun."""
    t = table["time"]
    vd = table["v(tp)"] - table["v(tn)"]
    try:
        _, ap = envelope(t, vd)
        f = frequency(t, vd, t[0], t[-1])
    except ValueError as exc:
        raise InvalidRun(f"no oscillation: {exc}") from None
    a = float(np.mean(ap))
    if abs(a / design.A_NOM - 1.0) > A_TOL:
        raise InvalidRun(f"envelope {a:.4g} V is outside 30% of A_nom = {design.A_NOM} V")
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    if not f_lo <= f <= f_hi:
        raise InvalidRun(f"frequency {f / 1e9:.5g} GHz is outside band {band}'s window")
    return f


def record_point(rec, band, vdd, what, f_target=F_TARGET, bal=None):
    """The guarded settled figures of a held record (loopgain.point_figures over its last
    100 ns with the held records' time constant, as a balance record): dict(a, f, vpk, vset,
    itail). InvalidRun on a guard refusal, an f0 more than F0_TOL from the target, or, given
    the balance bal (dict with a, and g), a swing more than SWING_TOL from the balance's or a
    tail gate (when the record holds it) more than loopgain.BAL_TOL from its root."""
    v = dict(rec)
    t = v.pop("time")
    try:
        p = lg.point_figures(t, v, band, vdd, rate_window=DRIFT_WINDOW, tau_slow=lg.HELD_TAU_S)
    except InvalidRun as exc:
        raise InvalidRun(f"{what} record: {exc}") from None
    if abs(p["f"] / f_target - 1.0) > F0_TOL:
        raise InvalidRun(f"{what} record: f0 {p['f'] / 1e9:.5f} GHz is more than "
                         f"{F0_TOL:.1%} from {f_target / 1e9:.3f} GHz")
    if bal is not None and not abs(p["a"] / bal["a"] - 1.0) <= SWING_TOL:
        raise InvalidRun(f"{what} record: swing {p['a']:.4f} V is more than {SWING_TOL:.0%} "
                         f"from the balance's {bal['a']:.4f} V: not the settled point")
    if bal is not None and "g" in p and not abs(p["g"] - bal["g"]) <= lg.BAL_TOL:
        raise InvalidRun(f"{what} record: tail gate {p['g']:.4f} V is more than "
                         f"{lg.BAL_TOL * 1e3:g} mV from the balance's {bal['g']:.4f} V")
    return p


def undriven_figures(rec, band, vdd, f_target=F_TARGET, bal=None):
    """(f0 in Hz, floor in dBc) of the undriven record (vectors of RECORD_NODES and the tail
    branch): f0 from the guard on v(tp)-v(tn), the floor at f0 +- 20 MHz in OUTP-OUTN.
    InvalidRun as record_point, or on a floor at -80 dBc or above."""
    f0 = record_point(rec, band, vdd, "undriven", f_target, bal)["f"]
    t = rec["time"]
    floor = floor_dbc(t, rec["v(outp)"] - rec["v(outn)"], f0, F_OFFSET, t[0], t[-1])
    if not floor < FLOOR_MAX_DBC:
        raise InvalidRun(f"undriven floor {floor:.1f} dBc at f0 +- {F_OFFSET / 1e6:g} MHz "
                         f"is not below {FLOOR_MAX_DBC:g} dBc")
    return f0, floor


def driven_figures(rec, band, vdd, f_target=F_TARGET, f_drive=None, bal=None):
    """The driven record's sidebands in OUTP-OUTN at its carrier +- the tone's offset
    (f_drive - f0; F_OFFSET when f_drive is None), which must be F_OFFSET +- FM_TOL, and the
    floor from the same spectrum away from them, below -80 dBc: dict(spur_dbc (the worse),
    spur_lower_dbc, spur_upper_dbc, floor_dbc, f0_ghz, fm_mhz, swing_v). InvalidRun as
    record_point, on a tone off its offset, or on a floor at -80 dBc or above."""
    p = record_point(rec, band, vdd, "driven", f_target, bal)
    f0 = p["f"]
    fm = F_OFFSET if f_drive is None else float(f_drive) - f0
    if not abs(fm - F_OFFSET) <= FM_TOL:
        raise InvalidRun(f"driven record: the tone sits {fm / 1e6:.3f} MHz from the carrier "
                         f"{f0 / 1e9:.5f} GHz, not {F_OFFSET / 1e6:g} +- {FM_TOL / 1e6:g} MHz")
    t = rec["time"]
    vo = rec["v(outp)"] - rec["v(outn)"]
    sb = sidebands(t, vo, f0, fm, t[0], t[-1])
    floor = floor_away(t, vo, f0, fm, t[0], t[-1])
    if not floor < FLOOR_MAX_DBC:
        raise InvalidRun(f"driven record: floor {floor:.1f} dBc away from the sidebands is "
                         f"not below {FLOOR_MAX_DBC:g} dBc")
    return {"spur_dbc": sb["worse_dbc"], "spur_lower_dbc": sb["lower_dbc"],
            "spur_upper_dbc": sb["upper_dbc"], "floor_dbc": floor,
            "f0_ghz": sb["f0_measured"] / 1e9, "fm_mhz": fm / 1e6, "swing_v": p["a"],
            "gate_v": p.get("g", float("nan"))}


def line_point(ends, target, v_lo, v_hi, codes=BAND_CODES, max_runs=SEARCH_RUNS):
    """(band, vtune, slope): where the large-signal line of a band reaches target, by
    find_point over the codes with each band's line as its measure: f linear in VTUNE between
    the band's two end resonances ends(band, v) (at v_lo and v_hi), slope its Hz per volt.
    SearchError (find_point's) when the target lies in no band's line."""
    if not v_hi > v_lo:
        raise TuneError(f"VTUNE range [{v_lo}, {v_hi}] is empty or reversed")

    def line(b, v):
        fa, fb = ends(b, v_lo), ends(b, v_hi)
        return fa + (fb - fa) * (v - v_lo) / (v_hi - v_lo)

    pt = find_point(line, target, codes, v_lo, v_hi, SEARCH_TOL / 100, max_runs)
    b = pt["band"]
    return b, round(pt["vtune"], 6), (ends(b, v_hi) - ends(b, v_lo)) / (v_hi - v_lo)


def first_current(temp):
    """The spur balance's first tail current (A) at temp (C): I_SPUR (A) scaled by the tail's
    settled current's temperature law, 1 + I_TEMPCO (temp - 25)."""
    temp = lg._scalar("temperature", temp)
    return I_SPUR * (1.0 + I_TEMPCO * (temp - 25.0))


def search(env, v_lo, v_hi, runs, log):
    """Steps 1 and 2: the balance (loopgain.balance's dict, with band and vtune added) at the
    band and VTUNE for 2.60 GHz. runs collects (name, band, vtune, f) of the small-signal
    runs and the balances; log the balance records' lines."""
    nb = neighbour_lines()
    g_bias = lg.balanced_gate(env, 4, 0.5 * (v_lo + v_hi), "spur_balance", extra=nb)
    cache = {}

    def ends(band, vtune):
        key = (band, round(vtune, 6))
        if key not in cache:
            name = f"spur_res_b{band}_{'lo' if vtune == v_lo else 'hi'}"
            cache[key] = lg.small_signal_resonance(env, name, band, key[1], g_bias, extra=nb)
            runs.append((name, band, key[1], cache[key]))
        return cache[key]

    def balanced(name, band, vtune, g_guess):
        b = lg.balance(env, name, band, vtune, g_guess=g_guess, extra=deck_lines(), log=log)
        b["band"], b["vtune"] = band, vtune
        runs.append((name, band, vtune, b["f"]))
        return b

    band, v1, slope = line_point(ends, F_TARGET, v_lo, v_hi)
    try:
        curve = lg.tail_curve(env, "spur_first_tail", band, v1, extra=deck_lines())
        g_first = lg.gate_for_current(curve, first_current(header_temp(env["header"])))
    except lg.LoopError:
        g_first = None                  # off the DC curve: loopgain's own first gate
    b = balanced("spur_bal", band, v1, g_first)
    if abs(b["f"] / F_TARGET - 1.0) > CORRECT_TOL:
        # one correction along the band's line, shifted to go through the balance
        v2 = round(v1 + (F_TARGET - b["f"]) / slope, 6)
        if not v_lo <= v2 <= v_hi:
            raise TuneError(f"band {band}: the correction asks VTUNE {v2:.4f} V, outside "
                            f"{v_lo:.3g}..{v_hi:.3g} V (the balance at {v1:.4f} V read "
                            f"{b['f'] / 1e9:.5f} GHz)")
        b = balanced("spur_bal_c", band, v2, b["g"])
    if abs(b["f"] / F_TARGET - 1.0) > F0_TOL:
        raise TuneError(f"the balance at band {band}, VTUNE {b['vtune']:.4f} V reads "
                        f"{b['f'] / 1e9:.5f} GHz, more than {F0_TOL:.0%} from "
                        f"{F_TARGET / 1e9:.2f} GHz")
    return b


def run(driven=True):
    """Steps 1 to 3; returns (figures, runs, log) or raises."""
    runs, log = [], []
    try:
        env = bench_env(extra=("SIGNOFF_DIST_UM",))
        check_fixture()
        v_lo, v_hi = vtune_ends(env["vdd"])
        b = search(env, v_lo, v_hi, runs, log)
        band, vtune, gate = b["band"], b["vtune"], b["g"]
        if driven:
            f_drive = b["f"] * (1.0 + STEP_SHIFT) + F_OFFSET
            rec = run_template(env, "spur_driven", SPUR_RECORD,
                               record_values(band, vtune, gate, f_drive), RECORD_NODES,
                               RECORD_CURRENTS)
            figs = driven_figures(rec, band, env["vdd"], f_drive=f_drive, bal=b)
            log.append(f"spur drive: {f_drive / 1e9:.6f} GHz (balance's carrier "
                       f"{b['f'] / 1e9:.6f} GHz, swing {b['a']:.4f} V; record's swing "
                       f"{figs['swing_v']:.4f} V)")
        else:
            rec = run_template(env, "spur_undriven", SPUR_RECORD,
                               record_values(band, vtune, gate, None), RECORD_NODES,
                               RECORD_CURRENTS)
            f0, floor = undriven_figures(rec, band, env["vdd"], bal=b)
            figs = {"floor_dbc": floor, "f0_ghz": f0 / 1e9}
        figs.pop("swing_v", None)
        figs.pop("gate_v", None)
        figs.update({"band_code": band, "vtune_v": vtune, "gate_v": gate})
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        for line in log:
            print(line, file=sys.stderr)
        for name, b_, v, f in runs:
            print(f"  {name}: band {b_} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz", file=sys.stderr)
        raise SpurRefused(str(exc)) from None
    return figs, runs, log


class SpurRefused(Exception):
    """The bench prints nothing."""


def main(argv=("spur",)):
    floor = len(argv) > 1 and argv[1] == "floor"
    what = "spur-floor" if floor else "spur"
    try:
        figs, runs, log = run(driven=not floor)
    except SpurRefused as exc:
        print(f"{what} refused: {exc}", file=sys.stderr)
        return 1
    for name, b, v, f in runs:
        print(f"spur search {name}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz",
              file=sys.stderr)
    for line in log:
        print(line, file=sys.stderr)
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
