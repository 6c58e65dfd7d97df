"""Known-answer tests of the pn bench's arithmetic (diatank.pn); no ngspice.

The tank's Q and Rp come from a parallel RLC with a cross-coupled core's admittance added, as
the bench's .ac sees it; the terms from hand values of the Leeson arithmetic; the .op current
check and the figures' assembly from unequal values in both directions. Missing or garbled
inputs must fail."""

import math

import numpy as np
import pytest

from diatank import pn
from diatank.loopgain import LoopError
from diatank.leeson import fm_term, tank_term
from diatank.sim import SimError, read_figures, read_table

from conftest import CASES


# ------------------------------------------------------------ tank without the core's -gm

def rlc(f, r, l, c):
    w = 2 * np.pi * f
    return 1 / r + 1j * w * c + 1 / (1j * w * l)


def core(f, gm, gds, c):
    """A core's differential admittance: -gm/2 + gds/2 conductance and a capacitance."""
    return -gm / 2 + gds / 2 + 1j * 2 * np.pi * f * c


L_DIFF, C_TANK, R_TANK = 2.0e-9, 2.0e-12, 700.0
GM, GDS, C_CORE, C_SPLIT = 24e-3, 1.6e-3, 0.12e-12, 0.08e-12


def grid(f0, n=401):
    return np.linspace(0.8 * f0, 1.2 * f0, n)


def test_tank_q_and_rp_without_the_cores_negative_conductance():
    c_eff = C_TANK + C_CORE                             # the core's capacitance stays in
    g_eff = 1 / R_TANK + GDS / 2                        # so does its gds; -gm/2 goes
    f0 = 1 / (2 * np.pi * math.sqrt(L_DIFF * c_eff))
    f = grid(f0)
    y_total = rlc(f, R_TANK, L_DIFF, C_TANK) + core(f, GM, GDS, C_CORE)
    y_full = core(f, GM, GDS, C_CORE)
    y_split = core(f, 0.0, GDS, C_SPLIT)                # gates AC-grounded: no gm, less C
    t = pn.tank(f, y_total, y_full, y_split)
    assert t["f_r"] == pytest.approx(f0, rel=1e-5)
    assert t["rp"] == pytest.approx(1 / g_eff, rel=1e-6)
    assert t["c"] == pytest.approx(c_eff, rel=1e-3)
    assert t["q"] == pytest.approx(2 * np.pi * f0 * c_eff / g_eff, rel=1e-3)    # about 14.8


def test_tank_with_the_core_left_in_is_refused():
    f = grid(2.4e9)
    y_total = rlc(f, R_TANK, L_DIFF, C_TANK) + core(f, GM, GDS, C_CORE)
    zero = np.zeros_like(f, dtype=complex)
    with pytest.raises(pn.PnError, match="negative conductance"):
        pn.tank(f, y_total, zero, zero)                 # nothing removed: G < 0


def test_tank_refuses_garbled_input():
    f = grid(2.4e9)
    y = rlc(f, R_TANK, L_DIFF, C_TANK)
    zero = np.zeros_like(y)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        pn.tank(f, bad, zero, zero)
    with pytest.raises(ValueError):
        pn.tank(f, y, zero[:-1], zero)
    with pytest.raises(ValueError):
        pn.tank(f[::-1], y, zero, zero)


def test_resonance_needs_exactly_one():
    f = np.linspace(1.5e9, 3.6e9, 211)
    f0 = 1 / (2 * np.pi * math.sqrt(L_DIFF * C_TANK))
    assert pn.resonance(f, rlc(f, R_TANK, L_DIFF, C_TANK)) == pytest.approx(f0, rel=2e-4)
    with pytest.raises(LoopError, match="0 parallel"):
        pn.resonance(f, rlc(f, R_TANK, L_DIFF * 100, C_TANK))     # below the sweep
    # a series LC branch resonant at 3.0 GHz inside the sweep: two parallel resonances
    w = 2 * np.pi * f
    l2, c2 = 10e-9, 1 / ((2 * np.pi * 3.0e9) ** 2 * 10e-9)
    two = rlc(f, R_TANK, L_DIFF, C_TANK) + 1 / (1j * w * l2 + 1 / (1j * w * c2) + 5.0)
    with pytest.raises(LoopError, match="2 parallel"):
        pn.resonance(f, two)


