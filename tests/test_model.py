"""Known answers of the model bench's measurement, fits and Verilog-A model (diatank/model.py,
model/diatank.va). No transistor is simulated: ideal elements in ngspice, the model compiled by
OpenVAF, and synthetic data with known parameters. Every tolerance is far inside a factor of 2,
a swapped sign or a swapped pair."""

import math

import numpy as np
import pytest

from diatank import model as m
from diatank import sim

F = 2.45e9
W = 2 * math.pi * F


# ------------------------------------------------------------------ the fundamental, synthetic

def synthetic(c, g, a=0.9, f=F, n=40, dt=1e-12, phase=0.3):
    """A port driven at a cos(w t + phase), its current g v + c dv/dt plus a third harmonic."""
    t = np.arange(0.0, n / f, dt)
    w = 2 * math.pi * f
    v = a * np.cos(w * t + phase)
    i = g * v - c * a * w * np.sin(w * t + phase) + 0.2 * g * a * np.cos(3 * w * t)
    return t, v, i


@pytest.mark.parametrize("c, g", [(2e-12, 1e-3), (0.05e-12, -2e-3)])
def test_admittance_gives_c_and_g_of_a_synthetic_port(c, g):
    t, v, i = synthetic(c, g)
    t0, t1 = m.window(t[-1], F, 10e-9)
    cc, gg = m.admittance(t, v, i, F, t0, t1)
    assert cc == pytest.approx(c, rel=1e-4)
    assert gg == pytest.approx(g, rel=1e-4)
    # the port's current and voltage swapped is not the same answer
    cs, _ = m.admittance(t, i, v, F, t0, t1)
    assert not cs == pytest.approx(c, rel=0.5)


def test_phasor_refuses_a_window_of_no_whole_periods_and_garbled_records():
    t, v, _ = synthetic(1e-12, 1e-3)
    with pytest.raises(m.ModelError):
        m.phasor(t, v, F, 0.0, 3.3e-9)                       # 8.085 periods
    with pytest.raises(m.ModelError):
        m.phasor(t, v, F, 0.0, 2 * t[-1])                    # outside the record
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(m.ModelError):
        m.phasor(t, bad, F, 0.0, 4 / F)
    with pytest.raises(m.ModelError):
        m.phasor(t[::-1], v, F, 0.0, 4 / F)                  # time runs backwards
    with pytest.raises(m.ModelError):
        m.phasor(t[::200], v[::200], F, 0.0, 4 / F)          # steps longer than a quarter period


def test_differential_port_halves_the_pin_currents():
    rec = {"v(tp)": np.array([0.5, -0.5]), "v(tn)": np.array([-0.5, 0.5]),
           "i(vitp)": np.array([2.0, -2.0]), "i(vitn)": np.array([-2.0, 2.0])}
    vd, idr = m.differential(rec)
    assert list(vd) == [1.0, -1.0]
    assert list(idr) == [2.0, -2.0]


# ------------------------------------------------------------------ the extraction in ngspice

DRIVEN = """
* an ideal port driven across P-N as the block decks drive a block, through 0 V ammeters
Btp tpd 0 V = 0.6 + 0.45 * sin(2 * pi * 2.45e9 * time) * min(1, time / 2n)
Btn tnd 0 V = 0.6 - 0.45 * sin(2 * pi * 2.45e9 * time) * min(1, time / 2n)
Vitp tpd tp 0
Vitn tnd tn 0
{dut}
.options method=trap
.tran 2p 12n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata record.txt v(tp) v(tn) i(vitp) i(vitn)
.endc
"""


def driven(folder, name, dut):
    sim.run_deck(DRIVEN.format(dut=dut), folder / name, name, charged=False)
    rec = sim.read_table(folder / name / "record.txt", ["time"] + list(m.DRIVE))
    t = rec["time"]
    keep = np.r_[t[1:] != t[:-1], True]
    rec = {k: v[keep] for k, v in rec.items()}
    vd, idr = m.differential(rec)
    t0, t1 = m.window(rec["time"][-1], F, 8e-9)
    return m.admittance(rec["time"], vd, idr, F, t0, t1)


def test_extraction_of_an_ideal_capacitor_in_ngspice(run_dir):
    """1.5 pF across the port, 0.2 pF from each pin to ground (0.1 pF differentially)."""
    c, g = driven(run_dir, "cap", "C1 tp tn 1.5p\nC2 tp 0 0.2p\nC3 tn 0 0.2p")
    assert c == pytest.approx(1.6e-12, rel=2e-3)
    assert abs(g) < 1e-3 * W * c


