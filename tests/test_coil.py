"""Known answers of the coil macro model (netlist/coil.spice), simulated in ngspice.

Reference figures are typed in from the source paper's Table II, inductor B ("Characterization
and Modeling of High Q-Factor, High Resonant Frequency Spiral Inductors with 6 um thick Top-Metal
for RF-IC Applications", Lin, Chiu, Wu, Lu) and from the model's own checked figures. Every
tolerance below is 5% or tighter, so a factor of 2 in any value fails, and each test also checks
a sign (inductive below resonance, positive resistance).
"""

import math

import numpy as np
import pytest

from conftest import COIL
from diatank import sim

K_BOLTZMANN = 1.380649e-23

# The table, -25 / 0 / 25 / 200 C
TABLE_T = [-25.0, 0.0, 25.0, 200.0]
TABLE_LS = [1.94e-9, 1.94e-9, 1.99e-9, 2.39e-9]
TABLE_RS = [0.90, 0.93, 1.20, 2.77]

SAVE = "set wr_singlescale\nset wr_vecnames\n"


def run(folder, name, body, temp):
    header = sim.write_kit_header(folder, temp=temp)
    return sim.run_deck(body, folder, name=name, header=header, includes=[COIL])


def test_single_ended_qmax_and_self_resonance(run_dir):
    """25 C, N grounded, CT open: Qmax 23.35 (within 1%) near 3.6 GHz, SRF 19.0 GHz (within 3%)."""
    body = """
* single-ended port at P, N grounded, CT open, substrate at ground; 1 A AC into P: Z = v(p)
X1 p 0 ct sp sn 0 coil
I1 0 p dc 0 ac 1
.control
ac lin 2901 1e9 30e9
%swrdata se.txt v(p)
.endc
""" % SAVE
    run(run_dir, "se", body, 25)
    t = sim.read_table(run_dir / "se.txt", ["frequency", "v(p)"])
    f, z = t["frequency"], t["v(p)"]
    assert np.all(z.real > 0)                       # a passive port: positive resistance
    q = z.imag / z.real
    i = int(np.argmax(q))
    a, b, c = np.polyfit(f[i - 1:i + 2] / 1e9, q[i - 1:i + 2], 2)   # vertex of the peak
    qmax, fq = c - b * b / (4 * a), -b / (2 * a) * 1e9
    print("Qmax = %.4f at %.4f GHz" % (qmax, fq / 1e9))
    assert qmax == pytest.approx(23.35, rel=0.01)
    assert fq == pytest.approx(3.64e9, rel=0.05)
    # self-resonance: Im(Z) falls through zero (inductive below, capacitive above)
    up = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    assert len(up) == 1
    k = up[0]
    srf = f[k] - z.imag[k] * (f[k + 1] - f[k]) / (z.imag[k + 1] - z.imag[k])
    print("SRF = %.4f GHz" % (srf / 1e9))
    assert srf == pytest.approx(19.0e9, rel=0.03)


DIFF_BODY = """
* differential port P-N: a floating 1 A AC source; CT reaches ground only through a noiseless
* 1 Gohm (a DC path for the solver, no load at 2.44 GHz); Z = v(p,n)
X1 p n ct sp sn 0 coil
I1 n p dc 0 ac 1
RCT ct 0 1e9 noisy=0
.control
ac lin 1 2.44e9 2.44e9
let zd = v(p,n)
let rp = 1/real(1/zd)
let q = imag(zd)/real(zd)
print rp q
.endc
"""


@pytest.mark.parametrize("temp, rp, q", [(25, 714, 23.0), (125, 520, 15.0), (-25, 903, 29.9)])
def test_differential_rp_at_2g44(run_dir, temp, rp, q):
    """Differential Rp at 2.44 GHz: 714 / 520 / 903 ohm at 25 / 125 / -25 C, within 2%."""
    fig = sim.read_figures(run(run_dir, "diff", DIFF_BODY, temp))
    print("T = %g C: rp = %.2f ohm, q = %.3f" % (temp, fig["rp"], fig["q"]))
    assert fig["rp"] == pytest.approx(rp, rel=0.02)
    assert fig["q"] == pytest.approx(q, rel=0.02)      # positive: inductive at 2.44 GHz