def test_resonance_scales_with_the_inductance():
    # a factor of 4 in L halves f: not a factor of 2 in f
    f = np.linspace(0.5e9, 3.6e9, 621)
    a = pn.resonance(f, rlc(f, R_TANK, L_DIFF, C_TANK))
    b = pn.resonance(f, rlc(f, R_TANK, 4 * L_DIFF, C_TANK))
    assert a / b == pytest.approx(2.0, rel=1e-3)


# ------------------------------------------------------------ the terms and the estimate

H1_F = np.logspace(2, 8, 301)
H1_SLOW = 100.0 / (1 + 1j * H1_F / 2e3)   # with k_dc = -1, T = H1: |T| = 1 at 199.99 kHz


def raw(vn_tune=1.3e-9, **over):
    ss = {"tank": {"q": 16.0, "rp": 500.0, "f_r": 2.44e9, "c": 2.1e-12},
          "in_f0": 10e-12, "in_tail": 50e-12,
          "control": {"vtune": {"vn": vn_tune, "k_ss": 1.6e8}},
          "h1_1mhz": complex(0.0, -0.2), "vn_g": 40e-9, "itail_op": 2.0e-3,
          "h1_f": H1_F, "h1": H1_SLOW}
    ss.update(over)
    return ss


P = {"a": 0.9, "f": 2.44e9, "itail": 2.02e-3}
STEPS = {"k_dc": -1.0, "df_dg": 3e8, "df_di": 4e10, "df_da": -1e8}


