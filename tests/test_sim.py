"""Known-answer and failure tests of diatank.sim, the package's one way to run a deck."""

import math

import numpy as np
import pytest

from conftest import CASES
from diatank import sim

RC_BODY = """
* 1 kohm / 1 pF low-pass: -3 dB at 1/(2 pi R C) = 159.155 MHz, phase -45 degrees there
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
ac dec 200 1e6 1e10
set wr_singlescale
set wr_vecnames
wrdata rc.txt vm(out) vp(out) v(out)
meas ac f3db when vm(out)=0.70710678 fall=1
.endc
"""


@pytest.fixture(scope="module")
def rc_run(module_run_dir):
    header = sim.write_kit_header(module_run_dir)
    log = sim.run_deck(RC_BODY, module_run_dir, name="rc", header=header)
    return module_run_dir, log


def test_rc_corner_frequency_known_answer(rc_run):
    folder, log = rc_run
    t = sim.read_table(folder / "rc.txt", ["frequency", "vm(out)", "vp(out)", "v(out)"])
    f, mag, phase = t["frequency"], t["vm(out)"], t["vp(out)"]
    # first fall through 1/sqrt(2), interpolated on log frequency
    i = int(np.argmax(mag < 1 / math.sqrt(2)))
    assert i > 0
    x = np.log(f[i - 1:i + 1])
    y = mag[i - 1:i + 1] - 1 / math.sqrt(2)
    fc = math.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
    expected = 1 / (2 * math.pi * 1e3 * 1e-12)             # 159.155 MHz
    # 1% catches a factor of 2 in R or C (or a 2 pi slip) many times over
    assert fc == pytest.approx(expected, rel=0.01)
    # a swapped sign: a low-pass lags, -45 degrees at fc
    assert math.degrees(np.interp(math.log(fc), np.log(f), phase)) == pytest.approx(-45, abs=1)
    # the complex column pair comes back as one complex vector, equal to magnitude and phase
    z = t["v(out)"]
    assert np.iscomplexobj(z)
    assert np.allclose(np.abs(z), mag, rtol=1e-6)
    assert np.allclose(np.angle(z), phase, atol=1e-6)
    # the same figure from meas, read back by read_figures
    assert sim.read_figures(log)["f3db"] == pytest.approx(expected, rel=0.01)


def test_run_folder_holds_one_thread_spiceinit(rc_run):
    folder, _ = rc_run
    init = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert sum(line.startswith("osdi ") for line in init) == 3


def test_missing_requested_name_raises(rc_run):
    folder, _ = rc_run
    with pytest.raises(sim.SimError, match="no column"):
        sim.read_table(folder / "rc.txt", ["frequency", "vm(nosuch)"])


def test_syntax_error_raises(run_dir):
    body = "V1 in 0 dc 1\nR1 in out 1k\nQ1 out in\n.control\nop\nprint v(out)\n.endc\n"
    with pytest.raises(sim.SimError):
        sim.run_deck(body, run_dir, name="syntax")


def test_failed_measure_raises(run_dir):
    body = ("V1 in 0 dc 0 ac 1\nR1 in out 1k\nC1 out 0 1p\n.control\nac dec 10 1e6 1e9\n"
            "meas ac never when vm(out)=5\n.endc\n")
    with pytest.raises(sim.SimError, match="(?i)meas|error"):
        sim.run_deck(body, run_dir, name="badmeas")


def test_missing_ngspice_raises(run_dir, monkeypatch):
    monkeypatch.setenv("PATH", str(run_dir))
    with pytest.raises(sim.SimError, match="ngspice"):
        sim.run_deck("R1 a 0 1k\n.op\n", run_dir, name="nongspice")


def test_missing_table_raises(run_dir):
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_table(run_dir / "absent.txt", ["frequency"])


def test_empty_table_raises(run_dir):
    (run_dir / "empty.txt").write_text("")
    with pytest.raises(sim.SimError, match="empty"):
        sim.read_table(run_dir / "empty.txt", ["frequency"])


@pytest.mark.parametrize("case, message", [
    ("sim_garbled_nonnumeric.txt", "non-numeric"),   # "-6.9e-O3": a letter O for a zero
    ("sim_garbled_short_row.txt", "fields"),         # a row one field short
    ("sim_garbled_one_row.txt", "at least 2"),       # a single data row
])
def test_garbled_table_raises(case, message):
    with pytest.raises(sim.SimError, match=message):
        sim.read_table(CASES / case, ["frequency", "vm(out)"])


def test_read_figures_known_answer():
    fig = sim.read_figures(CASES / "sim_figures.log")
    assert fig == {"f3db": 1.591562e8, "vmx": 9.999803e-1, "vavg": -2.5e-1,
                   "fc": 1.59158e8, "vm(out)[3]": 9.999214e-1}


@pytest.mark.parametrize("case", ["sim_figures_failed.log", "sim_figures_complex.log"])
def test_read_figures_unparseable_raises(case):
    with pytest.raises(sim.SimError, match="no valid number"):
        sim.read_figures(CASES / case)


def test_read_figures_missing_log_raises(run_dir):
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_figures(run_dir / "absent.log")


@pytest.mark.parametrize("line", [
    "Error on line 5 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node x",
    "could not find a valid modelname",
    "Error: no such vector v(x)",
    " meas tran t1 when v(out)=5 failed!",
    "t1 = failed",
    "Warning: Model issue: model sg13_lv_nmos not found",
])
def test_failure_lines_are_caught(line):
    assert sim.failure_line("Circuit: * deck\n" + line + "\n") == line.strip()


def test_clean_log_has_no_failure_line():
    assert sim.failure_line((CASES / "sim_figures.log").read_text()) is None


def test_kit_header_rejects_unknown_corners():
    for bad in ({"process": "typ"}, {"res": "tt"}, {"cap": "worst"}):
        with pytest.raises(ValueError):
            sim.kit_header(**bad)
    text = sim.kit_header("ss", "wcs", "bcs", temp=125, vdd=1.08)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_bcs" in text and ".temp 125.0" in text and "vdd=1.08" in text


def test_missing_osdi_raises(run_dir, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(run_dir / "nopdk"))
    with pytest.raises(sim.SimError, match="OSDI"):
        sim.spiceinit_text()


def test_joined_lines_joins_continuations_only():
    from diatank.sim import joined_lines
    text = ".param a=1\n+ b=2\n+c=3\nR1 1 2 1k\n+ m=1\n* note\n"
    assert joined_lines(text) == [".param a=1  b=2 c=3", "R1 1 2 1k  m=1", "* note"]
    assert joined_lines("+ orphan\nx") == ["+ orphan", "x"]