LF_BODY = """
* 1 MHz, far below any resonance: Z = R + j w L
* X1: P-N with CT open (the whole winding); X2: P-CT with N open (one half)
X1 p n ct sp sn 0 coil
I1 n p dc 0 ac 1
RCT ct 0 1e9 noisy=0
X2 p2 n2 ct2 sp2 sn2 0 coil
I2 ct2 p2 dc 0 ac 1
RN2 n2 0 1e9 noisy=0
RC2 ct2 0 1e9 noisy=0
.control
ac lin 1 1e6 1e6
let w = 2*pi*real(frequency)
let r_pn = real(v(p,n))
let l_pn = imag(v(p,n))/w
let r_pct = real(v(p2,ct2))
let l_pct = imag(v(p2,ct2))/w
print r_pn l_pn r_pct l_pct
.endc
"""


@pytest.mark.parametrize("temp", [-25, 0, 25, 125, 200])
def test_split_keeps_total_l_and_rs(run_dir, temp):
    """P-N inductance and resistance equal the table's Ls and Rs, interpolated, within 1%.

    A swapped sign of k gives Ls/3 instead of Ls, a lost half of Rs gives Rs/2: both fail. The
    half P-CT is Ls/3 (Lh, with the -k Lh centre branch) and Rs/2; a swapped centre branch
    gives 2 Ls/3.
    """
    ls = float(np.interp(temp, TABLE_T, TABLE_LS))
    rs = float(np.interp(temp, TABLE_T, TABLE_RS))
    fig = sim.read_figures(run(run_dir, "lf", LF_BODY, temp))
    print("T = %g C: L = %.5g nH (table %.5g), R = %.5g ohm (table %.5g)"
          % (temp, fig["l_pn"] * 1e9, ls * 1e9, fig["r_pn"], rs))
    assert fig["l_pn"] == pytest.approx(ls, rel=0.01, abs=0)
    assert fig["r_pn"] == pytest.approx(rs, rel=0.01)
    assert fig["l_pct"] == pytest.approx(ls / 3, rel=0.01, abs=0)
    assert fig["r_pct"] == pytest.approx(rs / 2, rel=0.01)


def test_coil_resistors_make_thermal_noise(run_dir):
    """.noise at P-N at 10 MHz equals 4kT Re(Z) of the same port within 5% (25 C).

    Nyquist: any passive network at one temperature shows 4kT Re(Z) at a port. A noiseless
    coil gives 0, a doubled or halved noise fails at 5%.
    ngspice turns a resistor whose value expression uses temper (r={...temper...}) into a
    behavioural B-source, which makes no noise; this test fails while coil.spice is written so.
    A resistor of a .model card whose r={...} uses temper keeps its noise and its law.
    """
    body = """
* the differential port of DIFF_BODY at 10 MHz: Re(Z) by .ac, then .noise at v(p,n)
X1 p n ct sp sn 0 coil
I1 n p dc 0 ac 1
RCT ct 0 1e9 noisy=0
.control
ac lin 1 1e7 1e7
let re_z = real(v(p,n))
print re_z
noise v(p,n) I1 lin 1 1e7 1e7
setplot noise1
let f_noise = real(frequency)
let onoise_10meg = onoise_spectrum
print f_noise onoise_10meg
.endc
"""
    fig = sim.read_figures(run(run_dir, "noise", body, 25))
    # in nV^2/Hz, and abs=0: pytest.approx's default 1e-12 absolute tolerance would pass 0 V^2/Hz
    expected = 4 * K_BOLTZMANN * (25 + 273.15) * fig["re_z"] * 1e18
    measured = fig["onoise_10meg"] ** 2 * 1e18
    print("Re(Z) = %.4g ohm; noise %.4g nV^2/Hz, 4kT Re(Z) %.4g nV^2/Hz"
          % (fig["re_z"], measured, expected))
    assert fig["f_noise"] == pytest.approx(1e7, rel=1e-9)
    assert fig["re_z"] > 0
    assert measured == pytest.approx(expected, rel=0.05, abs=0)
