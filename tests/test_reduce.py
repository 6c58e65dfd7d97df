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
X1 VSS G A VSS sg13_lv_nmos ad=0.5p pd=3u as=1.05p ps=5.62u w=5u l=0.13u pre_layout=0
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


def mos_params(line):
    return dict(t.split("=") for t in line[6:])


def test_fingers_of_one_device_become_m_copies_of_the_mean_finger():
    out = reduce.reduce_netlist(EXTRACTED)
    mos = [d for d in devices(out) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 2                       # l = 0.13u (two fingers) and l = 0.5u (one)
    two = next(d for d in mos if "l=0.13u" in d)
    p = mos_params(two)
    assert (two[1], two[3]) == ("A", "VSS")
    assert reduce.value(p["w"]) == pytest.approx(5e-6)        # one finger's width
    assert (p["ng"], p["m"]) == ("1", "2")
    # each side's mean over the fingers, whichever way round each finger was written: A is
    # X0's drain (0.95p, 5.38u) and X1's source (1.05p, 5.62u)
    assert reduce.value(p["ad"]) == pytest.approx(1.0e-12)
    assert reduce.value(p["pd"]) == pytest.approx(5.5e-6)
    assert reduce.value(p["as"]) == pytest.approx(0.5e-12)
    assert reduce.value(p["ps"]) == pytest.approx(3e-6)


def test_a_finger_written_with_as_0_takes_the_kits_areas():
    # the kit ignores ad when as is 0 and gives one finger w z1 on each side (z1 = 0.34 um) and
    # perimeters 2 (w + z1): for 5 um, 1.7p and 10.68u, whatever ad the line says
    text = EXTRACTED.replace("as=0.5p ps=3u w=5u l=0.5u", "as=0 ps=0 w=5u l=0.5u")
    text = text.replace("X2 A G VSS", "X2 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p "
                        "ps=3u w=5u l=0.5u pre_layout=0\nX7 A G VSS")
    mos = [d for d in devices(reduce.reduce_netlist(text)) if "l=0.5u" in d]
    assert len(mos) == 1
    p = mos_params(mos[0])
    assert p["m"] == "2"
    assert reduce.value(p["ad"]) == pytest.approx((0.95e-12 + 1.7e-12) / 2)
    assert reduce.value(p["as"]) == pytest.approx((0.5e-12 + 1.7e-12) / 2)
    assert reduce.value(p["pd"]) == pytest.approx((5.38e-6 + 10.68e-6) / 2)
    assert reduce.value(p["ps"]) == pytest.approx((3e-6 + 10.68e-6) / 2)


def test_fingers_of_other_widths_or_a_device_of_several_fingers_stay_apart():
    text = EXTRACTED.replace("as=1.05p ps=5.62u w=5u", "as=1.05p ps=5.62u w=4u")
    widths = sorted(mos_params(d)["w"] for d in devices(reduce.reduce_netlist(text))
                    if "l=0.13u" in d)
    assert widths == ["4e-06", "5e-06"]
    line = "X1 VSS G A VSS sg13_lv_nmos ad=0.5p pd=3u as=1.05p ps=5.62u w=10u l=0.13u ng=2"
    text = EXTRACTED.replace("X1 VSS G A VSS sg13_lv_nmos ad=0.5p pd=3u as=1.05p ps=5.62u "
                             "w=5u l=0.13u pre_layout=0", line)
    assert line in reduce.reduce_netlist(text).splitlines()


def resistors(out):
    return sorted((sorted(d[1:3]), reduce.value(d[5].split("=")[1]))
                  for d in devices(out) if d[4] == "rppd")


def test_a_chain_between_quiet_ends_merges_and_its_joints_capacitors_move_to_its_ends():
    out = reduce.reduce_netlist(EXTRACTED, quiet=("A", "B"))
    assert resistors(out) == [(["A", "B"], pytest.approx(40e-6))]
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


def test_a_chain_keeps_its_end_segment_and_joint_where_the_end_is_not_quiet():
    # A is not quiet: X3 and its joint n1 stay; X4 and X5 merge from n1 to B, and n2's
    # capacitors move to n1 and B
    out = reduce.reduce_netlist(EXTRACTED, quiet=("B",))
    assert resistors(out) == [(["A", "n1"], pytest.approx(10e-6)),
                              (["B", "n1"], pytest.approx(30e-6))]
    c = caps(out)
    assert c[("VSS", "n1")] == pytest.approx(2e-15)           # n1's own, kept on n1
    assert c[("G", "n1")] == pytest.approx(2e-15)
    assert c[("B", "G")] == pytest.approx(2e-15)
    assert c[("B", "n1")] == pytest.approx(0.5e-15)
    # with no end quiet, a chain of three is its three segments, every joint kept
    out = reduce.reduce_netlist(EXTRACTED, quiet=())
    assert len(resistors(out)) == 3
    assert caps(out)[("VSS", "n1")] == pytest.approx(2e-15)
    assert caps(out)[("G", "n2")] == pytest.approx(4e-15)


def test_a_quiet_net_that_the_block_lacks_fails():
    with pytest.raises(ValueError, match="nowhere"):
        reduce.reduce_netlist(EXTRACTED, quiet=("A", "nowhere"))


def test_other_devices_and_floating_nets_stay():
    out = reduce.reduce_netlist(EXTRACTED, quiet=("A", "B"))
    assert any(d[3] == "cap_cmim" for d in devices(out))
    assert "Rfloat1 fl 0 1e15" in out
    assert "Rfloat0" not in out                # its net went inside the chain
    assert out.rstrip().endswith(".ends blk")


def test_a_port_is_never_inside_a_chain():
    text = EXTRACTED.replace(".subckt blk A B G VSS", ".subckt blk A B G VSS n1")
    res = [d for d in devices(reduce.reduce_netlist(text, quiet=("A", "B", "n1")))
           if d[4] == "rppd"]
    assert len(res) == 2


def test_an_unreadable_line_fails():
    with pytest.raises(ValueError):
        reduce.reduce_netlist(EXTRACTED.replace("Cw0 n1 VSS 2e-15", "Cw0 n1 VSS 2e-15 extra"))
    with pytest.raises(ValueError):
        reduce.reduce_netlist("* nothing\n")


def test_a_floating_conductor_becomes_the_series_capacitance_between_its_neighbours():
    text = EXTRACTED.replace("Rfloat1 fl 0 1e15", "Cw5 fl A 2e-15\nCw6 fl G 6e-15\nCw7 fl VSS 2e-15\n"
                             "Rfloat1 fl 0 1e15")
    out = reduce.reduce_netlist(text, quiet=("A", "B"))
    c = caps(out)
    assert not any("fl" in l.split() for l in out.splitlines())
    # star-mesh over 10 fF in all: A-G 2 x 6 / 10, A-VSS 2 x 2 / 10, G-VSS 6 x 2 / 10
    assert c[("A", "G")] == pytest.approx(2e-15 + 1.2e-15)
    assert c[("A", "VSS")] == pytest.approx(5e-15 + 0.4e-15)
    assert c[("G", "VSS")] == pytest.approx(1.2e-15)
