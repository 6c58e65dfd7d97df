"""Known-answer tests of diatank.leeson (every figure an estimate)."""

import numpy as np
import pytest

from diatank.leeson import fm_term, tank_term, total

K_B = 1.380649e-23


def test_tank_term_hand_value():
    # |Z| = 200 * 2.4e9 / (2 * 8 * 1e6) = 30 kohm; L = 1e-22 * 9e8 / 1 = 9e-14
    assert tank_term(8.0, 200.0, 1e-22, 1.0, 2.4e9, 1e6) == pytest.approx(
        10 * np.log10(9e-14), abs=1e-9)                                  # -130.458


@pytest.mark.parametrize("q,rp,f_noise,temp,a_pk,f0", [
    (10.0, 300.0, 2.0, 300.0, 0.9, 2.44e9),
    (6.5, 450.0, 3.3, 398.15, 0.8, 2.30e9),
])
def test_tank_term_is_leesons_formula(q, rp, f_noise, temp, a_pk, f0):
    # in2 = 4kTF/rp and Ps = a^2/(2 rp) give Leeson's 2FkT/Ps (f0/(2 Q df))^2
    df = 1e6
    in2 = 4 * K_B * temp * f_noise / rp
    ps = a_pk ** 2 / (2 * rp)
    leeson = 10 * np.log10(2 * f_noise * K_B * temp / ps * (f0 / (2 * q * df)) ** 2)
    assert tank_term(q, rp, in2, a_pk, f0, df) == pytest.approx(leeson, abs=1e-9)


def test_tank_term_scales():
    base = tank_term(10.0, 300.0, 1e-22, 0.9, 2.44e9, 1e6)
    # -20 dB/decade of offset, -6.02 dB per doubling of Q or of amplitude,
    # +3.01 dB per doubling of the noise current density
    assert tank_term(10.0, 300.0, 1e-22, 0.9, 2.44e9, 1e7) - base == pytest.approx(-20.0, abs=1e-9)
    assert tank_term(20.0, 300.0, 1e-22, 0.9, 2.44e9, 1e6) - base == pytest.approx(-6.0206, abs=1e-4)
    assert tank_term(10.0, 300.0, 1e-22, 1.8, 2.44e9, 1e6) - base == pytest.approx(-6.0206, abs=1e-4)
    assert tank_term(10.0, 300.0, 2e-22, 0.9, 2.44e9, 1e6) - base == pytest.approx(3.0103, abs=1e-4)


def test_fm_term_hand_value():
    # KVCO 300 MHz/V, 4 nV/rtHz, 1 MHz: (1.2 Hz/rtHz)^2 / (2e12) = 7.2e-13
    assert fm_term(300e6, 4e-9, 1e6) == pytest.approx(10 * np.log10(7.2e-13), abs=1e-9)  # -121.43


def test_fm_term_from_a_resistor_at_125c():
    # 1 kohm at 398.15 K: vn = sqrt(4kTR) = 4.689 nV/rtHz; with KVCO 300 MHz/V
    # (1.4067 Hz/rtHz)^2 / 2e12 = 9.894e-13: -120.046 dBc/Hz at 1 MHz
    vn = np.sqrt(4 * K_B * 398.15 * 1e3)
    assert vn == pytest.approx(4.6892e-9, rel=1e-4)
    assert fm_term(300e6, vn, 1e6) == pytest.approx(-120.046, abs=1e-3)


def test_total_power_sum():
    assert total([-120.0, -120.0]) == pytest.approx(-120.0 + 10 * np.log10(2), abs=1e-9)
    # order does not matter; the largest term dominates
    a = total([-121.0, -122.0, -125.0])
    assert a == pytest.approx(10 * np.log10(10 ** -12.1 + 10 ** -12.2 + 10 ** -12.5), abs=1e-9)
    assert total([-125.0, -121.0, -122.0]) == pytest.approx(a, abs=1e-12)
    assert total([-110.0]) == pytest.approx(-110.0)
    assert total((x for x in [-130.0, -130.0])) == pytest.approx(-126.9897, abs=1e-4)


BAD = [0.0, -1.0, np.nan, np.inf, "1", None, True, [1.0]]


@pytest.mark.parametrize("pos", range(6))
@pytest.mark.parametrize("bad", BAD, ids=repr)
def test_tank_term_refuses(pos, bad):
    args = [10.0, 300.0, 1e-22, 0.9, 2.44e9, 1e6]
    args[pos] = bad
    with pytest.raises(ValueError):
        tank_term(*args)


def test_tank_term_refuses_an_offset_beyond_the_carrier():
    with pytest.raises(ValueError):
        tank_term(10.0, 300.0, 1e-22, 0.9, 2.44e9, 3e9)


@pytest.mark.parametrize("pos", range(3))
@pytest.mark.parametrize("bad", BAD, ids=repr)
def test_fm_term_refuses(pos, bad):
    args = [300e6, 4e-9, 1e6]
    args[pos] = bad
    with pytest.raises(ValueError):
        fm_term(*args)


@pytest.mark.parametrize("terms", [[], None, "abc", [-120.0, np.nan], [-120.0, np.inf],
                                   [-120.0, -np.inf], [-120.0, "x"], [[-120.0], [-121.0]],
                                   -120.0, [True]], ids=repr)
def test_total_refuses(terms):
    with pytest.raises(ValueError):
        total(terms)
