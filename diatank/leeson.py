"""Leeson-form phase-noise arithmetic (bottom floor).

Every result is an estimate in dBc/Hz: single-sideband phase noise L(df) at an
offset df from the carrier, built from small-signal figures (.ac, .noise) and
not from a periodic steady-state analysis.
"""

import numpy as np

from diatank.waves import _positive, _scalar


def tank_term(q_loaded, rp, in2, a_pk, f0, df):
    """Tank (Leeson) term, dBc/Hz.

    A differential noise current density in2 (A^2/Hz, one-sided) into a parallel
    tank of loaded Q q_loaded and resistance rp, whose impedance at df from f0 is
    |Z(df)| = rp f0 / (2 Q df), against a carrier of differential peak a_pk:
        L = in2 |Z(df)|^2 / a_pk^2
    With in2 = 4kTF/rp and Ps = a_pk^2/(2 rp) this is Leeson's
    2FkT/Ps (f0/(2 Q df))^2.
    """
    q = _positive("q_loaded", q_loaded)
    rp = _positive("rp", rp)
    in2 = _positive("in2", in2)
    a_pk = _positive("a_pk", a_pk)
    f0 = _positive("f0", f0)
    df = _positive("df", df)
    if not df < f0:
        raise ValueError(f"offset df = {df} Hz is not below f0 = {f0} Hz")
    z = rp * f0 / (2.0 * q * df)
    return float(10.0 * np.log10(in2 * z * z / (a_pk * a_pk)))


def fm_term(k_hz_per_v, vn, df):
    """Frequency modulation by a noise voltage density vn (V/rtHz, one-sided)
    through a sensitivity k (Hz/V), dBc/Hz:
        L = (k vn)^2 / (2 df^2)
    For the varactor control path k is KVCO; for amplitude noise through AM-PM,
    k is df/dA and vn the amplitude noise density.
    """
    k = _positive("k_hz_per_v", k_hz_per_v)
    vn = _positive("vn", vn)
    df = _positive("df", df)
    return float(10.0 * np.log10((k * vn) ** 2 / (2.0 * df * df)))


def total(terms_dbc):
    """Power sum of terms in dB (dBc/Hz): 10 log10(sum 10^(x/10))."""
    if terms_dbc is None or isinstance(terms_dbc, (str, bytes)):
        raise ValueError("terms_dbc must be a sequence of numbers")
    try:
        a = np.asarray(list(terms_dbc))
    except (TypeError, ValueError) as exc:
        raise ValueError(f"terms_dbc must be a sequence of numbers: {exc}") from None
    if a.ndim != 1 or a.size == 0 or a.dtype.kind not in "iuf":
        raise ValueError(f"terms_dbc must be a non-empty list of numbers, got {terms_dbc!r}")
    for i, x in enumerate(a):
        _scalar(f"terms_dbc[{i}]", x)
    return float(10.0 * np.log10(np.sum(10.0 ** (a.astype(float) / 10.0))))
