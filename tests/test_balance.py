"""Known-answer tests of the slow phase's balance (diatank.loopgain.balance and its arithmetic)
and of the cost ledger (diatank.sim); no ngspice.

The balance is driven by a model circuit in place of its simulations: a tail whose current
falls linearly with the gate, a swing that follows the current (or bends, as a voltage-limited
core does), and a detector whose VPK - VSET follows the swing, so that the gate where the
oscillating circuit meets the ota's requirement is known in closed form."""

import numpy as np
import pytest

from diatank import loopgain as lg
from diatank import sim
from diatank.sim import SimError


# ------------------------------------------------------------ arithmetic

def test_secant_root_of_a_line():
    assert lg.secant_root(0.5, 3e-3, 0.51, -7e-3) == pytest.approx(0.503)
    # the same two records in the other order
    assert lg.secant_root(0.51, -7e-3, 0.5, 3e-3) == pytest.approx(0.503)


def test_secant_root_refuses_flat_or_coincident_records():
    with pytest.raises(lg.LoopError):
        lg.secant_root(0.5, 1e-3, 0.5, 2e-3)
    with pytest.raises(lg.LoopError):
        lg.secant_root(0.5, 1e-3, 0.51, 1e-3)


def test_interpolate_takes_every_shared_figure_linearly():
    p1 = {"g": 0.50, "a": 0.90, "f": 2.40e9, "only1": 1.0}
    p2 = {"g": 0.52, "a": 0.80, "f": 2.42e9}
    out = lg.interpolate(p1, p2, 0.505)
    assert out["a"] == pytest.approx(0.875)
    assert out["f"] == pytest.approx(2.405e9)
    assert "only1" not in out
    # extrapolation beyond the pair, either order
    assert lg.interpolate(p2, p1, 0.53)["a"] == pytest.approx(0.75)
    with pytest.raises(lg.LoopError):
        lg.interpolate(p1, dict(p1), 0.5)


def test_step_is_bounded_both_ways_and_keeps_its_sign():
    assert lg._step(1e-4) == pytest.approx(lg.BAL_STEP_MIN)
    assert lg._step(-1e-4) == pytest.approx(-lg.BAL_STEP_MIN)
    assert lg._step(0.2) == pytest.approx(lg.BAL_STEP_MAX)
    assert lg._step(-0.2) == pytest.approx(-lg.BAL_STEP_MAX)
    assert lg._step(-0.01) == pytest.approx(-0.01)


# ------------------------------------------------------------ the balance on a model circuit

class Model:
    """A model of the oscillating circuit at one point: I(g) = i0 - gm (g - g0) at DC and in
    oscillation alike; swing a(I) (linear, or bent); VPK - VSET = det (a - a_ref); the ota's
    requirement e_req (a constant offset). Counts the records it is asked for."""

    def __init__(self, a_of_i, det=0.34, e_req=1.5e-3, a_ref=0.9, i0=2.5e-3, gm=20e-3,
                 g0=0.55):
        self.a_of_i, self.det, self.e_req, self.a_ref = a_of_i, det, e_req, a_ref
        self.i0, self.gm, self.g0 = i0, gm, g0
        self.gates = []

    def i(self, g):
        return self.i0 - self.gm * (g - self.g0)

    def record(self, env, name, band, vtune, g, extra=""):
        self.gates.append(g)
        a = self.a_of_i(self.i(g))
        e = self.det * (a - self.a_ref)
        return {"a": a, "f": 2.4e9 - 50e6 * a, "g": g, "vpk": 0.65 + e, "vset": 0.65,
                "itail": self.i(g)}

    def curve(self, env, name, band, vtune, extra=""):
        g = np.arange(0.2, 1.0 + 1e-9, 2e-3)
        return g, self.i(g)

    def requirement(self, env, name, band, vtune, g, fast=None, extra=""):
        return 0.65 + self.e_req, 0.65

    def answer(self):
        """The gate where det (a - a_ref) = e_req, by bisection on the model itself."""
        lo, hi = 0.3, 0.8
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            if self.det * (self.a_of_i(self.i(mid)) - self.a_ref) > self.e_req:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


@pytest.fixture
def model(monkeypatch):
    def install(m):
        monkeypatch.setattr(lg, "balance_record", m.record)
        monkeypatch.setattr(lg, "tail_curve", m.curve)
        monkeypatch.setattr(lg, "vpk_for_gate", m.requirement)
        return m
    return install


ENV = {"vdd": 1.2}


def test_balance_of_a_square_root_swing_takes_two_records(model):
    m = model(Model(lambda i: 0.9 * (i / 2.4e-3) ** 0.5))   # a ~ I^0.5: Newton lands
    b = lg.balance(ENV, "bal", 4, 0.6)
    g = m.answer()
    assert b["g"] == pytest.approx(g, abs=2e-5)
    assert len(m.gates) == 2
    assert b["a"] == pytest.approx(m.a_of_i(m.i(g)), rel=1e-4)
    assert b["e_req"] == pytest.approx(1.5e-3)
    # the first record at the gate that carries I_FIRST at DC
    assert m.gates[0] == pytest.approx(m.g0 + (m.i0 - lg.I_FIRST) / m.gm, abs=1e-4)
    # at least BAL_STEP_MIN between the two records, for the benches' slopes
    assert abs(m.gates[1] - m.gates[0]) >= lg.BAL_STEP_MIN - 1e-9