def test_figures_hand_values():
    figs = pn.figures(P, STEPS, 1.6e8, raw())
    # tank: |Z| = 500 * 2.44e9 / (2 * 16 * 1e6) = 38.125 kohm; L = 1e-22 * |Z|^2 / 0.81
    assert figs["pn_tank_dbc"] == pytest.approx(10 * math.log10(1e-22 * 38125.0 ** 2 / 0.81))
    # VTUNE: (1.6e8 * 1.3e-9)^2 / (2 * 1e12), VTUNE the only control node
    assert figs["pn_control_dbc"] == pytest.approx(10 * math.log10((0.208) ** 2 / 2e12))
    assert figs["pn_ctl_vtune_dbc"] == figs["pn_control_dbc"]
    assert figs["k_vtune_mhz_per_v"] == pytest.approx(160.0)
    assert figs["fc_slow_khz"] == pytest.approx(199.99, rel=2e-3)
    # T = -H1 K = -(-0.2j)(-1) = -0.2j: |1 + T| = sqrt(1.04)
    shape = 1 / math.sqrt(1.04)
    assert figs["t_slow_1mhz"] == pytest.approx(0.2)
    assert figs["pn_am_dbc"] == pytest.approx(fm_term(4e10, 50e-12 * shape, 1e6))
    assert figs["pn_loop_dbc"] == pytest.approx(fm_term(3e8, 40e-9 * shape, 1e6))
    terms = [figs[k] for k in ("pn_tank_dbc", "pn_control_dbc", "pn_am_dbc", "pn_loop_dbc")]
    assert figs["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(sum(10 ** (x / 10) for x in terms)))
    assert figs["pn_1mhz_dbc"] > max(terms)                       # a power sum, not a max
    assert figs["q_loaded"] == 16.0 and figs["rp_ohm"] == 500.0
    assert figs["itail_op_ma"] == pytest.approx(2.0) and figs["itail_tran_ma"] == pytest.approx(2.02)
    assert figs["f0_ghz"] == pytest.approx(2.44)


def test_loop_shaping_uses_the_loop_gain():
    # a loop gain of 9 at 1 MHz in phase (|1 + T| = 10) takes 20 dB off both amplitude terms
    open_ = pn.figures(P, STEPS, 1.6e8, raw(h1_1mhz=complex(0.0, 0.0) + 1e-30))
    closed = pn.figures(P, STEPS, 1.6e8, raw(h1_1mhz=complex(9.0, 0.0)))
    assert open_["pn_loop_dbc"] - closed["pn_loop_dbc"] == pytest.approx(20.0, abs=1e-6)
    assert open_["pn_am_dbc"] - closed["pn_am_dbc"] == pytest.approx(20.0, abs=1e-6)
    assert open_["pn_tank_dbc"] == closed["pn_tank_dbc"]


def test_control_path_resistance_times_five_moves_the_term_7_db():
    # DR-5's test on the arithmetic: 5x the noise resistance is sqrt(5)x the noise voltage
    a = pn.figures(P, STEPS, 3e8, raw(vn_tune=math.sqrt(4 * 1.380649e-23 * 398 * 1e3)))
    b = pn.figures(P, STEPS, 3e8, raw(vn_tune=math.sqrt(4 * 1.380649e-23 * 398 * 5e3)))
    assert b["pn_control_dbc"] - a["pn_control_dbc"] == pytest.approx(10 * math.log10(5),
                                                                      abs=1e-9)


def test_estimate_needs_every_term():
    terms = {"pn_tank_dbc": -125.0, "pn_control_dbc": -135.0, "pn_am_dbc": -128.0}
    with pytest.raises(pn.PnError, match="pn_loop_dbc"):
        pn.estimate(terms)
    terms["pn_loop_dbc"] = float("nan")
    with pytest.raises(ValueError):
        pn.estimate(terms)


@pytest.mark.parametrize("i_op,i_tran,ok", [
    (2.00e-3, 2.09e-3, True),           # 4.3% low: passes
    (2.20e-3, 2.09e-3, False),          # 5.3% high: fails
    (1.98e-3, 2.09e-3, False),          # 5.3% low: fails
    (2.09e-3, 2.00e-3, True),           # 4.5% high
])
def test_op_current_against_transient(i_op, i_tran, ok):
    if ok:
        pn.check_current(i_op, i_tran)
    else:
        with pytest.raises(pn.PnError, match="5%"):
            pn.check_current(i_op, i_tran)


def test_op_current_refuses_garbage():
    with pytest.raises(ValueError):
        pn.check_current(float("nan"), 2e-3)
    with pytest.raises(ValueError):
        pn.check_current(2e-3, 0.0)


def test_at_interpolates_inside_only():
    f = np.array([1e5, 1e6, 1e7])
    assert pn.at(f, [1.0, 2.0, 3.0], 5.5e6) == pytest.approx(2.5)
    with pytest.raises(pn.PnError):
        pn.at(f, [1.0, 2.0, 3.0], 2e7)


def test_kvco_from_held_runs():
    assert pn.kvco({"f": 2.432e9}, {"f": 2.448e9}, 0.1) == pytest.approx(1.6e8)
    with pytest.raises(pn.PnError):
        pn.kvco({"f": 2.44e9}, {"f": 2.44e9}, 0.1)             # f does not move with VTUNE
    with pytest.raises(pn.PnError):
        pn.kvco({"f": 2.448e9}, {"f": 2.432e9}, 0.1)           # ends swapped


# ------------------------------------------------------------ missing and garbled files

def test_garbled_ac_table_fails():
    with pytest.raises(SimError):
        read_table(CASES / "pn_tank_ac_garbled.txt", ["frequency", "ytot", "yfull", "ysplit"])


def test_op_log_without_current_fails():
    figs = read_figures(CASES / "pn_op_no_current.log")
    with pytest.raises(pn.PnError, match="itail"):
        pn.op_figures(figs)


def test_op_log_with_failed_value_fails():
    with pytest.raises(SimError):
        read_figures(CASES / "pn_op_failed.log")


# ------------------------------------------------------------ the correction step

def test_newton_step_from_the_kvco_slope():
    # slope 500 MHz/V: from 2.42 GHz at 0.34 V the step lands 40 mV higher
    assert pn.newton_vtune(0.34, 2.42e9, 5e8, 0.2, 1.0) == pytest.approx(0.38)
    # from above, downwards
    assert pn.newton_vtune(0.60, 2.45e9, 2e8, 0.2, 1.0) == pytest.approx(0.55)
    # outside the band's VTUNE range: None (the target lies in another band)
    assert pn.newton_vtune(0.34, 2.00e9, 5e8, 0.2, 1.0) is None
    assert pn.newton_vtune(0.90, 2.30e9, 1e8, 0.2, 1.0) is None
    with pytest.raises(pn.PnError):
        pn.newton_vtune(0.34, 2.42e9, -5e8, 0.2, 1.0)          # f falls with VTUNE
    with pytest.raises(ValueError):
        pn.newton_vtune(0.34, float("nan"), 5e8, 0.2, 1.0)


def test_secant_through_two_balances():
    # f = 2.40 GHz + 400 MHz/V (v - 0.3): the secant through any two points lands on 0.4 V,
    # whichever comes first
    f = lambda v: 2.40e9 + 4e8 * (v - 0.3)
    assert pn.secant_vtune(0.32, f(0.32), 0.35, f(0.35), 0.2, 1.0) == pytest.approx(0.4)
    assert pn.secant_vtune(0.35, f(0.35), 0.32, f(0.32), 0.2, 1.0) == pytest.approx(0.4)
    # kept inside the range
    assert pn.secant_vtune(0.32, f(0.32), 0.35, f(0.35), 0.2, 0.38) == pytest.approx(0.38)
    # no rising slope: None
    assert pn.secant_vtune(0.32, 2.43e9, 0.35, 2.42e9, 0.2, 1.0) is None
    assert pn.secant_vtune(0.35, 2.43e9, 0.35, 2.42e9, 0.2, 1.0) is None
    with pytest.raises(ValueError):
        pn.secant_vtune(0.32, 0.0, 0.35, 2.42e9, 0.2, 1.0)


def rec(g, f, a, itail, e):
    return {"g": g, "f": f, "a": a, "itail": itail, "vpk": 0.5 + e, "vset": 0.5}


def test_balance_steps_take_the_two_records_nearest_the_root():
    # three records; the root at 0.4000 V lies nearest 0.4025 and 0.3970; the far one at 0.43
    # has other slopes that must not be used
    r1 = rec(0.4300, 2.4500e9, 0.80, 1.80e-3, 0.010)
    r2 = rec(0.3970, 2.4410e9, 0.90, 2.10e-3, 0.040)
    r3 = rec(0.4025, 2.4399e9, 0.89, 2.07e-3, 0.0345)
    for order in ([r1, r2, r3], [r3, r2, r1]):
        st, gates = pn.balance_steps({"g": 0.4000, "records": order})
        assert gates == pytest.approx((0.3970, 0.4025))
        dg = 0.4025 - 0.3970
        assert st["df_dg"] == pytest.approx((2.4399e9 - 2.4410e9) / dg)
        assert st["k_dc"] == pytest.approx((0.0345 - 0.040) / dg)
        assert st["df_da"] == pytest.approx((2.4399e9 - 2.4410e9) / (0.89 - 0.90))
        assert st["df_di"] == pytest.approx((2.4399e9 - 2.4410e9) / (2.07e-3 - 2.10e-3))
    # unequal distances on either side: the nearer pair, whichever side the root is on
    st, gates = pn.balance_steps({"g": 0.428, "records": [r2, r3, r1]})
    assert gates == pytest.approx((0.4025, 0.4300))
    with pytest.raises(pn.PnError, match="record"):
        pn.balance_steps({"g": 0.4, "records": [r1]})
    with pytest.raises(pn.PnError):
        pn.balance_steps({"g": 0.4})
    with pytest.raises(ValueError):
        pn.balance_steps({"g": float("nan"), "records": [r1, r2]})


def test_kvco_ends_one_sided_at_an_end_of_the_range():
    assert pn.kvco_ends(0.6, 0.2, 1.0) == pytest.approx((0.55, 0.65))
    assert pn.kvco_ends(0.98, 0.2, 1.0) == pytest.approx((0.93, 1.0))
    assert pn.kvco_ends(0.2, 0.2, 1.0) == pytest.approx((0.2, 0.25))


class FakeVco:
    """Balances and KVCO records of a VCO with f = f0 + k (v - 0.5) in band 4, where the
    balance's frequency rises with VTUNE at k_bal (its own swing) and the held records at k."""

    def __init__(self, f0, k, k_bal):
        self.f0, self.k, self.k_bal = f0, k, k_bal
        self.balances, self.kvco = [], []

    def install(self, monkeypatch):
        monkeypatch.setattr(pn.lg, "balance", self.balance)
        monkeypatch.setattr(pn, "kvco_record", self.record)

    def balance(self, env, name, band, vtune, g_guess=None, extra="", log=None):
        self.balances.append((name, band, vtune, g_guess))
        f = self.f0 + self.k_bal * (vtune - 0.5)
        return {"g": 0.40 + 0.01 * len(self.balances), "f": f, "a": 0.9, "itail": 2e-3,
                "records": []}

    def record(self, env, name, band, vtune, g):
        self.kvco.append((name, band, vtune, g))
        return self.f0 + self.k * (vtune - 0.5)


def test_settled_point_on_target_runs_one_balance(monkeypatch):
    vco = FakeVco(2.445e9, 2e8, 2e8)
    vco.install(monkeypatch)
    band, vtune, bal = pn.settled_point({}, 4, 0.5, 0.2, 1.0, [], [])
    assert (band, vtune) == (4, 0.5)
    assert len(vco.balances) == 1 and vco.balances[0][3] is None and not vco.kvco


def test_settled_point_newton_then_secant(monkeypatch):
    # held slope 200 MHz/V, the balances' 100 MHz/V: the Newton step from 2.42 GHz at 0.5 V
    # lands at 0.6 V (2.43 GHz, still 0.41% off: inside the tolerance); with a 2.40 GHz start
    # it lands at 0.7 V (2.42 GHz, off) and the secant of the balances at 0.9 V
    vco = FakeVco(2.42e9, 2e8, 1e8)
    vco.install(monkeypatch)
    band, vtune, bal = pn.settled_point({}, 4, 0.5, 0.2, 1.0, [], [])
    assert vtune == pytest.approx(0.6) and len(vco.balances) == 2
    # the Newton step's slope: the balance and one KVCO record 50 mV towards the target (up),
    # at the first balance's gate
    assert len(vco.kvco) == 1
    assert vco.kvco[0][2:] == pytest.approx((0.55, 0.41))
    assert vco.balances[1][3] == pytest.approx(0.41)        # the first balance's gate
    vco = FakeVco(2.40e9, 2e8, 1e8)
    vco.install(monkeypatch)
    record = []
    band, vtune, bal = pn.settled_point({}, 4, 0.5, 0.2, 1.0, record, [])
    assert [v for _, _, v, _ in vco.balances] == pytest.approx([0.5, 0.7, 0.9])
    assert len(vco.kvco) == 1                               # the secant needs no records
    assert bal["f"] == pytest.approx(2.44e9)
    assert [r[0] for r in record].count("balance") == 3


def test_settled_point_gives_up_after_newton_max(monkeypatch):
    vco = FakeVco(2.30e9, 2e8, 1e7)                         # the balances barely move
    vco.install(monkeypatch)
    monkeypatch.setattr(pn, "search_held", lambda *a: {"band": 4, "vtune": 0.95})
    with pytest.raises(pn.PnError, match="3 balances"):
        pn.settled_point({}, 4, 0.5, 0.2, 1.0, [], [])
    assert len(vco.balances) == 1 + pn.NEWTON_MAX


# ------------------------------------------------------------ the control term (DR-5)

def test_control_term_sums_every_node_scaled_to_kvco():
    # small-signal K: VTUNE 100 MHz/V, VGP -40 MHz/V; KVCO (large-signal) 150 MHz/V scales both
    # by 1.5; noise 2 and 30 nV/rtHz: shares (150e6 2e-9)^2/2e12 and (60e6 30e-9)^2/2e12
    ctl = {"vtune": {"vn": 2e-9, "k_ss": 1e8}, "vgp": {"vn": 30e-9, "k_ss": -4e7}}
    total_dbc, shares = pn.control_term(1.5e8, ctl)
    a = (1.5e8 * 2e-9) ** 2 / 2e12
    b = (6e7 * 30e-9) ** 2 / 2e12
    assert shares["vtune"] == pytest.approx(10 * math.log10(a))
    assert shares["vgp"] == pytest.approx(10 * math.log10(b))
    assert total_dbc == pytest.approx(10 * math.log10(a + b))
    # the nodes swapped in value: the same sum (no node is dropped as the lesser)
    ctl2 = {"vtune": {"vn": 30e-9 * 0.4, "k_ss": 1e8}, "vgp": {"vn": 2e-9 * 2.5, "k_ss": -4e7}}
    t2, s2 = pn.control_term(1.5e8, ctl2)
    assert t2 == pytest.approx(10 * math.log10((1.5e8 * 12e-9) ** 2 / 2e12
                                               + (6e7 * 5e-9) ** 2 / 2e12))


def test_control_term_refuses_missing_vtune_or_a_sign_mismatch():
    with pytest.raises(pn.PnError, match="VTUNE"):
        pn.control_term(1.5e8, {"vgp": {"vn": 1e-9, "k_ss": 1e8}})
    with pytest.raises(pn.PnError, match="sign"):
        pn.control_term(-1.5e8, {"vtune": {"vn": 1e-9, "k_ss": 1e8}})
    with pytest.raises(ValueError):
        pn.control_term(1.5e8, {"vtune": {"vn": float("nan"), "k_ss": 1e8}})


BAND_DIRECT = """* the first cut: varactor gates on the tank
.subckt band TP TN BAND2 BAND1 BAND0 VTUNE VDD VSS
XMS0 A0 SG0 B0 VSS sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XMV1 VTUNE TP VTUNE VSS sg13_lv_nmos w=480u l=0.5u ng=96 m=1
XMV2 VTUNE TN VTUNE VSS sg13_lv_nmos w=480u l=0.5u ng=96 m=1
.ends
"""
BAND_AC = """.subckt band TP TN BAND2 BAND1 BAND0 VTUNE VDD VSS
XCP TP VGP cap_cmim w=20u l=20u m=1
XCN TN VGN cap_cmim w=20u l=20u m=1
XRP VGP VBIAS VSS rppd w=0.5u l=50u m=1 b=0
XRN VGN VBIAS VSS rppd w=0.5u l=50u m=1 b=0
XMV1 VTUNE VGP VTUNE VSS sg13_lv_nmos w=480u l=0.5u ng=96 m=1
XMV2 VTUNE VGN
+ VTUNE VSS sg13_lv_nmos w=480u l=0.5u ng=96 m=1
.ends
"""


def test_control_nodes_from_the_band_cell():
    assert pn.control_nodes(BAND_DIRECT) == ["vtune"]
    assert pn.control_nodes(BAND_AC) == ["vtune", "vgp", "vgn", "vbias"]
    assert pn.CONTROL_NODES["vgp"] == "xf.xdut.xband.vgp"
    assert pn.CONTROL_NODES["vbias"] == "xf.xdut.xband.vbias"


def test_control_nodes_fail_loudly_when_named_nodes_are_missing():
    renamed = BAND_AC.replace("VBIAS", "VQUIET")
    with pytest.raises(pn.PnError, match="VBIAS"):
        pn.control_nodes(renamed)
    with pytest.raises(pn.PnError, match="no MOS varactor"):
        pn.control_nodes(BAND_DIRECT.replace("XMV1 VTUNE TP VTUNE", "XMV1 VTUNE TP VSS")
                         .replace("XMV2 VTUNE TN VTUNE", "XMV2 VTUNE TN VSS"))
    with pytest.raises(pn.PnError, match="subckt band"):
        pn.control_nodes(BAND_DIRECT.replace(".ends", ""))
    with pytest.raises(pn.PnError, match="subckt band"):
        pn.control_nodes("")


def test_slow_crossover_known_answer_and_refusals():
    assert pn.slow_crossover(H1_F, H1_SLOW, -1.0) == pytest.approx(199.99e3, rel=2e-3)
    # a loop gain of a quarter as much crosses four times lower (not twice)
    assert pn.slow_crossover(H1_F, H1_SLOW, -0.25) == pytest.approx(49.99e3, rel=2e-3)
    with pytest.raises(pn.PnError):
        pn.slow_crossover(H1_F, H1_SLOW * 1e-3, -1.0)          # never reaches 1
    with pytest.raises(pn.PnError):
        pn.slow_crossover(H1_F, H1_SLOW, +1.0)                 # positive feedback


# ------------------------------------------------------------ the estimate against offset

def spectra(white=True):
    """Flat spectra over the .noise sweeps' 100 kHz to 10 MHz (white noise), |jwL3| rising
    with f, as the pn bench's tables hold them."""
    f = np.logspace(5, 7, 21)
    flat = np.ones_like(f)
    return {"tail_noise.txt": (f, 50e-12 * 2 * np.pi * f * 1e-9 * flat),
            "zl3": (f, 2 * np.pi * f * 1e-9),
            "vpk_noise.txt": (f, 0.0 * flat),
            "loop_noise.txt": (f, 40e-9 * flat),
            "control_vtune.txt": (f, 1.3e-9 * flat)}


def test_offset_table_at_1mhz_is_the_printed_estimate(tmp_path):
    ss = raw(h1_1mhz=complex(np.interp(1e6, H1_F, H1_SLOW.real),
                             np.interp(1e6, H1_F, H1_SLOW.imag)), spectra=spectra())
    printed = pn.figures(P, STEPS, 1.6e8, ss)
    again = pn.figures(P, STEPS, 1.6e8, pn.at_offset(ss, 1e6), 1e6)
    for name in ("pn_1mhz_dbc", "pn_tank_dbc", "pn_control_dbc", "pn_am_dbc", "pn_loop_dbc"):
        assert again[name] == pytest.approx(printed[name], abs=1e-9)
    path = tmp_path / "pn_offsets.txt"
    pn.offset_table(P, STEPS, 1.6e8, ss, path)
    rows = [l.split() for l in path.read_text().splitlines() if not l.startswith("#")]
    assert [float(r[0]) for r in rows] == list(pn.OFFSETS)
    one = rows[list(pn.OFFSETS).index(1e6)]
    assert float(one[1]) == pytest.approx(printed["pn_1mhz_dbc"], abs=1e-3)


def test_white_noise_terms_fall_20_db_a_decade():
    # the tank's Leeson term and an FM term of white noise fall 20 dB a decade of offset; the
    # amplitude terms add the slow loop's shaping 1/|1 + T| at each offset
    ss = raw(spectra=spectra())
    lo = pn.figures(P, STEPS, 1.6e8, pn.at_offset(ss, 1e5), 1e5)
    hi = pn.figures(P, STEPS, 1.6e8, pn.at_offset(ss, 1e6), 1e6)
    for name in ("pn_tank_dbc", "pn_control_dbc"):
        assert lo[name] - hi[name] == pytest.approx(20.0, abs=1e-6)
    shape = {df: abs(1 + complex(np.interp(df, H1_F, H1_SLOW.real),
                                 np.interp(df, H1_F, H1_SLOW.imag))) for df in (1e5, 1e6)}
    for name in ("pn_am_dbc", "pn_loop_dbc"):
        assert lo[name] - hi[name] == pytest.approx(
            20.0 - 20 * math.log10(shape[1e5] / shape[1e6]), abs=1e-6)
