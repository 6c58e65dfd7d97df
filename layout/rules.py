"""The project's own check of two kit rules on the drawn GDS, which the kit's KLayout deck as
signoff runs it leaves out (its latch-up and wide-metal rules sit outside the precheck set):

  LU.b       every part of an N+ area outside an N-well lies within 20 um of a substrate tie
             (a contacted P+ area outside an N-well)
  M1.e       Metal1: 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um
  Mx.e       Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um over a run above 1 um
  M1.f/Mx.f  Metal1 to Metal5: 0.6 um where the line's width and the run both pass 10 um
  TM2.bR     TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um

    python3 layout/rules.py build/layout/core.gds [more.gds ...]

Prints one line a rule and file, `rules: FILE RULE met`, or `rules: FILE RULE violated N times
at` the first places, and exits 1 on any violation, or on a file that can't be read or holds no
drawn shape.

How each is measured, in the rules' own words:
- an N+ area is Activ not under pSD; outside a well means outside NWell. The ties are Activ
  under pSD outside NWell that hold a Cont. The check grows the ties by 20 um (KLayout's
  sizing, whose corners follow the circle to within 3%) and reports what N+ is left outside.
- a line wider than W is what survives shrinking the merged metal by W/2 and growing it back
  (an opening). A violation is an edge of such a wide part (where it is the metal's own edge)
  and an edge of any metal closer than S, facing each other (projection metrics) over a run
  longer than R: the run is the wide part's, not that of a narrow line merged with it.
"""

import sys

import klayout.db as db

UM = 1000                     # database units a micrometre (GDS at 1 nm)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

LU_B_UM = 20.0

# (rule, layer, spacing S, width above W, run above R), all in um
METAL_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
] + [
    (f"Mx.{r}", name, layer, s, w, run)
    for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
                        ("Metal5", (67, 0)))
    for r, s, w, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def places(items, n=3):
    out = []
    for box in items[:n]:
        c = box.center()
        out.append(f"({c.x / UM:g}, {c.y / UM:g})")
    return ", ".join(out) + (f" and {len(items) - n} more" if len(items) > n else "")


def lu_b(layout, top):
    """N+ outside the wells that lies more than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    far = nplus - ties.sized(int(LU_B_UM * UM))
    return [p.bbox() for p in far.each()]


def wide_spacing(layout, top, layer, space, width, run):
    """Edge pairs closer than `space` over a run above `run`, one edge bounding a part of the
    metal wider than `width`."""
    metal = region(layout, top, layer)
    half = int(round(width * UM / 2))
    # strictly wider than W: a line of exactly W vanishes when shrunk by W/2 + 1 dbu
    wide = metal.sized(-(half + 1)).sized(half + 1) & metal
    if wide.is_empty():
        return []
    # the wide part's own boundary (where it is the metal's edge), so that the run counted is
    # the wide line's, not that of a narrow line it merges with
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), int(round(space * UM)), False,
                                        db.Metrics.Projection, None, int(round(run * UM)) + 1,
                                        None)
    return [pair.bbox() for pair in pairs.each()]


def check(path):
    """[(rule, [boxes])] for one GDS file; raises SystemExit when it can't be judged."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise SystemExit(f"rules: {path} can't be read: {exc}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        raise SystemExit(f"rules: {path} holds no drawn shape")
    if abs(layout.dbu - 1.0 / UM) > 1e-12:
        raise SystemExit(f"rules: {path} has a database unit of {layout.dbu} um, not 0.001")
    found = [("LU.b", lu_b(layout, top))]
    for rule, name, layer, space, width, run in METAL_RULES:
        found.append((f"{rule} ({name})", wide_spacing(layout, top, layer, space, width, run)))
    return found


def main(paths):
    if not paths:
        raise SystemExit("usage: rules.py FILE.gds [FILE.gds ...]")
    bad = 0
    for path in paths:
        for rule, boxes in check(path):
            if boxes:
                print(f"rules: {path} {rule} violated {len(boxes)} times at {places(boxes)}")
            else:
                print(f"rules: {path} {rule} met")
            bad += len(boxes)
    print(f"rules: {bad} violations in {len(paths)} files")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