def test_balance_of_a_proportional_swing_needs_a_third_record(model):
    # a = k I: the Newton step (a ~ I^0.5) overshoots and a secant record follows
    m = model(Model(lambda i: 0.9 / 2.0e-3 * i))
    b = lg.balance(ENV, "bal", 4, 0.6)
    assert b["g"] == pytest.approx(m.answer(), abs=2e-5)
    assert len(m.gates) == 3


def test_balance_of_a_bent_swing_lands_within_fc8(model):
    # a(I) whose slope falls by a fifth over the range, as a core nearing its headroom: the
    # figures come from the two records nearest the root, within 0.1%
    m = model(Model(lambda i: 0.45e3 * i * (1 - i / 12e-3)))
    b = lg.balance(ENV, "bal", 4, 0.6)
    g = m.answer()
    assert b["a"] == pytest.approx(m.a_of_i(m.i(g)), rel=1e-3)
    assert len(m.gates) <= lg.BAL_RECORDS


def test_balance_that_never_meets_fails(model):
    # a detector that does not move with the swing: no gate balances
    m = model(Model(lambda i: 0.9, det=0.34))
    m.det = 0.0
    with pytest.raises(lg.LoopError):
        lg.balance(ENV, "bal", 4, 0.6)


def test_balance_takes_a_given_first_gate(model):
    m = model(Model(lambda i: 0.9 * (i / 2.4e-3) ** 0.5))
    lg.balance(ENV, "bal", 4, 0.6, g_guess=0.6)
    assert m.gates[0] == pytest.approx(0.6)


# ------------------------------------------------------------ the cost ledger

def test_spice_numbers():
    assert sim.spice_number("300n") == pytest.approx(3e-7)
    assert sim.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert sim.spice_number("2.5us") == pytest.approx(2.5e-6)
    assert sim.spice_number("1e-6") == pytest.approx(1e-6)
    assert sim.spice_number("{p_t}", {"p_t": 4e-7}) == pytest.approx(4e-7)
    for bad in ("abc", "{nope}", "", "1..2"):
        with pytest.raises(ValueError):
            sim.spice_number(bad, {})


def test_tran_stop_reads_the_deck():
    assert sim.tran_stop(".tran 10p 1000n 0 10p\n") == pytest.approx(1e-6)
    deck = ".param p_tmax=1e-11 p_tstop=4.5e-7\n+ p_tstart=1e-7\n.tran {p_tmax} {p_tstop} {p_tstart}\n"
    assert sim.tran_stop(deck) == pytest.approx(4.5e-7)
    assert sim.tran_stop(".op\n.ac lin 10 1 2\n") == 0.0
    # a 5 ps maximum step costs twice; 20 ps no less than 10 ps
    assert sim.tran_stop(".param p_t=5e-12\n.tran {p_t} 450n 80n {p_t}\n") == pytest.approx(9e-7)
    assert sim.tran_stop(".tran 10p 1u 0 20p\n") == pytest.approx(1e-6)
    with pytest.raises(SimError):
        sim.tran_stop(".tran 10p 1u 0 0\n")
    with pytest.raises(SimError):
        sim.tran_stop(".tran 10p {nowhere}\n")
    with pytest.raises(SimError):
        sim.tran_stop(".tran 10p 1u\n.tran 10p 2u\n")


def test_charge_adds_and_refuses_garbage(monkeypatch):
    monkeypatch.setattr(sim, "LEDGER", {"tran_s": 0.0, "runs": 0})
    sim.charge(2e-7)
    sim.charge(3e-7)
    assert sim.cost_figures()["tran_us"] == pytest.approx(0.5)
    for bad in (-1e-9, float("nan"), "1u"):
        with pytest.raises(ValueError):
            sim.charge(bad)


def test_first_current_follows_temperature_both_ways():
    assert lg.first_current(25) == pytest.approx(lg.I_FIRST)
    assert lg.first_current(125) == pytest.approx(lg.I_FIRST * (1 + 100 * lg.I_TEMPCO))
    assert lg.first_current(-25) == pytest.approx(lg.I_FIRST * (1 - 50 * lg.I_TEMPCO))
    assert lg.first_current(-25) < lg.I_FIRST < lg.first_current(125)
    with pytest.raises(ValueError):
        lg.first_current("hot")


def test_a_balance_whose_root_swings_outside_30pct_is_refused(model):
    # the detector's requirement sits at a swing of 0.55 V, 39% under A_nom: each record is a
    # probe (the guard's 60%), but the root itself is refused
    m = model(Model(lambda i: 0.9 * (i / 2.4e-3) ** 0.5, a_ref=0.55))
    from diatank.waves import InvalidRun
    with pytest.raises(InvalidRun, match="outside 30%"):
        lg.balance(ENV, "bal", 4, 0.6)
