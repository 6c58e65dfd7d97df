"""Known answers of the neighbour coupling model (netlist/neighbour.spice), simulated in ngspice.

The victim coil is attached with its P, N and CT grounded (AC ground, as the tank holds them),
its substrate at VSS; the neighbour's DRV carries the generator's EMF, 0.632 V peak (0 dBm
available from 50 ohm), at 2.44 GHz. The expected voltages come from hand_solve() below: the
node equations of the same network written from the coil table's 25 C figures and the
specification's coupling values, solved in numpy. 2% on a complex phasor catches a factor of 2 in
any resistor, a swapped Cox or a sign slip; the 20-28 mV window is the budget's.
"""

import numpy as np
import pytest

from conftest import COIL, NEIGHBOUR
from diatank import sim

F = 2.44e9
EMF = 0.632                       # V peak: 0 dBm available from 50 ohm
# coil at 25 C (table): Ls, Rs, Cs, Cox1, Cox2, Rsub || Csub at each end
LS, RS, CS = 1.99e-9, 1.20, 12.51e-15
COX1, COX2 = 52.7e-15, 50.4e-15
RSUB, CSUB = 736.6, 38.5e-15
RGEN, RGR, R_PER_UM = 50.0, 190.0, 6.0


def hand_solve(dist, emf=EMF, f=F):
    """Node voltages (complex, V peak) of neighbour + grounded victim at f, from the values."""
    w = 2 * np.pi * f
    nodes = ["NP", "NN", "NSP", "NSN", "SP", "SN"]
    ix = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((6, 6), complex)
    i = np.zeros(6, complex)

    def branch(a, b, g):
        for n in (a, b):
            if n is not None:
                y[ix[n], ix[n]] += g
        if a is not None and b is not None:
            y[ix[a], ix[b]] -= g
            y[ix[b], ix[a]] -= g

    branch("NP", None, 1 / RGEN)                  # the generator as its Norton equivalent
    i[ix["NP"]] += emf / RGEN
    # the neighbour's winding P-N: Rs + j w Ls (its CT is open, so the -k Lh centre branch
    # carries nothing and the halves add up to Ls), Cs across
    branch("NP", "NN", 1 / (RS + 1j * w * LS) + 1j * w * CS)
    branch("NP", "NSP", 1j * w * COX1)
    branch("NN", "NSN", 1j * w * COX2)
    for n in ("NSP", "NSN", "SP", "SN"):          # own Rsub || Csub, and the guard-ring leg
        branch(n, None, 1 / RSUB + 1j * w * CSUB + 1 / RGR)
    branch("SP", None, 1j * w * COX1)             # the victim's P and N at AC ground
    branch("SN", None, 1j * w * COX2)
    for a in ("NSP", "NSN"):                      # four Rsubc = 6 ohm/um x dist
        for b in ("SP", "SN"):
            branch(a, b, 1 / (R_PER_UM * dist))
    return dict(zip(nodes, np.linalg.solve(y, i)))


AC_BODY = """
* victim: P, N, CT at ground, substrate at VSS (= 0); neighbour at 45 um, 95 um and by default
XV1 0 0 0 sp1 sn1 0 coil
XN1 sp1 sn1 drv 0 neighbour dist=45
XV2 0 0 0 sp2 sn2 0 coil
XN2 sp2 sn2 drv 0 neighbour dist=95
XV3 0 0 0 sp3 sn3 0 coil
XN3 sp3 sn3 drv 0 neighbour
* the generator's EMF at DRV, 0.632 V peak
VDRV drv 0 dc 0 ac 0.632
.control
* three points about 2.44 GHz (read_table wants 2 rows or more); the middle one is read
ac lin 3 2.42e9 2.46e9
set wr_singlescale
set wr_vecnames
wrdata coupling.txt v(sp1) v(sn1) v(xn1.nsp) v(xn1.nsn) v(sp2) v(sn2) v(sp3) v(sn3)
.endc
"""


