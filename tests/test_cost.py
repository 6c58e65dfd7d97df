"""Known-answer tests of CI's cost report (diatank.cost): sums by bench, unread points named."""

import pytest

from diatank import cost


def write(root, bench, point, text):
    folder = root / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_by_bench_and_names_unread_points(tmp_path):
    write(tmp_path, "pn", "tt", "pn_1mhz_dbc = -120\ntran_us = 0.8\ncpu_s = 300\nngspice_runs = 12\n")
    write(tmp_path, "pn", "ss", "tran_us = 0.5\ncpu_s = 200.5\nngspice_runs = 10\n")
    write(tmp_path, "pm", "tt", "pm_deg = 60\n")                       # no cost lines
    write(tmp_path, "run", "tt", "tran_us = 0.4\ncpu_s = bad\nngspice_runs = 1\n")
    t = cost.costs(tmp_path)
    assert t["pn"]["tran_us"] == pytest.approx(1.3)
    assert t["pn"]["cpu_s"] == pytest.approx(500.5)
    assert t["pn"]["runs"] == 22 and t["pn"]["points"] == 2
    assert t["pm"]["unread"] == ["tt"] and t["pm"]["tran_us"] == 0.0
    assert t["run"]["unread"] == ["tt"]
    lines = cost.report(t)
    assert any("cost pn: 2 points, 1.30 us" in l and "budget 5 us" in l for l in lines)
    assert any("cost pm:" in l and "no cost lines read at 1 points: tt" in l for l in lines)
    assert lines[-1].startswith("cost in all: 1.30 us")


def test_an_empty_folder_fails(tmp_path, capsys):
    assert cost.main(["cost", str(tmp_path)]) == 1
    assert cost.main(["cost"]) == 2
