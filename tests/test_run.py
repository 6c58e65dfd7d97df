"""Known-answer tests of the run bench (the top floor, diatank.run): a synthetic closed-loop
record whose start-up, swing, frequency, power and DR-1 preset figures are known, with its
settled figures from the record's end (as a mismatch sample) or from a given balance."""

import numpy as np
import pytest

from diatank import design
from diatank import run
from diatank.waves import InvalidRun

F0 = 2.4e9
T_EN = 20e-9
TAU = 20e-9


T_FAST = 250e-9     # s: FAST's length from EN in the synthetic record
T_STEP = 40e-9      # s: time constant of the swing's move after FAST's end


def record(a_final=0.9, i_tail_30=2.0e-3, i_tail_end=2.5e-3, i_sup=4.0e-3, vdd=1.2, ripple=0.0,
           uneven=False, handover=0.0, fast_ends=1):
    t = np.arange(0.0, 800e-9, 5e-12)
    if uneven:
        # as ngspice steps: four times finer where the 2 f0 ripple is positive
        fine = np.arange(0.0, 800e-9, 1.25e-12)
        up = np.sin(4 * np.pi * F0 * fine + 0.3) > 0
        t = fine[up | (np.arange(fine.size) % 4 == 0)]
    grow = np.where(t > T_EN, 1.0 - np.exp(-(t - T_EN) / TAU), 0.0)
    t_fall = T_EN + T_FAST
    # after FAST's end the swing moves by the fraction `handover`, settling with T_STEP
    move = 1.0 + handover * np.where(t > t_fall, 1.0 - np.exp(-(t - t_fall) / T_STEP), 0.0)
    vd = a_final * grow * move * np.sin(2 * np.pi * F0 * t) + 1e-6 * np.sin(2 * np.pi * F0 * t)
    fast = np.where((t > T_EN) & (t < t_fall), vdd, 0.0)
    if fast_ends == 0:
        fast = np.where(t > T_EN, vdd, 0.0)
    elif fast_ends == 2:
        fast = np.where((t > T_EN) & ((t < t_fall) | ((t > t_fall + 50e-9) & (t < t_fall + 60e-9))),
                        vdd, 0.0)
    en = np.clip((t - T_EN + 50e-12) / 100e-12, 0.0, 1.0) * vdd
    # the step lies outside the 2 ns window around 30 ns; ripple at 2 f0 as the centre tap carries
    i_tail = np.where(t < T_EN + 32e-9, i_tail_30, i_tail_end) + ripple * np.sin(4 * np.pi * F0 * t + 0.3)
    return {"time": t, "v(tp)": 0.6 + vd / 2, "v(tn)": 0.6 - vd / 2,
            "v(outp)": 0.5 + 0.35 * np.sin(2 * np.pi * F0 * t), "v(outn)": 0.5 - 0.35 * np.sin(2 * np.pi * F0 * t),
            "v(xf.en)": en, "i(vsup)": -i_sup * np.ones_like(t), "i(v.xf.vict)": i_tail,
            "v(xf.xdut.xtail.g)": np.where(t < T_EN + 31e-9, 0.62, 0.60), "v(xf.xdut.fast)": fast}


def figures(rec, vdd):
    """The figures of a mismatch sample: the settled point is the record's end."""
    cl = run.closed_loop(rec, vdd)
    end = {"a": cl["a_end"], "f": cl["f_end"], "g": cl["g_end"], "itail": cl["itail_end"],
           "isup": cl["isup_end"]}
    return run.figures(cl, end, vdd)


