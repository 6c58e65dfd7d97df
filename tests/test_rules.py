"""Known-answer tests of the project's own layout rule check (layout/rules.py): small drawn
cases, one that passes and one that fails for each rule, and the loud failures."""

import importlib.util
import pathlib

import klayout.db as db
import pytest


ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

UM = 1000


def gds(tmp_path, shapes, name="case"):
    """Writes a GDS with one top cell holding `shapes`: [((layer, datatype), x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(
            db.Box(int(x1 * UM), int(y1 * UM), int(x2 * UM), int(y2 * UM)))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def counts(path):
    """Violations a rule, summed over the layers it covers (Mx.e over Metal2 to Metal5)."""
    out = {}
    for rule, boxes in rules.check(path):
        key = rule.split(" ")[0]
        out[key] = out.get(key, 0) + len(boxes)
    return out


ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


def tie(x, y):
    """A contacted substrate tie, 1 um square, lower left at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


# ---------------------------------------------------------------- LU.b

def test_lu_b_passes_n_plus_within_20_um_of_a_tie(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(15, 0))
    assert counts(path)["LU.b"] == 0


def test_lu_b_fails_n_plus_25_um_from_the_nearest_tie(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(27, 0))
    assert counts(path)["LU.b"] == 1


def test_lu_b_fails_the_far_part_of_a_long_n_plus_area(tmp_path):
    # one end 2 um from the tie, the other 38 um: every part must be within 20 um
    path = gds(tmp_path, [(ACTIV, 0, 0, 40, 1)] + tie(-3, 0))
    assert counts(path)["LU.b"] == 1


def test_lu_b_ignores_n_plus_inside_a_well_and_an_uncontacted_tie_is_none(tmp_path):
    in_well = [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)]
    assert counts(gds(tmp_path, in_well + tie(40, 0), "well"))["LU.b"] == 0
    no_cont = [(ACTIV, 0, 0, 2, 2), (ACTIV, 5, 0, 6, 1), (PSD, 4.8, -0.2, 6.2, 1.2)]
    assert counts(gds(tmp_path, no_cont, "nocont"))["LU.b"] == 1


# ---------------------------------------------------------------- wide-metal spacing

def pair(layer, width, space, run, narrow=0.2):
    """A line `width` wide and a narrow line beside it at `space`, facing over `run` um."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + narrow, run)]


@pytest.mark.parametrize("rule, layer, width, ok, bad, run", [
    ("M1.e", (8, 0), 0.5, 0.22, 0.20, 5.0),
    ("Mx.e", (10, 0), 0.5, 0.24, 0.22, 5.0),
    ("Mx.e", (67, 0), 0.5, 0.24, 0.22, 5.0),
    ("M1.f", (8, 0), 12.0, 0.60, 0.50, 12.0),
    ("Mx.f", (30, 0), 12.0, 0.60, 0.50, 12.0),
    ("TM2.bR", (134, 0), 6.0, 5.0, 4.5, 60.0),
])
def test_wide_metal_spacing_passes_at_the_rule_and_fails_below_it(tmp_path, rule, layer, width,
                                                                 ok, bad, run):
    narrow = 2.0 if rule == "TM2.bR" else 0.2
    assert counts(gds(tmp_path, pair(layer, width, ok, run, narrow), "ok"))[rule] == 0
    assert counts(gds(tmp_path, pair(layer, width, bad, run, narrow), "bad"))[rule] == 1


def test_wide_metal_rule_needs_the_width_and_the_run(tmp_path):
    # two 0.3 um lines (not wider than 0.3) at 0.20 um: no M1.e
    assert counts(gds(tmp_path, pair((8, 0), 0.3, 0.20, 5.0, 0.3), "narrow"))["M1.e"] == 0
    # a wide line facing a 0.9 um stub at 0.20 um: the run is not above 1 um
    assert counts(gds(tmp_path, pair((8, 0), 0.5, 0.20, 0.9), "short"))["M1.e"] == 0


# ---------------------------------------------------------------- loud failures

def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        rules.check(str(tmp_path / "missing.gds"))
    with pytest.raises(SystemExit):
        rules.check(gds(tmp_path, [], "empty"))


def test_main_exits_1_on_a_violation_and_0_on_a_clean_file(tmp_path, capsys):
    clean = gds(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(10, 0), "clean")
    dirty = gds(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(30, 0), "dirty")
    assert rules.main([clean]) == 0
    assert rules.main([clean, dirty]) == 1
    out = capsys.readouterr().out
    assert "LU.b met" in out and "LU.b violated 1 times" in out


def test_wide_metal_run_is_the_wide_parts_own(tmp_path):
    # a 0.16 um line with a pad merged on top, a narrow strip 0.185 um below the line over 11 um:
    # the pad is wide, but it faces the strip over only its own width. Seen on the band's layout
    # (a generator's guard-ring line and gate strip, a 0.8 um pad on the ring)
    line = [((8, 0), 0, 0, 11, 0.16)]
    strip = [((8, 0), 0, -0.385, 11, -0.185)]
    short = line + strip + [((8, 0), 5, 0, 5.8, 0.8)]
    assert counts(gds(tmp_path, short, "short_pad"))["M1.e"] == 0
    long = line + strip + [((8, 0), 5, 0, 6.5, 0.8)]
    assert counts(gds(tmp_path, long, "long_pad"))["M1.e"] == 1
