"""What CI's simulations of the whole VCO cost, bench by bench, beside the architecture's budget
("After the corners and the layout": microseconds of whole-VCO transient a bench may spend over
all its points in CI).

Every command bench prints tran_us (the transient its decks ran, in microseconds), cpu_s (its
ngspice runs' CPU seconds) and ngspice_runs after its figures (diatank.sim.cost_figures); signoff
keeps each point's output in SPEC/BENCH/POINT/command.log. `python3 -m diatank.cost SPEC` sums
them by bench and prints a line a bench, then the whole. A point whose log holds no cost lines
is counted and named as unread, never as zero. Exits 1 when SPEC holds no point at all.
"""

import re
import sys
from pathlib import Path

# us of whole-VCO transient over all of a bench's points in CI (architecture, "After the
# corners and the layout")
BUDGET_US = {"run": 9, "pn": 5, "tune": 6, "pm": 5, "spur": 10, "model": 5}

_LINE = re.compile(r"^(tran_us|cpu_s|ngspice_runs) = (\S+)\s*$")


def point_cost(log):
    """{tran_us, cpu_s, ngspice_runs} printed in one point's command.log, or None when any is
    missing or unparsed."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = _LINE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                return None
    return found if len(found) == 3 else None


def costs(spec):
    """{bench: dict(points, unread, tran_us, cpu_s, runs)} over SPEC/BENCH/POINT/command.log."""
    out = {}
    for log in sorted(Path(spec).glob("*/*/command.log")):
        bench = log.parent.parent.name
        c = out.setdefault(bench, {"points": 0, "unread": [], "tran_us": 0.0, "cpu_s": 0.0,
                                   "runs": 0})
        c["points"] += 1
        p = point_cost(log)
        if p is None:
            c["unread"].append(log.parent.name)
            continue
        c["tran_us"] += p["tran_us"]
        c["cpu_s"] += p["cpu_s"]
        c["runs"] += int(p["ngspice_runs"])
    return out


def report(table):
    """The printed lines for costs()."""
    lines = []
    total_us = total_cpu = 0.0
    for bench, c in sorted(table.items()):
        budget = BUDGET_US.get(bench)
        lines.append(f"cost {bench}: {c['points']} points, {c['tran_us']:.2f} us of transient"
                     + (f" (budget {budget} us)" if budget is not None else " (no budget)")
                     + f", {c['cpu_s']:.0f} CPU-s, {c['runs']} ngspice runs"
                     + (f"; no cost lines read at {len(c['unread'])} points: "
                        + ", ".join(c["unread"]) if c["unread"] else ""))
        total_us += c["tran_us"]
        total_cpu += c["cpu_s"]
    lines.append(f"cost in all: {total_us:.2f} us of transient (budget "
                 f"{sum(BUDGET_US.values())} us), {total_cpu:.0f} CPU-s")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m diatank.cost SPEC_FOLDER", file=sys.stderr)
        return 2
    table = costs(argv[1])
    if not table:
        print(f"cost: no command.log under {argv[1]}/*/*/", file=sys.stderr)
        return 1
    print("\n".join(report(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
