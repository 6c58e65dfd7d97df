"""Known-answer tests of the logic bench (diatank.logic): the map reader, the two Icarus benches
on the band search's RTL, and their parsers. Runs iverilog and vvp (about a second)."""

import pytest

from diatank import logic
from diatank.logic import LogicError, bench, parse_bench, parse_reset, read_map, reset_test

from conftest import CASES

STANDIN = CASES / "band_map_standin.txt"

# Targets on the made-up stand-in map where a plain binary search ends on a band that can't
# reach them (25 C: 2.31, 2.40, 2.48, 2.57 GHz), the two ends of the range, and a 125 C target
# whose search counts band 0 a fourth time (every trial fell below it).
HARD = [(25, 2.31e9), (25, 2.40e9), (25, 2.48e9), (25, 2.57e9), (25, 2.30e9), (25, 2.60e9),
        (125, 2.53e9), (-25, 2.30e9)]


def write_map(path, fmap, skip=None):
    rows = ["# test map"]
    for (t, b), fs in fmap.items():
        for v, f in zip(logic.VTUNES_V, fs):
            if (t, b, v) != skip:
                rows.append(f"{t} {b} {v} {f:.6e}")
    path.write_text("\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------ the map

def test_standin_map_reads_with_band_0_highest():
    m = read_map(STANDIN)
    assert len(m) == 24
    for t in logic.TEMPS_C:
        assert all(m[(t, b)][0] < m[(t, b)][1] < m[(t, b)][2] for b in range(8))
        assert all(m[(t, b)][1] > m[(t, b + 1)][1] for b in range(7))
    assert m[(25, 0)][2] == pytest.approx(2.88e9, rel=1e-5)
    assert m[(25, 7)][0] == pytest.approx(2.13e9, rel=1e-5)


def test_map_missing_point_garbled_or_doubled_fails(tmp_path):
    m = read_map(STANDIN)
    with pytest.raises(LogicError, match="band 3 at 125 C"):
        read_map(write_map(tmp_path / "a.txt", m, skip=(125, 3, 0.6)))
    bad = tmp_path / "b.txt"
    bad.write_text(STANDIN.read_text() + "25 3 0.6 fast\n")
    with pytest.raises(LogicError, match="not `temp_c"):
        read_map(bad)
    bad.write_text(STANDIN.read_text() + "25 3 0.6 2.4e9\n")
    with pytest.raises(LogicError, match="twice"):
        read_map(bad)
    with pytest.raises(LogicError, match="can't read"):
        read_map(tmp_path / "none.txt")


# ------------------------------------------------------------ the benches on the RTL

def test_standin_map_gives_no_failure(run_dir):
    assert bench(run_dir, read_map(STANDIN), HARD) == 0


def test_target_outside_every_band_fails(run_dir):
    # 3.5 GHz above band 0's top, 1.9 GHz below band 7's bottom, 2.40 GHz inside
    targets = [(25, 3.5e9), (25, 2.40e9), (125, 1.9e9)]
    assert bench(run_dir, read_map(STANDIN), targets) == 2


def test_band_that_cannot_reach_fails(run_dir):
    # band 3 at 25 C pulled to a 1 MHz range about its mid: a target 20 MHz above its mid,
    # between band 3's and band 2's mids and nearer band 3's, now lies outside it
    m = read_map(STANDIN)
    lo, mid, hi = m[(25, 3)]
    m[(25, 3)] = (mid - 0.5e6, mid, mid + 0.5e6)
    f = round((mid + 20e6) / 1e6) * 1e6
    assert m[(25, 2)][1] - f > f - mid           # band 3 is the nearer at VTUNE mid
    assert bench(run_dir, m, [(25, f), (25, 2.60e9)]) == 1


def test_reset_test_of_the_rtl_reads_no_unknown(run_dir):
    assert reset_test(run_dir) == 0


def test_missing_iverilog_fails(run_dir, monkeypatch):
    monkeypatch.setenv("PATH", str(run_dir))
    with pytest.raises(LogicError, match="not on PATH"):
        reset_test(run_dir)


def test_main_refuses_without_the_map(run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.delenv("DIATANK_MODEL_MAP", raising=False)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------ parsers

SEARCH = ("search 25 C 2.400000e+09 Hz target 2400 band 3 range 2.4e+09 2.5e+09 "
          "cycles 4090 count_err 1 {}")
FINISH = "rtl/tb.sv:150: $finish called at 9803800000000 (1fs)"


def test_bench_parser_counts_and_checks_its_summary():
    text = "\n".join([SEARCH.format("pass"), SEARCH.format("FAIL"), SEARCH.format("FAIL"),
                      "searches = 3", "failures = 2", FINISH])
    assert parse_bench(text, 3) == 2
    with pytest.raises(LogicError):                              # summary disagrees
        parse_bench(text.replace("failures = 2", "failures = 1"), 3)
    with pytest.raises(LogicError):                              # a target's line missing
        parse_bench(text, 4)
    with pytest.raises(LogicError, match="unread line"):        # the bench's own error
        parse_bench("error: search 0 did not end within 20000 cycles\n" + text, 3)
    with pytest.raises(LogicError):                              # no summary
        parse_bench(SEARCH.format("pass"), 1)


def test_reset_parser_counts_x_and_z_bits():
    text = "\n".join(["sample 1.500 100 0 0 0", "sample 2.000 1x0 0 z 0",
                      "sample 3.000 xxx x x x", "samples = 3", FINISH])
    assert parse_reset(text) == 8
    assert parse_reset(text.replace("1x0 0 z", "100 0 0")) == 6
    with pytest.raises(LogicError):                              # count disagrees
        parse_reset(text.replace("samples = 3", "samples = 4"))
    with pytest.raises(LogicError, match="unread line"):        # a garbled sample
        parse_reset(text.replace("sample 3.000 xxx", "sample 3.000 xx"))
    with pytest.raises(LogicError):                              # no samples at all
        parse_reset("samples = 0\n")