def test_known_answers():
    f = figures(record(), 1.2)
    # envelope 1 - exp(-t/tau) enters the 10% band at tau ln 10 = 46.05 ns after EN
    assert f["t_start_ns"] == pytest.approx(20e-9 * np.log(10) * 1e9, abs=1.0)
    assert f["swing_vpk"] == pytest.approx(0.9, rel=0.01)
    assert f["swing_dev_pct"] == pytest.approx(100 * (0.9 / design.A_NOM - 1), abs=1.0)
    assert f["f_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert f["power_mw"] == pytest.approx(4.8, rel=1e-6)     # 1.2 V x 4 mA, not 2.4 or 9.6
    assert f["out_vpk"] == pytest.approx(0.35, rel=0.01)
    assert f["itail_30ns_ma"] == pytest.approx(2.0, rel=1e-6)
    assert f["itail_settled_ma"] == pytest.approx(2.5, rel=1e-6)
    assert f["preset_err_pct"] == pytest.approx(-20.0, abs=0.1)  # sign: below the settled current
    assert f["vg_30ns_v"] == pytest.approx(0.62) and f["vg_settled_v"] == pytest.approx(0.60)


def test_tail_current_at_30ns_is_a_mean_over_the_ripple():
    # 1.5 mA of 2 f0 ripple on 2 mA: one sample could read anything from 0.5 to 3.5 mA
    f = figures(record(ripple=1.5e-3), 1.2)
    assert f["itail_30ns_ma"] == pytest.approx(2.0, abs=0.01)
    assert f["itail_settled_ma"] == pytest.approx(2.5, abs=0.01)


def test_settled_means_are_time_weighted_on_an_uneven_grid():
    # 1.5 mA of ripple sampled four times as densely on its positive half: a mean of the
    # samples would read about 2.5 + 1.5 * (2/pi) * 0.6 = 3.07 mA
    f = figures(record(ripple=1.5e-3, uneven=True), 1.2)
    assert f["itail_settled_ma"] == pytest.approx(2.5, abs=0.01)
    assert f["itail_30ns_ma"] == pytest.approx(2.0, abs=0.01)
    assert f["preset_err_pct"] == pytest.approx(-20.0, abs=0.5)


def test_preset_error_sign_both_ways():
    assert figures(record(i_tail_30=3.0e-3), 1.2)["preset_err_pct"] == pytest.approx(20.0, abs=0.1)


def test_refuses_a_dead_run_and_a_missing_vector():
    with pytest.raises(InvalidRun):
        figures(record(a_final=0.0), 1.2)
    r = record()
    del r["i(v.xf.vict)"]
    with pytest.raises(KeyError):
        figures(r, 1.2)


def test_handover_figures_both_signs():
    # the swing moves by +3% and by -2% after FAST's end, 250 ns after EN: not +-6 or +-1.5
    up = figures(record(handover=0.03), 1.2)
    down = figures(record(handover=-0.02), 1.2)
    assert up["handover_pct"] == pytest.approx(3.0, abs=0.15)
    assert down["handover_pct"] == pytest.approx(-2.0, abs=0.15)
    assert up["t_fast_ns"] == pytest.approx(250.0, abs=0.5)
    assert figures(record(), 1.2)["handover_pct"] == pytest.approx(0.0, abs=0.1)


def test_refuses_a_fast_phase_that_never_ends_or_ends_twice():
    with pytest.raises(InvalidRun):
        figures(record(fast_ends=0), 1.2)
    with pytest.raises(InvalidRun):
        figures(record(fast_ends=2), 1.2)


def test_settled_figures_come_from_the_balance_given():
    # the balance lies 1% below the record's end in swing and carries 2.4 mA and 3.9 mA: every
    # settled figure is the balance's, the preset's error is against its current
    cl = run.closed_loop(record(), 1.2)
    bal = {"a": 0.891, "f": 2.41e9, "g": 0.61, "itail": 2.4e-3, "isup": 3.9e-3}
    f = run.figures(cl, bal, 1.2)
    assert f["swing_vpk"] == pytest.approx(0.891)
    assert f["swing_dev_pct"] == pytest.approx(100 * (0.891 / design.A_NOM - 1))
    assert f["f_ghz"] == pytest.approx(2.41)
    assert f["power_mw"] == pytest.approx(1.2 * 3.9)
    assert f["itail_settled_ma"] == pytest.approx(2.4)
    assert f["vg_settled_v"] == pytest.approx(0.61)
    assert f["preset_err_pct"] == pytest.approx(100 * (2.0 / 2.4 - 1), abs=0.1)
    assert f["slow_drift_pct"] == pytest.approx(100 * (0.891 / cl["a_end"] - 1), abs=1e-9)
    assert f["slow_drift_pct"] < 0
    up = run.figures(cl, dict(bal, a=cl["a_end"] * 1.02), 1.2)
    assert up["slow_drift_pct"] == pytest.approx(2.0)


def test_refuses_a_record_that_ends_too_soon_after_fast():
    r = record()
    keep = r["time"] <= T_EN + T_FAST + 60e-9
    with pytest.raises(InvalidRun):
        run.closed_loop({k: v[keep] for k, v in r.items()}, 1.2)


def test_record_values_set_every_parameter_of_the_deck():
    from diatank.tuning import template_deck
    text = template_deck(run.RUN_DECK, run.record_values(1.08))
    assert "p_vt=0.54" in text and "p_after=8e-08" in text
