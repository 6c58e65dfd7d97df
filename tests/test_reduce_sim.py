"""The reduced drawn blocks simulate as Magic's extraction does (layout/reduce.py, by simulation).

Every bench of the whole VCO reads core and band as layout/reduce.py's reduction of Magic's
extraction (`make views`), so the reduction must be the same circuit, not only the same text.
Here the tank alone (the coil's macro model at 25 C, the drawn core and band, tt devices and
passives) is solved twice by .op and .ac, once with the extraction as Magic wrote it (every
finger its own device) and once with reduce.py's reduction of that same file, and the
small-signal parallel resonance across TP-TN is compared at the top of the range (band 0,
VTUNE 1.0 V), the middle (band 4, 0.6 V) and the bottom (band 7, 0.2 V). The two must agree
within 0.1%; the reduction that merged fingers into one ng=N device and chains whole read +2.84%
at band 0. So that the two cannot agree on a tank whose bank did not switch, the extraction's
resonance must also lie within 1% of the drawn tank's own at that point (2.871, 2.461 and
2.181 GHz on the drawn blocks of c5ba1f2): one band bit wrong moves it by 2.4% or more (bit 0 at
band 7, the smallest step; the tune bench's band ends). A change to the drawn tank moves these.

Bench fixtures, not the IP: the centre tap is fed by an ideal 1.8 mA DC current source (the
tail's settled current at typical), BAND, EN, FAST and VTUNE by ideal voltage sources, and a
1 A AC current across TP-TN gives y = 1 / v(tp, tn). Needs `make views` (build/extracted/), as
`make test` runs it first; a missing extraction fails.
"""

import importlib.util

import numpy as np
import pytest

from conftest import COIL, ROOT
from diatank import sim
from diatank.loopgain import resonance

spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

EXTRACTED = ROOT / "build" / "extracted"
BLOCKS = ("core", "band")
TOLERANCE = 1e-3            # relative: 0.1%
# (band code, VTUNE in V, the extraction's resonance in Hz): the tank's range at tt 25 C, top,
# middle and bottom, on the drawn blocks of c5ba1f2
POINTS = [(0, 1.0, 2.871e9), (4, 0.6, 2.461e9), (7, 0.2, 2.181e9)]
WINDOW = 0.01               # relative, about the drawn tank's own resonance

BODY = """
* the tank alone: coil, drawn core, drawn band; fixtures as in the module's docstring
Xcoil tp tn ct sp sn 0 coil
Xcore tp tn 0 core
Xband tp tn b2 b1 b0 vt vdd 0 fast en band
Vdd vdd 0 1.2
Ict vdd ct dc 1.8m
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Vvt vt 0 {vtune}
Ven en 0 1.2
Vfast fast 0 0
Iin tn tp dc 0 ac 1
.control
op
let vcm = (v(tp) + v(tn)) / 2
let vdm = v(tp) - v(tn)
print vcm vdm
ac lin 1601 1.8e9 3.4e9
let y = 1 / v(tp,tn)
set wr_singlescale
set wr_vecnames
wrdata res.txt y
.endc
"""


def netlists(folder):
    """{'extraction': path, 'reduced': path} for core and band in one file each."""
    texts = {}
    for block in BLOCKS:
        path = EXTRACTED / f"{block}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run `make views` first")
        texts[block] = path.read_text()
    out = {}
    for view, make in (("extraction", lambda t: t), ("reduced", reduce.reduce_netlist)):
        path = folder / f"{view}.spice"
        path.write_text("".join(make(texts[b]) for b in BLOCKS))
        out[view] = path
    return out


def tank_resonance(folder, netlist, band, vtune):
    bits = {f"b{k}": 1.2 if (band >> k) & 1 else 0.0 for k in range(3)}
    header = sim.write_kit_header(folder, process="tt", res="typ", cap="typ", temp=25,
                                  vdd=1.2)
    log = sim.run_deck(BODY.format(vtune=vtune, **bits), folder, name="tank",
                       header=header, netlist=netlist, includes=[COIL])
    figs = sim.read_figures(log)
    # the cross-coupled pair's symmetric operating point, at the core's VGS
    assert abs(figs["vdm"]) < 1e-3
    assert 0.3 < figs["vcm"] < 0.8
    t = sim.read_table(folder / "res.txt", ["frequency", "y"])
    return resonance(np.real(t["frequency"]), t["y"])


@pytest.mark.parametrize("band, vtune, f_drawn", POINTS)
def test_the_reduced_tank_resonates_where_the_extraction_does(run_dir, band, vtune, f_drawn):
    views = netlists(run_dir)
    f = {}
    for view, netlist in views.items():
        folder = run_dir / view
        f[view] = tank_resonance(folder, netlist, band, vtune)
    err = f["reduced"] / f["extraction"] - 1
    print(f"band {band}, VTUNE {vtune} V, tt 25 C: extraction {f['extraction'] / 1e9:.4f} GHz,"
          f" reduced {f['reduced'] / 1e9:.4f} GHz, {100 * err:+.3f}%")
    assert f["extraction"] == pytest.approx(f_drawn, rel=WINDOW)
    assert abs(err) < TOLERANCE
