"""The kit's rppd makes thermal noise: its .noise density equals sqrt(4kTR) of its own resistance.

The phase-noise estimate relies on .noise seeing the rppd resistors of the tail filter and the
bias networks; an OSDI resistor that were silent would make the estimate optimistic. Checked at
the kit's typical corner, 27 C, w=1u l=10u (about 2.6 kohm). A silent resistor gives 0, a doubled
noise power is 41% off in density: 5% catches both.
"""

import math

import pytest

from diatank import sim

K_BOLTZMANN = 1.380649e-23


def test_rppd_thermal_noise(run_dir):
    body = """
* rppd between A and ground (body at ground); a 1 A AC current source into A: Z = v(a)
XR1 a 0 0 rppd w=1u l=10u m=1 b=0
I1 0 a dc 0 ac 1
.control
ac lin 1 1e6 1e6
let r_ac = real(v(a))
let x_ac = imag(v(a))
print r_ac x_ac
noise v(a) I1 lin 1 1e6 1e6
setplot noise1
let f_noise = real(frequency)
let vn_1meg = onoise_spectrum
print f_noise vn_1meg
.endc
"""
    header = sim.write_kit_header(run_dir, process="tt", res="typ", cap="typ", temp=27)
    fig = sim.read_figures(sim.run_deck(body, run_dir, name="rppd_noise", header=header))
    r = fig["r_ac"]
    # nV/rtHz, compared with abs=0 (pytest.approx's default absolute tolerance is 1e-12)
    expected = math.sqrt(4 * K_BOLTZMANN * (27 + 273.15) * r) * 1e9
    measured = fig["vn_1meg"] * 1e9
    print("rppd w=1u l=10u, 27 C: R = %.1f ohm; noise %.3f nV/rtHz, sqrt(4kTR) %.3f nV/rtHz"
          % (r, measured, expected))
    assert fig["f_noise"] == pytest.approx(1e6, rel=1e-9)
    # its own resistance is the kit's: 260 ohm/square x 10 squares plus the heads
    assert 2400 < r < 2900
    assert abs(fig["x_ac"]) < 1e-3 * r          # resistive at 1 MHz
    assert measured == pytest.approx(expected, rel=0.05, abs=0)