@pytest.fixture(scope="module")
def coupling(module_run_dir):
    header = sim.write_kit_header(module_run_dir, temp=25)
    sim.run_deck(AC_BODY, module_run_dir, name="coupling", header=header,
                 includes=[COIL, NEIGHBOUR])
    names = ["v(sp1)", "v(sn1)", "v(xn1.nsp)", "v(xn1.nsn)", "v(sp2)", "v(sn2)", "v(sp3)", "v(sn3)"]
    table = sim.read_table(module_run_dir / "coupling.txt", ["frequency"] + names)
    assert table["frequency"][1] == pytest.approx(F, rel=1e-9)
    return {n: complex(table[n][1]) for n in names}


def test_hand_calculation_lies_in_budget_window():
    v = hand_solve(45)
    assert 20e-3 <= abs(v["SP"]) <= 28e-3 and 20e-3 <= abs(v["SN"]) <= 28e-3


def test_victim_substrate_at_45um(coupling):
    """SP and SN carry 20-28 mV at 45 um, equal to the hand calculation within 2%."""
    hand = hand_solve(45)
    for node, sim_name in (("SP", "v(sp1)"), ("SN", "v(sn1)"),
                           ("NSP", "v(xn1.nsp)"), ("NSN", "v(xn1.nsn)")):
        got, want = coupling[sim_name], hand[node]
        print("%s: %.3f mV (hand %.3f mV)" % (node, abs(got) * 1e3, abs(want) * 1e3))
        assert abs(got - want) <= 0.02 * abs(want)
    for name in ("v(sp1)", "v(sn1)"):
        assert 20e-3 <= abs(coupling[name]) <= 28e-3


def test_injection_is_mostly_common_mode(coupling):
    """The difference SP - SN is under 1% of the common mode (hand: 0.25%)."""
    cm = (coupling["v(sp1)"] + coupling["v(sn1)"]) / 2
    dm = coupling["v(sp1)"] - coupling["v(sn1)"]
    print("common mode %.3f mV, difference %.4f mV" % (abs(cm) * 1e3, abs(dm) * 1e3))
    assert abs(dm) < 0.01 * abs(cm)


def test_coupling_falls_with_distance(coupling):
    """95 um gives less than 45 um, and equals its own hand calculation within 2%."""
    hand = hand_solve(95)
    for node, sim_name in (("SP", "v(sp2)"), ("SN", "v(sn2)")):
        got, want = coupling[sim_name], hand[node]
        print("95 um %s: %.3f mV (hand %.3f mV)" % (node, abs(got) * 1e3, abs(want) * 1e3))
        assert abs(got - want) <= 0.02 * abs(want)
    assert abs(coupling["v(sp2)"]) < 0.85 * abs(coupling["v(sp1)"])
    assert abs(coupling["v(sn2)"]) < 0.85 * abs(coupling["v(sn1)"])


def test_default_distance_is_45um(coupling):
    assert abs(coupling["v(sp3)"] - coupling["v(sp1)"]) <= 1e-6 * abs(coupling["v(sp1)"])
    assert abs(coupling["v(sn3)"] - coupling["v(sn1)"]) <= 1e-6 * abs(coupling["v(sn1)"])


def test_undriven_neighbour_injects_nothing(run_dir):
    """DRV held at 0 V: the victim's substrate nodes stay at 0 (the model holds no source)."""
    body = """
XV 0 0 0 sp sn 0 coil
XN sp sn drv 0 neighbour dist=45
VDRV drv 0 dc 0
.control
tran 5p 2n
let spmax = maximum(abs(v(sp)))
let snmax = maximum(abs(v(sn)))
print spmax snmax
.endc
"""
    header = sim.write_kit_header(run_dir, temp=25)
    fig = sim.read_figures(sim.run_deck(body, run_dir, name="undriven", header=header,
                                        includes=[COIL, NEIGHBOUR]))
    print("undriven: |v(sp)| max %g V, |v(sn)| max %g V" % (fig["spmax"], fig["snmax"]))
    assert fig["spmax"] < 1e-9 and fig["snmax"] < 1e-9
