"""Device reduction of a drawn block's extracted netlist, for the whole VCO's benches.

Magic's extraction (`signoff extract`, build/extracted/BLOCK.spice) lists every finger of a
multi-finger transistor as a device and every straight segment of a long resistor as a
resistor: the band's 24-finger switches and 56-finger varactors, the tail's 100-segment filter
resistor. Simulated so, the whole VCO's transients ran several times slower than on the
schematic. This writes the same circuit with

  - the fingers of one transistor merged: fingers of one model and length between the same
    nets (drain and source either way round) become one device, its w the fingers' sum, ng their
    count, and its junction areas and perimeters the fingers' sums, each on its own side;
  - each chain of series resistor segments merged: segments of one model, width and body joined
    at nets that nothing else but capacitors touches become one resistor, l the sum; a wiring
    capacitor at a chain's inner net moves to the chain's two ends, half to each;
  - every floating conductor (a net that only capacitors touch, such as a metal pad over a
    resistor's head that no via reaches) eliminated: its capacitors C_i to nets n_i become
    C_i C_j / sum(C) between each pair n_i, n_j, which is exact for a network of capacitors
    (the node's charge is zero). Kept, such nets sit on signoff's 1e15 ohm leaks to ground,
    and the whole VCO's run deck at typical took over eight times as long (scratch copies of
    its first 50 ns: 110 s and more against 13.5 s on the schematic; 12.3 s with them gone);
  - parallel wiring capacitors between the same two nets summed into one.

All of Magic's wiring capacitance is kept (a capacitor across one chain's own inner nets
becomes one across the chain and is dropped only where both its ends land on one net).
`signoff help drawn` says that a netlist a configuration names as a cell's `extracted` one must
match the schematic and hold at least half of Magic's capacitance. Of Magic's wiring capacitance
the reduced netlists keep all of the core's, 69% of the band's and 74% of the tail's (sums of
their capacitors on the drawn blocks of bf34bf3): what goes is the floating conductors' own
capacitance to the substrate, which loads no net.

    python3 layout/reduce.py build/extracted/band.spice build/extracted/band.reduced.spice

Generated netlists go to build/ and are never committed."""

import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES = ("rppd", "rhigh", "rsil")


def value(text):
    """A SPICE number with its scale suffix (1.5u, 0.95p, 2meg) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def fmt(x):
    return f"{x:.6g}"


class Device:
    def __init__(self, line):
        tokens = line.split()
        first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        self.name = tokens[0]
        self.model = tokens[first_param - 1]
        self.nodes = tokens[1:first_param - 1]
        self.params = dict(t.split("=", 1) for t in tokens[first_param:])
        self.line = line

    def num(self, key, default=0.0):
        return value(self.params[key]) if key in self.params else default


def parse(text):
    """(header lines, subckt line, ports, devices, caps, others) of a one-subckt netlist."""
    header, devices, caps, others = [], [], [], []
    sub = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            raise ValueError("a continuation line: reduce.py reads one device a line")
        low = line.lower()
        if low.startswith(".subckt"):
            if sub is not None:
                raise ValueError("more than one .subckt")
            sub = line
        elif low.startswith(".ends"):
            pass
        elif line.startswith("*") or sub is None:
            header.append(line)
        elif line[0] in "Cc":
            t = line.split()
            if len(t) != 4:
                raise ValueError(f"a capacitor of another form: {line}")
            caps.append((t[1], t[2], value(t[3])))
        elif line[0] in "Xx":
            devices.append(Device(line))
        else:
            others.append(line)
    if sub is None:
        raise ValueError("no .subckt")
    return header, sub, sub.split()[2:], devices, caps, others


def merge_mos(devices):
    """The transistors with parallel fingers merged; other devices unchanged."""
    groups = defaultdict(list)
    rest = []
    for d in devices:
        if d.model in MOS:
            dn, g, sn, b = d.nodes
            key = (d.model, tuple(sorted((dn, sn))), g, b, d.params.get("l"),
                   d.params.get("pre_layout"))
            groups[key].append(d)
        else:
            rest.append(d)
    out = []
    for (model, (na, nb), g, b, l, pre), fingers in groups.items():
        w = ng = ad = as_ = pd = ps = 0.0
        for f in fingers:
            w += f.num("w")
            ng += f.num("ng", 1.0)
            a_d, a_s, p_d, p_s = f.num("ad"), f.num("as"), f.num("pd"), f.num("ps")
            if f.nodes[0] == na:
                ad, as_, pd, ps = ad + a_d, as_ + a_s, pd + p_d, ps + p_s
            else:
                ad, as_, pd, ps = ad + a_s, as_ + a_d, pd + p_s, ps + p_d
        params = (f"w={fmt(w)} l={l} ng={int(round(ng))} ad={fmt(ad)} as={fmt(as_)} "
                  f"pd={fmt(pd)} ps={fmt(ps)}" + (f" pre_layout={pre}" if pre is not None else ""))
        out.append(f"{fingers[0].name} {na} {g} {nb} {b} {model} {params}")
    return out, rest


def merge_series(devices, ports, caps):
    """(resistor lines, other devices, caps) with every chain of series segments merged and
    the chains' inner nets' capacitors moved to the chains' ends."""
    res = [d for d in devices if d.model in RES]
    other = [d for d in devices if d.model not in RES]
    touch = defaultdict(list)             # net -> [(resistor index, terminal)]
    busy = set(ports)                     # nets that some other device touches
    for d in other:
        busy.update(d.nodes)
    for i, r in enumerate(res):
        if len(r.nodes) != 3:
            raise ValueError(f"a resistor with {len(r.nodes)} nets: {r.line}")
        busy.add(r.nodes[2])              # the body
        touch[r.nodes[0]].append(i)
        touch[r.nodes[1]].append(i)

    def kind(i):
        r = res[i]
        return (r.model, r.params.get("w"), r.nodes[2])

    def inner(net):
        ends = touch.get(net, [])
        return (net not in busy and len(ends) == 2 and ends[0] != ends[1]
                and kind(ends[0]) == kind(ends[1]))

    seen = set()
    lines = []
    moved = {}                            # inner net -> (end a, end b)
    for i in range(len(res)):
        if i in seen:
            continue
        # walk to one end of i's chain, then along it
        start, net = i, res[i].nodes[0]
        visited = {i}
        while inner(net):
            j = next(k for k in touch[net] if k != start)
            if j in visited:
                break
            visited.add(j)
            start = j
            a, b = res[j].nodes[:2]
            net = b if a == net else a
        end_a = net
        chain, inners = [], []
        cur, net = start, end_a
        while True:
            chain.append(cur)
            a, b = res[cur].nodes[:2]
            net = b if a == net else a
            if not inner(net):
                break
            inners.append(net)
            nxt = next(k for k in touch[net] if k != cur)
            if nxt in chain:
                break
            cur = nxt
        end_b = net
        seen.update(chain)
        first = res[chain[0]]
        length = sum(res[k].num("l") for k in chain)
        params = " ".join(f"{k}={v}" for k, v in first.params.items() if k != "l")
        lines.append(f"{first.name} {end_a} {end_b} {first.nodes[2]} {first.model} "
                     f"l={fmt(length)} {params}".rstrip())
        for n in inners:
            moved[n] = (end_a, end_b)
    new_caps = []
    for a, b, c in caps:
        for ea in moved.get(a, (a,)):
            for eb in moved.get(b, (b,)):
                share = c / (len(moved.get(a, (a,))) * len(moved.get(b, (b,))))
                if ea != eb:
                    new_caps.append((ea, eb, share))
    return lines, other, new_caps, set(moved)


