"""Top floor: the am_pm bench (`make am-pm`, outside CI; design review DR-4). The AM-PM
sensitivity df/dA of the whole closed-loop VCO from a small tone on VSET.

The top cell and the fixture are derived at run time with the ota's VSET input on its own net
VSET_INJ (diatank.pm.injection_netlists), and a 1 MHz tone of TONE_V sits in series between
the detector's VSET and the ota's input: the loop moves the swing by the tone, and the swing
moves the frequency through the varactor's AM-PM. The whole IP runs from EN to SETTLE_STOP plus
two tone periods, at the point that $DIATANK_AM_PM_POINT names ("BAND VTUNE": `make am-pm` passes
the pn bench's band and VTUNE for 2.44 GHz, so that both df/dA figures are at one point), or else
at the run bench's (band 4, VTUNE = VDD / 2). Over those two whole
periods the record is demodulated: the envelope (its half-cycle peaks) and the frequency of
each carrier period are each locked in at 1 MHz (diatank.loopgain.lock_in, with their mean
and linear drift fitted alongside). The carrier's AM sidebands are (A1 / A0) / 2 and its FM
sidebands (F1 / fm) / 2 of the carrier; their ratio is df/dA = F1 / A1, the same ratio that
the sidebands hold.

Prints: band_code, vtune_v, df_da_tone_mhz_per_v (|F1 / A1|, signed by the cosine of its phase: negative when f
falls as the swing rises), df_da_phase_deg, am_mv (|A1|, differential peak), fm_khz (|F1|),
swing_vpk, f0_ghz. Beside it `make am-pm` prints the pn bench's df_da_mhz_per_v (two settled
held-gate runs) at the same corner. A refused record prints nothing and exits 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.pm import injection_netlists
from diatank.sim import SimError
from diatank.tuning import TuneError, bench_env
from diatank.waves import InvalidRun, _record, crossings, envelope

BAND = 4                # the run bench's point, when no DIATANK_AM_PM_POINT is given
TONE_HZ = 1e6
TONE_V = 5e-3           # V peak on VSET: about 1.5% of swing at the loop's DC gain
PERIODS = 2


def demodulate(t, vd, f_tone, t0, t1):
    """(A1, F1, A0, f0): the complex amplitudes at f_tone of the envelope (V) and of the
    frequency (Hz) of vd over [t0, t1] (whole tone periods), and their means."""
    t, vd = _record(t, vd)
    tp, ap = envelope(t, vd)
    sel = (tp >= t0 - 2e-9) & (tp <= t1 + 2e-9)
    tc = crossings(t, vd, 0.0, rising=True)
    tc = tc[(tc >= t0 - 2e-9) & (tc <= t1 + 2e-9)]
    if np.count_nonzero(sel) < 100 or tc.size < 100:
        raise InvalidRun(f"too few cycles in [{t0 * 1e9:.0f}, {t1 * 1e9:.0f}] ns")
    fi = 1.0 / np.diff(tc)
    mid = 0.5 * (tc[1:] + tc[:-1])
    dt = 0.5 / np.median(fi)
    a1 = lg.lock_in(tp[sel], ap[sel], [f_tone], t0, t1, dt=dt)[0]
    f1 = lg.lock_in(mid, fi, [f_tone], t0, t1, dt=dt)[0]
    return a1, f1, float(np.mean(ap[sel])), float(np.mean(fi))


def df_da(a1, f1):
    """(df/dA in Hz/V signed by the cosine of its phase, phase in degrees) from the tone's
    complex amplitudes of the envelope a1 and of the frequency f1."""
    if not abs(a1) > 0:
        raise InvalidRun("the tone does not move the swing")
    r = complex(f1) / complex(a1)
    ph = math.degrees(math.atan2(r.imag, r.real))
    return abs(r) * (1.0 if r.real >= 0 else -1.0), ph


def point(env):
    """(band, vtune) from $DIATANK_AM_PM_POINT ("BAND VTUNE"), else the run bench's."""
    text = os.environ.get("DIATANK_AM_PM_POINT", "").strip()
    if not text:
        return BAND, round(env["vdd"] / 2, 6)
    try:
        band, vt = text.split()
        band, vt = int(band), float(vt)
    except ValueError:
        raise ValueError(f"DIATANK_AM_PM_POINT is {text!r}, not 'BAND VTUNE'") from None
    if not 0 <= band <= 7 or not 0.0 < vt < env["vdd"]:
        raise ValueError(f"DIATANK_AM_PM_POINT {text!r}: band 0..7 and 0 < VTUNE < VDD")
    return band, round(vt, 6)


def main():
    try:
        env = bench_env()
        band, vt = point(env)
        root = lg.ROOT
        derived = injection_netlists(Path(env["netlist"]).read_text(),
                                     (root / "netlist" / "diatank.spice").read_text(),
                                     (root / "benches" / "fixture.spice").read_text(), "VSET")
        inst = lg.fixture_lines(band, vt).replace(" vco_fixture ", " vco_fixture_inj ")
        body = "\n".join([derived, inst,
                          f"Vinj xf.xdut.vset_inj {lg.NODE_VSET} sin(0 {TONE_V:g} {TONE_HZ:g})"])
        span = PERIODS / TONE_HZ
        t, v = lg.run_tran(env, "am_pm", body, lg.SETTLE_STOP + span, span + 10e-9, ("tp", "tn"))
        vd = v["v(tp)"] - v["v(tn)"]
        t1 = t[-1] - 1e-9
        t0 = t1 - span
        lg.oscillating(t, vd, t0, t1, band, "am_pm")
        a1, f1, a0, f0 = demodulate(t, vd, TONE_HZ, t0, t1)
        k, ph = df_da(a1, f1)
    except (SimError, InvalidRun, TuneError, ValueError, OSError) as exc:
        print(f"am_pm refused: {exc}", file=sys.stderr)
        return 1
    figs = {"band_code": band, "vtune_v": vt, "df_da_tone_mhz_per_v": k / 1e6, "df_da_phase_deg": ph, "am_mv": abs(a1) * 1e3,
            "fm_khz": abs(f1) / 1e3, "swing_vpk": a0, "f0_ghz": f0 / 1e9}
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
