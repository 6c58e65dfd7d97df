"""Known-answer tests of the device reduction of extracted netlists (layout/reduce.py)."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

EXTRACTED = """* blk, extracted by Magic
.subckt blk A B G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.5u pre_layout=0
X3 A n1 VSS rppd l=10u w=0.5u
X4 n1 n2 VSS rppd l=10u w=0.5u
X5 B n2 VSS rppd l=20u w=0.5u
X6 B VSS cap_cmim l=10u w=10u
Cw0 n1 VSS 2e-15
Cw1 n2 G 4e-15
Cw2 n1 n2 1e-15
Cw3 A VSS 1e-15
Cw4 VSS A 3e-15
Rfloat0 n1 0 1e15
Rfloat1 fl 0 1e15
.ends blk
"""


def devices(out):
    return [l.split() for l in out.splitlines() if l[:1] == "X"]


def caps(out):
    return {tuple(sorted(l.split()[1:3])): float(l.split()[3]) for l in out.splitlines()
            if l.startswith("Cw")}


def test_fingers_of_one_device_merge_with_their_sums():
    out = reduce.reduce_netlist(EXTRACTED)
    mos = [d for d in devices(out) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 2                       # l = 0.13u (two fingers) and l = 0.5u (one)
    two = next(d for d in mos if "l=0.13u" in d)
    p = dict(t.split("=") for t in two[6:])
    assert (two[1], two[3]) == ("A", "VSS")
    assert reduce.value(p["w"]) == pytest.approx(10e-6)
    assert p["ng"] == "2"
    # the drain side of each finger adds to the merged device's drain, whichever way round
    assert reduce.value(p["ad"]) == pytest.approx(1.9e-12)
    assert reduce.value(p["as"]) == pytest.approx(1.0e-12)
    assert reduce.value(p["pd"]) == pytest.approx(10.76e-6)


def test_a_series_chain_merges_and_its_inner_capacitors_move_to_its_ends():
    out = reduce.reduce_netlist(EXTRACTED)
    res = [d for d in devices(out) if d[4] == "rppd"]
    assert len(res) == 1
    assert sorted(res[0][1:3]) == ["A", "B"]
    assert reduce.value(res[0][5].split("=")[1]) == pytest.approx(40e-6)
    c = caps(out)
    # n1 to VSS (2 fF) and n2 to G (4 fF) split half to each end; n1 to n2 (1 fF) lands across
    # the chain, A to B; the two A-VSS capacitors sum with n1's share
    assert c[("A", "VSS")] == pytest.approx(1e-15 + 3e-15 + 1e-15)
    assert c[("B", "VSS")] == pytest.approx(1e-15)
    assert c[("A", "G")] == pytest.approx(2e-15)
    assert c[("B", "G")] == pytest.approx(2e-15)
    assert c[("A", "B")] == pytest.approx(0.5e-15)
    total_in = 2e-15 + 4e-15 + 1e-15 + 1e-15 + 3e-15
    assert sum(c.values()) == pytest.approx(total_in - 0.5e-15)   # n1-n2's A-A and B-B shares


def test_other_devices_and_floating_nets_stay():
    out = reduce.reduce_netlist(EXTRACTED)
    assert any(d[3] == "cap_cmim" for d in devices(out))
    assert "Rfloat1 fl 0 1e15" in out
    assert "Rfloat0" not in out                # its net went inside the chain
    assert out.rstrip().endswith(".ends blk")


def test_a_port_is_never_inside_a_chain():
    text = EXTRACTED.replace(".subckt blk A B G VSS", ".subckt blk A B G VSS n1")
    res = [d for d in devices(reduce.reduce_netlist(text)) if d[4] == "rppd"]
    assert len(res) == 2


def test_an_unreadable_line_fails():
    with pytest.raises(ValueError):
        reduce.reduce_netlist(EXTRACTED.replace("Cw0 n1 VSS 2e-15", "Cw0 n1 VSS 2e-15 extra"))
    with pytest.raises(ValueError):
        reduce.reduce_netlist("* nothing\n")


def test_a_floating_conductor_becomes_the_series_capacitance_between_its_neighbours():
    text = EXTRACTED.replace("Rfloat1 fl 0 1e15", "Cw5 fl A 2e-15\nCw6 fl G 6e-15\nCw7 fl VSS 2e-15\n"
                             "Rfloat1 fl 0 1e15")
    out = reduce.reduce_netlist(text)
    c = caps(out)
    assert not any("fl" in l.split() for l in out.splitlines())
    # star-mesh over 10 fF in all: A-G 2 x 6 / 10, A-VSS 2 x 2 / 10, G-VSS 6 x 2 / 10
    assert c[("A", "G")] == pytest.approx(2e-15 + 1.2e-15)
    assert c[("A", "VSS")] == pytest.approx(5e-15 + 0.4e-15)
    assert c[("G", "VSS")] == pytest.approx(1.2e-15)