def eliminate_floating(caps, devices, ports, others):
    """(caps, eliminated nets): every net that only capacitors touch (and signoff's leak
    resistors Rfloat*) removed by the star-mesh transform of its capacitors, one net at a time."""
    touched = set(ports)
    for d in devices:
        touched.update(d.nodes)
    for o in others:
        t = o.split()
        if not t[0].lower().startswith("rfloat"):
            touched.update(t[1:3])
    adj = defaultdict(lambda: defaultdict(float))
    for a, b, c in caps:
        if a != b:
            adj[a][b] += c
            adj[b][a] += c
    floating = [n for n in adj if n not in touched and n != "0"]
    for f in floating:
        nbrs = {n: c for n, c in adj.pop(f).items()}
        for n in nbrs:
            adj[n].pop(f, None)
        total = sum(nbrs.values())
        names = sorted(nbrs)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                c = nbrs[a] * nbrs[b] / total
                adj[a][b] += c
                adj[b][a] += c
    out = [(a, b, c) for a in adj for b, c in adj[a].items() if a < b and c > 0]
    return out, set(floating)


def sum_caps(caps):
    total = defaultdict(float)
    for a, b, c in caps:
        total[tuple(sorted((a, b)))] += c
    return [(a, b, c) for (a, b), c in sorted(total.items())]


def reduce_netlist(text, source="the extraction"):
    header, sub, ports, devices, caps, others = parse(text)
    res_lines, devices, caps, gone = merge_series(devices, ports, caps)
    mos_lines, rest = merge_mos(devices)
    caps, floating = eliminate_floating(caps, devices, ports, others)
    gone = gone | floating
    caps = sum_caps(caps)
    kept = [o for o in others if not (o.split()[1] in gone if len(o.split()) > 1 else False)]
    name = sub.split()[1]
    out = [f"* {name}: {source} reduced by layout/reduce.py (generated; not committed):",
           "* parallel fingers merged, series resistor segments merged, floating conductors",
           "* eliminated by the star-mesh transform, the rest of the wiring capacitance kept",
           sub]
    out += mos_lines + res_lines + [d.line for d in rest]
    out += [f"Cw{k} {a} {b} {fmt(c)}" for k, (a, b, c) in enumerate(caps)]
    out += kept + [f".ends {name}"]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce.py IN.spice OUT.spice")
    text = open(argv[1]).read()
    out = reduce_netlist(text, f"Magic's extraction {argv[1]}")
    with open(argv[2], "w") as f:
        f.write(out)
    count = lambda t, c: sum(1 for l in t.splitlines() if l[:1] in c)
    print(f"reduce: {argv[1]} -> {argv[2]}: devices {count(text, 'Xx')} -> {count(out, 'Xx')}, "
          f"capacitors {count(text, 'Cc')} -> {count(out, 'Cc')}")


if __name__ == "__main__":
    main(sys.argv)