def test_extraction_of_a_capacitor_with_a_series_resistor_in_ngspice(run_dir):
    """2 pF in series with 20 ohm: C/(1 + (w R C)^2) and w^2 R C^2/(1 + (w R C)^2)."""
    r, cs = 20.0, 2e-12
    x = W * r * cs
    c, g = driven(run_dir, "rc", f"R1 tp x {r}\nC1 x tn {cs}")
    assert c == pytest.approx(cs / (1 + x * x), rel=2e-3)
    assert g == pytest.approx(W * W * r * cs * cs / (1 + x * x), rel=1e-2)


# ------------------------------------------------------------------ the Verilog-A model

def known_params(l_h=2e-9, c_f=2e-12, g_s=1e-3, a=0.9, k=1.0):
    """Parameters for which the model is f = 1/(2 pi sqrt(L C)): every capacitance zero but
    c_fix, no varactor span, one loss, k constant."""
    p = {name: 0.0 for name in m.va_parameters()}
    p.update({"tnom": 25.0, "vdd_ref": 1.2, "vt_ref": 0.6, "a_ref": 0.9, "i_ref": 2.5e-3,
              "f_ref": F, "logic_w": 0.02, "ls_m25": l_h, "ls_0": l_h, "ls_25": l_h,
              "ls_200": l_h, "c_fix": c_f, "cv_w": 0.1, "kc0": k, "gl1": g_s, "a_set": a})
    return p


@pytest.fixture(scope="module")
def osdi(module_run_dir):
    return m.compile_model(module_run_dir)


def test_model_gives_the_lc_frequency(osdi, run_dir):
    p = known_params()
    p["c_bit2"] = 0.5e-12                       # code 4 and up: 2.5 pF
    ev = m.evaluate(run_dir, "lc", osdi, p, 25.0, 1.2, [0.2, 0.6, 1.0])
    f2 = 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12))
    f25 = 1 / (2 * math.pi * math.sqrt(2e-9 * 2.5e-12))
    for code in range(8):
        for vt in (0.2, 0.6, 1.0):
            f, a, i = ev[(code, vt)]
            assert f == pytest.approx(f25 if code >= 4 else f2, rel=1e-6)
            assert a == pytest.approx(0.9, rel=1e-9)
            # I = pi A G / (2 k): the current-limited pair's fundamental feeds the loss
            assert i == pytest.approx(math.pi * 0.9 * 1e-3 / 2, rel=1e-6)


def test_model_follows_the_coil_temperature_law_and_each_bit(osdi, run_dir):
    p = known_params()
    p.update({"ls_m25": 1.0e-9, "ls_0": 1.5e-9, "ls_25": 2.0e-9, "ls_200": 4.0e-9,
              "c_bit0": 0.1e-12, "c_bit1": 0.2e-12, "c_bit2": 0.4e-12})
    for temp, l_h in ((-25.0, 1.0e-9), (12.5, 1.75e-9), (125.0, 2.0e-9 + 2.0e-9 * 100 / 175)):
        ev = m.evaluate(run_dir, f"t{temp:g}".replace("-", "m"), osdi, p, temp, 1.2, [0.2, 0.6])
        for code in range(8):
            c = 2e-12 + 0.1e-12 * code
            assert ev[(code, 0.6)][0] == pytest.approx(1 / (2 * math.pi * math.sqrt(l_h * c)),
                                                       rel=1e-6)


def test_model_varactor_average_matches_its_python_twin(osdi, run_dir):
    p = known_params()
    p.update({"cv_span": 0.3e-12, "cv_v0": 0.55, "cv_w": 0.12, "cv_m": 0.3, "a_set": 0.9})
    vts = [0.2, 0.4, 0.6, 0.8, 1.0]
    ev = m.evaluate(run_dir, "var", osdi, p, 25.0, 1.2, vts)
    for vt in vts:
        c = 2e-12 + 0.3e-12 * float(m.varactor_average(vt, 0.9, 0.55, 0.12, 0.3))
        assert ev[(0, vt)][0] == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * c)), rel=1e-6)
    # f rises with VTUNE (the capacitance falls)
    assert ev[(0, 1.0)][0] > ev[(0, 0.2)][0] * 1.02


def test_model_refuses_a_parameter_set_that_is_not_the_models(osdi, run_dir):
    p = known_params()
    del p["c_bit1"]
    with pytest.raises(m.ModelError):
        m.evaluate(run_dir, "missing", osdi, p, 25.0, 1.2, [0.2, 0.6])
    p = known_params()
    p["c_bit9"] = 0.0
    with pytest.raises(m.ModelError):
        m.evaluate(run_dir, "unknown", osdi, p, 25.0, 1.2, [0.2, 0.6])


# ------------------------------------------------------------------ the fits

def test_average_over_the_swing_of_a_constant_is_the_constant():
    # the fundamental's weighting integrates to one: a shape of 1 everywhere averages to 1
    assert float(m.varactor_average(0.6, 0.9, 50.0, 0.1, 0.3)) == pytest.approx(1.0, rel=1e-9)
    assert float(m.varactor_average(0.6, 0.9, -50.0, 0.1, 0.3)) == pytest.approx(0.0, abs=1e-12)
    # no swing: the small-signal shape itself
    assert float(m.varactor_average(0.6, 0.0, 0.55, 0.12, 0.3)) == pytest.approx(
        0.5 * (1 + math.tanh((0.55 - 0.6) / 0.12)), rel=1e-9)


def test_fit_varactor_recovers_known_parameters():
    true = {"c_fix": 1.40e-12, "cv_span": 0.28e-12, "cv_v0": 0.56, "cv_w": 0.12, "cv_m": 0.30}
    vt = np.r_[np.linspace(0.2, 1.0, 5), np.linspace(0.2, 1.0, 5), 0.6]
    a = np.r_[np.full(5, 0.8), np.full(5, 1.0), 0.9]
    c = true["c_fix"] + true["cv_span"] * m.varactor_average(vt, a, true["cv_v0"], true["cv_w"],
                                                             true["cv_m"])
    fit = m.fit_varactor(vt, a, c)
    for k, v in true.items():
        assert fit[k] == pytest.approx(v, rel=2e-3), k
    assert fit["res"] < 1e-17


def test_fit_varactor_refuses_one_swing_and_too_few_points():
    vt = np.linspace(0.2, 1.0, 6)
    with pytest.raises(m.ModelError):
        m.fit_varactor(vt, np.full(6, 0.9), np.full(6, 1e-12))
    with pytest.raises(m.ModelError):
        m.fit_varactor(vt[:4], np.r_[0.8, 0.8, 1.0, 1.0], np.full(4, 1e-12))


def test_fit_bits_recovers_the_steps_and_needs_every_code():
    steps = (0.125e-12, 0.26e-12, 0.5e-12)
    vals = {k: 1.5e-12 + sum(b * s for b, s in zip(m.bits(k), steps)) for k in range(8)}
    got, res = m.fit_bits(vals)
    assert got == pytest.approx(steps, rel=1e-9)
    assert res < 1e-20
    assert m.bits(6) == (0, 1, 1)
    del vals[5]
    with pytest.raises(m.ModelError):
        m.fit_bits(vals)


def test_fit_plane_recovers_the_core_slopes():
    pts = [dict(a=a, i=i, c=80e-15 + 10e-12 * (i - 2.5e-3) + 100e-15 * (a - 0.9))
           for a, i in ((0.9, 1.5e-3), (0.9, 3e-3), (0.8, 2.25e-3), (1.0, 2.25e-3))]
    v0, vi, va, res = m.fit_plane(pts, "c", 0.9, 2.5e-3)
    assert (v0, vi, va) == pytest.approx((80e-15, 10e-12, 100e-15), rel=1e-9)
    with pytest.raises(m.ModelError):
        m.fit_plane(pts[:2], "c", 0.9, 2.5e-3)


def test_swing_map_in_both_orders_and_refuses_a_falling_detector():
    p1 = {"a": 0.855, "i": 2.5e-3, "vpk": 0.60, "vset": 0.62}
    p2 = {"a": 0.945, "i": 2.5e-3, "vpk": 0.65, "vset": 0.62}
    # VPK - VSET: -20 mV at 0.855, +30 mV at 0.945: 0 at 0.891, +5 mV at 0.9
    assert m.swing_map([p1, p2], 0.0, 2.5e-3) == pytest.approx((0.891, 0.0), rel=1e-9)
    assert m.swing_map([p2, p1], 5e-3, 2.5e-3)[0] == pytest.approx(0.9, rel=1e-9)
    with pytest.raises(m.ModelError):
        m.swing_map([dict(p1, vpk=0.66), p2], 0.0, 2.5e-3)
    with pytest.raises(m.ModelError):
        m.swing_map([p1], 0.0, 2.5e-3)


def test_swing_map_takes_the_current_slope_from_a_plane():
    # VPK - VSET = 0.34 (A - 0.9) - 4 (I - 2.5 mA): the root A = 0.9 + 4 (I - 2.5 mA) / 0.34
    pts = [{"a": a, "i": i, "vset": 0.6, "vpk": 0.6 + 0.34 * (a - 0.9) - 4.0 * (i - 2.5e-3)}
           for a, i in ((0.855, 2.5e-3), (0.945, 2.5e-3), (0.9, 1.75e-3))]
    a_set, a_i = m.swing_map(pts, 0.0, 2.5e-3)
    assert a_set == pytest.approx(0.9, rel=1e-9)
    assert a_i == pytest.approx(4.0 / 0.34, rel=1e-9)
    a_set, _ = m.swing_map(pts, 0.0, 2.0e-3)          # the same map about another reference
    assert a_set == pytest.approx(0.9 - 0.5e-3 * 4.0 / 0.34, rel=1e-9)


def test_model_params_take_temperature_coefficients_through_three_temperatures():
    temps = (-25.0, 25.0, 125.0)
    base = {k: 1.0 for k in m.FITTED}
    by_temp = {t: dict(base, c_fix=2e-12 + 1e-15 * (t - 25) + 1e-18 * (t - 25) ** 2)
               for t in temps}
    p = m.model_params(by_temp, 1.2, 0.6)
    assert p["tnom"] == 25.0
    assert p["c_fix"] == pytest.approx(2e-12, rel=1e-9)
    assert p["c_fix_t1"] == pytest.approx(1e-15, rel=1e-6)
    assert p["c_fix_t2"] == pytest.approx(1e-18, rel=1e-6)
    one = m.model_params({40.0: base}, 1.2, 0.6)
    assert one["tnom"] == 40.0 and one["c_fix_t1"] == 0.0 and one["c_fix_t2"] == 0.0
    assert set(one) == set(m.va_parameters())


# ------------------------------------------------------------------ the comparison

def points(f_model, f_tr):
    model = {c: (f_model[c], 0.9, 2e-3) for c in range(8)}
    tr = {c: {"f": f_tr[c], "a": 0.9, "itail": 2e-3} for c in range(8)}
    return model, tr


def test_compare_takes_the_worst_code_in_both_orders():
    f_tr = [2.9e9 - 0.1e9 * c for c in range(8)]
    f_model = list(f_tr)
    f_model[2] *= 1.010
    f_model[6] *= 0.985                      # the worst: -1.5%
    figs = m.compare(*points(f_model, f_tr))
    assert figs["f_err_pct"] == pytest.approx(1.5, rel=1e-6)
    assert figs["f_model_ghz_b6"] == pytest.approx(f_model[6] / 1e9)
    assert figs["f_tr_ghz_b6"] == pytest.approx(f_tr[6] / 1e9)
    f_model[6] = f_tr[6] * 1.005
    f_model[2] = f_tr[2] * 0.98              # now code 2 is the worst
    assert m.compare(*points(f_model, f_tr))["f_err_pct"] == pytest.approx(2.0, rel=1e-6)


def test_compare_refuses_a_missing_code_and_a_garbled_figure():
    f = [2.5e9] * 8
    model, tr = points(f, f)
    del tr[3]
    with pytest.raises(m.ModelError):
        m.compare(model, tr)
    model, tr = points(f, f)
    tr[5]["f"] = float("nan")
    with pytest.raises(m.ModelError):
        m.compare(model, tr)


def test_map_text_names_its_generator_and_needs_every_point():
    temps, vts = (-25.0, 125.0), (0.2, 0.6)
    ev = {(t, c, v): (2.0e9 + 1e6 * c + 1e5 * t + 1e8 * v, 0.9, 2e-3)
          for t in temps for c in range(8) for v in vts}
    text = m.map_text(ev, temps, vts, 1.2)
    lines = text.splitlines()
    assert lines[0].startswith("#") and "diatank.model.write_map" in lines[0]
    assert "source: model" in lines[0]
    assert lines[1] == "# temp_c band vtune_v f_hz"
    rows = [l.split() for l in lines[2:]]
    assert len(rows) == 2 * 8 * 2
    assert rows[0] == ["-25", "0", "0.2000", "%.6e" % (2.0e9 - 2.5e6 + 2e7)]
    assert rows[-1][:3] == ["125", "7", "0.6000"]
    del ev[(125.0, 3, 0.6)]
    with pytest.raises(m.ModelError):
        m.map_text(ev, temps, vts, 1.2)
